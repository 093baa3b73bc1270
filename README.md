# Lair-rx

Lair-rx is a 16 Gb/s NRZ receiver slice in IHP SG13G2, from pad to 64-bit word, for the host side of an optical module's retimer. The data path is npn13G2 current-mode logic on a 2.5 V supply, and the slow demux, code switches and capture flops are 1.2 V CMOS. A low-bandwidth CTLE (802.3cd form, a = 0.6) leaves the first post-cursor to a half-rate DFE with direct h1 feedback, so the link runs as a 1 + alpha D partial-response target whose alpha the link model reports.

## 1 Block diagram

The lane is built from the blocks below, one subcircuit a file in `circuits/`, joined in `circuits/lane.spice`. The logic in `rtl/` retimes the word, runs the training engines and holds the registers of `doc/register_map.rst`, and the C code in `fw/` sequences the training through those registers.

```
 PADP/PADN --[rx_pad]--[term]--[ctle]--[dfe_core: summers, h1 DACs, flops, error path, offset DACs]
                         |                   | DE          | DO          | E
                    trim, replica,      [demux_1to4]  [demux_1to4]  [demux_err]
                    comparator               | 4 lines      | 4 lines      | 1 line
                                        [cml2cmos] x 9 --> [capture8] x 9 --> DATA[63:0], ERR[7:0]
 CKIN 8 GHz --[clkbuf]-- CK8 --> dfe_core
                    \--- CKD --[cml_div2]-- CK4E, CK4O --[cml_div2_single]-- CK2 --[cml2cmos]--[phase_div8]-- PH[7:0]
 IREF --[bias]-- 100 uA to every block

 DATA, ERR, PH0, PH4 --[rx_logic: word_retime, PRBS, trim, CTLE search, LMS, registers]-- codes, 128-bit word
                                   ^ register bus
                          fw/ training code (lairrx_train)
```

## 2 Results

The figures below were printed by the CI run of 2026-12-21 (`.ci/run` on a fresh clone of main at commit 611e889, pinned to two cores with `taskset -c 0,1`, `signoff run signoff/lane.toml`, verdict SIGNOFF OPEN). Transistor figures come from the schematic: hand-written subcircuits with junction areas and estimated wire loads, simulated in ngspice 45 with the kit's models. None comes from an extracted layout. Model figures come from the link model built at each corner from the train bench's transistor block runs and the channel's S21, and the codes come from the RTL and the C training code under Verilator on that model.

Every locked row at every corner is given in the following table. A row is met only where every corner shown meets its limit.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source, bench |
|---|---|---|---|---|---|---|
| prbs_tt, prbs: PRBS7 errors through the channel | 0 | 0 | 0 | 0 | 0 | schematic, lane |
| prbs_bits: bits compared | at least 254 | 326 | 278 | 334 | 326 | schematic, lane |
| eye_height: inner eye at the summer output (mV) | at least 60 | 359.0 | 304.2 | 277.7 | 401.2 | schematic, lane |
| model_agreement: model eye against the transistors' (%) | at most 20 | 6.8 | 6.0 | 8.5 | 5.2 | model and schematic, lane |
| energy: pad to 64-bit word (pJ/bit) | at most 16 | 10.69 | | | | schematic, lane |
| hbt_vce: largest npn13G2 Vce of the settled lane (V) | at most 1.5 | 1.19 | 1.18 | 1.24 | 1.20 | schematic, lane, at 7.0 ns |
| thin_oxide_vmax: largest thin-oxide MOS node (V) | at most 1.32 | 1.316 | 1.251 | 1.288 | 1.386 | schematic, lane, missed at ff_cold |
| error_decisions: error decisions read wrong | 0 | 0 | 0 | 1 | 0 | schematic, lane, missed at ss_cold |
| error_compared: error decisions compared | at least 16 | 34 | 28 | 27 | 30 | schematic, lane |
| vertical_opening: at 1e-12, 1.5 mV and 0.5 ps rms (mV) | at least 24 | 317.9 | 270.5 | 237.6 | 350.9 | model estimate, train |
| training: word clocks from reset | at most 100,000 | 29,481 | 27,395 | 30,045 | 31,497 | RTL and firmware on the model, train |
| h1_ratio: h1 over the main cursor | stretch, no limit | 0.385 | 0.417 | 0.391 | 0.344 | model, train |
| term_p, term_n: legs at the trained TRIM code (ohm) | 46 to 54 | 49.70 | 49.47 | 49.82 | 50.03 | schematic, train |
| term_p_mismatch, term_n_mismatch (ohm) | 46 to 54 | 49.52 to 50.23, 49.51 to 50.32 | | | | schematic, train, 8 samples |
| return_loss: 50 MHz to 8 GHz (dB) | at least 8 | 9.77 | 9.21 | 9.19 | 10.28 | schematic, train |
| return_loss_stretch (dB) | stretch, 10 | 9.77 | 9.21 | 9.19 | 10.28 | schematic, train |
| ctle_boost: at maximum codes (dB) | at least 11 | 13.11 | 12.28 | 12.72 | 13.70 | schematic, ctle |
| ctle_peak: at maximum codes (GHz) | 4.5 to 7.5 | 5.97 | 5.26 | 6.32 | 6.70 | schematic, ctle |
| h1_settle: 90% from the launching edge (ps) | at most 62.5 | 28.6 | 36.7 | 30.2 | 22.7 | schematic, dfe |
| latch_offset: even sampler, mean and 3 sigma (mV) | within 6 | -2.86 to 4.60 | | | | schematic, dfe, 12 samples |
| decision_offset_even, _odd, _error (mV) | within 6 | not landed | | | | offset DACs and bench not landed, see below |
| logic_bench: failed checks | 0 | 0 | | | | RTL under Verilator, logic |
| trim_timeout: untrimmable replica status | 1 | 1 | | | | RTL under Verilator, logic |
| reset_known: unknown outputs after reset | 0 | 0 | | | | RTL under Icarus, reset |
| setup_slack, hold_slack, route_clean | | not built | | | | flow script not written |

