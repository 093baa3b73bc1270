======================
Lair-rx design notes
======================

1 Design failures
=================

Each failure met while the first lane was built is listed with its cause and fix. Figures are from the schematic (transistor decks in ngspice 45 with the kit's models) unless marked otherwise.

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Block
     - Failure and cause
     - Fix
   * - channel
     - The first ladder fit was a factor of 2 off, because the delay taken out at the 1 THz limit left up to 5 rad of phase in band.
     - The line delay is scanned between its 1 THz and 25 GHz values and fitted with the ladder.
   * - channel
     - The image-parameter arccosh jumped between branches, and the cell targets jumped with it.
     - The branch nearest the line's own propagation exponent is taken.
   * - channel
     - Points up to 100 GHz pulled the fit off in band.
     - The fit runs from 10 kHz to 30 GHz, with its weight rolled off above 20 GHz.
   * - channel
     - The first ladder had 992 elements, and a 40 ns transient of the channel alone took 16.9 s.
     - Pole frequencies are fitted too, with 2 to 4 branches an arm and 4 host cells. The ladder has 294 elements and the same transient takes 2.8 s.
   * - channel
     - Dropping small branches from the fixed-pole fit raised the error from 0.04 to 0.5 dB, and a 1e-26 ohm connector resistor made the matrix stiff.
     - Only elements under 1e-4 ohm or 1 nS are dropped.
   * - channel
     - The FFT reference pulse shifted by about 2%, because its DC bin is 0 behind the coupling capacitors.
     - That bin takes the magnitude of S21 at 1 MHz.
   * - channel
     - CI on a clean clone of this host refitted the connector's delay as 44.45 ps against the committed 44.38 ps, and the byte-for-byte comparison of the ladder failed (287 lines).
     - make channel checks the committed ladder by its figures, and make channel-fit refits it.
   * - ctle
     - The first pass peaked at 4.4 GHz, because Nx=4 devices loaded both stage outputs with collector and Miller capacitance.
     - Nx=2 in both stages and Nx=1 in the low-frequency pair.
   * - ctle
     - The HF stage's DC boost was about 3 dB short of the element values and moved with corner, because the NMOS tail's output resistance (1.6 to 2.1 kohm) sat across the 1.2 kohm degeneration.
     - The degeneration was raised to 1900 ohm. About 0.5 dB of corner spread remains.
   * - ctle
     - With a MIM peaking capacitor the peak spread from 4.8 to 6.9 GHz, because rppd and MIM move the same way by 10%.
     - Thick-oxide PMOS gate capacitors to VCC, whose oxide moves against the resistors. The peak now spans 5.26 to 6.62 GHz.
   * - ctle
     - A shelf made by a degenerated pair needed about 30 pF and switches of a few ohms, because the shelf stage runs at low impedance.
     - A pair fed through a 120 MHz low-pass subtracts at the outputs, and GLF switches its high-impedance degeneration.
   * - ctle
     - A 1.2 V code cannot turn on an NMOS at the degeneration nodes (0.55 to 1.1 V).
     - Thick-oxide switches with gates taken to VCC by per-bit level shifters, placed at the segment midpoints so their capacitance adds no peaking.
   * - ctle bench
     - A peak found at the edge of the sweep would give a false figure.
     - The deck computes its figures from vectors and withholds them with an error line when the peak lands at either end of the sweep.
   * - term
     - The npn13G2 mismatch model gives each instance 10% emitter-area sigma whatever its Nx (3.3 mV of Vbe sigma), so a preamp of large Nx devices did not meet the 1.5 mV comparator offset.
     - The preamp pair and the level diodes are built of 64 separate instances each. Eight tt samples gave 0.39 mV sigma.
   * - term
     - At 4 mA the replica's switches sit 0.1 V into triode, so the replica read 0.4% (ff_cold) to 2% (ss_hot) above the legs.
     - The replica's fixed resistor is 0.6 ohm longer than the legs'. The residual is within 0.8%.
   * - term
     - The follower's base current put VTR 16 mV off VTERM.
     - The base resistor was cut to 840 ohm, leaving 4 mV.
   * - term
     - With the preamp off, the follower outputs floated to 2.1 V on thin-oxide latch inputs.
     - The latch input pair is thick-oxide NMOS.
   * - term
     - The output set-reset latch sat metastable at the operating point and drew 117 uA from VDD.
     - TRIMEN resets it, which also holds CMP at 0 when idle.
   * - term
     - RREF tied to VSS gives a ground-referenced drop that an npn pair cannot compare with the replica's drop at VTERM.
     - RREF is tied from its pin to VCC and feeds a diode stack identical to the replica's.
   * - bias
     - Copies ran 4 to 7% high from channel-length modulation in a 1 um reference mirror.
     - Mirror length raised to 4 um. Copies hold within 1.8% from 0.4 to 1.0 V at the IB pins.
   * - dfe_core
     - Ten summer devices a side put 110 fF on each input, and the input took 24 ps to settle.
     - Three a side, about 31 fF.
   * - dfe_core
     - The sampler's 8-device input kicked 28 mV into the summer and slowed it through Miller capacitance.
     - Base-emitter-shorted neutralization copies cut the kick to 9 mV and the settling from 29 to 25.5 ps.
   * - dfe_core
     - The latch offset moved with the starting state by 4.5 mV, from slave kick-back and the model's 5 ns self-heating memory.
     - The slave is neutralized and the bench decides once from a tracking start.
   * - dfe_core
     - A single hold pair at 2 mA gave 8.8 mV offset on one mismatch seed.
     - Four devices a side bring the sigma from 3.0 to 1.2 mV.
   * - dfe_core
     - Tails ran 10 to 20% high with L = 0.5 um and unequal fingers.
     - L = 1 um fingers equal to the bias device.
   * - dfe_core
     - The error preamp's tail NMOS reached 1.38 V Vds at ff_cold.
     - Series tail resistors (400 ohm, and 50 ohm in the summer) hold it at or below 0.99 V.
   * - dfe_core
     - With the DLEV current on a preamp load, the thick-oxide drain capacitance made EP wrong at ss_hot.
     - The DLEV current is drawn at the preamp emitter.
   * - dfe_core
     - A thin-oxide DAC cascode would see up to 1.8 V on an off cell.
     - A thick-oxide cascode biased at 0.68 VCC by an rhigh divider.
   * - cml2cmos
     - Resistor fold loads took half the signal current, so the mirror node moved 60 mV and the delay was 400 ps.
     - Thin PMOS current sources as fold loads.
   * - cml2cmos
     - A thick-oxide PMOS cascode left a 50 fF fold node that took 250 ps to settle.
     - Two stacked thin PMOS cascodes.
   * - cml2cmos
     - A push-pull output node slewed as a triangle at 2 GHz, with 55 ps of clock-to-data delay mismatch.
     - The cascode current feeds a self-biased transimpedance inverter.
   * - cml2cmos
     - The transimpedance inverter had a loop gain of about 1.6, and the ss_cold clock came out at 16% duty.
     - Larger inverter (2/4 um) with 12 kohm feedback and a larger second stage.
   * - phase_div8
     - Unequal loads on the state nodes gave 40 ps of phase skew.
     - A fan-out inverter on every state node, now 2 ps.
   * - phase_div8
     - With the counter on the rising CK edge and the slow PH path, the worst capture margin was 104 to 136 ps.
     - The counter moved to the falling edge, and capture8 delays D by about 0.8 of the PH path, so the sampling point sits within 35 ps of mid-bit at every corner.
   * - capture8
     - Clocked keepers let inner nodes undershoot to -0.27 V.
     - Weak unclocked keepers.
   * - lane
     - The operating point of the whole lane does not converge in ngspice at tt. Dynamic and true gmin stepping and source stepping fail, and the transient fallback (by default 10 us in 100 ns steps) does not finish in 7 minutes of CPU. The kit's npn13G2 reports a NaN in its self-heating limiter during the first Newton steps. Without the three demuxes and the CMOS back end, the same deck converges by dynamic gmin stepping in seconds, and one demux added is enough to break it. Driving every demux clock from static, fully unbalanced sources does not help, so the dividers' balanced rest point is not the cause.
     - The lane no longer asks for an operating point. It starts from zero with bench start aids that are all released before data reaches the pads (design review record, section 3, L2). The first whole run at tt carried PRBS7 error-free (attempt 5 below).
   * - lane
     - The 1.2 V net was named vdd, a parameter name, and on the long lane instance line ngspice 45 left the whole CMOS domain undriven.
     - The net is vcmos in every deck and bench, and the deck writer refuses a net named after a parameter.
   * - lane
     - Bias hold switches of 10 um could not hold the 20 pF mirror nodes. IBDFE was 50 mV low when the hold opened, and the bias block took over 100 ns to recover.
     - Larger switches, 50 um.
   * - lane
     - Hold switches of 200 um, whose gates fell to 0 V in 0.5 ns, put 37 mV into IREF and 130 mV into the CTLE's IB node as they opened, and IREF was still 6 mV low 15 ns later.
     - 50 um switches whose gates fall over 1 ns to their own net's level. IREF now moves by 11 mV at the release and is within 2 mV of its operating point 15 ns later.
   * - lane
     - The bench clock's start time was added twice to the sampling delay, so the clock started near 11 ns and fewer words were compared. A deck test caught it before any lane run.
     - The deck writer takes the clock delay as it is given.
   * - lane
     - With a still clock the AC and clock-path decks of the front end found no operating point by nodesets and plain Newton, because Newton's first step forward-biases the DFE latches' base-emitter-shorted neutralization devices, and idle parts of term and the self-heating model give NaN at ss_hot.
     - Each latch that holds at the still clock has its QN tied to its resolved level through a kit NMOS switch, which carries almost nothing in that state, and gmin steps of a third. The switches open in the first 50 ps of the clock-path transient.
   * - lane
     - The first whole tt run ended in a crash of its own measurement after 24 minutes of transient, because the error line held still and a capture margin needs edges.
     - The error line sets no capture margin while it holds still, and the lane prints its edge count. The still error line is on the pending list.
   * - ctle
     - Loaded by dfe_core and the lane's wire instead of the bench's stand-in pairs, the CTLE at maximum codes peaked at 7.09 GHz at tt and 8.15 GHz at ff_cold, above the 7.5 GHz limit, because the first stage's second pole sat at 24.5 GHz in its own load and the lighter summers let the response peak late (ctle bench, schematic).
     - Thick-oxide NMOS gate capacitors of 20 fF at the first stage's midpoints set that pole near 13.7 GHz with the stage's load resistors. Widening the peaking capacitors also met the limit but moved the zero to 2.7 GHz, and a MIM capacitor across the midpoints spread more over corners (peak ratio 1.33 from ss_hot to ff_cold, against 1.27). The peak now spans 5.26 to 6.70 GHz.
   * - demux_err
     - The error line used a whole demux_1to4, of whose 15 latches nine drove nothing, and the second divider's CK2X followers drove nothing. An unloaded last latch had stopped a lane transient at a 10 ps step.
     - demux_err holds only the retiming chain of output 0 (six latches and the bias diode), and the second divider is cml_div2_single, without the followers. VCC falls from 71.80 to 68.26 mA at tt (lane bench, schematic, same codes), and the clock deck shows the error line within 0.1 ps of data line 0 at every corner.
   * - clock deck
     - The clock-and-demux deck found no operating point at ss_hot (gmin and source stepping fail), and the PH delay (477 to 824 ps) is longer than a CK2 period, so a search back from each PH edge found the wrong CK2 edge.
     - The deck starts from zero with its supplies ramped and a kick on the phase counter that ends before the clock starts at 4 ns. The PH delay is traced back through the counter's state node and CK2C.
   * - train bench
     - An operating point of dfe_core at each DAC code failed from code 2 on, because ngspice restarts gmin stepping at each op, and a transient staircase of codes read wrong levels, because the DACs settle slowly through the shared bias line.
     - The DAC levels are swept along one continuous DC path on dfe_core with its six latches left out and the flop outputs held at the latch levels by bench sources; the settling is a separate transient of the code steps that training makes.
   * - train bench
     - The replica comparator's decisions in one transient of all 64 codes alternated at ss_hot at the default tolerance, because a code whose latch input was 18.5 mV past the trip point was decided the wrong way, and KLU found no operating point at some codes at ss_cold and ss_hot.
     - The decision transient runs at reltol 3e-4 (decisions then match 1e-4 under both integration methods), with gminfactor 3 and a 1 Tohm shunt for the AC operating points.
   * - trim_engine
     - The 4 mA copies take up to 131 ns to settle after TRIMEN rises (ss_hot, train bench termination run, schematic), but the trim engine read its first decision after 96 ns.
     - The first decision waits 32 cycles of the 125 MHz clock (256 ns) after TRIMEN. Later steps keep their 12-cycle wait, because a code change settles within 3 ns.
   * - dfe_core
     - A bench of all three decisions found that the error latch, behind the error preamp's gain of 0.52, never decided a 1 even 15 mV above its threshold after holding a 0. This is why the lane's error line held still.
     - Not repaired in the landed design. A reworked error path (four DLEV DACs in parallel, 120 ohm degeneration and 160 ohm loads for a gain of 1.14 to 1.19 over the four corners, an idle copy of the DAC drains on the other emitter, a data sampler as the error master), with the summer and data samplers as landed, decided both ways, and the tt lane on it ran error-free with its error line toggling (8 edges on the line, 34 at the error flop, 0 errors in 334 bits, lane bench, schematic, 2026-12-20). A first rework that also cascoded the summer with twelve devices a side lost its operating point in the ctle bench and the train bench's AC run. The rework is not landed, for the DAC sweep failure below.
   * - train bench
     - Training timed out in the trim step at ss_cold and ff_cold (train bench, schematic), because the link table's one settle count took the copies' settling after TRIMEN (98 ns, 25 words) and the harness then held the comparator at every step, which the engine clocks 24 words after a code change.
     - The count is taken from a code change's settling (3 ns at most). The settling after TRIMEN is met by the engine's 64-word first wait against 131 ns at ss_hot, which the harness does not simulate. With the count at 1 word the ss_cold and ff_cold tables train to TRIM 17 and 12 in 32,257 and 32,035 word clocks.
   * - train bench
     - With the h1 DAC's steering pair reversed (the planted fault of the h1 DAC), the dfe deck's h1 step, which starts from both flops at 1 with a 60 mV input below h1, left the odd flop at 1, so its measure found no crossing and the train bench stopped on a failed run. A firmware error code also stopped the bench with no figure at all.
     - The train bench takes the DAC's sign from its own level sweep and, when it is negative, starts the even flop and its sampler at 0, which launches the same step. A firmware error is printed with the figures at the codes the logic left, and word_clocks is then not given. With the fault, tt gave fw_status 3 and an opening of -329.7 mV, and ff_cold fw_status 0 and -42.7 mV (train bench on a patched copy, schematic, 2026-12-20). In the CI run of 2026-12-20 the fault gave -329.7, -345.0, -290.5 and -42.7 mV at tt, ss_hot, ss_cold and ff_cold, with fw_status 3, 3, 3 and 7.
   * - firmware
     - In that ff_cold run the firmware returned success with the h1 code at its top (63), although the model's opening at 1e-12 was -42.7 mV, because the final PRBS7 check of 262,144 bits does not reach that tail.
     - The LMS step returns error 7 when the h1 or DLEV code is left at its top. On the link table of that run the firmware now returns 7. The four corner tables of the last CI run still train, to the same codes in 4 more word clocks.
   * - termination run
     - In three of eight tt mismatch samples the AC operating point of one TRIM code was lost (samples 2, 4 and 7 at codes 45, 49 and 5), so term_p_mismatch and term_n_mismatch gave no figure. With TRIMEN low the replica copies and the preamp tail are off, so the replica leg, its level diodes and the preamp emitters float on a few pA of leakage. KLU takes that nearly singular matrix as singular, and whether gmin stepping then gets through depended on the mismatch draw.
     - The 64-code AC loop runs on Sparse 1.3 and the comparator transient stays on KLU. All 768 operating points of the 8 samples and the four corners are found, every leg figure that KLU found is unchanged, and the decisions are the same to the byte (train bench, schematic, 2026-12-20).
   * - termination run
     - Under mismatch at ss_hot, where no row is judged, the comparator transient stopped with too small a time step on the VTERM follower near the trip point in all three samples tried, on either solver.
     - Not repaired. The 8 tt samples and the four corners run through. It stands on the pending list.
   * - termination run
     - The run took about 60% of a train bench, because its AC loop ran all 64 codes and its comparator transient stepped all 64 codes after the 250 ns wait for TRIMEN (987 ns), although the trim engine ends next to the trip code and only its legs are judged. Each of the 8 mismatch samples also ran the whole train bench, although only the trimmed legs are judged on a sample.
     - A bisection on the sign of the latch input at the operating point (six or seven operating points with TRIMEN high) locates the trip code. One transient then raises TRIMEN with the first of seven codes around it applied and steps them one at a time as the engine does, and the AC runs at those seven codes. Codes below the window take the bisection's 1 and codes above it its 0, and a window that does not hold the change from 1 to 0 fails the run. The run now takes 48 to 55 CPU s against about 350 s (tt, train bench, schematic, 2026-12-21, on a loaded host), and every figure of the four corners is the same as before: TRIM 27, 17 and 12 at tt, ss_cold and ff_cold with 49.70, 49.82 and 50.03 ohm and 9.77, 9.19 and 10.28 dB. A mismatch sample runs this termination run and the RTL trim engine under Verilator on its own decisions (a trim table, harness --run trim), and nothing else.
   * - dfe bench
     - At x_ff_slow_passives (ff, -10 C, 2.625 and 1.26 V, wcs passives, bcs HBT) the deck found no operating point: dynamic and true gmin stepping, source stepping and the transient operating point all failed after a NaN in the npn13G2 self-heating. The bias input IB starts at 0 V, where the core's diode is off and the ideal 100 uA source drives the first Newton steps far from any bias. At the locked corners every one of the deck's 18 analyses also failed plain Newton and was rescued by gmin stepping.
     - Every operating point starts with a nodeset of 0.5 V on IB, between the diode's 0.452 V (ff, -10 C) and 0.553 V (ss, 105 C). The corner converges by plain Newton in 0.5 s. The four corners give the same figures within 0.03 ps, and nine of the 12 tt samples the same offsets within 2 uV; three moved by up to 0.62 mV, because a held latch starts balanced or resolved depending on the path to the operating point (latch_offset -2.86 to 4.60 mV, dfe bench, schematic, 2026-12-21). That dependence is on the pending list.
   * - train bench
     - At x_sf_hot_low the DAC sweep's first operating point failed (dynamic and true gmin, source stepping and the transient op) with a NaN in the temperature limiting of a summer input device. Each npn13G2 carries a self-heating node that starts at 0 V, and the first Newton steps load the power of junctions that are not yet consistent onto it. Plain Newton failed at every corner, and the start rested on the stepping, whose margin was narrow (itl2 of 200 also gives each dynamic gmin step 200 iterations). Under two mismatch draws outside the locked seeds the same sweep failed at the same device.
     - Both DAC decks hold the thermal node of each of their 18 npn13G2 at 0 by a nodeset, which acts only through the first iterations. The sweep runs through at x_sf_hot_low and under all eight draws tried, the four corners train to the same codes with the DAC levels the same within 1.7 uV, and the DAC run takes 14 s of CPU against 47 s at tt (train bench, schematic, 2026-12-21).
   * - lane bench
     - After the start aids released, IBDFE was still 4.4 mV below its operating point over the compared window at ss_hot and VC moved by 89 mV (means over one word), so the DFE core's currents were about 10% off while the lane was compared. The bias deck's levels are the lane's own DC levels (every tail and DAC gate added to it moved IBDFE by 0.010 mV). The drift is the release itself: each opening switch leaves charge on its net (IBDFE -8.8 mV, PC -33 mV, VC -170 mV at 5.6 ns), and IBDFE's 25 pF of tail gates, the 56 kohm VC divider and the bias block's own loop take tens of ns to recover. A deck of the bias block and the IB loads alone reproduced the lane's errors at 30.9 ns within 0.6 mV.
     - Each hold switch is sized to its net's gate load (1 um for each 30 um2 of gate, 1 to 50 um), and each hold level is set so that the net sits at its operating point 1 ns after the switches open. The lane finds those levels on a release deck of the bias block, term and every kit device with a terminal on a held net, started and released as the lane is, in six passes (170 to 183 s of CPU a corner in the CI run of commit e384879, printed as start_cpu_s). IBDFE then drifts 0.28 mV at ss_hot and 0.34 mV at tt, and every held net but IBTERM, IBCTLE and VC stays within 0.5 mV (lane, schematic, 2026-12-21). Those three are on the pending list.
   * - phase_div8
     - With an NMOS on every PMOS stack node and DB1 made as an inverter of D1, the counter ran nine states a cycle at ss_hot (PH every 4.5 ns), because DB1 came one gate later and the self-correction path into the first master became too slow.
     - The gate that makes DB1 in parallel with D1 is kept, and its own stack node NO1 is held by two NMOS in series.
   * - termination run
     - At x_sf_hot_low the replica comparator was still unresolved 4 ns after its clock at its exact trip code (TRIM 40, OUTA 0.635 V against OUTB 0.618 V), between a 1 at TRIM 39 and a 0 at TRIM 41, and the bench refused it.
     - That is a metastable decision of a noiseless transient, which noise settles on silicon. A decision left unresolved between a 1 below and a 0 above is written x in the link table, and the harness draws it from its seed at every clocked read, so the trim engine ends at either code. An unresolved decision anywhere else still fails the run, and the resolve time is judged on the resolved codes.
   * - lane bench
     - The h1 DAC was 45 mV short at the first compared bit at ss_hot and reached its level only after about 16 ns, which took the transistor eye 29.4% below the model's. The DAC cascode gate VC in dfe_core is set by a divider of about 56 kohm, which the start aids did not hold, and it charges its gates with an 8 ns time constant (a dfe_core start-up transient at ss_hot gave VC 1.03 V at 8 ns against its 1.616 V operating point). A cursor fit over the compared window put the whole gap on the d[k-1] term, and compression, sampling phase and the other cursors within 5 mV.
     - VC is held with the bias nets, at its level from an operating point of the divider's own kit resistors, through a kit NMOS switch released with the others. The lane bench now prints the cursors fitted to its summer samples beside the model's.
   * - dfe bench
     - The bench of all six thresholds (not landed, with the reworked error path) gave the even threshold -7.4 mV with no mismatch, because the odd summer's zero crossing fell between the first two points of its sweep, the measure failed and its stale value went into the shared search.
     - The even master's and the odd summer's crossings are interpolated in the control section, and the run prints an error line when neither lies within 40 mV of zero input.
   * - dfe bench
     - With kit NMOS switches holding all six latches (three in the core, three in the demux load) the operating point failed even at tt, and with the core's three alone pulled to VCC - 0.3 V the second DC sweep failed at tt.
     - The demux latches resolve on their own and are left free. The three core latches are pulled to VCC - 0.6 V, the switch gates fall over the first 50 ps of every transient, and gmin steps of a third are used. icc_ma leaves out the switches' current. The operating point is found at all four corners.
   * - dfe_core
     - In the reworked error path, with four DLEV DACs of 1 um units, a 32-code step drew enough gate charge from the shared IB line to pull it 22 mV down at tt (7 mV with one DAC), and the cascode gate dropped 110 mV, so DLEV took over 20 ns to settle to half a code. The train bench failed at tt and ss_hot. A longer settling hold of 48 ns only moved the figure to 33.2 ns at tt and 36.1 ns at ss_hot.
     - Units of 0.3 um and a cascode-gate divider of 90 uA instead of 9 uA. DLEV settles in 7.96 ns at tt and 8.43 ns at ss_hot (0.68 um wide units, train bench, schematic, 2026-12-20).
   * - dfe_core
     - At 0.3 um the unit's current moves against the 1 um bias device over corners. With 0.68 um units the DLEV full scale was 174 mV at ss_cold and 346 mV at ss_hot (dfe bench, schematic), below the main cursor of about 205 mV at ss_cold, where the LMS would leave DLEV at its top.
     - Units 0.95 um wide put the full scale at about 1.4 times those figures, and the DLEV sweep's inputs were spread to 0.62 V to reach the top code at ss_hot.
   * - dfe_core
     - With those units and inputs the train bench's DAC sweep fell back to a transient operating point at ss_cold and ff_cold, the sweep points of the reworked error preamp needing gmin and source stepping one after another (singular matrix at its devices). Each half of the sweep run alone converged, so the failure depends on the path the sweep takes.
     - Not mended, and the reworked error path is not landed. The DLEV units at 0.3 um against the 1 um bias device spread the DAC range 2 to 1 over corners, so a DLEV bias device of the units' own length is the next step.
   * - dfe_core
     - With the three offset DACs in dfe_core (42 kit devices each, every cell with its own magnitude and sign switches), every deck of the core ran about twice as long: the dfe bench 138 s a run against 82 s, the train bench's DAC sweep 49 s against 14 s and its dfe deck 70 s against 36 s at tt (schematic, working runs of 2026-12-21). With the offset bench's own 1,307 CPU s the sign-off on two cores was estimated at about 121 minutes, beyond CI's 120.
     - Not landed. The DACs and the bench are kept in the history (section 5). A DAC with the sign steered once at the top and fewer devices, and a CTLE whose HF input pair is split into Nx=1 devices, are the next steps.
   * - lane bench
     - The lane ran the train bench's block runs and then the release deck of its start one after the other, although the release deck takes no code, and the h1 DAC fault ran its four train benches one after another on one core.
     - The train bench's two chains of block runs (termination, CTLE AC and clock path; DAC sweep and dfe deck) run side by side, and the lane runs its release deck beside training. Each run's CPU is booked from its own rusage. The ss_cold train bench then gave every figure of the CI run of commit e384879 to the last digit, in 86 s of wall time for 150 s of CPU (schematic, 2026-12-21).

2 Attempts on unmet rows
========================

A row still missed stays on the pending list with its best figure. Each attempt is recorded below with what was changed and the figure it gave.

.. list-table::
   :header-rows: 1
   :widths: 15 10 45 30

   * - Row
     - Attempt
     - Change
     - Figure (run)
   * - prbs_tt
     - 1
     - Plain operating point of the whole lane at tt, then with rshunt = 1 Gohm, with 50 to 100 gmin and source steps, with KLU, and with noopiter.
     - No operating point (gmin and source stepping fail; KLU exits with an error). Schematic, tt, ngspice 45.
   * - prbs_tt
     - 2
     - Nodesets for every node: the front end, DFE and dividers from their own converged operating point, and the demuxes and CMOS back end from a 4 ns transient that settled them with those inputs held.
     - No operating point within 7 minutes. Schematic, tt.
   * - prbs_tt
     - 3
     - Start from the supplies instead (uic, supplies ramped over 1 ns), then initial conditions on every node, internal device nodes included.
     - The ramp runs, but the bias block's large 4 um mirrors, charged from 100 uA, leave the block tails off after 3.5 ns. With initial conditions the first time point fails at the VTERM follower. Schematic, tt.
   * - prbs_tt
     - 4
     - Transient operating point by optran with supply ramps of 5 to 50 ns and steps of 0.2 to 2 ns, with the bench clock running and held.
     - None finished within 7 minutes of CPU. Schematic, tt.
   * - prbs_tt
     - 5
     - Start from zero with bench start aids released before data reaches the pads: supplies and IREF ramped over 2 ns, the bias nets held at the bias block's own operating point through kit NMOS switches opened between 4.5 and 5.5 ns, current kicks on every latch and the phase counter until 4.5 ns, the clock from 5.5 ns and the pattern from 3.5 ns. Codes and sampling phase from the first-cut model (GHF 11, H1 42, DLEV 49, TRIM 26 from the term deck).
     - Met: 0 errors in 334 word bits, inner eye 371 mV at the summer output, 11.4 pJ/bit. Schematic, tt, `signoff sim signoff/lane.toml lane --corner tt`, 2026-12-20.
   * - model_agreement
     - 1
     - First-cut model: pulse response at the summer output from the channel's S21 and the lane's own pad, CTLE and summer AC runs, h1 applied as f d[k-1] + (1 - f) d[k-3], codes and phase chosen on it.
     - Model eye against the transistors' 11.0% (tt), 30.6% (ss_hot, 352 against 270 mV), 8.1% (ss_cold), 4.5% (ff_cold). Missed at ss_hot. Model and schematic, lane bench, 2026-12-20.
   * - model_agreement
     - 2
     - The link model of the train bench: CTLE and summer AC at every GHF code with GLF at maximum, the h1 and DLEV DAC levels at every code, the settled fraction, with the CTLE retuned for the lane's load (peak 5.26 to 6.70 GHz) and the codes trained by the RTL and firmware on that model.
     - 8.7% (tt), 29.4% (ss_hot, 322 against 249 mV), 15.0% (ss_cold), 4.1% (ff_cold). Still missed at ss_hot, where the model's eye stays above the transistors' by about as much as before. Model and schematic, CI run of 2026-12-20.
   * - model_agreement
     - 3
     - The lane's start aids hold the DAC cascode gate VC of dfe_core with the bias nets (failure row of the lane bench above). The model is unchanged.
     - Met at the corners run: 8.25% at ss_hot (297.9 against 322.5 mV), 7.22% at tt (354.9 against 380.5 mV), 12.20% at ss_cold (267.9 against 300.6 mV). Model and schematic, lane bench, 2026-12-20.
   * - model_agreement
     - 4
     - As attempt 3 with the VC hold switch narrowed from 50 to 2 um, which cuts the kick on VC at the release from 172 to 15 mV.
     - 7.64% at ss_hot (299.6 against 322.5 mV). Schematic, a scratch run of the lane deck outside signoff with the codes of attempt 3. Not landed, because the drift left after the release comes from the bias block's own recovery (IBDFE 2.7 mV low at 30 ns), not from VC.
   * - term_p_mismatch, term_n_mismatch
     - 1
     - The termination run's AC loop on Sparse 1.3 instead of KLU (failure row of the termination run above).
     - Met: 49.65 to 50.38 ohm (term_p) and 49.51 to 50.32 ohm (term_n) over the 8 tt samples, TRIM 26 to 28. Schematic, train bench, 2026-12-20.
   * - latch_offset (all three decisions)
     - 1
     - A dfe bench that bisects all six thresholds (even, odd and error, each after a held 1 and a held 0) at the summer inputs and refers them to the summer output through the summer's own DC transfer in the same run, the flops loaded by the first demux latches. Circuit changes with it: twelve Nx=1 input devices a side in the summer with a cascode at VCC, the error path of the failure row above, and sampler loads of 100 instead of 150 ohm so the held state clears in one track phase.
     - Mean -1.05 mV, 3 sigma 15.3 mV over 12 samples at tt (even 9.0, odd 12.9, error 8.4 mV at 3 sigma), against the specification's 6 mV. The summer's own offset fell from 3.19 to 1.30 mV sigma. h1_settle met at tt, ss_hot and ff_cold (38.6, 47.9 and 31.8 ps). Schematic, dfe bench, 2026-12-20.
   * - latch_offset (all three decisions)
     - 2
     - As attempt 1, with the matched idle drains on the error preamp's other emitter and the faster preamp.
     - Error decision at zero mismatch from +2.04 and +3.32 to +0.24 and +1.53 mV, error 3 sigma 8.4 mV (the first error design gave about 20 mV). Schematic, dfe bench at tt.
   * - latch_offset (all three decisions)
     - 3
     - Sampler hold pair 4 to 10 devices a side and data pair 8 to 12 a side.
     - The memory split grew to 7.9 mV (even -1.57 and +6.33 mV on two seeds) and settle_ps rose to 44 ps at tt. Reverted. The remaining offset is the data sampler's own (2.5 to 4 mV sigma). None of the three attempts is in the landed design: with the reworked core the operating point of the ctle bench and of the train bench's AC run failed gmin and source stepping at tt, and the dfe bench's own failed at ss_cold.
   * - latch_offset (all three decisions)
     - 4
     - The reworked error path alone (the summer and data samplers as before), with the dfe bench of all six thresholds, the flops loaded by the first demux latches.
     - -19.64 to +27.18 mV, mean and 3 sigma over 12 samples at tt, against the specification's 6 mV. Thresholds after a 1 and after a 0 (mean, sigma): even 0.32 and 2.66 mV (3.69, 3.84), odd -3.20 and 0.92 mV (4.70, 4.57), error 2.70 and 4.98 mV (4.61, 4.69); the summer's own offset -1.66 mV mean, 3.18 mV sigma. Most of the miss is the summer's own offset and a memory split of 2.5 to 4 mV in the data samplers, 7.5 to 11 mV at ss_hot, by which each decision leans towards the one before. Schematic, dfe bench, 2026-12-20, 0.68 um DLEV units. Not landed (failure rows of dfe_core above).

   * - thin_oxide_vmax
     - 1
     - phase_div8: a 0.3 um NMOS on each of the 16 PMOS stack nodes, gated by its data PMOS's gate, and DB1 as an inverter of D1. capture8: a 0.3 um NMOS that holds U low on DS, a weak 0.3 um PMOS keeper on Y and the Y precharge PMOS halved to 0.5 um.
     - 1.386 V at ff_cold against 1.504 V before (clock bench, schematic, 2026-12-21), every demux and capture margin positive (capture 276.0 ps setup, 213.8 ps hold), 1.1% more CMOS supply current. The peak moved to driven nodes: the divider's slave outputs (1.385 V), the capture8 delay line (DLY4 and DLY5 1.367 V) and the slave stack nodes (1.358 V). At ss_hot the counter failed (failure row of phase_div8 above).
   * - thin_oxide_vmax
     - 2
     - Attempt 1 with the divider's slave clock PMOS and the DS driver halved.
     - Slave outputs 1.325 V and stack nodes 1.322 V, but the delay line stayed at 1.369 V, so the peak did not move (scratch deck of the two blocks at ff_cold, schematic). Not kept, because both halvings move the PH and DS delays.
   * - thin_oxide_vmax
     - 3
     - Attempt 1 with the original DB1 gate and NO1 held by two NMOS in series.
     - Landed. The counter steps every 4.00 ns at ss_hot (scratch deck of the two blocks). Lane: 1.316 V at tt, 1.251 V at ss_hot and 1.386 V at ff_cold, at xph.qb2, xcap0.dly5 and xph.qb1, every bit right (0 errors in 326, 278 and 326 bits), capture margins at least 273.2 ps setup and 190.8 ps hold. Clock bench at ff_cold: 1.386 V, capture 275.5 ps setup and 214.7 ps hold. Schematic, signoff sim lane and clock, 2026-12-21. The remaining overshoot of driven nodes at ff_cold needs slower edges on those nodes and a retuned DS delay at every corner.
   * - ci_time (two cores within 100 minutes)
     - 1
     - Mismatch samples of the train bench run the termination run and the RTL trim engine alone, the termination run decides a window of seven codes that a bisection locates, the CTLE AC runs at the four searched GHF codes, and the DAC decks start with the thermal nodes held (section 1).
     - The CI run of 2026-12-21 pinned to two cores (commit 52745d2) took 110.3 minutes (CI time 6,619 s) against about two and a half hours estimated before, the sign-off's spec checks 94 minutes of it. The lane transients (6,754 CPU s, 3.04 to 3.78 s a bit, two corners at a time) and the lane's release deck (686 CPU s, added in the same round) are most of it. Missed by about 10 minutes, within CI's 120 minutes.
   * - ci_time (two cores within 100 minutes)
     - 2
     - The dfe deck's copy that training runs (in the train bench, the lane bench and the h1 DAC fault, twelve runs) takes no step of the even-latch offset search, which training does not read (37 s of 69 s at tt). The release deck's secant step was tried for the same purpose and not kept (held-net drift, attempt 5). The CI run was made with no other simulation on the host.
     - Met. The CI run of 2026-12-21 pinned to two cores (commit e384879) took 97.7 minutes (CI time 5,864 s), the sign-off's spec checks 84.3 minutes and its fault checks 11.1 minutes. The lane transients took 6,102 CPU s (2.78 to 3.28 s a bit) against 6,754, and the train bench's dfe runs 28 to 52 s against 47 to 110 s. Every figure of the spec and fault checks was the same as in the run of attempt 1. Within 100 minutes by 2.3 minutes; the specification's aim of 30 minutes is still missed.
   * - ci_time (two cores within 100 minutes)
     - 3
     - The train bench's two chains of block runs run side by side, and the lane runs its release deck beside training (section 1, lane bench). The same round added the offset engine's step, the phase search over the main lobe and the reading of ERR[7:0], and left out the offset DACs and the offset bench (section 5).
     - Met. The CI run of 2026-12-21 pinned to two cores (commit 611e889) took 80.1 minutes (CI time 4,806 s), the spec checks 72.4 minutes and the fault checks 5.4 minutes against 11.1. The lane transients took 5,260 CPU s (2.47 to 2.88 s a bit). The aim of 30 minutes is still missed.
   * - held-net drift
     - 1
     - Hold levels corrected by the error 0.1 ns after the switches open, 50 um switches (release deck at ss_hot).
     - The slow nets settled, but the small IB nets recover within the gate ramp and their levels ran away (IBL0 85 mV high after three passes). Scratch runs, schematic.
   * - held-net drift
     - 2
     - Error taken 1 ns after the release, with a gain per net from its last two passes.
     - PC follows IREF and PG more than its own level, its gain came out near zero and its level swung by 95 mV. Residual 1.0 mV. Scratch runs, schematic.
   * - held-net drift
     - 3
     - Switches of one to five 10 um fingers, one correction a pass.
     - Every net within 0.5 mV in a 31 ns release deck, but VC's kick depends on its cascodes' bias in the deck (-90 to -155 mV against -170 mV in the lane). Scratch runs, schematic.
   * - held-net drift
     - 4
     - Switch width in proportion to the net's gate load (VC 1.8 um), six passes (the landed bench).
     - Release deck within 0.5 mV on every net. In the lane IBDFE, IREF, PG, PC and 17 IB nets within 0.5 mV, and IBTERM, IBCTLE and VC at 2.75, 2.90 and 5.18 mV (ss_hot) and 1.48, 1.99 and 6.13 mV (tt). Model agreement 5.99% at ss_hot and 5.11% at tt against 8.25% and 7.2% before (lane, schematic, 2026-12-21, trained codes of an earlier run at the same corner).
   * - held-net drift
     - 5
     - Attempt 4 with five passes, each after the first a secant step on the net's own slope, the slope bounded to 0.3 to 1.0 (a net's settled level moved by only 0.06 to 0.9 of a move of its hold level, and the held nets' coupling through the bias block gave early slopes of -38 to +35).
     - Release deck residual 1.03 to 1.31 mV at the four corners against 1.55 to 2.25 mV after six plain passes in the CI run of 2026-12-21, and 31 s less CPU a corner. In the tt lane every other figure stayed within its run-to-run spread, but IBCLK drifted 0.61 mV against 0.36 mV and IBCTLE 2.25 against 1.99 mV, while IBDIV, IBDMX and PC drifted less. A closer level 1 ns after the release does not make a flatter net over the compared window, so it is not kept (signoff sim lane at tt and scratch runs of the release deck, schematic, 2026-12-21).
   * - error_decisions, error_compared
     - 1 to 4
     - The error path rebuilt in four steps (section 4.5): a preamp gain of at least 1, four DLEV DACs on a bias diode of their own units, a data sampler as the error master behind a delay stage, keep-alive units and a replica cascode bias.
     - On the dfe bench of attempt 4 the error decision turned both ways within 4.5 mV of DLEV and sampled within 2.2 ps of the even sampler at every corner. The tt lane of attempt 3 gave error_wrong 0 of error_compared 30 with hbt_vce 1.868 V, and that of attempt 4 stopped at 27.0 ns at the error demux's last latch (schematic, 2026-12-21). Not landed. The landed lane reads ERR[7:0] of the earlier error path.
   * - decision_offset_even, _odd, _error
     - 1 to 10
     - Offset DACs and the offset bench (section 5.6), the engine's walk inside one transient, units copied from the core's bias unit.
     - -20.6 to +21.0, -22.4 to +23.2 and -23.7 to +23.9 mV at 3 sigma over 11 of the 12 tt samples against 6 mV (offset bench, schematic, 2026-12-21). Missed, set mostly by the CTLE's offset, which moves by up to 12.4 mV with GHF. Not landed, because the DACs' 126 kit devices doubled the CPU of every deck of the core (dfe bench 138 s a run against 82 s at tt, the train bench's block runs 200 s against 115 s), which with the bench's own 1,307 s would have put CI on two cores at about 121 minutes.

3 Crossed corners
=================

The short block benches were run once at corners that cross the locked ones within the specification's ranges (supplies 5% either way, -10 to 105 C junction, and the kit's process, resistor, capacitor and HBT corners set against each other). These runs are outside CI and use a scratch configuration that adds the six corners below to the sign-off configuration (`signoff sim CONFIG BENCH --corner X --samples 0`, schematic). The runs of 2026-12-21 below were made with the dfe bench's IB nodeset, the DAC decks' thermal nodesets and the termination run's seven-code window.

.. list-table::
   :header-rows: 1
   :widths: 22 34 22 22

   * - Corner
     - Settings
     - ctle: peak (GHz), boost (dB)
     - dfe: h1 settling (ps)
   * - x_ss_cold_high
     - ss, -10 C, 2.625 and 1.26 V, resistors, capacitors and HBT wcs
     - 5.44, 12.98
     - 33.5
   * - x_ff_hot_low
     - ff, 105 C, 2.375 and 1.14 V, all bcs
     - 6.47, 13.21
     - 24.9
   * - x_ss_fast_passives
     - ss, 105 C, 2.375 and 1.14 V, resistors and capacitors bcs, HBT wcs
     - 6.25, 12.57
     - 32.8
   * - x_ff_slow_passives
     - ff, -10 C, 2.625 and 1.26 V, resistors and capacitors wcs, HBT bcs
     - 5.57, 13.38
     - 26.8
   * - x_sf_hot_low
     - sf, 105 C, 2.375 and 1.14 V, all wcs
     - 5.14, 12.32
     - 36.8
   * - x_fs_cold_high
     - fs, -10 C, 2.625 and 1.26 V, all bcs
     - 6.85, 13.66
     - 22.7

Every figure meets its row. The dfe bench at x_ff_slow_passives, which found no operating point before (2026-12-20), converges with the IB nodeset (section 1).

The train bench met every row at all six crossings, as the following table gives (opening from the model, the rest from the schematic, 2026-12-21). At x_sf_hot_low the replica comparator was left unresolved at its trip code 40, which the bench now takes as metastable and the harness draws (section 1). return_loss_stretch, which gates nothing, misses at four of them as at the locked corners.

.. list-table::
   :header-rows: 1
   :widths: 22 16 14 14 14 20

   * - Corner
     - opening (mV)
     - word clocks
     - term (ohm)
     - RL (dB)
     - TRIM/GHF/GLF/H1/DLEV
   * - x_ss_cold_high
     - 306.4
     - 29,971
     - 49.77
     - 9.42
     - 38/11/7/46/47
   * - x_ff_hot_low
     - 305.7
     - 31,321
     - 49.78
     - 10.11
     - 16/11/7/37/43
   * - x_ss_fast_passives
     - 226.6
     - 27,477
     - 49.86
     - 9.96
     - 19/11/7/34/37
   * - x_ff_slow_passives
     - 414.0
     - 28,047
     - 49.78
     - 9.56
     - 32/11/7/52/52
   * - x_sf_hot_low
     - 278.4
     - 27,095
     - 49.87
     - 9.27
     - 40/11/7/40/37
   * - x_fs_cold_high
     - 337.8
     - 31,287
     - 49.90
     - 10.24
     - 14/11/7/45/53

At x_ff_hot_low the clock bench stops at 14.08 ns on too small a time step at the error demux's last latch (xdmxr.xla3.xqc2), after a NaN in the npn13G2 self-heating, and the lane stopped at the same device at 11.7 ns (2026-12-20). A rerun that saved every node found nothing out of range: the largest Vce is 1.06 V, the largest base-collector forward bias 0.32 V, and the same latch of the even demux tracks it within 2 mV. It is a numerical failure of trapezoidal integration. With gear integration the clock bench ran past it to 30 ns, but its figures at the four locked corners under gear have not been compared, so the bench keeps trapezoidal integration and the case stays on the pending list.

The clock bench, with the phase divider and capture row as landed, met every margin at the other five crossings, as the following table gives (schematic, 2026-12-21). Its thin_vmax_v exceeds 1.32 V at the three cold crossings with high supplies, as the lane's does at ff_cold (pending list, thin_oxide_vmax).

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 14 14

   * - Corner
     - demux, worst setup and hold (ps)
     - capture setup and hold (ps)
     - PH delay (ps)
     - thin_vmax_v (V)
   * - x_ss_cold_high
     - 75.4, 42.6
     - 278.4, 205.3
     - 651.7
     - 1.396
   * - x_ss_fast_passives
     - 75.4, 42.3
     - 305.1, 179.5
     - 808.2
     - 1.251
   * - x_ff_slow_passives
     - 73.7, 45.7
     - 270.7, 221.5
     - 487.7
     - 1.386
   * - x_sf_hot_low
     - 77.4, 39.6
     - 274.8, 211.9
     - 674.1
     - 1.248
   * - x_fs_cold_high
     - 71.9, 48.5
     - 289.6, 199.5
     - 556.6
     - 1.383

At x_ff_hot_low the clock bench stopped again at 14.08 ns at xdmxr.xla3.xqc2, as described above.

The lane ran at x_sf_hot_low and x_ff_slow_passives, the two crossings where a bench had failed before, on the codes trained there (signoff sim lane, schematic, 2026-12-21). At x_sf_hot_low it carried 326 bits with no error, an inner eye of 309.2 mV, model agreement 6.9%, 9.82 pJ/bit and thin_vmax_v 1.245 V. At x_ff_slow_passives it carried 326 bits with no error, 465.8 mV, 5.7%, 11.71 pJ/bit and 1.386 V. Capture margins were at least 268.1 ps setup and 214.6 ps hold at both. The largest held-net drift was 5.26 and 9.43 mV (VC).

Earlier runs of 2026-12-20, before the changes above: the clock bench met every margin at x_ss_cold_high (demux at least 75.4 ps setup and 42.6 ps hold, capture 288.6 and 194.0 ps), and the lane at x_ss_fast_passives carried 334 bits with no error (eye 259.2 mV, model agreement 5.4%, 10.02 pJ/bit).

4 Error path rebuilt, kept in the history and not landed
========================================================

The rebuilt error path below was run on the schematic and first kept in the project's history, because the tt lane on it stopped on too small a time step at the error demux's last latch. It is now landed, with the changes of section 8.1. The commits named below are in that history.


4.1 Design
----------

The error path was rebuilt in dfe_errpre, dfe_errclk, dfe_idac and the error section of dfe_core. The error preamp has 200 ohm loads over 130 ohm of degeneration, with two Nx=1 input devices a side and a tail of 19 bias units. Four DLEV DACs draw their current from the emitter of the INN side, so the outputs cross where the summer output equals that current times 130 ohm. Four idle copies of the DAC load the other emitter. Each DAC has 63 binary units of 1 by 0.3 um behind a thick-oxide cascode, and four more units that stay on at every code. The units copy a bias diode of nine such units, and their cascode gate VCL is set by a replica one cascode Vgs above that diode, so the units work at the diode's own Vds. The error master is a data sampler (dfe_sampler) clocked through dfe_errclk, a CML pair with the preamp's 200 ohm rppd loads and 38 fF of MIM per side, followed by emitter followers to clock level. The error slave is the dfe_latch on CK8 as before. The DAC cascode divider VC now draws 90 uA and serves the h1 DACs and the bias chain only.

The dfe bench gained two checks of the error decision. With the clock running and DLEV at code 63, the input ramps 30 mV either side of the DLEV crossing and back, and the bench prints the summer output less DLEV where the error flop turns to 1 (error_up_mv) and back to 0 (error_down_mv). With DLEV at code 0, a step of the input from -50 to +50 mV is moved in time by bisection until each decision just takes it, and the bench prints the even sampler's instant (even_instant_ps, the step's midpoint at the input less the CK8 crossing) and the error decision's instant less the even one (error_instant_ps). The train bench's copy of the dfe deck skips both checks.

