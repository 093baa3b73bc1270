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
     - Not repaired in the landed design. A reworked error path (four DLEV DACs in parallel, 120 ohm degeneration and 160 ohm loads for a gain of 1.17, an idle copy of the DAC drains on the other emitter, a data sampler as the error master) decided correctly, but the reworked DFE core lost its operating point in the ctle bench and in the train bench's AC run (attempts under latch_offset below).
   * - train bench
     - Training timed out in the trim step at ss_cold and ff_cold (train bench, schematic), because the link table's one settle count took the copies' settling after TRIMEN (98 ns, 25 words) and the harness then held the comparator at every step, which the engine clocks 24 words after a code change.
     - The count is taken from a code change's settling (3 ns at most). The settling after TRIMEN is met by the engine's 64-word first wait against 131 ns at ss_hot, which the harness does not simulate. With the count at 1 word the ss_cold and ff_cold tables train to TRIM 17 and 12 in 32,257 and 32,035 word clocks.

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

3 Crossed corners
=================

The short block benches were run once at corners that cross the locked ones within the specification's ranges (supplies 5% either way, -10 to 105 C junction, and the kit's process, resistor, capacitor and HBT corners set against each other). These runs are outside CI and use a scratch configuration that adds the six corners below to the sign-off configuration (`signoff sim CONFIG BENCH --corner X`, schematic, 2026-12-20). The lane, train and clock benches were not run at these corners.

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

Every figure obtained meets its row. The dfe deck's failure at x_ff_slow_passives is a failure of the bench's operating point, not a measured miss, and stays open with the crossed corners.
