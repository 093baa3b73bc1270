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

3 Crossed corners
=================

The short block benches were run once at corners that cross the locked ones within the specification's ranges (supplies 5% either way, -10 to 105 C junction, and the kit's process, resistor, capacitor and HBT corners set against each other). These runs are outside CI and use a scratch configuration that adds the six corners below to the sign-off configuration (`signoff sim CONFIG BENCH --corner X`, schematic, 2026-12-20). The train, clock and lane runs below were made before the termination run moved its AC loop to Sparse and before the lane's start held VC.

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
     - no figure: the dfe deck's operating point failed (gmin, source stepping and the transient op)
   * - x_sf_hot_low
     - sf, 105 C, 2.375 and 1.14 V, all wcs
     - 5.14, 12.32
     - 36.8
   * - x_fs_cold_high
     - fs, -10 C, 2.625 and 1.26 V, all bcs
     - 6.85, 13.66
     - 22.7

Every figure obtained meets its row. The dfe deck's failure at x_ff_slow_passives is a failure of the bench's operating point, not a measured miss, and stays open with the crossed corners. Its operating point converges at 2.6 V, at 0 C or with typical resistors, and with nodesets taken from the 2.6 V solution it converges at this corner too (a scratch run outside the bench).

The train bench (`--samples 0`) and, where time allowed, the clock bench and the lane were run at the same corners, one run at a time. The train figures that the following table gives all meet their rows (opening from the model, the rest from the schematic).

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Corner
     - train: opening (mV), word clocks, term (ohm), return loss (dB), TRIM/GHF/GLF/H1/DLEV
     - clock and lane
   * - x_ss_cold_high
     - no figure: the DAC sweep stopped at its second point (gmin, source stepping and the transient op failed, with a NaN in the npn13G2 temperature limiting). With 200 Newton steps a sweep point the whole bench ran outside signoff: 306.4, 29,967, 49.77, 9.42, 38/11/7/46/47. The DAC deck now takes 200 steps.
     - clock: every margin positive, demux at least 75.4 ps setup and 42.6 ps hold, capture 288.6 and 194.0 ps, PH delay 660.1 ps
   * - x_ff_hot_low
     - 305.7, 31,317, 49.78, 10.11, 16/11/7/37/43
     - clock stopped at 14.1 ns and the lane at 11.7 ns, both on too small a time step at the same error demux latch device after a NaN in the npn13G2 self-heating. Gear integration ran the clock bench past that point to 20 ns (stopped there).
   * - x_ss_fast_passives
     - 226.6, 27,473, 49.86, 9.96, 19/11/7/34/37
     - lane: 0 errors in 334 bits, eye 259.2 mV, model agreement 5.4%, 10.02 pJ/bit, Vce 1.15 V
   * - x_ff_slow_passives
     - no figure: the dfe deck's operating point failed, as in the dfe bench
     - not run
   * - x_sf_hot_low
     - no figure: the termination run lost the AC operating point at TRIM 56 under KLU (since mended by Sparse), and at the trip code 40 the replica comparator had not resolved 4 ns after its clock (OUTA 0.634 V against OUTB 0.619 V), which the bench refuses
     - not run
   * - x_fs_cold_high
     - 337.8, 31,283, 49.90, 10.24, 14/11/7/45/53
     - not run

The comparator that does not resolve at its exact trip point is a property of the replica latch in a noiseless transient, and neither the latch nor the bench's reading of it has been changed. The error demux failure at x_ff_hot_low and the dfe operating point at x_ff_slow_passives also stay open with the crossed corners.