The lane reads ERR[7:0] as it reads DATA[63:0]. ERR[p] is the error decision on word bit 8p, and each one is compared with the sign of the even summer sample of that bit less DLEV's level at the trained code, taken from the train bench's DAC sweep. Only samples more than 15 mV from that level are judged. The lane prints error_wrong and error_compared beside error_flop_edges. Known-answer tests of the comparison and of the ERR reading are in tests/test_figures.py.

4.2 Results
-----------

The figures of the committed design (commit 0e95bed and later) are given in the following table. Every figure is from the schematic, from `signoff sim signoff/lane.toml dfe --corner C --samples 0` or `... train --corner C --samples 0`, 2026-12-21. At tt the train figures come from the training inside the lane bench's run.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - tt
     - ss_cold
     - ff_cold
     - ss_hot
   * - error_instant_ps (dfe)
     - +1.88
     - +2.03
     - +2.19
     - +2.19
   * - even_instant_ps (dfe)
     - -22.89
     - -22.89
     - -18.98
     - -27.42
   * - error flop turns to 1, mV from DLEV (dfe, code 63)
     - +1.13
     - -0.06
     - -1.07
     - +4.45
   * - error flop turns to 0, mV from DLEV (dfe, code 63)
     - -1.58
     - -3.03
     - -2.15
     - -1.82
   * - DLEV at code 63, mV (dfe)
     - 340.5
     - 292.9
     - 328.5
     - 348.9
   * - settle_ps, h1_settle (dfe)
     - 30.06
     - 31.57
     - 23.91
     - 38.61
   * - icc_ma (dfe)
     - 24.18
     - 23.29
     - 25.24
     - 23.26
   * - preamp gain at its crossings (train)
     - 1.24
     - 1.18
     - 1.26
     - not run
   * - DLEV at code 63 over the largest main cursor (train)
     - 1.40 (341.1 against 243.5 mV)
     - 1.43 (292.3 against 203.9 mV)
     - 1.24 (328.7 against 265.4 mV)
     - not run
   * - DAC sweep points that needed gmin stepping (train)
     - 12, none by source stepping or transient
     - 26, none by source stepping or transient
     - 6, none by source stepping or transient
     - not run
   * - opening_mv, word_clocks (train)
     - trained in the lane bench (codes only)
     - 235.9, 29,175
     - 348.1, 29,969
     - not run