error_decisions misses at ss_cold and thin_oxide_vmax at ff_cold, and the offset rows and the three flow rows have no bench. Each is on the pending list with its reason. Under eight mismatch samples at tt the trimmed legs were 49.52 to 50.23 and 49.51 to 50.32 ohm (positive, then negative). latch_offset covers the even sampler only.

The lane reads the error decisions from ERR[7:0] and compares each with the sign of the even summer sample of its bit less DLEV's level at the trained code, where the two differ by more than 15 mV. The landed error latch sits behind a preamp gain of 0.52 and never decides a 1 after holding a 0, so the error line holds still (the error flop toggled 0 to 2 times a run). The decisions compared are therefore mostly those of 0 bits far below DLEV, and three corners read none wrong. A rebuilt error path decides both ways at every corner on the dfe bench, and is not landed because the tt lane on it stops on a time step at the error demux (design notes, section 4).

Offset calibration is landed in the logic and the training code: the offset engine calibrates the even, odd and error decisions first, while the far end holds electrical idle (the harness holds the far end's pattern until the engine is done), and the firmware returns its own error code (8) when it times out. The link table's offset terms are the writer's defaults (0 mV offset, 0 mV split, 1.0 mV a code), because no landed bench measures them, and the trained offset codes (OFSE 1, OFSO 0 and OFSR -1 at tt) are printed but do not enter the lane, which has no offset DAC yet. The offset DACs and the offset bench were built and run. They gave -20.6 to +21.0 mV (even), -22.4 to +23.2 mV (odd) and -23.7 to +23.9 mV (error) at 3 sigma over 11 of the 12 tt samples, against 6 mV, set mostly by the CTLE's offset, which moves by up to 12.4 mV with GHF (offset bench, schematic, working runs of 2026-12-21). They are not landed, because their 126 kit devices doubled the CPU of every deck of the DFE core, which put CI on two cores beyond its 120 minutes (design notes, section 5).

The trained codes were TRIM 27, 47, 17 and 12, GHF 11 and GLF 7 at every corner, H1 44, 40, 45 and 45 and DLEV 47, 38, 49 and 52 (tt, ss_hot, ss_cold, ff_cold). The lane prints "logic on the model" as their source. Energy was 9.73, 9.66 and 11.78 pJ/bit at the other corners. The largest Vce over the compared window was 1.30 to 1.40 V. The tt eye at the summer output is plotted in `doc/eye_tt.png`, and the tt training trace (codes against word clocks) in `doc/training_trace.png`.

The sampling phase is the one at which the model's statistical eye, with h1 and DLEV where LMS settles at that phase, is widest over the pulse's main lobe, and a code whose eye is closed at every phase is reported closed. On the specified channel it lies within 1 ps of the former peak-distortion choice (3728.67, 3734.37, 3729.37 and 3724.56 ps). A scan of the tt lane with the bench clock moved by -10 to +10 ps and the codes fixed gave 0 errors at every phase, with the widest lane eye between 0 and +5 ps (runs at commit 9b3f21f, whose search chose 3729.27 ps on the same block runs, `doc/phase_scan_tt.txt`, written by `make phase_scan`, outside CI, design notes, section 7).

### 2.1 Lane bench

The lane bench first runs everything that the train bench runs at its corner, beside the release deck of its own start, which takes no code, and then runs the corner's whole transistor lane on the trained codes, with PRBS7 from the bench driver through the emitted channel for 31 ns. The lane never asks ngspice for an operating point, because every CML latch is bistable with its clock still. It starts from zero with bench start aids instead, and every one of them is off before data reaches the pads at about 7.1 ns:

- the supplies and IREF ramp up over 2 ns, and the driver's common level ramps to VTERM with them,
- the bias block's IREF, PG and PC nodes, its 19 IB outputs, the DFE core's DAC cascode gate VC and its DLEV bias chain (NPL, NPC, VCL and VBL), which carry MIM to their rails, are held through kit NMOS switches, each sized to its net's gate and MIM load, which open between 4.5 and 5.5 ns. The hold levels are set on a release deck of the bias block, term and every device on a held net, started and released as the lane is, so that each net sits at its own operating point 1 ns after the switches open, and the core's bias levels come from an operating point of its own bias devices,
- a current kick on one output of every latch and on the phase counter's state nodes, from 0.5 to 4.5 ns,
- the bench clock from 5.5 ns, delayed to the model's sampling phase, and the pattern from 3.5 ns at the driver.

The lane transient is integrated by gear with a 5 ps largest step. A run that stops on "Timestep too small" after the NaN of the npn13G2 self-heating model is repeated by trapezoidal steps of at most 5 ps and then of at most 4 ps, because that failure follows the step sequence alone (design notes, section 8.2). The lane prints the run it kept (lane_run) and the CPU of any run that stopped.

The words are read from DATA[63:0] on PH4 and PH0, aligned within the pad-to-word delay of 3.0 to 10.5 ns and compared with the bits sent. The 31 ns run compares 278 to 334 bits, one word or more beyond the 254 that prbs_bits needs, and words arrive every 4 ns, so it is not cut shorter.

The lane prints each held net's drift over the compared window, the largest minus the smallest of its mean over one word. IBDFE drifted 0.28 to 0.39 mV, and every held net but IBTERM, IBCTLE and VC stayed within 0.5 mV. IBTERM and IBCTLE drifted up to 2.90 mV and VC up to 6.39 mV, which stand on the pending list (held_net_drift). It also prints thin_vmax_v, the largest voltage of any node of a thin-oxide MOS in the capture row of line 0 and the phase divider over the compared window.

### 2.2 Planted faults

Each planted fault is a patch that signoff applies to a copy of the project, and each must fail the row named in the following table. All three failed their rows in the CI run above.

| Fault | Patch | Row | Figure under the fault |
|---|---|---|---|
| CTLE peaking capacitors' pins swapped | `tests/faults/ctle_peaking_cap_pins.patch` | ctle_boost | 7.84 to 9.16 dB over the four corners (schematic, ctle) |
| DLEV update sign inverted in the LMS engine | `tests/faults/lms_dlev_sign.patch` | logic_bench | 7 failed checks (RTL under Verilator, logic) |
| h1 DAC steering pair's bases swapped | `tests/faults/h1dac_steering_swapped.patch` | vertical_opening | -329.7, -345.0, -290.5 and -42.7 mV at tt, ss_hot, ss_cold and ff_cold, the firmware returning 3 (CTLE eye closed) or, at ff_cold, 7 (LMS code at its top) (model, train) |

### 2.3 Sign-off time

A CI machine may have only two cores, and CI's limit is 120 minutes, so the whole sign-off is planned to finish within 100 minutes on two cores. Before this round's cuts a whole sign-off was run on a fresh clone of commit c5cc665 with the lock copied (`make test` pinned to four of the eight cores of a host shared with other runs, 2026-12-21). Its CPU went as in the following table, taken from the benches' printed cpu_s, block_cpu_s and cpu_s_per_bit figures. The deck benches print no CPU figure, so their rows give the wall time of each run on that shared host.

| Runs (before) | Count | CPU s |
|---|---|---|
| lane transients, 496 bits (2.71 to 3.32 s a bit) | 4 | 6,021 |
| training and block runs inside the lane benches | 4 | 2,720 |
| train bench at the four corners (termination run about 60%, CTLE AC at 16 codes) | 4 | 2,210 |
| train bench under the 8 mismatch samples, run whole | 8 | 4,239 |
| h1 DAC fault, train bench at four corners | 4 | 2,188 (wall for ff_cold) |
| dfe bench, four corners and 12 samples | 16 | 2,189 (wall) |
| ctle bench and its fault, logic and its fault, reset | 14 | about 115 (wall) |
| total | | about 19,700 |

The cuts were made where the cost is not the IP. No block left the lane deck, and no corner, sample or fault was dropped:

- a mismatch sample bears only on term_p_mismatch and term_n_mismatch, so under a sample the train bench runs the termination run and the RTL trim engine under Verilator on that run's own decisions, and skips the CTLE, DAC, clock-path and dfe runs and the rest of training, which its output says,
- the termination run finds the trip code by bisection on the sign of the comparator's input at the operating point, decides seven codes around it in one transient that steps them as the trim engine does, and measures the legs and return loss at those seven codes, against 64 codes in both before (about 50 s of CPU against about 350 s),
- the CTLE and summer AC runs cover the four GHF codes that the search tries (3, 7, 11 and 15, the reset value of CTLE_CONFIG), with GLF at its maximum,
- the DAC decks start with every npn13G2 thermal node held at 0, which cut the DAC run from 47 to 14 s at tt, besides mending it at x_sf_hot_low.

The lane repeats the train bench's block runs and gets the same cuts. The release deck of the lane's start adds about 150 s of CPU a corner. Training reads the h1 step, its settling and DLEV from the dfe deck, so the copy of that deck that training runs (in the train bench, the lane bench and the h1 DAC fault) takes no step of the deck's even-latch offset search, which is the dfe bench's own latch_offset row.

The train bench's block runs form two chains that share no result (termination, CTLE AC and clock path; DAC sweep and dfe deck), and they run side by side, as do the lane's training and the release deck of its start, which takes no code. Each run's CPU is booked from its own rusage. This changes no figure, and it shortens the fault checks most, because signoff runs the h1 DAC fault's four train benches one after another. The CI run named at the head of section 2 spent its CPU as in the following table, with no other simulation on the host.

| Runs | Count | CPU s |
|---|---|---|
| lane transients, 496 bits (2.47 to 2.88 s a bit) | 4 | 5,260 |
| training and block runs inside the lane benches | 4 | 793 |
| release deck of the lane's start | 4 | 607 |
| train bench at the four corners | 4 | 598 |
| train bench under the 8 mismatch samples, termination and trim engine | 8 | 330 |
| h1 DAC fault, train bench at four corners | 4 | 464 |
| dfe bench, four corners and 12 samples | 16 | 927 (wall) |
| ctle bench and its fault, logic and its fault, reset | 14 | about 60 (wall) |
| total | | about 9,000 |

That run took 80.1 minutes on two cores (CI time 4,806 s, `CI time` line of `.ci/run`), within the plan of 100 minutes. Signoff's spec checks took 72.4 minutes, of which the four lanes, two at a time, took about 57 minutes, and its fault checks 5.4 minutes against 11.1 minutes in the run of commit e384879. The lane transients are most of the CPU, and the specification's aim of 30 minutes stands on the pending list (ci_time). The offset DACs and the offset bench, which are not landed, would have added about 1,300 CPU s of their own bench and doubled the CPU of every deck of the DFE core (design notes, section 5).

## 3 Set-up

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (which must be set, or the CI script and every bench stop with an error that names it), Python 3.11, Verilator 5, Icarus Verilog 13, Yosys with read_slang, a C and C++ compiler and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which CI prints.

The typical-corner lane, the main job, is run by

    make lane

and the project's tests followed by the whole sign-off on every configuration by

    make test

`make build` checks the channel ladder, lints and synthesises the RTL and builds the Verilator harness. `make ctle`, `make dfe`, `make clock` and `make train` run one bench at `CORNER=tt` (or another locked corner), and `make logic` and `make reset` run the logic bench and the reset test. `make phase_scan` runs the tt lane with the bench clock moved from the chosen phase (`PHASE_OFFSETS`, in ps) and writes `doc/phase_scan_tt.txt`, outside the sign-off. `make channel-fit` refits the channel ladder (CI only checks the committed one by its figures), `make eye` plots the summer-output eye of the last lane run at that corner and `make trace` the codes of the last train run against word clocks, both into `doc/`. The Python packages are pinned in `requirements.txt` and installed into `.venv` by the first make call.

## 4 Repository

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| `circuits/` | hand-written SPICE subcircuits, one block a file, and the lane top level |
| `benches/` | ngspice decks of the block benches (ctle, dfe, clock) and the Icarus reset testbench |
| `rtl/` | SystemVerilog of rx_logic and its make fragment (lint, synthesis, reset test) |
| `fw/` | C training code and the register header |
| `harness/` | Verilator harness that runs rx_logic and the training code on a link table |
| `channel/` | the channel model and its emitted SPICE ladder (generated, do not edit) |
| `lairrx/` | link model, block measurements and the train, lane, logic and reset bench commands |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review record, design notes, register map and plots |
