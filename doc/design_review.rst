=============================
Lair-rx design review record
=============================

1 Scope
=======

The lane plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases through it (headroom, range, stability and start-up at the worst corner, the logic's sequences, the run time of the longest bench) and reported faults they could show. A second reading of the plan added three cases (R2-1 to R2-3), which were checked against the first lane as built. The findings and their status are listed in the table below.

2 Findings
==========

The table gives each failing case, its severity, the fix taken (or the reason there is none) and the run or test that covers it. "Lane" means the lane bench of the sign-off configuration at the named corner.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One shared 4 GHz clock samples one DFE half at its own transitions, because each half changes 18 ps after its own CK8 edge.
     - serious
     - The first divider brings out both latch outputs. CK4E follows the falling CK8 edge and clocks the even and error demuxes, CK4O follows the rising edge and clocks the odd demux. The second stages share CK2 from the falling CK4E edge.
     - Lane PRBS rows at every corner. The lane prints the worst setup margin of each first demux stage.
   * - 2
     - A summer fed from CTLE emitter followers saturates its tail at ss_cold and sees about 1.9 V Vce at ff_cold.
     - serious
     - The CTLE drives the summers from its collectors, about 0.5 V below VCC, with no follower. VTERM sits near VCC - 0.9 V for the same reason at the CTLE input.
     - Row hbt_vce at every corner, and the lane at ss_cold.
   * - 3
     - The 100 nF coupling capacitors keep their operating-point charge for the whole run, so a driver that starts at a bit level shifts the pad by 400 mV.
     - serious
     - The bench driver holds its differential mid level through the operating point and starts the pattern after it.
     - The lane prints the mean differential level at the pad (pad_mean_mv), and the mean-level measurement has a known-answer test.
   * - 4
     - A 414-bit run leaves only three whole words after start-up, short of the 254 bits to compare.
     - serious
     - The lane runs 600 bits.
     - Row prbs_bits at every corner.
   * - 5
     - The CTLE search takes the lowest clean DLEV, code 0 for every GHF code, and its windows cost 128,000 word clocks.
     - serious
     - The search takes the highest DLEV with no decided 1 below it, bisects in six steps, ends a step at its first hit and reports a closed eye as edge 0.
     - The logic bench's CTLE case, which has a known best code and edge and the analog latency in place, and row logic_bench. Training takes 29,323 to 32,261 word clocks over the four corners (train bench, model).
   * - 6
     - Trim switches at VTERM cannot be driven by 1.2 V codes, and a replica near ground cannot use the legs' switch.
     - serious
     - Thick-oxide switches with gates swung between 0 and VCC by level shifters in term, and a replica leg with its own switch at VTERM.
     - Rows term_p and term_n at every corner on the train bench (49.47 to 50.03 ohm, schematic). The train bench's termination run decides a window of seven codes around the trip code that a bisection locates.
   * - 7
     - At 100 uA one trim step across the replica is 75 uV, far below any comparator offset.
     - serious
     - 4 mA copies in the replica and RREF during trim only, 3 mV a step, and an npn13G2 preamp in the comparator.
     - Rows term_p_mismatch and term_n_mismatch over 8 tt samples on the train bench, both met (schematic).
   * - 8
     - The capture phases trail CK2 by at least 250 ps at ss_hot, which the timing plan did not book.
     - moderate
     - The PH delay and its spread are booked, and the counter clock edge is chosen so the slow and fast corners straddle mid-bit.
     - The lane prints the worst capture setup and hold margins at every corner.
   * - 9
     - An h1 step settled to 90% leaves up to 12 mV of data-dependent error that a model with static DAC steps does not carry.
     - moderate
     - The dfe bench prints the settled fraction, and the model applies the h1 term with it (see R2-3 for the history term).
     - Row model_agreement at every corner.
   * - 10
     - The run-time plan counted one wave of lanes, while the faults run after the main wave and a lane fault reruns four lanes.
     - moderate
     - The fault that moves a lane row is aimed at prbs_tt, and the README records the measured CI time.
     - The CI run time in the README.
   * - R2-1
     - After each DLEV write in the CTLE search, words already in the demux, capture and retime stages were sampled against the previous DLEV, so every step can end as a false hit and the eye is reported near code 0. An RTL harness with no analog latency hides it.
     - serious
     - The CTLE search discards 12 cycles of the 125 MHz clock (24 words) after every DLEV or GHF write before it judges a word. The latency it covers is at most 7 cycles: DAC settling (12.2 ns at ss_hot, train bench DAC run, schematic), the demux, capture and PH0 read, the PH4 half-word, the retime and the compare. The harness delays every code it hands the bit model by the link table's latency_words, which the train bench sets at each corner from the same figures (5 words at ss_hot).
     - The logic bench's CTLE case (known edges 23, 27, 23 and 17 with 6 words of latency) finds every edge exactly. On a copy of the tree with the blanking set to 0 or 2 cycles, every edge came out at 7 or 15 and the case failed, and it passed again with the latency taken out of the table, so the case catches the fault only because the harness carries the latency.
   * - R2-2
     - No planned run puts the extracted DFE core in the lane, so a 15% layout slow-down (62.7 ps against 62.5 ps) would pass every schematic row.
     - serious
     - The DFE core gets a klayout.db layout, its own configuration of kind analog, and its extracted netlist in the slow-corner dfe, train and lane benches, with a parasitic allowance in the h1 budget.
     - Not built yet. Listed on the pending list with this rule.
   * - R2-3
     - The plan's model put the unsettled h1 feedback on d[k-2]. Each h1 DAC follows the other half's flop, which holds a decision for two UI, so at bit k the DAC moves from d[k-3] to d[k-1].
     - moderate
     - The model applies h1 as f d[k-1] + (1 - f) d[k-3].
     - tests/test_model.py, a partly settled step that tells d[k-3] from d[k-2].

3 Review of the first lane
==========================

The first lane was read netlist by netlist, and its channel, CTLE, termination and start were rerun with decks of the review's own. The findings and their status are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The lane decks named the 1.2 V net vdd, a parameter name. On the long lane instance line ngspice 45 made it a literal node that nothing drives, so the whole CMOS domain floated in every lane run.
     - serious
     - The 1.2 V net is vcmos in every deck, benches included. The deck writer refuses a deck whose element line names a net after a parameter.
     - tests/test_netlist.py (a colliding name is refused, the renamed deck passes), and the lane at every corner.
   * - L2
     - Every CML latch holding at DC is bistable, and gmin stepping stalls on it, so neither the whole lane nor the front end reaches an operating point.
     - serious
     - The lane starts from zero with bench start aids, all released before data reaches the pads: supplies and IREF ramped over 2 ns, the bias nets and the DFE core's DAC cascode divider VC held at their own operating points through kit NMOS switches that open by 5.5 ns, a current kick on one output of every latch and on the phase counter's state nodes until 4.5 ns, and the clock from 5.5 ns.
     - tests/test_decks.py (every latch gets a kick, every aid is off in time), and the lane at every corner.
   * - L3
     - CI fails on a clean clone on another host, because the regenerated channel ladder is compared byte for byte.
     - serious
     - make channel checks the committed ladder by its figures against the scikit-rf model (AC error by band and the pulse against the FFT of S21). Refitting is make channel-fit.
     - tests/test_channel.py: the committed ladder passes, and a copy with every series resistance doubled fails. Met on this host too, where a clean CI clone refitted the connector at 44.45 ps against the committed 44.38 ps.
   * - L4
     - The CTLE bench loads the CTLE with stand-in pairs heavier than the lane's summers. With dfe_core and the lane's wire as the load the peak reaches 8.15 to 8.26 GHz at ff_cold.
     - serious
     - The ctle bench drives dfe_core itself with the lane's wire loads, its holding latches steered to a resolved level through kit NMOS switches. Thick-oxide NMOS gate capacitors at the first stage's midpoints set its second pole, which the load set before. At maximum codes the peak spans 5.26 to 6.70 GHz over the four corners with at least 12.28 dB of boost (ctle bench, schematic).
     - ctle_peak and ctle_boost at every corner, and the CTLE fault, which still fails ctle_boost at every corner (7.84 to 9.16 dB).
   * - L5
     - latch_offset covers only the even sampler from a tracking start, and the error preamp's gain of 0.56 magnifies the error latch's offset.
     - serious
     - Not repaired in the landed design. A dfe bench of all six thresholds referred to the summer output showed that the error latch never decides a 1 after holding a 0. A reworked error path (four DLEV DACs in parallel behind a preamp of gain 1.14 to 1.19, a data sampler as its master), with the summer and data samplers left as landed, decided both ways, kept the ctle and train benches converging at tt and ss_hot, and carried the tt lane error-free with its error line toggling. It gave -19.64 to +27.18 mV at 3 sigma over 12 tt samples against 6 mV. It is not landed, because the train bench's DAC sweep then fell back to a transient operating point at ss_cold and ff_cold. Four attempts are recorded in the design notes.
     - On the pending list (latch_offset_all_decisions, error_line_still, summer_offset).
   * - L6
     - Seven of the error demux's latches and the second divider's CK2X followers drive nothing.
     - moderate
     - The error line is demux_err, the retiming chain of demux_1to4's output 0 alone (nine unused latches, not seven, went with the rest of the demux), and the second divider is cml_div2_single without the CK2X followers. Every output in the lane drives its next stage. VCC falls by 3.55 mA at tt.
     - The lane at every corner (0 errors in 334 bits, 10.9 pJ/bit at tt with the codes of the first lane, lane bench, schematic) and the clock deck, in which the error line follows data line 0 within 0.1 ps at every corner.
   * - L7
     - The clock path, dividers, demux and CMOS back end have no bench of their own.
     - moderate
     - The clock bench runs clkbuf, both dividers, all three demuxes, the ten level shifters, phase_div8 and the capture row of line 0, the other rows' PH load as kit gate loads, fed from a real DFE flop on an 8 GHz clock through 50 ohm with 20 ps edges. It prints each demux stage's setup and hold margins, the capture margins and the PH delay. The worst figures over the four corners are 71.6 ps setup and 39.5 ps hold at the first demux stage and 283.1 ps setup and 163.5 ps hold at capture (clock bench, schematic). The dfe bench still loads its flops with a stand-in pair; the bench of all six thresholds, which loads them with the first demux latches, is not landed with the reworked error path (L5).
     - The clock bench at every corner, run by make clock (schematic, 2026-12-20). Its figures gate no locked row, so signoff run does not run it, and CI does not either.
   * - L8
     - A lane run costs about 3.4 CPU s a bit, and a cold start needs about 130 ns for the bias block to settle.
     - serious
     - The start described under L2 replaces the cold start, the step is held to 5 ps and the lane prints its CPU seconds a bit. The run is cut from 33 to 31 ns, which still compares 334 bits at tt, and the nine unused latches of the error demux are gone, so the lane costs 2.73 to 3.33 CPU s a bit over the four corners (CI run of 2026-12-20, trained codes, schematic) against 3.1 to 3.5 before. The 2 s a bit that a 2-core CI machine needs is not reached yet.
     - The lane's cpu_s_per_bit figure and the CI time in the README.
   * - L9
     - The bit alignment searches every shift and keeps the fewest errors, so a failing lane can report a short tail as clean. The Vce reader breaks when ngspice messages fall inside its tables.
     - moderate
     - The shift search is bounded by the pad-to-word delay (3.0 to 10.5 ns, less than one PRBS7 period), must beat the runner-up clearly and is judged with the bits compared. The Vce reader skips every line that is not a table row and fails on a garbled table. hbt_vce is taken from the settled lane before data, and the largest over eight snapshots in the compared window is printed beside it.
     - tests/test_figures.py, known-answer tests of both.

4 Review of the trained lane
============================

The trained lane (every block on transistors, the RTL and firmware trained on the model at each corner, the lane on the trained codes) was read netlist by netlist, its CI run was repeated on a clean clone, and its figures were checked with runs of the review's own. The findings and their status are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The error latch sits behind a preamp of gain 0.52 and never decides a 1 after holding a 0, so the lane's error line holds still. Training passes only because the harness's error decision is ideal.
     - serious
     - Rebuilt and landed. A preamp of 200 ohm loads over 130 ohm (gain 1.19 to 1.26), a DLEV DAC of one instance a binary weight at four times the unit on a bias diode of its own units, and a data sampler as the error master clocked through a delay stage decide both ways and sample within 2 ps of the even data sampler (dfe bench). DLEV at code 63 reaches 1.32 to 1.85 times the largest main cursor (design notes, sections 4 and 8.1).
     - Rows error_decisions and error_compared, met at every corner (0 wrong of 29 to 34). The lane prints the error flop's and the captured line's edges. The line holds still because DLEV trains on the model's main cursor (pending, error_line_still).
   * - T2
     - latch_offset is met on the even sampler alone. All three decisions referred to the summer output from both previous states gave -19.6 to +27.2 mV at 3 sigma over 12 tt samples against 6 mV.
     - serious
     - Offset calibration is built in the logic (offset_engine, its registers, a firmware step with its own error code, the harness's offset terms) and landed. Lighter offset DACs (7-bit, bit 6 the sign, 17 MOS each) are landed in dfe_core and driven by the trained codes (design notes, section 8.3). The offset bench of the history gave -20.6 to +21.0 mV (even), -22.4 to +23.2 mV (odd) and -23.7 to +23.9 mV (error) at 3 sigma over 11 of the 12 tt samples, set mostly by the CTLE's offset, which moves with GHF (design notes, section 5). The bench and the calibration at every searched GHF code are not built.
     - Rows decision_offset_even, decision_offset_odd and decision_offset_error, on the pending list. The logic bench's offset cases.
   * - T3
     - CI took 3,091 s on eight cores and needs about two and a half hours on two, against CI's 120 minutes.
     - serious
     - The CPU is cut where it is not the IP. A mismatch sample of the train bench runs the termination and the RTL trim engine alone. The termination run locates the trip code by bisection at the operating point and decides a window of seven codes around it in one transient, with the legs and return loss at those codes only. The CTLE is measured at the four GHF codes that the search tries. The dfe deck's copy that training runs takes no step of the even-latch offset search, whose figure training does not read. No block leaves the lane deck, and no corner, sample or fault is dropped. The CI run of 2026-12-21 at commit e384879, pinned to two cores, took 97.7 minutes (5,864 s) with every figure the same as the run before this last cut. The train bench's two chains of block runs and the lane's release deck now run side by side with training, and the CI run at commit 611e889, pinned to two cores, took 80.1 minutes (4,806 s), its fault checks 5.4 minutes against 11.1.
     - The CI run pinned to two cores, with its time and the CPU of every bench run in the README.
   * - T4
     - At ff_cold, floating stack and TSPC nodes in phase_div8 and capture8 are kicked up to 1.51 V for up to 2 ns, above the 1.32 V that thin-oxide devices may see.
     - moderate
     - Every PMOS stack node of the phase divider's latches gets a 0.3 um NMOS to VSS on its data PMOS's gate, the DB1 gate's stack node is held by two NMOS in series, and each capture8 flop holds U low on DS and keeps Y with a weak PMOS. No floating stack or TSPC node is left. The lane gives 1.316 V at tt, 1.251 V at ss_hot and 1.386 V at ff_cold, where driven nodes still overshoot on their fast edges, so thin_oxide_vmax stays on the pending list after three attempts.
     - Row thin_oxide_vmax at every corner (the lane's thin_vmax_v), and the clock bench's thin_vmax_v.
   * - T5
     - After the start aids release, IBDFE is still 2.7 mV below its operating point at 30 ns at ss_hot, so the DFE core's currents are about 10% off through the compared window.
     - moderate
     - Each hold switch is sized to its net's gate load, and each hold level is set on a release deck, started and released as the lane is, so that the net sits at its operating point 1 ns after the switches open. IBDFE then drifts 0.28 mV (ss_hot) and 0.34 mV (tt) over the compared window, and every held net but IBTERM, IBCTLE and VC stays within 0.5 mV. IBTERM and IBCTLE (up to 2.86 mV) are on the pending list (held_net_drift). VC, decoupled by MIM since (C4), drifts 0.007 to 0.104 mV.
     - The lane's printed drift of every held net, and row model_agreement.
   * - T6
     - At the crossed corners the lane and clock bench stop at x_ff_hot_low on a NaN in the npn13G2 self-heating, the dfe deck loses its operating point at x_ff_slow_passives, and at x_sf_hot_low the replica comparator does not resolve at its exact trip code, which the train bench refused. Under other mismatch draws at tt the same comparator case and a lost DAC sweep operating point struck in 4 of 8 samples.
     - serious
     - The dfe bench starts its operating points with IB at 0.5 V and converges at x_ff_slow_passives. The DAC decks hold every npn13G2 thermal node at 0 through the first iterations, which mends the DAC sweep at x_sf_hot_low and under the draws where it failed. A comparator left unresolved between a 1 and a 0 is metastable, written x in the link table, and drawn by the harness from its seed. A mismatch sample no longer runs the DAC sweep. The clock bench and lane at x_ff_hot_low, a numerical failure of trapezoidal integration, stay on the pending list. The train bench ran 16 mismatch draws beyond the locked eight at tt (seeds 2 and 3) with none failing, term 49.06 to 50.32 ohm.
     - The crossed-corner runs in the design notes, section 3, and tests of the metastable decision in the termination reader and the harness.
   * - T7
     - This record gave finding 5 as not built and findings 6 and 7 as pending on the train bench, which are built and met.
     - moderate
     - Findings 5 to 7 above follow the design as it stands, and the findings of the trained lane and of revision 4 have rows here.
     - Reading this record against signoff/pending.

5 Reading of revision 4
=======================

Revision 4 of the plan (offset calibration, the error path, the DFE core floorplan) was read by a reviewer who had no part in it. The offset engine and its firmware step, the rebuilt error path and lighter offset DACs are landed. The offset bench is not built. Each open fix stands on the pending list with the row that covers it, as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A latch repeats its last decision inside its hysteresis band, so a code stepped until its sign changes twice stops at an edge of the band, about 11 mV at 3 sigma over 12 samples.
     - serious
     - The offset engine sets each code to the mean of the two codes at which its sign changed, a half rounded up, and the harness decides each bit with the decision's hysteresis split toward its previous decision.
     - The logic bench's dead-band case (a split of six steps ends within one code of its middle on all three decisions), met. The decision_offset rows, pending.
   * - P2
     - Holding the CTLE outputs equal during calibration leaves the CTLE's tail mismatch out, and turning its tails off lifts the summer bases to VCC.
     - serious
     - Calibration runs with the far end idle, the whole chain at once, in the offset engine and the harness. The offset bench (not landed) found that the CTLE's tails do not set the GHF-dependent offset: four times their area moved it by 0.2 mV. It follows the HF stage's degeneration, which points at the HF input pair (design notes, section 5.4).
     - The decision_offset rows on the offset bench, pending with the bench.
   * - P3
     - An error master behind the preamp's loads sees the summer output about 18 ps early, 22 to 50 mV off where neighbouring bits differ.
     - serious
     - The rebuilt error path (T1), landed, samples within 2 ps of the even data sampler at every corner on the dfe bench.
     - Row error_decisions on the lane, met. The dfe bench prints error_instant_ps.
   * - P4
     - The even offset DAC also moves the error stage's input, so an error code frozen before the even code finishes is left 2.4 to 5 mV off.
     - moderate
     - The offset engine calibrates the error decision after both data decisions, and the harness moves the error decision's input with the even code.
     - The logic bench's known-offset case, which failed with the error decision calibrated together with the data decisions in a planted copy of the engine and passes as landed. Row decision_offset_error, pending.
   * - P5
     - 31 steps of at most 1.2 mV leave 30.5 mV of range at the bcs corners, where a 3 sigma sample hits the rail.
     - moderate
     - The offset DACs (not landed) copy the core's bias unit with 63 codes either way and gave steps of 0.79 to 1.10 mV and ranges of at least 49.9 mV either way at the four corners. A unit set across rppd spread by 1.43 over corners, more than the loads, so it was not kept.
     - The offset bench's DAC range and step at every corner, pending with the bench.

6 Review of the calibration work
================================

The work on the error path and offset calibration (the landed logic, firmware and harness, and the DACs, offset bench and rebuilt error path then kept in the project's history) was read with the design notes, and CI was repeated on a clean clone pinned to two cores. Revision 5 of the plan carries the fixes. C1 is repaired with the offset bench and the offset engine's table of codes, which are not built yet, and the table marks it so.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Calibrated at GHF 3 only, the decisions missed 6 mV at the other searched codes (-20.6 to +21.0 mV even, -23.7 to +23.9 mV error at three sigma over 11 tt samples), because the HF pair's area mismatch reaches the summer output through the DC gain that GHF sets.
     - serious
     - The CTLE's HF input pair is four Nx=1 instances a side and its shelf and low-frequency pairs two, with every CTLE and termination row still met (design notes, section 8.5). The shift from GHF 3 to 15 fell from 5.9 to 2.1 mV sigma in a scratch deck. Calibration at each of the four searched GHF codes into a table of codes is not built yet.
     - The decision_offset rows on the offset bench, pending (not built). ctle_boost, ctle_peak and return_loss at every corner.
   * - C2
     - The offset DACs of 42 kit devices each doubled the CPU of every deck that holds the core, and with the offset bench CI on two cores reached about 121 minutes.
     - serious
     - One kit instance a binary weight and the sign steered once: 17 MOS and 2 resistors a DAC (design notes, section 8.3). The DLEV DAC is one instance a weight too. The decks that hold the core still take far more than 10% over commit 611e889, mostly from the dfe bench's error checks and the offset DACs' devices, so the allowance is missed and stays on the pending list.
     - The CI run of commit a38e349 pinned to two cores, 71.9 minutes, its CPU table in the README.
   * - C3
     - The rebuilt error path's tt lane stopped on too small a time step at the error demux's last latch after the self-heating NaN.
     - serious
     - selft=0 on the failing instances and their partners moved the failure to the next device of the latch at the same instant, and the instant follows the step sequence alone, so selft=0 is not kept. The lane's first run takes trapezoidal steps of at most 5 ps on B-source driver and clock, and a run that ends early is repeated by gear and then by trapezoidal steps of at most 4 ps on the PWL and PULSE sources, which ran the four corners and x_ff_hot_low through (design notes, sections 8.2 and 8.9).
     - The lane at the four corners. x_ff_hot_low on a scratch configuration with that corner, and the clock bench there, pending (crossed_corners, lane_integration).
   * - C4
     - The DAC cascode gate VC moved with the data by 50 mV peak to peak over a tt lane's compared window, and its word mean by up to 6.1 mV.
     - moderate
     - 8 pF of MIM on VC, 1 pF on VCL, 2 pF on VBL and 1 pF on NPC, each to its own rail, with the DLEV bias chain held through the start. VC drifted 0.008 mV at tt and 0.110 mV at ss_hot with 0.20 and 0.31 mV of ripple. The offset DACs' VRO, VRR and VHO carry 2 pF each and are held with their whole bias loop and sign gates, and drifted 0.036 to 0.42 mV with 0.05 to 0.52 mV of ripple at tt and ss_hot (design notes, section 8.10). The sign gates at VH drift 9 to 13 mV behind their 200 kohm (pending, held_net_drift).
     - The lane's printed drift and ripple of each decoupled node.
   * - C5
     - The error decision's memory split reached 10.2 mV at tt once the error DAC's long units loaded its stage.
     - moderate
     - The samplers' loads are 100 ohm at 3 mA, and the error DAC's cells are short units behind one steering cascode on each output. The samplers' change widened latch_offset to 6.39 mV at three sigma, so their data pair is now twelve Nx=1 instances a side, and latch_offset is met at -4.05 to +4.75 mV. The dfe bench gave error splits of 1.49 mV at tt and 3.52 mV at ss_hot (design notes, section 8.8).
     - split_error_mv on the dfe bench at every corner; decision_offset_error, pending.
   * - C6
     - The dfe bench loaded the data and error flops with a stand-in pair, not the first demux latches.
     - moderate
     - The flops drive the first latches of demux_1to4 and demux_err, clocked as in the lane.
     - h1_settle and error_instant_ps on the dfe bench at every corner.
   * - C7
     - The pads' common mode climbs about 50 mV through every lane's compared window.
     - moderate
     - The slow node is the channel's host section, whose lossy cells return the wave that the pads launch while VTERM ramps, and VTERM follows the pads. No start aid that is off before data reaches the pads can cancel it, so the pattern starts 8 ns later, and the drift was 0.66 to 1.46 mV at the four corners (design notes, sections 8.6 and 8.11, CI run of commit a38e349).
     - The lane's drift_pad_common_mv at every corner.

7 Reading of revision 5
=======================

Revision 5 was read by a reviewer who had no part in it, hunting faults at limits, errors and mode changes and against the budgets. Q3 and Q5 are repaired in the offset engine, firmware and harness, which are not built yet, and the table marks them so.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The decision_offset rows take each sample's threshold farthest from zero, so the 12 figures fall near plus and minus (residual + split/2), and an 8 mV split bound would give about 10 mV at three sigma.
     - serious
     - The samplers' memory split was cut to 0.68, 0.08 and 1.00 mV (even, odd, error) at tt and 2.45 mV or less at ss_hot. Over the 12 tt samples the splits were 1.48, 2.43 and 4.38 mV at the mean plus three sigma, the error one set by one sample whose thresholds lie apart from the even ones (design notes, section 8.4). The twelve-device data pair that restored latch_offset raised the splits to 1.49, 1.52 and 1.49 mV at tt and at most 4.29 mV at ss_hot (dfe bench, schematic, design notes, section 8.8), and the 12-sample figures were not taken again.
     - split_even_mv, split_odd_mv and split_error_mv on the dfe bench; the decision_offset rows, pending.
   * - Q2
     - The draft's CPU allowances add about 3,900 CPU s to the measured 8,980, about 113 minutes of two cores.
     - serious
     - The allowances are held against the CI run pinned to two cores. The lane's first run takes trapezoidal steps on B-source driver and clock, 29% less CPU a bit where it runs through, and the samplers' smaller device count cut the dfe bench's nominal run by about 31% (design notes, sections 8.8 and 8.9).
     - The CI run of commit a38e349 pinned to two cores, 71.9 minutes, recorded in the README.
   * - Q3
     - After a reset or a retry the far end may already send PRBS7, and the walk stores codes with no offset in them.
     - serious
     - Not built: the step of nine codes either side with unanimous and opposite windows, and the far-end-active status and its firmware code.
     - Logic bench cases with the pattern started early and a reset during the search, pending.
   * - Q4
     - A latch device is on or off at the operating point, so dtemp from its operating-point power heats one side of a pair by about 11 K and the other by none.
     - moderate
     - Each device's dtemp was taken from its mean rise over the clock bench's window, and selft=0 was tried on whole pairs. It is not kept, because the failure it was meant for follows the step sequence (C3).
     - The lane at every corner.
   * - Q5
     - GHF codes 5, 9 and 13 lie equally near two searched codes, so the nearest entry is undefined.
     - moderate
     - Not built: the lower searched code on a tie.
     - A logic bench read-back case, pending.

8 Reading of the landed core
============================

The landed DFE core and clock buffer were run from a plain power-up and at several clock input levels. The finding and its status are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Undocumented: the offset DACs' bias loop needs 40.6 us after power-up at ss_cold, and CKIN needs DC coupling near VCC - 0.4 V.
     - moderate
     - The README states both, the register map the 100 us wait.
     - vro_up figures, dfe bench.