The train bench was not run at ss_hot on the committed design.

4.3 Design failures
-------------------

Each failure met while the path was rebuilt is listed in the following table with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Block
     - Failure and cause
     - Fix
   * - dfe_errpre
     - With 160 ohm loads over 120 ohm and one input device a side, the preamp's gain at its crossings was 0.88 at ss_cold (median over the DLEV codes, train bench DAC sweep, schematic). The emitter and base resistance of one Nx=1 device added about 34 ohm to the degeneration.
     - Two devices a side and 200 ohm loads over 130 ohm. The gain is 1.18 at ss_cold, 1.24 at tt and 1.26 at ff_cold (train bench DAC sweep, schematic).
   * - dfe_core
     - The first DLEV bias mirror used 8 um thin PMOS at VDD. At ss_cold their Vgs of 0.92 V left the 100 uA copy 0.22 V of Vds, and DLEV at code 63 was 245.7 mV against a largest main cursor of 205.0 mV (ratio 1.20, train bench, schematic).
     - 40 um PMOS first, then the bias chain at VCC with a thick-oxide cascode over the copy (row below).
   * - dfe_core
     - With the DLEV cascodes on VC, the unit drains sat 0.28 V above the diode's at ff_cold and 0.06 V below it at ss_cold. DIBL of the 0.3 um units put the current per DAC at 839 uA at ff_cold and 642 uA at ss_cold (scratch operating points of the DAC deck at code 63), so DLEV at code 63 reached 376.6 mV at ff_cold, the summer's own largest output (377 mV), and the dfe deck's DLEV ramp found no crossing there.
     - The DLEV cascodes take VCL from a replica cascode diode stacked on the units' bias diode. The current per DAC is then 733 uA at ff_cold and 653 uA at ss_cold (same scratch decks).
   * - dfe bench
     - After the replica was added, the h1 step's operating point (flops held by .ic) failed gmin and source stepping at ff_cold.
     - Nodesets on the four nodes of the DLEV bias chain. The h1 step then settles in 23.9 ps at ff_cold (scratch copy of the deck).
   * - train bench
     - The top DLEV code's crossing lay beyond the DAC sweep's highest input (0.40 V at the summer input) at tt, so the lane stopped in its training.
     - The sweep's inputs go to 0.58 V. The cubic through four inputs 0.2 V apart is less exact on a bent preamp, up to 1.75 mV on the test's synthetic one.
   * - train bench
     - With the inputs at 0.58 V the DAC sweep needed gmin stepping at 21 of its points at ss_cold and 31 at ff_cold (12 and 15 of them after dynamic gmin failed), though none fell back to the transient operating point (scratch DAC decks of the design before the keep-alive units).
     - See the finding below. Four units always on in each DAC (and in each idle copy, so the current cancels at the crossing) and a sweep that stops at whole codes only.

4.4 The DAC sweep and its path
------------------------------

The sweep points that needed stepping were located by running the DAC deck with unbuffered output, so that each stepping note falls beside the sweep's progress line. They were not spread along the path. Two causes were found, each tested on its own at ff_cold.

- At a fractional code, as the path interpolates the code pins, a switch gate sits between its levels. The half-on switch is then in series with its saturated unit, and the node between the two is very steep. With whole codes only, the stepped points fell from 31 to 13.
- The 13 left were all at DLEV codes 1 to 7 and at the carries near 15 and 16, at every input. There the four thick-oxide cascodes carry under 80 uA each and sit near cut-off, so their source node moves steeply with the code. With four units always on in every DAC, only the first operating point of each sweep needed stepping (2 points).

Half codes with the keep-alive units still needed 25 stepped points. The path matters because each DC sweep point starts from the one before. A sweep run from its middle begins with gmin stepping from scratch and meets a different set of those points, which is why each half of the earlier sweep ran on its own.

4.5 Attempts
------------

Each attempt is listed in the following table with its change and the figure it gave.

.. list-table::
   :header-rows: 1
   :widths: 15 10 45 30

   * - Row
     - Attempt
     - Change
     - Figure (run)
   * - error path (dfe bench)
     - 1
     - Preamp with 160 ohm loads over 120 ohm, one input device a side, 1.9 mA tail. Four DLEV DACs of 1 by 0.3 um units on a diode of nine units, fed through 8 um thin PMOS at VDD. Clock stage with 160 ohm loads, 38 fF of MIM and emitter followers. Error master dfe_sampler. VC divider at 90 uA.
     - tt: DLEV at code 63 317.7 mV, the error flop turned at -1.0 and -3.6 mV from it, error_instant_ps +1.88, even_instant_ps -22.42, settle_ps 29.05, icc_ma 25.29 (dfe bench, schematic). ss_cold: preamp gain 0.88, DLEV at code 63 245.7 mV against a largest main cursor of 205.0 mV, training met with an opening of 237.6 mV in 29,949 word clocks (train bench, schematic).
   * - error path (dfe bench)
     - 2
     - As 1 with 200 ohm loads over 130 ohm, two input devices a side, 40 um bias PMOS, 200 ohm clock stage loads.
     - error_instant_ps +0.78 (tt), +0.94 (ss_cold), +0.47 (ss_hot). DLEV at code 63 367.9, 291.3 and 356.6 mV. Error flop turns at +0.86 and -1.25 mV (tt), +0.06 and -3.04 mV (ss_cold), +4.28 and -1.60 mV (ss_hot). settle_ps 30.17, 31.62, 38.72 (dfe bench, schematic). The lane at tt stopped in training, because the top DLEV crossing lay beyond the DAC sweep's highest input.
   * - error path (train and lane)
     - 3
     - As 2 with four keep-alive units in each DAC, the DAC sweep at whole codes over inputs to 0.58 V, and the dfe deck's DLEV ramp to 0.7 V differential.
     - ss_cold: gain 1.18, DLEV at code 63 287.1 mV against 203.9 mV (ratio 1.41), opening 235.9 mV in 30,639 word clocks, DAC sweep without a transient operating point (25 points by gmin stepping). tt DAC sweep: gain 1.24, DLEV at code 63 365.0 mV. ff_cold: DLEV at code 63 376.6 mV, the summer's own limit, and the dfe deck found no crossing, so training failed. Lane at tt: 0 errors in 326 bits, eye 357.8 mV, error_wrong 0 of error_compared 30, error_flop_edges 22, error_line_edges 0, 11.72 pJ/bit, but hbt_vce 1.868 V at xdfe.xckr.xqa (train and lane benches, schematic).
   * - error path (all benches)
     - 4
     - As 3 with the DLEV cascode gate VCL from a replica over the units' diode, the bias chain at VCC, nodesets on that chain, and a clock stage whose 200 ohm loads hang from a common 447 ohm resistor with no followers and 52 fF of MIM.
     - dfe bench: error_instant_ps +1.88 (tt), +2.03 (ss_cold), +2.19 (ff_cold), +2.19 (ss_hot), the error flop turning both ways within 4.5 mV of DLEV at every corner, h1_settle 30.06, 31.57, 23.91 and 38.61 ps. Train: gain 1.18 (ss_cold) and 1.26 (ff_cold), DLEV over the largest main cursor 1.43 (ss_cold), 1.40 (tt, lane bench training) and 1.24 (ff_cold, missed). Lane at tt: stopped at 27.0 ns on too small a time step at xlane.xdmxr.xla3.xqc2, the error demux's last latch, after a NaN in the npn13G2 self-heating, so no lane figure (schematic, lane bench, 2026-12-21).

4.6 Open items
--------------

DLEV at code 63 reaches only 1.24 times the largest main cursor at ff_cold, where the summer's own output tops out near 377 mV, so the window for DLEV's full scale there is 345 to 377 mV. The units still spread by 12% between ss_cold and ff_cold against the summer's swing. A unit current set by a voltage across rppd, so that it tracks the summer's loads, is the next step.

The lane of the committed design stopped at tt on too small a time step at the error demux's last latch (xlane.xdmxr.xla3.xqc2) after a NaN in the npn13G2 self-heating, the failure already met at x_ff_hot_low. The error rows are therefore measured only on the design of attempt 3 (0 wrong of 30 at tt). Training was not run at ss_hot on the committed design, and no lane ran at the other corners.

The captured error line held still in the tt lane of attempt 3 (error_line_edges 0) while the error flop toggled 22 times. The line retimes one even decision in four, and with DLEV near the middle of the 1 level few of those are 1. The compared decisions were therefore mostly those of 0 bits far below DLEV.

The DLEV bias nodes VBL and VCL are not held through the lane's start. VBL carries about 4.8 pF of unit gates and charges at 100 uA.


5 Offset DACs and offset bench, kept in the history and not landed
==================================================================

The offset DACs and the offset bench below were built and run on the schematic and are kept in the project's history (the merge of the offset DAC branch and its revert), because they put CI on two cores beyond its 120 minutes (section 2, ci_time attempt 3). Lighter offset DACs are landed in their place (section 8.3). The offset bench is not landed, and the offset rows stay on the pending list.


5.1 Offset DACs
---------------

Each decision has a sign and magnitude current DAC (dfe_ofsdac) that pulls its
magnitude from one output of its stage: OFSE at SEP/SEN, OFSO at SOP/SON and
OFSR at ZP/ZN. Bit 6 set pulls from OUTP, so a positive code raises the
decision's input, which is the sense in which rtl/offset_engine.sv steps. Each
side has its own thick-oxide cascode at VC and its own binary cells, and every
cell has its own magnitude and sign switches, so the unit does not move with
the code. Eight units on each side are always on, so that a side at code 0
never lets its cascode source float. Every DAC mirrors the core's 100 uA bias
unit. The summers' units are 1.18 by 1 um (14.8 uA) and the error DAC's units
0.6 by 4.6 um, a step of about 0.95 mV at the summer output behind the error
preamp's gain of 0.52. The unit size is a parameter of the subcircuit (wu, lu)
set on each instance.

The unit is not set by a voltage across rppd. That form was built first and
spread more over corners than the rppd loads alone (attempts 2 and 3 below),
so the DACs use the other form that the review allows, a fixed unit with 63
steps either way to spare.

The DAC figures at the four corners are given in the following table. They
come from the offset bench on the schematic, `signoff sim signoff/lane.toml
offset --corner C --samples 0`, on the committed circuit (2026-12-21).

.. list-table::
   :header-rows: 1

   * - Corner
     - Even step (mV)
     - Odd step (mV)
     - Error step (mV)
     - Smallest range (mV)
     - CPU (s)
   * - tt
     - 1.009
     - 1.013
     - 1.018
     - 63.6
     - 77
   * - ss_hot
     - 1.056
     - 1.065
     - 1.097
     - 66.5
     - 109
   * - ss_cold
     - 0.792
     - 0.796
     - 0.901
     - 49.9
     - 85
   * - ff_cold
     - 0.978
     - 0.980
     - 0.964
     - 60.7
     - 83

Every step is within 1.2 mV and every range beyond 48 mV either way. The
summers' ranges at ss_cold (49.9 and 50.1 mV) leave the least margin. The
error step follows the error stage's gain (0.496 to 0.538 over the corners),
so it must be scaled again with any change of the error preamp.

5.2 Offset bench
----------------

The bench (lairrx/offset.py, bench offset) holds the pads idle at VTERM through
two 50 ohm rppd legs and the pads' own rx_pad, with the CTLE and dfe_core wired
and loaded as in the lane and a bench clock at CK8 levels through 50 ohm. The
termination's replica arrays and the clock buffer are left out, because they
bear on no decision at idle and cost most of a run. The whole measurement is
one ngspice run, since a mismatch sample holds within one run only.

The offset engine's rule runs inside one transient, which stops 35 ps after a
sampling edge, reads the decision on its sampler and writes the next code (the
error decision is read on its flop, 65 ps after its edge). Each code is held
for two periods and the last decision read. Even and odd step together and the
error decision after both are done, with GHF 3, GLF 7, H1 and DLEV at code 0.
A decision is done at its second sign change, with its code set to the mean of
the two codes where the sign changed, a half rounded up, as the offset engine
does. The two edges give each decision's offset before calibration and its
hysteresis split. After calibration they give its thresholds after a held 0
and a held 1, each edge taken at the middle of its code step, so the split
and the thresholds carry up to one step of quantization. The thresholds at
GHF 7, 11 and 15 are those at GHF 3 less the change of the chain's offset at
the summer output from GHF 3 (operating points at each code with the
calibrated codes), because the latch's own threshold does not move with GHF.
The DAC steps and ranges come from operating points at full scale either way,
the error step referred to the summer output through the error stage's gain
in the same operating points. The error decision's offset before calibration
is given with every offset code at 0, the even code's share added back.

5.3 Results
-----------

The decision figures over the locked tt samples are given in the following
table (schematic, `signoff sim signoff/lane.toml offset --corner tt`, 12
samples, sample 10 without a figure). That run had the error DAC of attempt 7
(1.126 mV a code at tt). The committed error DAC (attempt 10) was run at the
four corners only, so the error figures of the table are not yet those of the
committed circuit. The even and odd figures are, since the error DAC loads
only ZP and ZN. Each decision figure is the threshold
farthest from zero over both previous decisions and the four GHF codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean (mV)
     - Sigma (mV)
     - Mean +- 3 sigma (mV)
     - Extremes (mV)
   * - decision_even_mv
     - 0.19
     - 6.92
     - -20.57 to 20.96
     - -8.30, 12.88
   * - decision_odd_mv
     - 0.38
     - 7.60
     - -22.43 to 23.18
     - -8.27, 15.03
   * - decision_error_mv
     - 0.12
     - 7.94
     - -23.70 to 23.94
     - -9.66, 15.24
   * - even offset before calibration
     - -3.95
     - 16.23
     - -52.65 to 44.75
     - -31.71, 31.19
   * - error offset before calibration
     - -1.50
     - 30.98
     - -94.44 to 91.45
     - -58.05, 65.42
   * - even, odd, error split
     - 2.87, 3.80, 4.68
     - 1.44, 1.59, 2.54
     - not taken
     - 0 to 8.02
   * - chain offset change, GHF 3 to the farthest code
     - -0.62
     - 5.69
     - -17.68 to 16.45
     - -12.37, 5.77

Sample 10 stopped at 2.665 ns on too small a time step at the CTLE's input
device (xctle.xq1), so the rows are not measured on all 12 samples. CPU was 64
to 192 s a sample (109 s on average), more where the offset is large, because
the walk visits every code from 0 to the edges.

The nominal corners without mismatch gave the following figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - decision_even_mv
     - decision_odd_mv
     - decision_error_mv
     - Splits, even, odd, error (mV)
   * - tt
     - -2.52
     - 2.53
     - -5.60
     - 4.04, 5.06, 10.18
   * - ss_hot
     - -3.70
     - -4.79
     - -7.13
     - 6.34, 8.52, 13.17
   * - ss_cold
     - -1.98
     - -2.78
     - -4.95
     - 3.17, 4.77, 9.01
   * - ff_cold
     - -1.47
     - 1.47
     - 4.34
     - 1.96, 2.94, 8.67

With the committed error DAC the error decision's split reads about twice
what it read with attempt 7's (5.63 mV at tt, 8.25 mV at ss_hot). The long
units put more capacitance on the DAC's cascode source, which may settle more
slowly within the two periods a code. This was not checked.

The three rows are missed. The miss is set by the CTLE. The chain's offset at
the summer output moves with GHF by up to 12.4 mV from GHF 3 to GHF 15 (5.7 mV
sigma over the 11 samples), and the offsets before calibration (16 mV sigma,
even and odd alike) come mostly from the CTLE. Both follow the degeneration
monotonically, from +2.0 to -5.8 mV over GHF 3, 7, 11 and 15 in sample 1.

5.4 CTLE tails
--------------

circuits/ctle.spice was not changed. Its HF stage has separate
tails of 44 by 0.4 um, the shelf stage 56 by 0.4 um and the low-frequency pair
18 by 0.4 um. The tails were tried at four times their length and width
(so a quarter of the threshold mismatch) in a scratch copy, on tt sample 2:
the chain's offset change from GHF 3 moved from -12.37 to -12.57 mV and the
even offset before calibration stayed at -31.71 mV, so the tails do not set
the shift. The shift falls as the degeneration between the HF stage's
emitters grows (676 ohm at GHF 3 to 2180 ohm at GHF 15), as a mismatch of the
HF input pair itself would, and that pair is one Nx=2 instance a side, which
the kit gives a single area mismatch. Splitting it into several Nx=1
instances a side, as the summer and the sampler are, is the next step. It was
not run, because it moves the CTLE's input capacitance and peaking (locked
rows ctle_peak, ctle_boost and return loss at every corner).

5.5 Memory split
----------------

No change was made to the samplers. At tt without mismatch the data splits
are 4.0 mV (even) and 5.1 mV (odd), and at ss_hot 6.3 and 8.5 mV, each
within one code step (1.0 to 1.1 mV) of the edges found. Over the tt samples
the even and odd splits are 2.9 and 3.8 mV on average. With the GHF shift
first in the miss, no attempt on the split was run.

5.6 Attempts and failures
-------------------------

Each attempt below is on the schematic, from the offset bench in working runs
outside signoff's build folder.

.. list-table::
   :header-rows: 1
   :widths: 5 50 45

   * - #
     - Change, cause and fix
     - Figure (run)
   * - 1
     - Up and down staircases of each code over the whole range, one code a
       period, with the pads and clock buffer of the lane. About 8 CPU s a ns
       of transient, 64 ns in all. Replaced by the engine's own walk, which
       stops the transient at each read (stop and resume).
     - No figure, the first run stopped after 250 s of CPU. tt, 2026-12-21.
   * - 2
     - Unit set by VCC less an NMOS diode across rppd (26 kohm), cascode
       4 by 0.45 um. The cascode starved at full scale (its source at 0.09 V,
       the units in triode).
     - Even range 30.6 mV, step 0.49 mV. tt.
   * - 3
     - As 2 with the cascode at 20 by 0.45 um and 17.7 kohm. The step
       follows VCC and the diode drop as well as rppd.
     - Even step 0.794 mV at ss_cold and 1.139 mV at ff_cold (1.43), error
       0.810 and 1.283 mV (1.58, beyond 1.2 mV).
   * - 4
     - Units copied from the 100 uA bias unit (1 by 1 um, then 1.18 by 1 um).
       Kept for the summers' DACs.
     - Even step 0.680 to 0.851 mV (1.25), then 0.792 to 0.980 mV over
       ss_cold and ff_cold.
   * - 5
     - Error DAC from an NMOS copy of the bias unit driving its diode
       directly. An NMOS copy cannot source the diode's current, so the
       diode sat at 0 V.
     - Error step 0.0001 mV, ff_cold. Fixed with a PMOS mirror.
   * - 6
     - Error DAC through a thin-oxide PMOS mirror on VDD, then a thick-oxide
       one on VCC, units 1.18 by 1 um at 2.2 uA. The units ran in weak
       inversion (diode at 0.36 V at ss_cold).
     - Error step 0.498 to 0.846 mV (1.70), then 0.587 to 0.957 mV (1.63).
   * - 7
     - Error units 0.6 by 2 um against a 4 by 2 um diode.
     - 0.690 to 1.060 mV (1.54), then scaled by 1.12 (table of section 1).
   * - 8
     - Unit sizes written as subcircuit parameters with their junction areas
       as expressions of them. The summers' DACs then moved nothing in the
       transient and the walks ran to their time-out. Junction areas written
       as fixed values, with which the same deck's operating point gave the
       full-scale swing.
     - Walk time-out at ss_cold. Cause not found.
   * - 9
     - One period at each code in the walk (no always-on units, before the
       summers' DACs had their own bias). The edges came out wider than with
       two periods, from the DAC's settling.
     - Even edges 5 and -6 against 4 and -4, tt without mismatch. Two
       periods kept.
   * - 10
     - The error DAC of attempt 7 (PMOS mirror on VCC with a cascoded NMOS
       copy of the bias unit) cost the dfe bench its operating points at tt:
       the final operating point of the offset search and the h1 step's
       failed gmin and source stepping. A reference across rppd in its place
       converged (h1_settle 30.18 ps). Committed: the error DAC's units are
       0.6 by 4.6 um copies of the bias unit itself, with no mirror of their
       own.
     - dfe at tt: operating points lost with attempt 7. With attempt 10,
       h1_settle 30.18 ps, offset_mv -0.14 mV, dlev_mv 297.6 mV, h1_step_mv
       120.7 mV. Error step 0.901 to 1.097 mV over the corners.

5.7 Open items
--------------

- The three decision_offset rows are missed (section 3) and stay pending.
  The CTLE's GHF-dependent offset comes first, the memory split second.
- The 12 tt samples were run with the error DAC of attempt 7, so the
  error figures of section 3 must be taken again on the committed circuit.
- tt sample 10 stops on too small a time step at the CTLE's input device
  during the walk, so the rows are not measured on all 12 samples.
- The bench costs 61 to 110 CPU s at a corner and 64 to 192 s a sample
  (about 1,520 s for the four corners and 11 samples), against an aim of 40 s
  a run. The walk's cost grows with the offset. With the CTLE's offset cut
  the walks shorten.
- The error DAC is sized for the landed error preamp (300 ohm loads, gain
  0.52). With the reworked error path its unit must be scaled again.
- The thresholds at GHF 7, 11 and 15 are taken from operating points, not
  from walks at those codes.
- The lane and train deck writers accept the offset codes (Codes.ofse,
  ofso and ofsr, default 0), but the train and lane benches do not yet drive
  trained codes, and the link table does not yet carry the offsets, splits
  and steps (measure_offsets returns them).


6 Offset calibration logic
==========================


The offset engine (rtl/offset_engine.sv) calibrates the even, odd and error decisions with the far end idle, as the firmware's first training step. It writes H1 and DLEV to 0, GHF to the first CTLE search candidate, GLF to 7 and the three offset codes to +0. Each step writes the codes, discards the CTLE search's blanking count (12 cycles at reset) and judges each decision by the majority of its bits over the OFS_CONFIG window (8 cycles at reset, 512 even, 512 odd and 128 error bits). A code steps by one toward zero offset, and a decision is calibrated after its reading has changed twice, at the mean of the two change codes with a half rounded up. The even and odd decisions run together and the error decision after both. A step takes 23 cycles (46 word clocks), and the reset time-out is 3000 cycles (6,000 word clocks, the training budget's share).

The codes are sign and magnitude with bit 6 the sign, and a positive code moves a decision toward 1. The engine works in two's complement and always writes zero as +0. A -0 written by the bus is held as written. The DAC circuit must use the same polarity, or every decision runs to a rail and ends in the time-out.

The link table carries three new lines, each with one value for the even, odd and error decision: offset_mv (the threshold at code 0, referred to the summer output), split_mv (the hysteresis split) and ofs_step_mv (the DAC step). The harness decides each bit as the sign of its input plus the code times the step, less the offset, plus half the split toward that latch's own previous decision. The error latch's input is the even summer output less DLEV, so OFSE moves it as well. The far end sends zeros until the first STATUS read that shows OFS_DONE. A table written without offset terms gets 0 mV offset, 0 mV split and 1.0 mV a code, and the writer then prints offset_terms_default = 1 and notes it in the table. The train bench does not yet pass measured terms, so its tables carry these defaults.

The figures below are from the logic bench (``signoff sim signoff/lane.toml logic``, RTL and firmware under Verilator on the committed link tables, model, fixed seeds) and were met in its run.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Case
     - Table terms (even, odd, error)
     - Result
   * - normal, seed 1
     - offsets 4.4, -6.1, 7.3 mV, splits 2.5, 2.5, 3.0 mV, 1.1 mV a code
     - OFSE 4, OFSO -5, OFSR 3 in 635 word clocks, trained in 29,335 word clocks (28,585 before, without the offset step)
   * - offset, seed 9
     - offsets 18.7, -14.6, 22.0 mV, splits 3.0, 3.0, 4.0 mV, 1.1 mV a code
     - OFSE 17, OFSO -13, OFSR 3 against middles 17.00, -13.27 and 3.00, in 1,233 word clocks
   * - deadband, seed 11
     - offsets 5.0, -10.6, 15.9 mV, splits of six steps (7.2 mV at 1.2 mV a code), 0.2 mV noise
     - OFSE 4, OFSO -9, OFSR 9 against middles 4.17, -8.83 and 9.25, in 1,785 word clocks
   * - offset_range, seed 10
     - even offset 80 mV against 63 mV of reach
     - firmware status 8 (LAIRRX_ERR_OFS_TIMEOUT) after 6,037 word clocks, OFSE at +63, no trim started

The bench still gives failures = 0 and untrimmable_timeout = 1, and it prints offset_word_clocks = 635. Seeds 1 to 20 of the offset, deadband and normal tables all ended within one code of the middles, and seeds 1 to 12 of normal training all passed (28,383 to 30,497 word clocks). The planted fault lms_dlev_sign still applies and fails the bench (failures = 11).

Two faults of the engine were planted in scratch copies to check that the cases see them, and neither is kept. With the code left at the second change code instead of the mean, the deadband case missed on all three decisions (OFSE 1, OFSO -6, OFSR 9 against middles 4.17, -8.83 and 12.25). With the error decision calibrated together with the data decisions, the offset case gave OFSR 7 against a middle of 3.00 and the normal case OFSR 4 against 2.64. A first offset table (even threshold 9.3 mV, error 20.2 mV) did not show the second fault, because the even code settled before the error code, so the even threshold was raised to 18.7 mV.

Adding three code outputs to rx_logic broke the reset bench's wildcard instance in Icarus, which refuses a port with no signal of its name. The bench now declares and checks the three codes and reads every address up to 0x68, and the reset test gives unknown_outputs = 0. Synthesis grew from 7,288 to 9,337 cells, mostly the two 64-bit bit counts.


7 Sampling phase
================


The model chooses each GHF code's sampling phase by the eye that it predicts once h1 and DLEV are trained. The candidates run over the pulse's main lobe, where the pulse stands at half its peak or more, in 1 ps steps, and the step either side of the best is searched again in tenths, because each change of the h1 code makes the eye ripple by up to 0.5 mV between candidates. At each candidate the h1 code is the one nearest to the first post-cursor divided by the settled fraction, because sign-sign LMS drives the d[k-1] part of the residue (c1 less f times h1) to zero, and the DLEV code is the one nearest to the main cursor. The opening is the statistical eye at 1e-12 with 1.5 mV rms noise and 0.5 ps rms random jitter through the slope at that candidate, with the h1 term applied as f d[k-1] + (1 - f) d[k-3]. A code whose best opening is still negative is reported closed, and the train and lane benches print a line that says so with that opening and its phase. The train bench prints the chosen phase (sampling_phase_ps), the predicted eye there (phase_opening_mv), the codes that the prediction assumes (phase_h1_code, phase_dlev_code) and, for comparison only, the peak-distortion phase of the untrained pulse (peak_distortion_phase_ps).

7.1 Results at the four corners
-------------------------------

The train bench was run at each corner at commit e283829 of branch phase (`signoff sim signoff/lane.toml train --corner C --samples 0`, schematic block runs, RTL and firmware under Verilator on the model). Its figures are compared with main's (the README's CI run of commit e384879) in the following table. The phases, openings and h1_ratio are model figures, and the codes and word clocks come from the logic on the model.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - sampling phase (ps), main
     - 3728.52
     - 3734.38
     - 3728.52
     - 3724.61
   * - sampling phase (ps), branch
     - 3728.67
     - 3734.37
     - 3729.37
     - 3724.56
   * - predicted eye at that phase (mV)
     - 317.9
     - 273.6
     - 239.6
     - 350.9
   * - H1 and DLEV assumed by the choice
     - 44, 47
     - 39, 38
     - 46, 49
     - 45, 53
   * - H1 and DLEV trained, main
     - 45, 47
     - 40, 38
     - 46, 49
     - 45, 53
   * - H1 and DLEV trained, branch
     - 44, 47
     - 40, 38
     - 45, 50
     - 46, 53
   * - vertical_opening (mV), main
     - 316.0
     - 270.5
     - 236.8
     - 350.9
   * - vertical_opening (mV), branch
     - 317.9
     - 270.5
     - 237.6
     - 348.1
   * - training word clocks, main
     - 29,323
     - 30,647
     - 32,261
     - 32,039
   * - training word clocks, branch
     - 28,159
     - 28,889
     - 30,959
     - 31,023
   * - h1_ratio, main
     - 0.387
     - 0.416
     - 0.403
     - 0.343
   * - h1_ratio, branch
     - 0.385
     - 0.417
     - 0.391
     - 0.344

TRIM (27, 47, 17 and 12), GHF 11 and GLF 7 are the same as main's at every corner, and no code was reported closed. On the specified channel the choice lies within 1 ps of the peak-distortion phase at GHF 11, so the trained lane barely moves. The two rules part where the h1 DAC is at its top and on a lossy channel. At GHF 3, where H1 is at code 63, the choice is 3.1 ps later than the peak-distortion phase at ss_cold and 4.9 ps later at ff_cold, with a predicted eye 7.6 and 16.1 mV wider (the link model at commit e283829 on the same train runs).

7.2 Phase scan of the transistor lane at tt
-------------------------------------------

The lane was run at tt with the bench clock moved from the chosen phase and the codes fixed as trained there, one `signoff sim signoff/lane.toml lane --corner tt --samples 0` run for each offset with LAIRRX_PHASE_OFFSET_PS set (`make phase_scan PHASE_OFFSETS="-10 -5 0 5 10"`, run folders build/phase_scan/tt_OFFSET). These runs were made at commit 9b3f21f, whose search had no refinement in tenths and chose 3729.27 ps, 0.60 ps later than the final rule's 3728.67 ps on the same block runs. The trained codes were the same (TRIM 27, GHF 11, GLF 7, H1 44, DLEV 47). The scan is outside CI. Its table, written by `python -m lairrx.phase_scan table`, is committed as doc/phase_scan_tt.txt, and its figures are given in the following table. Lane figures come from the transistor lane (schematic, 326 bits compared in each run), and model figures from the link model rebuilt from the chosen-phase run's block runs. The model's eye on the same bits is its noiseless inner eye over the bits that the lane compared, and the other two model eyes are statistical at 1e-12, with the codes fixed and with h1 and DLEV retrained at that phase.

.. list-table::
   :header-rows: 1
   :widths: 11 11 11 11 11 11 11 11 11

   * - Offset (ps)
     - Errors
     - Lane eye (mV)
     - Lane h1 residue (mV)
     - Error flop edges
     - Model eye, same bits (mV)
     - Model h1 residue (mV)
     - Model eye, codes fixed (mV)
     - Model eye, retrained (mV)
   * - -10
     - 0
     - 245.8
     - +34.4
     - 0
     - 306.1
     - +28.0
     - 233.6
     - 288.6
   * - -5
     - 0
     - 313.7
     - +17.5
     - 0
     - 356.6
     - +12.6
     - 286.1
     - 310.2
   * - +0
     - 0
     - 364.3
     - +2.3
     - 0
     - 379.8
     - -1.6
     - 315.5
     - 317.8
   * - +5
     - 0
     - 356.3
     - -11.5
     - 0
     - 345.1
     - -14.6
     - 281.5
     - 309.6
   * - +10
     - 0
     - 322.5
     - -23.8
     - 46
     - 297.4
     - -26.2
     - 232.8
     - 284.4

Every run gave 0 errors. The lane's eye with the codes fixed peaks between 0 and +5 ps (a parabola through the -5, 0 and +5 ps runs puts it at +1.8 ps), and its h1 residue crosses zero near +0.8 ps, where the model's crosses near -0.6 ps. The lane loses eye faster on the early side than the model does (245.8 mV at -10 ps against the model's 306.1 mV on the same bits) and more slowly on the late side (322.5 against 297.4 mV at +10 ps). The model with h1 and DLEV retrained at each phase still predicts its widest eye at the chosen phase, so it does not confirm that the lane's eye at +10 ps would exceed the chosen phase's once h1 follows. The error flop toggled 46 times at +10 ps, where the h1 over-cancellation of 23.8 mV puts summer samples near DLEV, and not at all at the other phases.

7.3 24 dB channel
-----------------

The AC responses of the tt train run were put through the channel's S21 with 8 dB more loss at 8 GHz, split evenly between skin and dielectric loss (24.00 dB in all, as tests/cases/make_lossy_pulse.py applies it). At GHF 3 the peak-distortion measure is below zero at every phase within half a UI of the peak (at most -13.7 mV), and the old rule picked the baseline at 29,453 ps, a main cursor of 0.0002 mV against a 164.3 mV peak. The new rule gave the results in the following table (model, the link model at commit e283829 on the tt train run listed above).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - GHF
     - Peak (mV) at (ps)
     - Chosen phase (ps)
     - Predicted eye (mV)
   * - 3
     - 164.3 at 3742.2
     - 3734.3
     - -81.0, closed
   * - 7
     - 155.0 at 3740.2
     - 3732.3
     - -16.2, closed
   * - 11
     - 144.4 at 3738.3
     - 3728.1
     - 77.3
   * - 15
     - 132.6 at 3734.4
     - 3720.8
     - 74.5

The GHF 3 pulse is kept as tests/cases/lossy_pulse.txt. Its test holds that the new rule samples within half a UI of the peak and above 90% of it, that the old rule lands on the baseline, and that the eye is reported closed.

7.4 Attempts and failures
-------------------------

Each step is listed in the following table with what was met and what was done.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Item
     - What was met and its cause
     - What was done
   * - phase rule
     - The peak-distortion rule ignores the h1 DAC's reach and the jitter through the slope. Where its measure is negative near the peak, its maximum is the pulse's baseline, where the measure is about zero.
     - Replaced by the widest predicted eye over the main lobe, with closed eyes reported.
   * - 1 ps search
     - At commit b96d184 the eye at the peak-distortion phase was up to 0.5 mV wider than at the chosen phase (ss_hot and ff_cold at GHF 11), because the h1 code steps between 1 ps candidates. The LMS then left H1 one or two codes from the assumed code (tt +1, ss_hot +2, ss_cold -1), and at ss_hot the trained eye was 266.3 mV against main's 270.5 mV (model, train runs of that commit).
     - The step either side of the best is searched again in tenths (commit e283829), and the train runs above were made with it. The assumed and trained H1 codes then agree at tt and differ by one code at the other corners (ss_hot +1, ss_cold -1, ff_cold +1). The cause is not measured. Sign-sign LMS settles on medians of the PRBS7 levels rather than on the post-cursor itself, which can account for one code. The trained eye is 2.0 to 3.1 mV below the predicted one there, and 2.8 mV below main's at ff_cold.
   * - test time
     - The search runs the statistical opening about 100 times a code, which at first added about 26 s of CPU to a train bench.
     - Levels more than 12 sigma above the level under which 2 ber of the samples fall are left out of the bisection. The openings of the tt cursors are unchanged to the last digit, and the tt train bench took 145.5 s of CPU.

7.5 Open
--------

The lane's own best phase with fixed codes lies about 2 ps later than the scan's chosen phase, and the model's eye falls faster than the lane's on the late side. The model's phase reference (the clock path's delay and the samplers' aperture) and pulse shape against the lane's are not yet explained. The scan covers tt only.


8 The DFE core made final
=========================

The rebuilt error path of section 4 and offset DACs lighter than those of section 5 are landed in this section's form, with the CTLE's pairs split, the core's bias nodes decoupled and the dfe bench loaded as the lane is. Figures are from the schematic and name their bench and corner. The runs of 2026-12-21 shared their host with other simulations, so a CPU figure carries the host's load.

8.1 Error path
--------------

The error path of section 4 is landed with a lighter DLEV DAC. The four DLEV DACs and their four idle copies held 112 kit MOS. The DAC is now one dfe_idac with a scale parameter, each binary weight one kit instance with m of its weight times the scale and the cascode m of the scale, placed once with scale=4. The other emitter carries the same load in two devices, the four cascodes as one instance with m=4 and the 16 always-on units. An m=4 on the subcircuit's instance line did not make four DACs, because ngspice took it as the m of every device inside, which gave 311 uA at code 63 against 2.69 mA (scratch operating point, tt), so the scale is a parameter and the deck reader works out products such as {4*scale}. The scaled DAC gave the currents of four separate DACs to eight digits at code 63 and across a code step, and the dfe bench's figures at tt moved by at most 0.05 mV. The core holds 265 kit devices against 361 with the four DACs and 212 at commit 611e889, before the offset DACs.

DLEV at code 63 reached only 1.24 times the largest main cursor at ff_cold. The DLEV bias copy XMLN is now 8.64 um wide (108 uA, 12 uA a unit), and the ratio is 1.52 at tt, 1.83 at ss_hot, 1.54 at ss_cold and 1.32 at ff_cold (train bench, `--samples 0`), with preamp gains of 1.24, 1.20, 1.19 and 1.26 at the crossings, openings of 311.0, 267.4, 234.5 and 348.1 mV (model) and training in 30,427, 30,121, 25,985 and 32,335 word clocks. The DAC sweep converged with no fallback at every corner. A unit set across rppd was not built, because the wider copy met the ratio.

The dfe bench's error checks added 92 of the deck's 154 s of analysis at tt (the 6.2 ns ramp 39.8 s, the 20 instant transients about 52 s), and every transient of the deck starts with an operating point that needs dynamic gmin stepping, three of them true gmin at about 15 s each. The ramp now covers 15 mV either side of DLEV at 2.5 mV a decision (3.2 ns), the even instant is bisected in 8 steps over 20 to 180 ps and the error instant in 6 steps within 10 ps of it (14 transients). A mismatch sample skips the checks, because no sampled row reads them, and it is known as one because only mismatch moves the summer output more than 1 uV off zero at zero input.

The lane prints the error flop's edges and the captured error line's edges over the compared window, counted by one helper of lairrx/figures.py with known-answer tests.

8.2 Self-heating NaN and the lane's integration
-----------------------------------------------

The tt lane on the rebuilt path stopped at 30.87 ns, and in scratch copies at 8.75 ns, on "The temperature limiting function received NaN" and then too small a time step at the error demux's last latch (xdmxr.xla3). The node voltages at 8.5 ns were in range and matched the even demux's twin latch, so no device was driven where it should not be. The kit's selft=0 was set on the failing instances and their pair partners, with dtemp at each one's mean rise (clock bench, tt, 16 to 80 ns: clock pair xqc1 and xqc2 1.476 and 1.484 K, hold pair 0.444 and 0.435 K, data pair 0.459 and 0.467 K), as the following table gives (lane bench or scratch copies of its deck, tt unless named, schematic, 2026-12-21).

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - #
     - Change
     - Result
   * - 1
     - selft=0 on xdmxr.xla3.xqc1 and xqc2, dtemp 1.09 and 1.19 K (clock bench, 12 to 24 ns).
     - Stopped at 8.75 ns on xdmxr.xla3.xqh2.
   * - 2
     - selft=0 on the clock and hold pairs of that latch.
     - Stopped at 8.7461 ns on xdmxr.xla3.xqd2.
   * - 3
     - No selft=0, and a 1e12 ohm rshunt.
     - Stopped at 8.7461 ns, on xterm.xqt0 without the rshunt, with singular-matrix warnings across the lane.
   * - 4
     - The four separate DLEV DACs of the history.
     - Passed 8.75 ns, stopped by hand at 18 ns.
   * - 5
     - Trapezoidal steps damped by xmu=0.4, no selft=0.
     - tt, ss_hot and ss_cold ran through. ff_cold stopped at 5.74 ns on xdmxr.xla3.xqc2, and with selft=0 and 1.48 K on that clock pair at 8.74 ns on xqh2.
   * - 6
     - Gear integration, no selft=0, before the offset DACs.
     - tt ran the whole 31 ns.

The instant of the failure does not depend on selft, and selft=0 on one device moves it to the next, so it is a failure of the integration at that instant rather than of one instance, and selft=0 is not kept. The bench's PULSE and PWL sources restart the integration at first order at each of their corners, and that restart keeps the latch stable: with the driver and clock written as B sources of time, which set no breakpoints, the lane of commit 611e889 stopped at 9.17 ns on the same NaN at the same device, and with the clock alone as a B source at 13.98 ns. With damping (xmu=0.45) and B sources that lane ran through, but the damping compressed the summer samples by 3.6 mV rms, so the eye fell from 359.04 to 347.48 mV and model_error_pct rose from 6.77 to 10.32%. The damped lanes of attempt 5 gave model_error_pct 9.16, 14.70 and 14.59% at tt, ss_hot and ss_cold, against 4.7 to 9.7% on the undamped lanes of the same core. Gear was then tried at every corner on the landed core (offset DACs, split samplers, decoupled bias nodes). It ran the tt, ss_hot and ss_cold lanes through, but stopped the ff_cold lane at 9.118 ns and the x_ff_hot_low lane at 7.365 ns, each at xdmxr.xla3.xqc2 after the same NaN. Copies of the ff_cold deck, each with one change, gave the results of the following table (lane deck of that corner's run, trained codes as in it, schematic, 2026-12-21).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Change
     - Result
   * - Gear, without the npn13G2 snapshots
     - Stopped at 9.118 ns, the same instant.
   * - Gear, without KLU
     - Stopped at 9.118 ns.
   * - Gear, minbreak 0.1 ps
     - Stopped at 9.118 ns.
   * - Gear, 4 ps largest step
     - Stopped at 15.12 ns.
   * - Gear, trtol 1 and 2.5 ps largest step
     - Past 18 and 21 ns, not run to the end.
   * - Trapezoidal steps of at most 5 ps
     - Stopped at 22.86 ns (with minbreak 0.1 ps too).
   * - Trapezoidal steps, xmu 0.45
     - Stopped at 10.37 ns.
   * - Trapezoidal steps, trtol 1
     - Stopped at 8.87 ns.
   * - Trapezoidal steps of at most 4 ps
     - Ran the whole 31 ns.
   * - x_ff_hot_low, trapezoidal steps of at most 5 ps
     - Stopped at 5.74 ns.

The failure follows the step sequence alone: with the same sequence it strikes at the same instant whatever the solver, the snapshots or the breakpoint merging, and any change of the sequence moves it. Its cause was not found. The lane therefore integrates by gear with a 5 ps largest step, and a run that stops on its time step is repeated by trapezoidal steps of at most 5 ps and then of at most 4 ps. The lane prints which run it kept (lane_run 0, 1 or 2) and the CPU of the runs that stopped. Gear is about 22% dearer than trapezoidal steps (known-traps, section 6). On the landed core gear gave the tt, ss_hot and ss_cold lanes and trapezoidal steps of at most 4 ps the ff_cold lane. x_ff_hot_low stops with every run tried and stays on the pending list. Section 8.9 changes the order of the runs, and with it the x_ff_hot_low lane runs through.

The lanes of attempt 5 are given in the following table (lane bench, schematic, before the offset DACs and the sampler change).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
   * - errors, bits compared
     - 0, 326
     - 0, 278
     - 0, 334
   * - error_wrong, error_compared
     - 0, 36
     - 0, 29
     - 0, 34
   * - error_flop_edges, error_line_edges
     - 16, 0
     - 26, 3
     - 23, 3
   * - eye_height_mv, model_error_pct
     - 343.7, 9.16
     - 279.1, 14.70
     - 260.1, 14.59
   * - lane and model main cursor (mV)
     - 206.6, 221.2
     - 179.5, 190.4
     - 171.0, 183.7
   * - energy (pJ/bit), vce_max_v, thin_vmax_v
     - 11.47, 1.188, 1.315
     - 10.40, 1.187, 1.249
     - 10.38, 1.238, 1.289
   * - cpu_s_per_bit
     - 2.21
     - 1.97
     - 2.28

In the tt lane of attempt 5 the captured error line held still while the error flop toggled 16 times, because DLEV trained at 223.8 mV on the model's main cursor of 221.2 mV against the lane's 206.6 mV, so the error decision was rarely 1 on the one even bit in four that the line retimes.

8.3 Offset DACs
---------------

Each decision has a sign and magnitude current DAC (dfe_ofsdac) at its stage's outputs: OFSE at SEP and SEN, OFSO at SOP and SON, OFSR at the error preamp's ZP and ZN. Each of its six binary cells is one unit instance (1 by 2 um, m of 1 to 32) with one switch instance above it, so that a cell's source sits at VSS as its bias diode's does. The sign is steered once, by two thick-oxide cascodes whose gates switch between VH and ground through 200 kohm rhigh and thick-oxide pulldowns driven by bit 6 and by the other gate. Bit 6 low pulls the current from OUTN, so a positive code moves the decision toward 1, as the offset engine steps. At magnitude 0 every cell is off, and a bleeder of about 1% of a step holds the cascode source at 0.90 to 0.99 V, below the thin-oxide switches' limit, so +0 and -0 differ by about 2% of a step. A DAC holds 17 kit MOS and 2 resistors against 42 devices in the history's, and the shared bias in dfe_core adds 9 MOS and 5 resistors.

The unit current is the voltage across an rppd (XORS, 8.6 kohm) in a bias loop of the section's own, so the step follows the rppd loads it works into and spreads with VCC alone. A fixed 25 uA copy of the bias unit at the divider tap trims the full scale's spread over the corners from 1.19 to 1.17. The error DAC works into 200 ohm behind a gain near 1.2, so its units run at 5/9 of the summers' unit current from a diode of their own. VH sits one cascode Vgs above a unit diode (1.5 to 1.6 V), so that the cells' drains sit near the diodes' level at mid-scale. The train bench's DAC sweep and settling decks leave the offset DACs out, because at code 0 they carry only their bleeders and moved DLEV by 0.014 mV. The trained offset codes drive the DACs in the lane, and the link table's offset terms stay the writer's defaults.

The dfe bench prints each DAC's range either way and its mean step over the 126 codes, referred to the summer output, the error DAC's through the preamp's small-signal gain from the deck's AC run, as the following table gives (dfe bench, `--samples 0`, schematic, 2026-12-21, before the sampler change of section 8.4).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - even range +/- (mV), step (mV)
     - 64.84 / 64.86, 1.029
     - 59.29 / 59.33, 0.941
     - 59.70 / 59.72, 0.948
     - 69.82 / 69.85, 1.109
   * - odd range +/- (mV), step (mV)
     - 65.10 / 65.13, 1.034
     - 59.94 / 59.97, 0.952
     - 60.00 / 60.02, 0.953
     - 69.93 / 69.96, 1.110
   * - error range +/- (mV), step (mV)
     - 63.97 / 64.00, 1.016
     - 61.76 / 61.79, 0.981
     - 61.17 / 61.19, 0.971
     - 67.31 / 67.35, 1.069
   * - preamp gain, AC at zero input
     - 1.165
     - 1.116
     - 1.114
     - 1.194
   * - settle_ps, error_instant_ps
     - 31.71, +0.62
     - 40.38, +0.63
     - 33.05, +0.78
     - 25.35, +0.94
   * - icc_ma
     - 24.45
     - 23.49
     - 23.57
     - 25.58

In the merged core (split samplers and demux loads on the dfe bench) the full-scale operating points of the first measurement failed gmin and source stepping and the transient operating point at ss_hot, so that run's dfe deck printed ngspice errors and gave no h1_settle figure (CI run of commit 3f41ed2). Every magnitude bit of a DAC now sits on a common ramp node, and one DC sweep takes that node from code 0 to 63 at each sign in 24 points, so every point starts from the one before. The committed deck gave the ranges of the following table, within 0.6 mV of the first measurement's (dfe bench, `--samples 0`, schematic, 2026-12-21).

.. list-table::
   :header-rows: 1

   * - DAC
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - even range +/- (mV), step (mV)
     - 64.72 / 64.75, 1.028
     - 59.01 / 59.07, 0.937
     - 59.57 / 59.60, 0.946
     - 69.77 / 69.80, 1.108
   * - odd range +/- (mV), step (mV)
     - 65.10 / 65.14, 1.034
     - 59.94 / 59.99, 0.952
     - 60.00 / 60.03, 0.953
     - 69.93 / 69.97, 1.110
   * - error range +/- (mV), step (mV)
     - 63.95 / 63.98, 1.015
     - 61.75 / 61.78, 0.980
     - 61.14 / 61.17, 0.971
     - 67.28 / 67.31, 1.068

The largest single step, from -1 to +0 of the even DAC at ff_cold, is 1.176 mV, and +0 gives +0.014 mV there (scratch operating-point deck of the DACs and their bias with rppd loads). After a code step (scratch transient, tt, each code held 20 ns) the output is within 0.1 mV after 1.06 ns from +0 to +1, 7.7 ns from -1 to +0 and 9.4 ns across the carry from +31 to +32, each within the offset engine's blanking of 13 cycles (104 ns). A 30-code jump overshoots and is still 0.33 mV off after 20 ns.

The ranges meet 48 mV either way at every corner. The range they must also meet is 1.1 times the largest three-sigma offset of each decision before calibration at any searched GHF code. The history's offset bench measured 52.7 mV at three sigma for the even decision at GHF 3, so about 58 mV. The error decision's was not simulated. From the even decision's 16.23 mV sigma, the sampler's own (about 4 mV behind the preamp gain of 1.2) and the preamp's own (about 4.0 mV from its input pair, degeneration, loads and idle DLEV units) it is estimated at 16.6 mV sigma, about 54 mV at three sigma, which needs about 59 mV. The GHF shift of the unsplit CTLE (5.7 mV sigma), taken as independent, would raise the need at the other searched codes to about 62 to 63 mV, above the ss_hot ranges. With the CTLE's pairs split (section 8.5) the shift is 2.1 mV sigma in a scratch deck. The offset bench must confirm the need.

Each failure met while the DACs were built is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 40 45

   * - Block
     - Failure and cause
     - Fix
   * - dfe_ofsdac
     - Sign cascodes gated at the 1.2 V code levels left a 20 by 0.45 um thick-oxide cascode's source at 0.046 V at 0.7 mA (tt, scratch operating point), with no headroom for the cells.
     - The cascode gates switch between VH and ground.
   * - dfe_ofsdac
     - At magnitude 0 the cascode source would float toward VH less a threshold, above 1.2 V on the thin-oxide switches.
     - A bleeder of about 1% of a step.
   * - dfe_ofsdac
     - The first bleeder (0.15 by 10 um, 4.4% of a step) made the step from -1 to +0 1.278 mV at ff_cold.
     - Bleeder 0.15 by 40 um and the unit 2% lower: 1.176 mV.
   * - dfe_core
     - Units mirrored from the core's 100 uA bias unit gave a full scale of 42.3 mV at ss_cold and 57.8 mV at ss_hot (1.37).
     - Unit current set across rppd in a bias loop of its own.
   * - dfe_core
     - The first bias loop with 1.8 by 1 um units gave 65.3 to 83.6 mV over the corners (1.28), because the cells' Vds moved away from their diode's.
     - 2 by 2 um units and a 30 um cascode (1.21), VH one cascode Vgs above a unit diode with 2 by 4 um units (1.19), 1 by 2 um units (1.19, a quarter of the gate load), then the 25 uA copy at the tap (1.17).
   * - dfe bench
     - With the bias loop and the sign gates every operating point took about three times as long in gmin stepping (41.5 s against 15.9 s for 5 operating points and 2 short transients).
     - Nodesets on the bias nodes and on each DAC's cascode source and sign gates in the dfe, ctle and block decks (11.5 s).

The tt lane on trained offset codes (OFSE +1, OFSO 0, OFSR 0, trapezoidal steps, before the sampler change) gave 0 errors in 326 bits, eye_height 355.0 mV, model_error_pct 4.73, 11.49 pJ/bit, vce_max_v 1.187 V, error_wrong 0 of 33, error_flop_edges 22, error_line_edges 1 and thin_vmax_v 1.3162 V, at 2.18 CPU s a bit, and did not stop at the error demux (lane bench, schematic, 2026-12-21).

The offset DACs' bias nodes (VRO, VRR and VHO) were first left without MIM, because with MIM they settle from the supply ramp over tens of ns and must be held through the lane's start as VC is. Section 8.10 decouples and holds them.

8.4 Memory split
----------------

The dfe bench prints each decision's memory split (split_even_mv, split_odd_mv and split_error_mv): the threshold after a held 0 less the threshold after a held 1, each taken as the summer output averaged over the period before the turning decision, so that a decision leaning toward its last one gives a positive split. A slow ramp up and down, centred on the even threshold of the offset search, finds both turns. A decision that turns outside the slow band gets a ramp centred on its own turns, at most three ramps in all. The error decision is judged on the even summer with DLEV at code 0, whose level cancels from the split. The train bench's copy of the deck and a mismatch sample skip the ramps, because no sampled row reads them. The ramp runs with the 2 ps step of the other clocked checks, because a 5 ps step stopped it on too small a time step at the summer's input device.

The split came from the sampler's memory of its last decision. The sampler's outputs (150 ohm at 2 mA) kept about 6.2 mV of the held 300 mV swing at the sampling edge at tt and 14.6 mV at ss_hot, with a track gain of 3.6 (3.4), so about 1.7 mV (4.3 mV) each way at the summer output. The output pole was about 19 ps against a track half period of about 62 ps. The sampler's loads are now 100 ohm at 3 mA (30 bias units), with two Nx=1 clock devices a side at 1.5 mA each, because 3 mA in one Nx=1 device is near the kit's 3.5 mA limit. Diagnostic runs (scratch copies of the deck at tt, not kept) put the other causes at a few tenths of a mV: self-heating off on every npn13G2 of the core moved the splits by at most 0.3 mV, ideal buffers between the summer and the samplers (no kickback) by about 0.5 mV, and the h1 DAC steering pair at code 0, which carries the other half's slave glitch of about 190 mV into the summer output, by 0.9 to 1.3 mV.

Each attempt is listed in the following table (even, odd and error split in mV, schematic, dfe bench or its split block on a scratch copy, 2026-12-21). The block's resolution is 0.4 mV of input a decision.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - #
     - Change
     - Figure (run)
   * - 0
     - Sampler 150 ohm at 2 mA, as before.
     - tt 2.75, 2.75, 2.36. ss_hot 6.52, 6.90, 5.42 (block, 4 ps step).
   * - 1
     - h1 DAC steering pair neutralized by two base-emitter shorted devices cross-coupled to the summer outputs.
     - tt 2.49, 2.50, 2.11 (block). Not kept.
   * - 2
     - Sampler loads 100 ohm at 2 mA (200 mV swing).
     - tt 1.05, 1.08, 1.05. ss_hot 2.03, 1.65, 1.67 (block). Not kept, because the track gain falls and the hold pair's offset reaches the input more.
   * - 3
     - Sampler loads 120 ohm at 2 mA.
     - tt 1.85, 1.89, 2.53 (block, 2 ps). Not kept.
   * - 4
     - Sampler loads 100 ohm at 3 mA, one clock device a side.
     - tt 0.85, 0.86, 1.75. ss_hot 1.36, 1.34, 0.99 (block, 2 ps). Not kept, near the device's current limit.
   * - 5
     - Landed: 100 ohm at 3 mA, two clock devices a side.
     - tt 0.68, 0.08, 1.00, ss_hot 2.45, 2.49, 2.45, ss_cold 0.68, 0.72, 1.33, ff_cold 0.59, 0.16, 0.59 (dfe bench, 2 ps).

With the landed sampler the dfe bench gave settle_ps 30.46, 39.27, 31.81 and 24.16 ps (30.06, 38.61, 31.57 and 23.91 before), error_instant_ps +2.19, +2.97, +2.34 and +1.88, even_instant_ps -18.83, -21.95, -18.20 and -14.92, and icc_ma 27.66, 26.61, 26.65 and 28.88 (24.18, 23.26, 23.29 and 25.24 before) at tt, ss_hot, ss_cold and ff_cold. Each CK8 line now drives one more npn13G2 base. Over the 12 tt samples (a run of the split block in every sample, before the samples skipped it) the splits were 0.88, 1.14 and 0.52 mV on average, and 1.48, 2.43 and 4.38 mV at the mean plus three sigma. latch_offset was met at -4.74 to 5.57 mV against -2.86 to 4.60 mV before, because the lower track gain refers more of the hold pair's offset to the input.

In the merged core (offset DACs, demux loads) the committed dfe deck gave splits of 0.45, 0.37 and 0.96 mV at tt, 2.86, 2.84 and 2.42 mV at ss_hot, 0.62, 0.63 and 0.88 mV at ss_cold and 0.55, 0.13 and 0.95 mV at ff_cold (even, odd, error), settle_ps 31.02, 39.58, 32.26 and 25.01 ps and error_instant_ps +1.09, +1.72, +1.41 and +0.78 ps (dfe bench, `--samples 0`, schematic, 2026-12-21). latch_offset was -5.54 to 6.39 mV at three sigma over the 12 tt samples in the CI run of commit 3f41ed2, which misses 6 mV, so the row stands on the pending list. The split's cut of the samplers' track gain is its cause, and no attempt on the sampler's own offset was made after the change.

The error split misses 2.5 mV at the mean plus three sigma because of tt sample 12, whose split is -3.35 mV (it leans away from its last decision). Its thresholds lie about 3 mV from the even ones, so its up and down turns fall under different even decisions, and the even latch's kick on the shared summer output enters its split. The same draw with the 150 ohm sampler gave +2.41 mV (scratch). Without sample 12 the error split is 2.18 mV at the mean plus three sigma. The error split at ss_hot, 2.45 mV without mismatch, is within the 10 mV that architecture section 6.2 allows.

8.5 CTLE pairs split into separate instances
--------------------------------------------

The kit draws one area factor of 10% sigma for each npn13G2 instance whatever its Nx, and that factor scales the ohmic emitter resistance (7.13 ohm times 4/Nx) as well as the junction. A pair's Vbe offset is therefore about 0.1 times (Vt + Ic re) for each instance, averaged over the instances of a side. The HF input pair, one Nx=2 instance a side at 2.2 mA, reached the summer output through the DC gain that GHF sets. Each side of the HF input pair is now four Nx=1 instances at 0.55 mA, and the shelf main pair and the low-frequency pair are two Nx=1 instances a side (1.4 and 0.45 mA each). Currents, total emitter area and wiring are unchanged. Spreading the current over more devices cuts the offset by more than the square root of the device count, because the ohmic part falls with the current a device: at 0.55 mA a device the predicted ratio is 0.37 and the measured one 0.36.

The offsets were measured in a scratch operating-point deck of the CTLE loaded by dfe_core, as in the ctle bench, with the pads idle at VTERM through 50 ohm, H1 and DLEV at code 0 and GLF 7. Operating points were taken at GHF 3, 7, 11 and 15 under 40 tt mismatch draws (the kit's mismatch libraries, seeds 1 to 40). The draws follow the deck's instance list, so the circuits before and after the change are compared as distributions, not sample by sample. These are not sign-off figures. The shift from GHF 3 was largest at GHF 15 in every draw. The following table gives the even summer's output offset (SEP less SEN) before and after the change, in mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, sigma
     - Before, mean +- 3 sigma
     - After, sigma
     - After, mean +- 3 sigma
   * - Offset at GHF 3
     - 25.17
     - -78.48 to 72.52
     - 18.26
     - -56.17 to 53.39
   * - Offset at GHF 15
     - 23.80
     - -74.86 to 67.93
     - 18.76
     - -57.44 to 55.12
   * - Shift from GHF 3 to GHF 15
     - 5.92
     - -18.26 to 17.29
     - 2.12
     - -6.13 to 6.58

The largest shifts over the 40 draws were -12.65 and +11.01 mV before and -4.97 and +4.78 mV after. At the CTLE output the shift sigma was 5.96 mV before and 2.13 mV after. The history's offset bench gave 5.69 mV of shift sigma over its 11 tt samples before the change and 16.2 mV sigma for the even offset before calibration, less than this deck's 25 mV. The decks differ, and the offset bench was not rerun on the split CTLE.

Runs with mismatch in one group of the unsplit CTLE alone (20 draws, CTLE output, the rest without mismatch) split its offset by source, as the following table gives.

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Offset sigma at GHF 3 (mV)
     - Shift sigma, GHF 3 to 15 (mV)
   * - HF input pair
     - 9.08
     - 5.13
   * - HF tails, loads, degeneration and GHF switches
     - 8.59
     - 0.33
   * - Shelf main pair
     - 16.91 (19 draws)
     - 0
   * - Low-frequency pair
     - 4.40
     - 0
   * - Shelf loads, tails, GLF network and low-pass
     - 5.70
     - 0

The HF input pair alone sets the shift, and the shelf main pair most of the fixed offset, from which the offset DAC range follows.

The variants tried are given in the following table (ctle bench, `signoff sim signoff/lane.toml ctle --corner C`, boost and peak at tt, ss_hot, ss_cold and ff_cold; shift sigma from the scratch deck's 40 draws).

.. list-table::
   :header-rows: 1
   :widths: 8 32 25 20 15

   * - Variant
     - Nx=1 instances a side (HF, shelf, low-frequency)
     - ctle_boost (dB)
     - ctle_peak (GHz)
     - Shift sigma (mV)
   * - before
     - one Nx=2, one Nx=2, one Nx=1
     - 13.11, 12.28, 12.72, 13.70
     - 5.97, 5.26, 6.32, 6.70
     - 5.92
   * - A
     - 2, Nx=2 kept, 1
     - 13.10, 12.27, 12.71, 13.70
     - 5.90, 5.26, 6.32, 6.62
     - 4.41
   * - B
     - 2, 2, 1
     - 13.07, 12.24, 12.67, 13.65
     - 5.90, 5.26, 6.32, 6.62
     - 4.40
   * - C
     - 4, 2, 1
     - 13.08, 12.30, 12.75, 13.64
     - 5.77, 5.14, 6.18, 6.47
     - 2.19
   * - D
     - 3, 2, 1
     - 13.12, 12.34, 12.78, 13.69
     - 5.90, 5.20, 6.25, 6.62
     - not run
   * - E
     - 4, 4, 2
     - 12.09, 11.29, 11.67, 12.71
     - 5.14, 4.53, 5.51, 5.77
     - not run
   * - F
     - 4, 4, 1
     - 11.77, 10.99, 11.26, 12.41 (missed at ss_hot)
     - 5.14, 4.58, 5.51, 5.83
     - not run
   * - G
     - 4, 3, 1
     - 12.31, 11.54, 11.86, 12.91
     - 5.44, 4.85, 5.83, 6.11
     - not run
   * - I
     - 4, 3, 2
     - 12.65, 11.86, 12.31, 13.24
     - 5.44, 4.80, 5.77, 6.11
     - not run
   * - H (landed)
     - 4, 2, 2
     - 13.48, 12.68, 13.30, 14.03
     - 5.77, 5.08, 6.18, 6.47
     - 2.12

Variant F missed ctle_boost at ss_hot: twice the shelf pair's area puts more junction capacitance on its middle node and outputs, and its lower emitter resistance raises the DC gain by about 1.4 dB. The shelf main pair therefore keeps its area in two instances a side. G and I left only 0.35 and 0.30 GHz of peak margin at ss_hot, so H was kept. One operating point of the unsplit CTLE in the scratch deck (seed 12, mismatch on the shelf pair alone) stopped on "Timestep too small" at the CTLE's input device, as tt sample 10 of the history's offset bench did. None of the 40 draws of the split CTLE failed.

With the split, the train bench at the four corners (`--samples 0`) gave return_loss 9.56, 9.01, 8.98 and 10.06 dB (9.77, 9.21, 9.19 and 10.28 before), term_p and term_n 49.70, 49.48, 49.83 and 50.03 ohm, vertical_opening 303.19, 252.86, 229.06 and 338.88 mV (model, 311.57 mV at tt before on the same branch) and training in 26,157 to 30,513 word clocks, with TRIM 27, 47, 17 and 12 and GHF 11 at every corner. Under the 8 tt samples term_p_mismatch was 49.52 to 50.24 ohm and term_n_mismatch 49.52 to 50.33 ohm. The planted fault ctle_peaking_cap_pins still applies and gave ctle_boost 7.54 to 8.83 dB over the four corners. The CTLE now holds 20 npn13G2 instead of 6, and its AC step in the train bench took 33.6 s of CPU against 28.2 s.

8.6 Bias nodes, pad common mode and the dfe bench's loads
----------------------------------------------------------

The DAC bias nodes of the core are decoupled by MIM to their own rail: VC (the h1 DAC cascode gate, a divider of about 5.6 kohm) 8 pF to VSS in four cap_cmim, VCL 1 pF and VBL 2 pF to VSS, and NPC (the PMOS mirror gate of the DLEV chain) 1 pF to VCC. VC's time constant is then about 48 ns, so VC and the whole DLEV bias chain (NPL, NPC, VCL and VBL) are held through the lane's start with the other held nets. Their levels come from an operating-point deck of the core's own bias devices (every kit device of dfe_core whose terminals are all held nets, IB or a supply), which replaces the divider deck. The hold switch widths count MIM area as well as gate area (120 um2 of MIM for each um of switch), so VC's switch is 45.7 um wide. The lane prints the ripple (peak to peak over the compared window) and word-mean drift of each decoupled node, and the pads' common-mode drift.

The capacitance was chosen on a scratch deck of dfe_core alone (PRBS7 at 16 Gb/s, 100 mV a side behind 150 ohm, h1 code 18, DLEV code 32, 8 to 30 ns, tt), as the following table gives (mV).

.. list-table::
   :header-rows: 1

   * - MIM
     - VC p-p
     - VC drift
     - VCL p-p
     - VCL drift
     - VBL p-p
     - VBL drift
   * - none
     - 16.70
     - 0.485
     - 12.88
     - 0.588
     - 2.46
     - 0.187
   * - VC 2 pF, VCL 1 pF, VBL 1 pF
     - 1.37
     - 0.523
     - 3.59
     - 0.432
     - 0.59
     - 0.135
   * - VC 6 pF, VCL 1 pF, VBL 1 pF
     - 0.44
     - 0.153
     - 3.62
     - 0.456
     - 0.60
     - 0.143

The tt lane had shown three times this deck's VC ripple, so VC got 8 pF and VBL 2 pF. After a code step of h1 and DLEV from 31 to 32 (every bit changes) VC's step fell from 74 mV to 1.1 mV and settled within 0.2 mV, while VCL and VBL, which start smaller, keep a tail of 0.5 to 2.5 mV from 8 to 16 ns. The train bench's DAC settling after a code step became 11.41 ns at tt and 14.18 ns at ss_hot, and the blanking count still covers it (latency_words 5). The first start with the DLEV chain free left VCL at 0.91 V 10 ns after the supply ramp against 1.52 V settled, which is why the chain is held.

The pad's common mode still climbs through the compared window (drift_pad_common_mv 28.4 mV at tt and 31.3 mV at ss_hot, lane, against 5 mV). The slow node is not in the VTERM generator. On a scratch deck of the release deck's kind with the driver and the channel (tt, 30 ns, no pattern), VTERM was 11 mV below its settled 1.6307 V at 7.5 ns while the pads sat 43 mV below VTERM, so the pads are pulled down by the channel and VTERM follows them. The channel's 3.18 ns host section starts at 0 V and charges to the driver's common level through its lossy cells behind the 100 nF coupling capacitors, and its tail is the climb. Starting the whole channel, the driver and the pads at 1.630 V brought the drift to about 5 mV on that deck, but the whole lane with that start stopped at its first time step on a NaN in the npn13G2 self-heating, because the pads at 1.6 V forward-bias the CTLE input junctions and the pads' ESD diodes while VCC ramps from 0. That start was reverted. A driver common-mode waveform that cancels the channel's tail, or a later pattern and window, were not tried.

The dfe bench loads the even and odd flops with the first latches of their demux_1to4 (two cml_latch a flop) and the error flop with the first latch of demux_err, clocked by CK4E and CK4O sources at the divider's follower levels behind 50 ohm rppd with the lane's CK4 wire loads, each demux with its own 100 uA diode and 150 fF of MIM. Its first operating point at ss_cold failed until the demux bias diodes got a nodeset of 0.55 V. With these loads h1_settle was 29.15, 37.19, 30.63 and 23.43 ps and error_instant_ps +2.03, +2.03, +2.03 and +2.19 at tt, ss_hot, ss_cold and ff_cold (dfe bench, before the sampler change of section 8.4).

The lane with the decoupled core (before the offset DACs and the sampler change) gave the figures of the following table (lane bench, schematic, compared window 8.23 to 30.98 ns).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - errors, bits
     - 0, 334
     - 0, 278
   * - eye_height_mv, model_error_pct
     - 358.9, 4.70
     - 291.9, 9.70
   * - error_wrong, error_compared
     - 0, 32
     - 0, 28
   * - drift_vc_mv, ripple_vc_mv
     - 0.008, 0.20
     - 0.110, 0.31
   * - drift_vcl_mv, ripple_vcl_mv
     - 0.45, 4.51
     - 1.22, 4.82
   * - drift_vbl_mv, ripple_vbl_mv
     - 0.18, 0.60
     - 0.99, 1.48
   * - drift_npc_mv
     - 0.52
     - 0.81
   * - drift_ibterm_mv, drift_ibctle_mv
     - 1.48, 1.99
     - 2.75, 2.90
   * - drift_pad_common_mv
     - 28.4
     - 31.3
   * - release_residual_mv
     - 1.80
     - 2.19

8.7 Simulation cost
-------------------

The decks that hold the core were measured against commit 611e889 on this host, which was shared with other simulations (load 8 to 11 on 8 cores), so a single CPU figure carries 15 to 20% of spread. Paired runs close in time are given in the following table (CPU s at tt, schematic, 2026-12-21).

.. list-table::
   :header-rows: 1

   * - Deck
     - 611e889
     - Rebuilt error path as first brought in
     - Landed parts, before the demux loads and sampler change
   * - dfe bench, one nominal run
     - 39.7 to 46.1
     - 180.9
     - 132.7 (error path lightened), 240.8 with the offset DACs (168.2 without, paired)
   * - train bench, block_cpu_s
     - 73.3 to 85.6
     - 127.4
     - 138.1 with the offset DACs
   * - lane, cpu_s_per_bit
     - 1.996
     - about 2.7 (estimate, the run stopped at 30.87 ns)
     - 2.18 to 2.28 (trapezoidal steps)

Every deck that holds the core therefore takes far more than the 10% over commit 611e889 that architecture section 6.7 allows. The dfe bench's nominal run grew most, from the error decision's checks (both ways and the sampling instant, 14 transients), the offset DACs' 60 PSP devices and their operating points, and the demux first latches that now load its flops. A mismatch sample of the dfe bench skips the error checks and the split ramps and costs about 45 to 52 s. The figures of the whole CI run are given in the README.

Where the tt lane's CPU goes was found by removing one group of blocks at a time from a copy of its deck over 0 to 8.5 ns (each row about 10% spread, scratch, not a sign-off deck): the nine capture8 about 47%, term about 25%, phase_div8 about 17% and the ten cml2cmos about 7%. The PSP103 model takes 51% of the lane's CPU and the math library 16% (perf profile of the 611e889 lane). Device evaluation is about 80% of the analysis, factorisation 6% and solution 1.5%. Each npn13G2 `show` snapshot costs 3 to 5 s. From 0 to 5.5 ns the step sits at its 5 ps maximum. Once the clock and data run there are about 23 time points a bit, because after each corner of the PULSE clock and PWL driver ngspice drops to first order with a tenth of the step. Without those corners the same window took 302 time points and 1,612 iterations instead of 550 and 2,313, 70% of the saving from the clock.

The CI run of commit 3f41ed2 (eight cores, shared with an earlier CI run of the same design for its first 30 minutes) spent about 11,900 CPU s, given by run in the README. The lane transients took 2.03 to 2.55 CPU s a bit by gear, and the ff_cold lane 1,187 CPU s more in its two runs that ended early. That run's lane printed the message of a run that ended early, whose ngspice text signoff reads as a failed run, so its ff_cold rows had no figure. The lane now prints only the instant at which such a run ended.

No cut of the lane was kept. Driver and clock written as B sources of time, which set no breakpoints, cut about 30% of the Newton iterations where data runs and changed every figure of the 209c963 lane by less than its numerical spread (summer samples 0.79 mV rms, instants 0.10 ps, eye 359.41 against 355.39 mV, energy 11.4648 against 11.4649 pJ/bit over the window to 29.67 ns), but with trapezoidal steps they stopped the lane on the self-heating NaN (section 8.2). With damping they compressed the summer samples. Cutting the saved vectors from about 290 to 2 changed neither the iterations nor the CPU. B sources under gear integration were not tried. They are the first cut to try, because gear does not need the restarts at the sources' corners.

8.8 Sampler offset
------------------

The even sampler's offset before calibration (latch_offset) is set almost wholly by the sampler's data pair. The pair is now twelve Nx=1 instances a side at 0.125 mA each, against eight before, and its neutralization is two Nx=6 instances a side, which match the data pair's collector-base capacitance with far fewer instances. Loads, hold pair, clock pair and tail are as in section 8.4. Each sampler holds 40 npn13G2 against 44, so the core has 12 fewer. latch_offset is met at -4.05 to +4.75 mV against 6 mV, from -5.41 to +6.28 mV on the deck as committed (signoff sim, dfe, tt, 12 samples, schematic, 2026-12-21). The aim of about -2.9 to +4.6 mV, the figure of the 150 ohm sampler, is not reached.

The sources were split on a scratch copy of the dfe deck that keeps the operating point and the 13-step offset search alone, with the kit's mismatch off. One group of the even sampler had every device of one side enlarged by 5% in area (one load 1% longer), and the shift of the offset gives each device's share. Each group's sigma then follows from the kit's 10% area sigma per instance and the rppd sigma of 0.47% (200 draws of a 6 by 2.064 um rppd in an operating-point deck), as the following table gives (mV at the summer output, tt, schematic, scratch decks, 2026-12-21). The neutralization and clock figures are close to the repeatability of the search and carry about 0.1 mV of doubt.

.. list-table::
   :header-rows: 1

   * - Group
     - Committed, 8 data devices a side
     - 16 a side, 2 Nx=8 neutralization
     - Landed, 12 a side, 2 Nx=6 neutralization
   * - Data pair
     - 1.54
     - 0.88
     - 1.19
   * - Hold pair (4 a side)
     - 0.57
     - 0.61
     - 0.84
   * - Loads (100 ohm, 6 by 2.064 um)
     - 0.40
     - 0.64
     - 0.46
   * - Neutralization
     - 0.07
     - 0.32
     - 0.40
   * - Clock pair
     - 0.06
     - not run
     - not run
   * - Root sum of squares
     - 1.70
     - 1.28
     - 1.58

The data pair dominates, and the hold pair, which section 8.4 took for the cause, is second. A data device's share is about 0.1 times (Vt + Ic re), as in section 8.5, so it falls with the instance count and a little with the current a device. The hold pair's and the loads' shares grow as the outputs slow, because they reach the input through the gain the outputs have built by the sampling edge. The areas drawn in each of the committed deck's 12 tt samples were read from the deck and weighted by these shares. The data pair's part of the 12 samples came to +0.98, -0.05, +1.74, -1.56, +0.15, -0.19, -0.95, +1.97, -1.56, +1.69, +2.06 and +0.02 mV, and the measured offsets less the data, hold and neutralization parts left 0.81 mV rms. About 0.40 mV of that is the loads, so about 0.7 mV rms comes from outside the sampler (the slave latch and the kicks of the other blocks onto the summer output at the sampling edge), which no sampler size removes.

Each attempt is listed in the following table (dfe bench at tt, schematic, 2026-12-21, latch_offset over the 12 tt samples, splits even, odd and error from the nominal run).

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - #
     - Change
     - Figure (run)
   * - 0
     - Committed: 8 data and 8 neutralization devices a side, all Nx=1.
     - latch_offset -5.41 to +6.28 mV (mean 0.44, sigma 1.95). Splits 0.45, 0.37, 0.96 mV. settle_ps 31.02.
   * - 1
     - 16 data devices a side, 2 Nx=8 neutralization devices a side, loads 12 by 4.39 um (four times the area).
     - latch_offset -3.64 to +2.41 mV (sigma 1.01). Splits 2.59, 2.59, 2.20 mV. settle_ps 43.14. The error decision did not turn within the ramp of 15 mV either side. Not kept, because the summer and the sampler outputs slow too much.
   * - 2
     - Landed: 12 data devices a side, 2 Nx=6 neutralization devices a side, loads as committed.
     - latch_offset -4.05 to +4.75 mV (mean 0.35, sigma 1.47). Splits 1.49, 1.52, 1.49 mV. settle_ps 37.01.
   * - 3
     - As 2 with six hold devices a side and 3 Nx=4 neutralization devices a side (46 npn13G2 a sampler).
     - latch_offset -3.82 to +4.03 mV (mean 0.11, sigma 1.31). Splits 2.28, 2.29, 1.90 mV. settle_ps 37.04. Not kept, because the splits exceed 2 mV on average and the 13 runs took 1,401 CPU s against 1,166 s for attempt 2.

Larger loads were not kept, because at 1.58 mV the loads' 0.46 mV adds little and their capacitance slows the outputs. Attempt 3 was estimated at about 1.44 mV of sampler sigma from the landed shares scaled by the instance counts, and the 12 samples gave 1.31 mV, but the hold devices load the outputs, which raised the splits by about 0.8 mV.

With the landed sampler the error ramp at code 63 no longer found the error thresholds at ss_hot and ff_cold. The summer is compressed there (at ss_hot a 30 mV input step moved its output by about 10.5 mV), and it sits a few mV lower with the clock running than in the held DLEV ramp, so the ramp of 15 mV either side of the DLEV crossing at the input did not reach the thresholds (at ss_hot the summer output spanned -9.6 to +0.9 mV of DLEV, against thresholds of +5.4 and +9.0 mV). The dfe bench's error ramp now spans 30 mV either side at the input in the same 3.2 ns, 5 mV a decision, so the error figures are coarser than before (about 1.8 mV a decision at the summer output at ss_hot). The committed deck's error figures in the following table come from the old ramp. With the new ramp the committed deck gave error_up_mv and error_down_mv of +5.57 and +5.36 mV at ss_hot and -1.54 and -1.95 mV at ff_cold (copies of the signoff deck, 2026-12-21), so the landed sampler raises the error thresholds by up to 3.4 mV against DLEV, which the error decision's offset DAC trims.

The dfe bench gave the figures of the following table for the committed deck and the landed one (nominal run, `--samples 0` at the corners other than tt, schematic, 2026-12-21). The committed deck at ss_hot, ss_cold and ff_cold was run as a copy of the signoff deck with the committed sampler, outside signoff.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - settle_ps, committed
     - 31.02
     - 39.58
     - 32.26
     - 25.01
   * - settle_ps, landed
     - 37.01
     - 46.64
     - 38.17
     - 29.65
   * - split_even_mv, split_odd_mv, split_error_mv, committed
     - 0.45, 0.37, 0.96
     - 2.86, 2.84, 2.42
     - 0.62, 0.63, 0.88
     - 0.55, 0.13, 0.95
   * - split_even_mv, split_odd_mv, split_error_mv, landed
     - 1.49, 1.52, 1.49
     - 3.89, 4.29, 3.52
     - 1.32, 1.34, 1.88
     - 0.95, 0.11, 0.95
   * - error_up_mv, error_down_mv, committed
     - +0.73, +0.00
     - +6.17, +3.84
     - -0.01, -0.91
     - -1.67, -1.80
   * - error_up_mv, error_down_mv, landed
     - +2.68, +1.47
     - +8.99, +5.42
     - +1.61, -0.03
     - +0.03, -0.20
   * - even_instant_ps, committed
     - -19.69
     - -22.81
     - -19.06
     - -15.94
   * - even_instant_ps, landed
     - -22.81
     - -27.81
     - -23.44
     - -19.69
   * - error_instant_ps, committed
     - +1.09
     - +1.72
     - +1.41
     - +0.78
   * - error_instant_ps, landed
     - -3.91
     - -3.91
     - -3.59
     - -2.66
   * - offset_mv without mismatch, committed
     - -0.04
     - -0.11
     - -0.01
     - +0.34
   * - offset_mv without mismatch, landed
     - -0.01
     - -0.27
     - -0.29
     - -0.07

h1_settle is met at every corner, with 16 ps of margin left at ss_hot. The splits at tt stay below 2 mV on average, and the error split at ss_hot (3.52 mV) within 10 mV, but the splits have grown by up to 1.5 mV (least at ff_cold), because the twelve data devices load the outputs. Because the larger sampler loads the error preamp, the error decision now samples 2.7 to 3.9 ps ahead of the even one, against 0.8 to 1.7 ps behind it before, which is still within the 5 ps of architecture section 6.2. icc_ma moved by less than 0.01 mA.

The train bench at tt (`--samples 0`) gave vertical_opening 282.54 mV against 297.53 mV with the committed sampler (model), with the main cursor at the summer output at 212.59 against 217.59 mV, h1_ratio 0.423 against 0.400 and training in 25,419 against 28,493 word clocks (train bench, schematic blocks, 2026-12-21). The train bench at the other corners and under its mismatch samples, and the lane bench at any corner, were not run with the landed sampler.

The dfe bench's nominal run at tt took 142.3 and 140.7 CPU s (142.7 and 141.0 s wall) with the landed sampler against 210.3 and 205.1 CPU s (211.2 and 205.5 s wall) with the committed one, in two pairs of runs side by side on a host shared with other simulations (load about 4 to 7 on 8 cores, 2026-12-21). Most of the saving is in the operating points, of which 10 needed true gmin stepping against 19, so it depends on the path ngspice takes and may not hold for other changes. The run of the 13 tt runs on two cores took 1,166 CPU s against 1,347 CPU s (the landed sampler before the error ramp change, which the samples skip). The train bench's block runs at tt took 68.3 CPU s against 67.3 s (block_cpu_s, consecutive runs, 2026-12-21). The lane bench was not timed.

The larger error master loads the error preamp more, so the preamp's delay grew and the error decision sampled 2.7 to 3.9 ps ahead of the even one. The tt lane on the merged core (sampler, lane sources and offset DAC bias nodes, before the later pattern) then gave error_wrong 1 of 35, a miss of error_decisions, with error_line_edges 2 (lane, tt, schematic, 2026-12-21). The error clock stage's delay load (dfe_errclk) was enlarged from 5.9 to 7.8 um a side (53 to 92 fF) to match the preamp again. On the dfe bench at tt this moved error_instant_ps from -3.91 to +0.16 ps, with 7.3 um giving -1.09 ps, while h1_settle (36.91 ps), even_instant_ps (-22.81 ps) and the even and odd splits stayed as they were, and the error split became 2.22 mV (dfe bench, tt, `--samples 0`, schematic, 2026-12-21).

8.9 Lane sources and cost
-------------------------

The lane deck can write its bench driver and bench clock as B sources of time, which set no breakpoints. Each edge is a raised cosine centred on the midpoint of the linear ramp it replaces and 1.355 times as long (33.9 ps for the driver's 25 ps ramp, 27.1 ps for the clock's 20 ps ramp), so that it keeps the ramp's 10 to 90% rise time of 20 and 16 ps. The levels, the 50% crossings, the clock period and the bit timing are those of the PWL and PULSE sources, and the clock's phase is folded by floor() in the middle of its low level, where the wave is flat. The driver's common level is a PWL source of its own (VDRVCM) that ramps with VCC, and the two differential B sources sit on it, so that a change of the common-mode start touches that element alone. The release deck and the block decks keep their PWL and PULSE sources. These are bench elements, and no block left the deck.

The sources were first checked on scratch decks (not sign-off decks, schematic, 2026-12-21). Driven into resistors, the B sources crossed zero within 0.001 ps of the PWL and PULSE sources, gave the same level at every bit centre and carried 0.5% less power near 8 GHz. Driving the channel into 50 ohm and 200 fF a side (trapezoidal steps of at most 0.5 ps, samples from 9 to 30.5 ns) they gave a main cursor of 143.86 mV at the pads against 143.96 mV with the PWL driver, so the edge shape itself moves the pulse by less than 0.1%. On the same deck gear with a 5 ps largest step lowered the main cursor by 0.33 mV with the PWL driver and by 0.70 mV with the B sources, because without the driver's breakpoints gear's steps sit at the largest step.

The committed design's figures below are those of the CI run of 2026-12-21 (lane bench, schematic). Its lane decks are those of this design. The PWL deck written at tt is the CI run's deck line for line but for the method, and the committed lane rerun at ss_cold gave the CI run's figures to the last digit. Every run below is `signoff sim signoff/lane.toml lane --corner C` on the schematic, 2026-12-21, on a host shared with other simulations, with the committed figure in parentheses. The CI run's host was slower, and the committed ss_cold lane took 1.520 CPU s a bit in a rerun against 2.547 s in the CI run, so CPU figures are compared only between runs made side by side or through block_cpu_s, the CPU of the same training runs in each bench.

B sources under gear integration with a 5 ps largest step (attempt 1) gave the figures of the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gear run with B sources
     - stopped at 11.122 ns
     - ran through
     - ran through
     - stopped at 20.497 ns
   * - errors, bits
     -
     - 0, 278 (0, 278)
     - 0, 334 (0, 334)
     -
   * - eye_height_mv
     -
     - 273.77 (281.96)
     - 255.51 (264.41)
     -
   * - model_error_pct
     -
     - 10.56 (7.35)
     - 14.30 (10.46)
     -
   * - lane_main_mv
     -
     - 179.14 (181.40)
     - 170.81 (173.05)
     -
   * - lane_pre_mv, lane_h1_residue_mv
     -
     - 16.36, 6.89 (15.33, 5.52)
     - 12.21, 9.38 (11.20, 8.02)
     -
   * - error_wrong, error_compared
     -
     - 0, 30 (0, 29)
     - 0, 34 (0, 34)
     -
   * - energy_pj
     -
     - 10.923 (10.929)
     - 10.899 (10.904)
     -
   * - vce_max_v, thin_vmax_v
     -
     - 1.261, 1.248 (1.259, 1.250)
     - 1.244, 1.288 (1.242, 1.288)
     -
   * - largest change of a drift figure (mV)
     -
     - 0.017
     - 0.012
     -
   * - cpu_s_per_bit, block_cpu_s
     -
     - 1.005, 166 (2.033, 259)
     - 1.138, 130 (2.547, 213)
     -

Both stops were on "The temperature limiting function received NaN" and then too small a time step at xdmxr.xla3.xqc2, as in section 8.2. The ff_cold gear run now ends at 20.497 ns instead of 9.118 ns, so ff_cold still does not run through on gear. At tt the lane then repeated the run by trapezoidal steps of at most 5 ps with the PWL sources, which stopped at 12.247 ns at the same device, and by trapezoidal steps of at most 4 ps, which ran through (lane_run 2, earlier_runs_cpu_s 460.1). The ff_cold bench was stopped after its gear run, because its later runs are the committed design's.

Where they ran through, the B sources under gear cut the CPU a bit by about a quarter (0.77 and 0.73 of the committed run once scaled by block_cpu_s), but they lowered the main cursor by 2.26 and 2.24 mV, raised the first pre-cursor and the h1 residue by 1.0 to 1.4 mV and closed the eye by 8.2 and 8.9 mV, the same shift at both corners. The shift is gear's numerical damping at its 5 ps step, which the PWL and PULSE breakpoints had held off by keeping the steps near 2.7 ps. The tt deck integrated by trapezoidal steps of at most 4 ps gave a main cursor 1.33 mV above gear's and an eye 5.9 mV wider (the tt column of the following table), so gear with B sources lies about 3.5 mV below trapezoidal integration in a cursor fitted over about 300 samples, far beyond the 0.8 mV spread of a single summer sample between step sizes (known-traps, section 6). Attempt 1 was not kept. Its saving comes from the larger steps. A gear step small enough to keep the figures is estimated at about 3 ps from this shift, which would take about as many time points as the PWL sources do, and it was not run.

B sources under trapezoidal steps of at most 5 ps (attempt 2) have no such damping. They gave the figures of the following table, beside the tt deck integrated by trapezoidal steps of at most 4 ps with the PWL sources (the committed third run).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt, trapezoidal 4 ps, PWL
     - ss_hot
     - ss_cold
     - ff_cold
   * - trapezoidal run with B sources
     - stopped at 8.7475 ns
     - stopped at 5.6175 ns
     - ran through
     - ran through
   * - errors, bits
     - 0, 334 (0, 334)
     -
     - 0, 334 (0, 334)
     - 0, 326 (0, 326)
   * - eye_height_mv
     - 348.66 (342.71)
     -
     - 266.93 (264.41)
     - 390.38 (394.36)
   * - model_error_pct
     - 6.08 (7.92)
     -
     - 9.42 (10.46)
     - 4.84 (3.78)
   * - lane_main_mv
     - 209.23 (207.90)
     -
     - 173.60 (173.05)
     - 224.08 (225.10)
   * - lane_pre_mv, lane_h1_residue_mv
     - 13.09, 3.13 (14.13, 4.04)
     -
     - 10.86, 7.37 (11.20, 8.02)
     - 11.89, -0.35 (11.21, -0.81)
   * - error_wrong, error_compared
     - 0, 29 (0, 30)
     -
     - 0, 34 (0, 34)
     - 0, 33 (0, 32)
   * - energy_pj
     - 12.039 (12.044)
     -
     - 10.902 (10.904)
     - 13.330 (13.329)
   * - vce_max_v, thin_vmax_v
     - 1.190, 1.316 (1.195, 1.316)
     -
     - 1.240, 1.288 (1.242, 1.288)
     - 1.199, 1.386 (1.200, 1.386)
   * - largest change of a drift figure (mV)
     - 0.022
     -
     - 0.016
     - 0.002
   * - cpu_s_per_bit, block_cpu_s
     - 1.493, 109 (2.187, 175)
     -
     - 1.146, 114 (2.547, 213)
     - 1.178, 109 (2.501, 201)

The committed ff_cold figures come from its trapezoidal run of at most 4 ps, after 1,187 CPU s in its two runs that ended early, and the others from gear. The B sources under trapezoidal steps stay within the spread of the two integrations that the committed lane already mixes. Against gear the main cursor moved by +0.55 mV at ss_cold, and against trapezoidal steps of at most 4 ps by -1.02 mV at ff_cold. Energy moved by at most 0.005 pJ/bit, vce_max_v by at most 0.005 V, thin_vmax_v by at most 0.0002 V and every drift figure by at most 0.022 mV. A second ss_cold run gave the same figures to the last digit at 1.074 CPU s a bit, and the committed ss_cold lane run beside it took 1.520 CPU s a bit with the same block_cpu_s (112.9 and 111.2 s), so the B sources under trapezoidal steps cost 29% less CPU a bit. ff_cold now runs through on its first run.

The stops at ss_hot and tt are the failure of section 8.2, at the same device. The tt stop at 8.7475 ns lies within 1.4 ps of the 8.7461 ns at which trapezoidal steps with the PWL sources stopped the tt lane of section 8.2 on an earlier core, although the landed core's PWL deck under trapezoidal steps stopped at 12.247 ns. The npn13G2 snapshots of the tt run that went through (trapezoidal steps of at most 4 ps) show that latch in the same state at all nine instants from 7.0 to 30.9 ns, and the cause is still not found.

The lane now tries trapezoidal steps of at most 5 ps with B sources first, then gear with a 5 ps largest step and the PWL and PULSE sources, then trapezoidal steps of at most 4 ps with the PWL and PULSE sources (lairrx/decks.py, LANE_RUNS). Gear takes only the PWL and PULSE sources, for the damping above. Trapezoidal steps of at most 5 ps with the PWL and PULSE sources were dropped from the order, because on the landed core they ran no lane through (tt 12.247 ns, ff_cold 22.86 ns and x_ff_hot_low 5.74 ns). The lane prints which run it kept and, for each run, its method, largest step and source form.

Switching the order brought out a failure of the repeat. A run that stops before the first snapshot instant (7.0 ns) ends inside the first tran command, and ngspice then prints "simulation(s) aborted" as well. The runner reported that line rather than the time step, so the lane did not take it for a stop on the time step and failed without repeating it. This was met on the x_ff_hot_low lane (trapezoidal steps with B sources, stopped at 5.6025 ns), and the ss_hot lane would have failed the same way at 5.6175 ns. Under the committed order the trapezoidal 5 ps run at x_ff_hot_low, which stopped at 5.74 ns, would likewise have ended that lane before its 4 ps run. The runner now searches for "Timestep too small" ahead of the abort, and a unit test holds that order.

With the runner mended, the new order was run at tt and ss_hot. At both the first run stopped (tt at 8.747 ns after 142.0 CPU s, ss_hot at 5.617 ns after 90.1 CPU s) and gear with the PWL and PULSE sources then ran through with every figure equal to the CI run's to the last digit (lane_run 1, 1.377 and 1.347 CPU s a bit). ss_cold and ff_cold run through on the first run, as above. On the decks of this design the order therefore changes no tt or ss_hot figure and moves the ss_cold and ff_cold figures within the spread of the two integrations, as the second table gives.

Scaled to the CI run's host by the ratio of each corner's gear run to the CI run's, the lane transients of a CI run would take about 1,310 CPU s at tt, 1,140 at ss_hot, 890 at ss_cold and 930 at ff_cold, about 4,300 CPU s against 5,783 (4,596 in the four kept runs and 1,187 in the ff_cold runs that ended early). The saving of about 1,500 CPU s is about 13 minutes on two cores, which brings the two-core estimate of the README, section 2.3, from 106 minutes (about 112 with the dfe bench's error checks at the nominal corners) to about 93 (about 99). This is an estimate from single bench runs, not a CI run. Because the stop follows the step sequence, any change of the lane deck draws again which corners stop on which run, a change of the driver's common-mode start included, so the saving holds for the decks of this design and must be checked after such a change.

The x_ff_hot_low lane, which stopped on every run before, was run with the new order and the mended runner on a scratch configuration that adds that corner (ff, 105 C, 2.375 and 1.14 V, all bcs). Its first run stopped at 5.603 ns and its gear run at 7.365 ns, the committed gear run's instant, both at xdmxr.xla3.xqc2, and its trapezoidal run of at most 4 ps ran through (lane_run 2, 1.590 CPU s a bit, earlier_runs_cpu_s 229.7). It met every lane row, as the following table gives (lane bench, schematic, 2026-12-21).

.. list-table::
   :header-rows: 1

   * - Figure
     - x_ff_hot_low
   * - errors, bits
     - 0, 326
   * - eye_height_mv, model_error_pct
     - 333.51, 6.80
   * - lane and model main cursor (mV)
     - 192.88, 202.11
   * - error_wrong, error_compared
     - 0, 30
   * - error_flop_edges, error_line_edges
     - 6, 0
   * - energy (pJ/bit), vce_max_v, thin_vmax_v
     - 11.53, 1.111, 1.248
   * - held_drift_max_mv, drift_pad_common_mv
     - 3.01, 28.54
   * - TRIM, H1 and DLEV codes
     - 16, 39, 37

What was not done: no CI run was made with the new order, the B sources were not tried in the release deck or the block decks, gear with B sources at a step below 5 ps was not run, and the cause of the NaN was not found. The clock bench at x_ff_hot_low, which stops at 14.08 ns, was not rerun.

8.10 Offset DAC bias nodes
--------------------------

The offset DACs' bias nodes carry MIM to VSS, on which every unit's source sits: 2 pF on VRO (the unit gate of the even and odd DACs), 2 pF on VRR (the error DAC's unit gate) and 2 pF on VHO (the sign gate level), each one cap_cmim of 36.5 by 36.5 um. VRO and VRR are the diodes of the bias loop, and VHO hangs on about 12 kohm of rhigh above a diode pair, so with the MIM each node moves 2.48, 2.50 and 4.57 mV for each uA drawn from it and reaches 63% of a step in 5.5, 5.3 and 9.4 ns and 99% in 25, 24 and 43 ns (scratch transient of the core's bias deck with a 1 uA step into each node, tt, schematic, 2026-12-21). Left free, the nodes would still be settling from the supply ramp through the compared window, so the whole bias loop (OA, OF, OW, OT, VRO, VRR, VHO and VZO) and the two sign gates of every DAC (GA and GB) are held through the lane's start with the other held nets. The hold switches are 20.5, 16.1 and 11.2 um wide on VRO, VRR and VHO, and 1.0 to 1.2 um on the loop's inner nodes and the sign gates.

The levels come from the core's bias deck, which takes every kit device of dfe_core whose terminals are all held nets, IB or a supply, and now covers the loop as well. Each DAC pulls exactly one of its two sign gates down at either sign, so about 8 uA of VHO's current flows through one 200 kohm rhigh a DAC whatever the code. The deck therefore holds each DAC's resistor and pulldown on GB with GA at VH, which is the positive sign, and gives GA VHO's level and GB its pulled-down level. The lane swaps the two levels of a DAC on a negative code. The release deck grounds the drains of the DAC units, below their switches, where it left them on its rest node before, because the units of a cell that is off sit at VSS in the lane.

The MIM was chosen on a scratch deck of dfe_core alone like that of section 8.6 (PRBS7 at 16 Gb/s, 100 mV a side behind 150 ohm, h1 code 18, DLEV code 32, OFSE +1, OFSO 0 and OFSR 0 as trained, 8 to 30 ns, started from its operating point, tt, schematic, 2026-12-21), as the following table gives (mV, word-mean drift as the lane prints it).

.. list-table::
   :header-rows: 1

   * - MIM
     - VRO p-p
     - VRO drift
     - VRR p-p
     - VRR drift
     - VHO p-p
     - VHO drift
   * - none
     - 0.012
     - 0.005
     - 0.015
     - 0.008
     - 1.572
     - 0.397
   * - 1 pF each
     - 0.014
     - 0.008
     - 0.014
     - 0.009
     - 0.571
     - 0.382
   * - 2 pF each
     - 0.016
     - 0.010
     - 0.011
     - 0.006
     - 0.251
     - 0.166

VRO and VRR already met both figures on this deck, and VHO, which the sign gates couple to the data, needed 2 pF for its drift. The same deck's sign gates moved far more than VHO: GA of the even DAC by 54 mV peak to peak and 24.6 mV of drift, because each sits behind its 200 kohm on a cascode gate and follows the cascode's rectified coupling. GA sets only the cascode source X, and the cells' current moves little with their drain, so this was not pursued.

The offset DAC's settling after a code step was taken on the same deck with the clock running, zero input and every other code at 0, as the time after the code edge from which the even summer output, averaged over one CK8 period, stays within 0.1 mV of its level at the end of a 20 ns hold (scratch, tt, schematic, 2026-12-21). The following table gives it in ns.

.. list-table::
   :header-rows: 1

   * - Step
     - No MIM
     - 2 pF each, landed
   * - +0 to +1
     - 1.26
     - 1.26
   * - +1 to -1
     - 12.50
     - 12.35
   * - -1 to +0
     - 7.76
     - 7.85
   * - +0 to +31
     - 17.93
     - 17.76
   * - +31 to +32, from a settled +31
     - 0.74
     - 0.74
   * - +32 to +2
     - 11.02
     - 10.17

The MIM leaves the settling as it was, because its slow part is the sign gates and the cascode source, not the bias nodes. The longest step, 17.8 ns, is well within the offset engine's blanking of 13 cycles (104 ns). Transients by trapezoidal steps of at most 5 ps stopped on the npn13G2 self-heating NaN at 80.1 and 30.1 ns, and by gear at 8.6 and 25.4 ns, each at the summer's input device, so the steps from +31 and the step to +31 with the MIM were run with steps of at most 4 ps. 4 pF on each node gave 0.71 and 9.36 ns for the last two steps. The train bench's DAC settling (dac_settle_ns 10.703 at tt) does not change, because its deck leaves the offset DACs and their bias out.

The lane was run three times at tt on the way to this start, as the following table gives (lane bench, `signoff sim signoff/lane.toml lane --corner tt`, schematic, 2026-12-21, mV over the compared window of 8.23 to 30.98 ns).

.. list-table::
   :header-rows: 1
   :widths: 6 40 27 27

   * - #
     - Start
     - drift of VRO, VRR, VHO
     - ripple of VRO, VRR, VHO
   * - 1
     - Loop held, sign gates free, the release deck's sign gates tied to VHO and ground.
     - 1.05, 0.50, 6.65
     - 1.32, 0.62, 7.37
   * - 2
     - Sign gates held as well.
     - 0.53, 0.47, 0.089
     - 0.66, 0.60, 0.16
   * - 3 (landed)
     - The release deck's unit drains grounded as well.
     - 0.036, 0.090, 0.089
     - 0.049, 0.119, 0.158

In run 1 VHO sagged by up to 10 mV in word means at 14 ns and recovered through the window, with VZO below it. The sign gates that sit at VH charge from 0 V through their 200 kohm, and draw current from VHO long after the switches open. Holding them took VHO's drift to 0.089 mV. In run 2 VRO stood 0.9 mV above its level at the release and relaxed through the window. The release deck had left the units' drains on its rest node of 0.4 V, where a unit is saturated and loads VRO with about a third less gate charge than the unit of an off cell in the lane, which sits in triode at VSS. The hold levels it found therefore overcompensated the switch's charge. Run 2's last release deck with those drains grounded and its hold levels kept put VRO 0.87 mV higher 1 ns after the release, close to the 0.9 mV of the lane. With the drains grounded the lane's VRO and VRR drift 0.036 and 0.090 mV.

Run 3 gave the figures of the following table beside those of the CI run of commit 3f41ed2 (README, section 2), which was integrated by gear. Every tt run of this section stopped by gear at 11.122 ns on the self-heating NaN of section 8.2 (at xdmxr.xla3.xqc2, in run 2 at xterm.xqt0), and runs 2 and 3 kept their trapezoidal run of at most 5 ps (lane_run 1), while run 1 stopped there too at 12.50 ns and kept its 4 ps run (lane_run 2).

.. list-table::
   :header-rows: 1

   * - Figure
     - Run 3
     - CI run, 3f41ed2
   * - errors, bits
     - 0, 334
     - 0, 334
   * - eye_height_mv, model_error_pct
     - 348.3, 6.17
     - 342.7, 7.9
   * - energy (pJ/bit), vce_max_v, thin_vmax_v
     - 12.063, 1.1905, 1.3162
     - 12.04, 1.19, 1.316
   * - error_wrong, error_compared
     - 0, 29
     - 0, 30
   * - error_flop_edges, error_line_edges
     - 22, 0
     - 22, 0
   * - drift_vc_mv, ripple_vc_mv
     - 0.0068, 0.21
     - 0.007, within 0.16 to 0.30
   * - drift_vcl_mv, drift_vbl_mv, drift_npc_mv
     - 0.53, 0.12, 0.61
     - not given
   * - drift_ibterm_mv, drift_ibctle_mv, drift_ibdfe_mv
     - 1.48, 1.92, 0.16
     - not given
   * - drift_pad_common_mv
     - 28.4
     - within 25.6 to 31.3
   * - release_residual_mv
     - 4.91
     - not given

The ss_hot lane on the landed start (gear, lane_run 0, same date) gave drifts of 0.42, 0.15 and 0.10 mV and ripples of 0.52, 0.18 and 0.15 mV on VRO, VRR and VHO. VRO stood about 0.9 mV below its level at the release there and relaxed through the window, so the grounded unit drains do not cancel the kick at every corner. Its other figures against the CI run's were errors 0 in 278 bits (0 in 278), eye_height_mv 281.7 (282.0), model_error_pct 7.45 (7.4), 10.948 pJ/bit (10.93), vce_max_v 1.259 (1.26), thin_vmax_v 1.2502 (1.250), error_wrong 0 of 28 (0 of 29), error_flop_edges 30 and error_line_edges 0, drift_vc_mv 0.105 (0.104), drift_ibterm_mv and drift_ibctle_mv 2.75 and 2.86, drift_ibdfe_mv 0.59, drift_vcl_mv 1.30, drift_pad_common_mv 31.3 (31.3) and release_residual_mv 5.40. Its inner nodes drifted 0.51 (OA), 0.71 (OF), 0.73 (OW), 0.64 (OT) and 0.053 mV (VZO), and its sign gates 8.6 to 11.7 mV (GA) and 1.8 to 2.3 mV (GB).

At tt the loop's inner nodes drifted 0.084 (OA), 0.19 (OF), 0.061 (OW), 0.054 (OT) and 0.046 mV (VZO). The sign gates that sit at VH drifted 9.9, 9.0 and 13.0 mV (even, odd and error DAC) and the pulled-down gates 1.5 to 2.1 mV, as GA of the scratch deck did, and held_drift_max_mv is now theirs (12.99 mV at tt, 11.73 mV at ss_hot). The effect of GA's drift on the DAC's current was not measured. release_residual_mv rose from 1.80 mV (section 8.6) to 4.91 mV, which is OW 1 ns after the release. Each inner node falls by about 20 mV as its 1 um switch opens, and the release deck's six passes took OW's residual only from 6.6 to 4.9 mV, because the loop rather than its hold level sets it 1 ns after the release. OW is still 0.65 mV low at 8 ns. The VHO, VRO and VRR of the release deck are within 0.08 mV of their levels 1 ns after the release.

The dfe bench at tt (`signoff sim signoff/lane.toml dfe --corner tt --samples 0`, schematic, 2026-12-21) gave every figure of a run of the deck before the MIM on the same day within 0.01 mV (h1_settle 31.02 ps, DAC ranges 64.71 / 64.75, 65.10 / 65.14 and 63.95 / 63.98 mV, steps 1.027, 1.034 and 1.015 mV, error_instant_ps +1.09, icc_ma 27.994 against 27.992), except the memory splits, 0.47, 0.42 and 0.55 mV (even, odd, error) against 0.45, 0.37 and 0.96 mV, a change of one decision of the split ramp's 0.4 mV at the most. The dfe bench was not run at the other corners, and the lane was not run at ss_cold or ff_cold on this start, so the MIM and hold are not checked there.

8.11 Pad common mode
--------------------

The lane's pattern now starts at 11.5 ns at the driver instead of 3.5 ns, and the run ends at 39 ns instead of 31 ns, so the compared window (16.23 to 38.98 ns at tt) begins two words later and holds the same bits. The start aids and their instants are unchanged, and every one of them is off before data reaches the pads, now at about 15.1 ns. The driver's common level still ramps to VTERM with VCC over 2 ns, and the channel starts at 0 V. The first npn13G2 snapshot stays at 7.0 ns, and the later snapshots keep their place relative to the data (from 5 ns after the pattern start).

While VCC and VTERM ramp, the pads rise and launch a wave of about half of VTERM into the empty channel. The coupling capacitors hold their voltage for about 10 us (100 nF behind 100 ohm), so the far end of the host section follows the pads. The four lossy cells of the host section sit at the driver's end. Their shunt dielectric branches (1.48 kohm and 1.03 pF in each) charge with a time constant of about 1.5 ns, and their series resistance at DC (4.15 ohm) adds to the driver's 50 ohm. The pads' wave therefore returns from the driver's end with a reflection that reaches the pads from about 7.5 ns and still rises for several ns, and the driver's own step is slowed by the same branches. VTERM follows the pads, whose legs load it. On a deck of the channel alone, with 50 ohm at both ends and the pads' side driven by an ideal VTERM ramp (0 to 1.63 V in 2 ns), the pads' common mode drifted by 18.40 mV over the old window. At 8.23 ns the pads' own wave was 29 mV short of its settled level there and the driver's 7 mV (scratch deck, linear channel, ngspice, 2026-12-21).

The channel cannot be started charged. A coupling capacitor keeps its starting voltage through the run, so with the pads at 0 V at the start the host section must start at 0 V too, or the difference stays across the capacitor and offsets the pads (worked out for a host section started at 1.63 V, the pads would sit near 0.8 V, not simulated). The pads' side cannot start at its level either, because pads at 1.6 V with VCC at 0 V forward-bias the CTLE input junctions and the ESD diodes (section 8.6). Every start therefore launches the pads' wave while VTERM ramps, and its reflection leaves the driver's end from about 4 ns on, after the pattern of the committed lane (3.5 ns) had started. A driver common-mode waveform that cancels it would have to run under the data, so it would be a start aid still on when data reaches the pads, and it was not built.

The attempts were made on two scratch decks. The linear deck is the channel alone as described above. The lane-start deck is of the release deck's kind: the bias block, term, every held net's input network and the hold switches at the final release levels of the committed lane run, the CTLE (GHF 11, GLF 7) with its output wire loads, both rx_pad cells with the pads' wire loads, the channel and the bench driver at its mid level, run to 42 ns. Each drift in the following table is the lane's figure (word means over the window 8.23 to 30.98 ns, or that window moved later where stated), and every run is a scratch run of 2026-12-21, schematic where the lane-start deck was used.

.. list-table::
   :header-rows: 1
   :widths: 6 52 42

   * - #
     - Change
     - Pad common-mode drift (mV)
   * - 0
     - None, lane-start deck at tt and ss_hot.
     - 30.71 and 33.91 (the lane: 28.37 and 31.30).
   * - 0
     - None, linear deck.
     - 18.40.
   * - 1
     - Dielectric branches of the host section started at 1.63 V by .ic (linear deck, p side).
     - 15.87.
   * - 2
     - Driver's open-circuit common level 3.26 V until 1.5, 2.0, 2.5 and 3.3 ns, then 1.63 V (linear deck).
     - 14.72, 13.33, 11.38 and 6.35, with the pads at 2.30 V from 5 to 7 ns.
   * - 3
     - Driver's common level 2.5 V until 3.3 ns, and 4.0 V until 2.0 ns (linear deck).
     - 11.24 and 11.64.
   * - 4
     - Common-mode current into both pads from 2.5 to 7 ns, 19 points fitted by least squares (linear deck).
     - 6.47 at best, with currents of several hundred mA. Not practical.
   * - 5
     - Driver resistance 44.4 ohm, so that the driver and the channel's series resistance at DC (5.9 ohm) come to about 50 ohm (linear deck, a diagnostic only, because it changes the data path).
     - 10.65.
   * - 6
     - Driver's common level held the driver's end at 1.63 V while the pads' wave arrived (3.26 V to 3.2 ns, falling to 1.63 V at 5.2 ns), window 2 ns later (linear deck).
     - 1.28, with the pads at 2.35 V from 3 to 8 ns. Not built, because the pads would sit 0.7 V above VTERM while the bias nets are released, and the pattern would still have to start later.
   * - 7
     - Window later by 3, 4, 5, 6, 7 and 8 ns, lane-start deck at tt.
     - 10.98, 7.24, 4.63, 2.93, 1.85 and 1.19. IBTERM 0.94 to 0.43, IBCTLE 0.74 to 0.16.
   * - 8
     - The same at ss_hot.
     - 13.82, 9.49, 6.27, 4.09, 2.67 and 1.78. IBTERM 1.64 to 0.77, IBCTLE 1.18 to 0.28.

A shift of 8 ns (128 UI, two words) was kept, because 6 ns left only 0.9 mV of margin at ss_hot on the scratch deck and a whole number of words keeps every bit in its place in the words. A shift of 5 to 6 ns would have met 5 mV at tt alone.

The lane with the later pattern gave the figures of the following table beside the committed lane's, both run on the same host on the same day (`signoff sim signoff/lane.toml lane --corner C`, schematic, 2026-12-21). The training and its codes are unchanged. Of the figures not in the table, the capture flops' setup and hold at tt moved by 0.7 and 0.8 ps (281.51 to 282.21 ps, 210.31 to 209.46 ps), lane_pre_mv at tt by 1.05 mV (14.13 to 13.08 mV), the demux setup and hold times by at most 0.16 ps and pad_mean_mv by 0.007 mV, and the drift of every other held net fell or stayed within 0.01 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt, pattern 8 ns later
     - ss_hot, before
     - ss_hot, pattern 8 ns later
   * - drift_pad_common_mv
     - 28.37
     - 0.90
     - 31.30
     - 1.46
   * - drift_ibterm_mv, drift_ibctle_mv
     - 1.48, 1.92
     - 0.45, 0.15
     - 2.75, 2.86
     - 0.87, 0.27
   * - drift_ibdfe_mv, drift_npc_mv, drift_vcl_mv, drift_vbl_mv
     - 0.17, 0.62, 0.51, 0.11
     - 0.14, 0.19, 0.25, 0.08
     - 0.59, 0.92, 1.30, 0.73
     - 0.24, 0.81, 0.20, 0.14
   * - ripple_vcl_mv, ripple_vbl_mv
     - 5.29, 0.62
     - 5.34, 0.59
     - 5.89, 1.35
     - 4.45, 0.64
   * - errors, bits
     - 0, 334
     - 0, 334
     - 0, 278
     - 0, 278
   * - eye_height_mv, model_error_pct
     - 342.71, 7.92
     - 348.22, 6.21
     - 281.96, 7.35
     - 281.90, 7.37
   * - lane_main_mv, lane_h1_residue_mv, lane_h1_start_mv
     - 207.90, 4.04, 1.34
     - 208.58, 2.77, 0.42
     - 181.40, 5.52, 2.18
     - 180.63, 4.81, 0.53
   * - error_wrong, error_compared, error_flop_edges
     - 0, 30, 22
     - 0, 29, 20
     - 0, 29, 30
     - 0, 29, 28
   * - demux_error_setup_ps
     - 61.02
     - 73.87
     - 57.39
     - 61.18
   * - energy_pj, vce_max_v, thin_vmax_v
     - 12.04, 1.195, 1.3160
     - 12.01, 1.190, 1.3162
     - 10.93, 1.259, 1.2502
     - 10.91, 1.261, 1.2502
   * - lane_run, earlier_runs_cpu_s
     - 0, 0
     - 2, 980
     - 0, 0
     - 0, 0
   * - cpu_s_per_bit, lane transient CPU (s)
     - 1.466, 727
     - 1.469, 917
     - 1.299, 644
     - 1.294, 807

word_latency_bits rose by exactly 128 (98 to 226 at tt, 90 to 218 at ss_hot), because it counts from the first captured word, which the clock frames from 5.5 ns in both runs. error_flop_edges and the error setup time are taken on the edges that occur, and their changes follow the two edges fewer. The eye at tt widened by 5.5 mV and the h1 residue and h1 start figures fell at both corners. Their cause was not traced further, and the likely one is the CTLE input's common mode, which no longer moves through the window.

The later pattern costs 128 more bits of transient, about 26% of each lane run (the lane prints cpu_s_per_bit over the whole 39 ns). At tt the gear run stopped at 26.492 ns and the run by trapezoidal steps of at most 5 ps at 20.247 ns, each on the self-heating NaN at xdmxr.xla3.xqc2 (section 8.2), and the run by trapezoidal steps of at most 4 ps ran through, so that lane spent 980 CPU s more. The committed tt lane had run through by gear. That failure follows the step sequence, and the driver's breakpoints now fall at other instants.

drift_pad_common_mv now meets 5 mV at tt and ss_hot. IBCTLE meets 0.5 mV at both corners and IBTERM at tt. IBTERM still drifts 0.87 mV at ss_hot. On the lane-start deck at ss_hot IBTERM stands 3.6 mV above its level at 8 ns and recovers with a time constant of about 8 ns, still after the pads have settled (0.7993 V at 8 ns, 0.7961 V at 24 ns, 0.7958 V at 42 ns). The same deck without the channel and driver, with the pads idle as in the release deck, gave 0.08 mV over the later window, so the rest of IBTERM's drift is its slow recovery from the pads' start. With the hold switches opened from 12.5 to 13.5 ns instead of 4.5 to 5.5 ns (lane-start deck, hold levels not derived again) IBTERM drifted 0.30 mV and IBCTLE 0.17 mV over the later window. A later release was not built, because the window would then begin only 2.7 ns after the switches open, against 10.7 ns now, and the other nets' release residual of up to 2.2 mV would fall into it. It was not run on the lane.

The ff_cold lane with the later pattern (same command, 2026-12-21) gave drift_pad_common_mv 0.66 mV, IBTERM and IBCTLE drifts of 0.34 and 0.12 mV, 0 errors in 326 bits, eye_height_mv 392.44, model_error_pct 4.29, 13.30 pJ/bit, vce_max_v 1.199, error_wrong 0 of 33 and no error flop edges, and thin_vmax_v 1.386 V, which misses as before (pending, thin_oxide_vmax). Its gear run stopped at 18.993 ns on the same NaN, and the run by trapezoidal steps of at most 5 ps ran through (454 CPU s more). No run of the committed ff_cold lane was made on this host for comparison, and the README gives that lane's figures from the CI run.

The ss_cold lane with the later pattern (same command, 2026-12-21) gave drift_pad_common_mv 0.76 mV, IBTERM and IBCTLE drifts of 0.34 and 0.12 mV, 0 errors in 334 bits, eye_height_mv 265.10, model_error_pct 10.17, 10.88 pJ/bit, vce_max_v 1.242, thin_vmax_v 1.288 V, error_wrong 0 of 34 and 22 error flop edges, and its gear run ran through. The pads' common mode therefore meets 5 mV at all four corners, and the project's pending item on it is closed. IBTERM at ss_hot stays on the pending list (held_net_drift).

8.12 The merged core in CI
--------------------------

The sampler of section 8.8, the lane's sources of section 8.9, the offset DAC bias nodes of section 8.10, the later pattern of section 8.11 and the error clock stage's 92 fF delay load (section 8.8) were run together in one CI run, `.ci/run` on a fresh clone of commit a38e349 pinned to two cores (`taskset -c 0,1`) with an empty HOME, on 2026-12-21. It took 71.9 minutes, of which signoff's spec checks took 65.5 minutes and its fault checks 5.1 minutes, and it ended in SIGNOFF FAIL for one row, error_decisions at ss_cold. Every other row was met or stood on the pending list, latch_offset was met at -4.20 to +4.89 mV, and the three planted faults failed their rows. The lane's first run (trapezoidal steps on B-source driver and clock) ran the tt, ss_cold and ff_cold lanes through, and at ss_hot it stopped after 112 CPU s and gear ran the lane.

The lane gave the figures of the following table (CI run of commit a38e349, lane, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - errors, bits
     - 0, 334
     - 0, 278
     - 0, 334
     - 0, 326
   * - eye_height_mv, model_error_pct
     - 330.9, 7.57
     - 260.1, 11.01
     - 262.5, 7.65
     - 379.2, 5.05
   * - lane and model main cursor (mV)
     - 202.5, 212.6
     - 174.9, 181.9
     - 170.0, 179.0
     - 219.9, 233.1
   * - error_wrong, error_compared
     - 0, 36
     - 0, 28
     - 1, 31
     - 0, 34
   * - error_flop_edges, error_line_edges
     - 24, 0
     - 31, 2
     - 27, 0
     - 4, 0
   * - drift_pad_common_mv, drift_ibterm_mv
     - 0.90, 0.45
     - 1.46, 0.87
     - 0.76, 0.34
     - 0.66, 0.34
   * - drift_vc_mv, ripple_vc_mv
     - 0.007, 0.20
     - 0.088, 0.28
     - 0.013, 0.16
     - 0.018, 0.24
   * - energy (pJ/bit), vce_max_v, thin_vmax_v
     - 12.04, 1.193, 1.316
     - 10.92, 1.258, 1.250
     - 10.90, 1.241, 1.288
     - 13.33, 1.198, 1.386
   * - cpu_s_per_bit, lane_run
     - 1.283, 0
     - 1.608, 1
     - 1.353, 0
     - 1.352, 0

The eye fell by 12 to 22 mV from the CI run of commit 3f41ed2, because the twelve-device data pairs load the summer outputs (the model's main cursor at tt fell from 217.6 to 212.6 mV, train bench). The error decision read wrong at ss_cold is a 1 bit after a 0 (word 8, ERR[7], sent bit 342) whose even summer sample lies 15.88 mV above DLEV's 181.40 mV, just outside the 15 mV guard, on an edge that still rises at about 5 mV a ps at the even sampling instant (-4.9 mV 4 ps before it, +25.0 mV 2 ps after it, lane waveforms of that run). The captured error line read 0, so on that edge the error path decides as if it sampled about 3 ps before the even sampler, while the dfe bench, whose error checks step a held input, puts the error instant 1.09 ps after it at ss_cold. Every other compared 1 bit lay below DLEV, because DLEV trains on the model's main cursor, so this was the only 1 that the guard let through at that corner. The attempts on error_decisions are given in the following table (lane, schematic, 2026-12-21).

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - #
     - Change
     - Result
   * - 1
     - Twelve-device error master, error clock load 53 fF (5.9 um a side) as before.
     - error_instant_ps -3.91 at tt (dfe bench). tt lane 1 wrong of 35 (merged core before the later pattern, `signoff sim`).
   * - 2
     - Error clock load 92 fF (7.8 um a side), landed.
     - error_instant_ps +0.16, +2.34, +1.09 and -0.16 at tt, ss_hot, ss_cold and ff_cold (dfe bench). Lanes 0 of 36, 0 of 28, 1 of 31 and 0 of 34 (CI run of commit a38e349).
   * - 3
     - Error clock load 110 fF (8.5 um a side), not kept.
     - error_instant_ps +3.59 at ss_cold (dfe bench). ss_cold lane 1 wrong of 31, the same bit at the same 15.88 mV, eye 262.5 mV (`signoff sim`, lane, ss_cold).

A later error clock did not change the decision, so the miss is not the error master's sampling instant. The error flop's output (E) in the CI run's lanes, read at the lag that agrees best with the even summer samples (25 ps at tt, ss_cold and ff_cold, 37.5 ps at ss_hot, scratch script on the saved waveforms), shows that the error decision and the even summer sample less DLEV disagree within a band of about -14 to +20 mV at every corner. At ss_cold samples from +3.2 mV up were decided 1 and samples up to +16.96 mV were decided 0, and at tt a sample at +15.88 mV was decided 0 by the flop on a bit that the captured line does not retime. The preamp's own pole delays a steep edge by more than the clock stage, which is matched to the preamp's delay for a step, so on the edges that the even sampler catches still rising the error path sees less. The band is about as wide as the 15 mV guard, so error_decisions stays on the pending list. A wider preamp bandwidth (lower loads at more current) or a clock stage matched on a PRBS edge rather than a step is the next attempt, and it was not run.

8.13 Power-up of the offset DACs' bias loop
-------------------------------------------

The offset DACs' bias loop (XOP0, XOMS, XOM1 and XOM2, with VRO and VRR) has no start-up device. After a supply ramp from zero OW stays about a junction drop above OA (1.92 V against 1.35 V at ss_cold), so XOMS is off, VRO sits near 15 mV and the loop comes up on leakage alone. The lane bench holds the loop through its start and the dfe bench's other runs start from an operating point, so neither showed it. The circuit is unchanged. The README (section 1.1) and the register map (offset calibration) state that training must wait 100 us after VCC, VDD and IREF are within range, and the dfe bench now ends with a power-up run that prints vro_up_1ns_ramp_us and vro_up_10us_ramp_us (dfe bench, schematic, `signoff sim` at the four corners with no mismatch sample, 2026-12-22):

.. list-table::
   :header-rows: 1

   * - Figure (us after the ramp ends)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - VRO at 90%, 1 ns ramp
     - 0.89
     - 0.29
     - 40.60
     - 0.57
   * - VRO at 90%, 10 us ramp
     - -0.29
     - -2.33
     - 39.54
     - -0.64

The bench's own power-up run failed three ways before it gave these figures. Each is listed with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Failure and cause
     - Fix
   * - A start by uic brought VRO to 90% within 0.1 us of a 1 ns ramp at ss_cold (scratch deck of the core from the bench's run folder), because uic's first step drove OW to -0.8 V at 0.15 ns and turned XOM1 on.
     - The transient starts from the operating point at zero supplies, where every node sits at 0 V, and OW then rises above OA as in a real ramp.
   * - With the bench's 1 Gohm shunt on every node VRO reached 90% 2.48 us after a 1 ns ramp at ss_cold, and before the end of a 10 us ramp, because about 2 nA out of OW starts the loop.
     - The power-up run sets the shunt to 1e30 ohm after its reset; an .if around the deck's option did not take it off, because the option set at the first parse stays through a reset.
   * - The 1 ns ramp stopped on too small a time step after the npn13G2 self-heating NaN, at 0.676 ns in the summer (xdfe.xse.xqa0) at ss_hot with a 10 ns step argument, and at ss_cold with 10 ps, as the lane's stops follow the step sequence (section 8.2).
     - A 1 ps step argument ran all four corners through, as did 100 ps (scratch decks at the four corners); 1 ps is kept.

The runs print ngspice's note that each source's DC value is used for the operating point, as every source with a DC value and a PWL does. The saved waveform of a scratch run at ss_cold shows VCC at 0 V at time 0 and 2.4 uV at 10 ps on the 10 us ramp, so the PWL's zero set the start. The power-up run costs about 11 CPU s at ss_cold, where the loop is slowest, because each transient stops when VRO reaches 90% (43.7 against 33.1 CPU s for a scratch copy of the bench at ss_cold with its offset search, error checks, DAC points and split ramps left out, with and without the power-up run). The train bench's copy of the deck skips it.
