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

### 1.1 Inputs and power-up

CKINP and CKINN must be DC-coupled. Their 50 ohm terminations meet at a centre tap with no DC path, so the source sets the common mode. The lane bench drives them at VCC - 0.4 V, with 0.6 Vppd at the pins through 50 ohm a side and 20 ps edges.

Training must not start until VCC, VDD and IREF have been within range for 100 us. The offset DACs' bias loop has no start-up device and comes up on leakage alone, slowest at ss_cold. The dfe bench ramps the core's supplies, bias current, input level and still clock from zero with no start aid, and prints the time from the ramp's end to VRO at 90% of its level: 0.89, 0.29, 40.60 and 0.57 us after a 1 ns ramp and -0.29, -2.33, 39.54 and -0.64 us after a 10 us ramp, where a negative time falls before the ramp's end (tt, ss_hot, ss_cold, ff_cold; vro_up_1ns_ramp_us and vro_up_10us_ramp_us, dfe bench, schematic, `signoff sim` runs of 2026-12-22). 100 us is about 2.5 times the slowest.

## 2 Results

The figures below were printed by the CI run of 2026-12-21 (`.ci/run` on a fresh clone of main at commit a38e349, pinned to two cores by `taskset -c 0,1` with an empty HOME, `signoff run signoff/lane.toml`), which ended in SIGNOFF FAIL for error_decisions at ss_cold alone (section 2.3). Transistor figures come from the schematic: hand-written subcircuits with junction areas and estimated wire loads, simulated in ngspice 45 with the kit's models. None comes from an extracted layout. Model figures come from the link model built at each corner from the train bench's transistor block runs and the channel's S21, and the codes come from the RTL and the C training code under Verilator on that model.

Every locked row at every corner is given in the following table. A row is met only where every corner shown meets its limit.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source, bench |
|---|---|---|---|---|---|---|
| prbs_tt, prbs: PRBS7 errors through the channel | 0 | 0 | 0 | 0 | 0 | schematic, lane |
| prbs_bits: bits compared | at least 254 | 334 | 278 | 334 | 326 | schematic, lane |
| eye_height: inner eye at the summer output (mV) | at least 60 | 330.9 | 260.1 | 262.5 | 379.2 | schematic, lane |
| model_agreement: model eye against the transistors' (%) | at most 20 | 7.6 | 11.0 | 7.7 | 5.1 | model and schematic, lane |
| energy: pad to 64-bit word (pJ/bit) | at most 16 | 12.04 | | | | schematic, lane |
| hbt_vce: largest npn13G2 Vce of the settled lane (V) | at most 1.5 | 1.19 | 1.26 | 1.24 | 1.20 | schematic, lane, at 7.0 ns |
| thin_oxide_vmax: largest thin-oxide MOS node (V) | at most 1.32 | 1.316 | 1.250 | 1.288 | 1.386 | schematic, lane, missed at ff_cold |
| error_decisions: error decisions read wrong | 0 | 0 | 0 | 1, missed | 0 | schematic, lane |
| error_compared: error decisions compared | at least 16 | 36 | 28 | 31 | 34 | schematic, lane |
| vertical_opening: at 1e-12, 1.5 mV and 0.5 ps rms (mV) | at least 24 | 282.6 | 231.2 | 214.6 | 322.9 | model estimate, train |
| training: word clocks from reset | at most 100,000 | 25,419 | 25,753 | 29,045 | 27,181 | RTL and firmware on the model, train |
| h1_ratio: h1 over the main cursor | stretch, no limit | 0.423 | 0.463 | 0.423 | 0.378 | model, train |
| term_p, term_n: legs at the trained TRIM code (ohm) | 46 to 54 | 49.70 | 49.48 | 49.83 | 50.03 | schematic, train |
| term_p_mismatch, term_n_mismatch (ohm) | 46 to 54 | 49.52 to 50.24, 49.52 to 50.33 | | | | schematic, train, 8 samples |
| return_loss: 50 MHz to 8 GHz (dB) | at least 8 | 9.56 | 9.01 | 8.98 | 10.06 | schematic, train |
| return_loss_stretch (dB) | stretch, 10 | 9.56 | 9.01 | 8.98 | 10.06 | schematic, train |
| ctle_boost: at maximum codes (dB) | at least 11 | 13.46 | 12.66 | 13.28 | 14.00 | schematic, ctle |
| ctle_peak: at maximum codes (GHz) | 4.5 to 7.5 | 5.77 | 5.14 | 6.18 | 6.47 | schematic, ctle |
| h1_settle: 90% from the launching edge (ps) | at most 62.5 | 36.9 | 46.5 | 38.0 | 29.5 | schematic, dfe |
| latch_offset: even sampler, mean and 3 sigma (mV) | within 6 | -4.20 to 4.89 | | | | schematic, dfe, 12 samples |
| decision_offset_even, _odd, _error (mV) | within 6 | no bench | | | | offset bench not built, see below |
| logic_bench: failed checks | 0 | 0 | | | | RTL under Verilator, logic |
| trim_timeout: untrimmable replica status | 1 | 1 | | | | RTL under Verilator, logic |
| reset_known: unknown outputs after reset | 0 | 0 | | | | RTL under Icarus, reset |
| setup_slack, hold_slack, route_clean | | not built | | | | flow script not written |

error_decisions misses at ss_cold and thin_oxide_vmax at ff_cold, and the offset rows and the three flow rows have no bench. Each is on the pending list with its reason. latch_offset covers the even sampler's own offset before calibration. It widened to -5.54 to 6.39 mV when the samplers' loads were cut to 100 ohm at 3 mA to cut their memory split, and is met again with a data pair of twelve Nx=1 instances a side, because the data pair, not the hold pair, sets most of it (design notes, section 8.8).

The DFE core is final in circuit. Its error path has a preamp of 200 ohm loads over 130 ohm with a gain of 1.19 to 1.26 at its crossings (train bench), and its master is a data sampler clocked through a stage that delays CK8 as the preamp delays the summer output, with 92 fF of MIM on each output matched to the twelve-device master. The DLEV DAC is one instance for each binary weight at four times the unit, and DLEV at code 63 reaches 1.54, 1.90, 1.55 and 1.34 times the largest main cursor (tt, ss_hot, ss_cold, ff_cold, train bench). The lane reads the error decisions from ERR[7:0] and compares each with the sign of the even summer sample of its bit less DLEV's level at the trained code, where the two differ by more than 15 mV. One of 31 was read wrong at ss_cold and none at the other corners. It is a 1 bit whose sample lies 15.88 mV above DLEV on a steep rising edge, which the error path decides as if it sampled about 3 ps earlier than the even sampler (pending, error_decisions, design notes, section 8.12). The error flop toggled 24, 31, 27 and 4 times a run, and the captured error line toggled only at ss_hot, because DLEV trains on the model's main cursor, which lies 3.4 to 6.0% above the lane's (212.6 against 202.5 mV at tt), so the error decision is rarely 1 on the one even bit in four that the line retimes (pending, error_line_still).

Each decision has a 7-bit sign and magnitude offset DAC in dfe_core (OFSE at the even summer, OFSO at the odd summer, OFSR at the error preamp's outputs). A DAC is six binary cells, each one unit instance with one switch, and the sign is steered once by two thick-oxide cascodes. Its unit current is set across rppd, so that its step follows the loads it works into. The dfe bench prints each DAC's range either way and its step, referred to the summer output, as the following table gives (dfe bench, schematic, CI run of commit a38e349).

| DAC | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| OFSE range + / - (mV), step (mV) | 64.72 / 64.75, 1.028 | 59.01 / 59.07, 0.937 | 59.57 / 59.60, 0.946 | 69.77 / 69.80, 1.108 |
| OFSO range + / - (mV), step (mV) | 65.10 / 65.14, 1.034 | 59.94 / 59.99, 0.952 | 60.00 / 60.03, 0.953 | 69.93 / 69.97, 1.110 |
| OFSR range + / - (mV), step (mV) | 64.25 / 64.29, 1.020 | 62.18 / 62.21, 0.987 | 61.45 / 61.48, 0.976 | 67.48 / 67.51, 1.071 |

Every range meets 48 mV either way and every step 1.2 mV. The range must also be 1.1 times the largest three-sigma offset of its decision before calibration at any searched GHF code. The offset bench of the history measured 52.7 mV at three sigma for the even decision at GHF 3 with the CTLE's pairs unsplit, which needs 58 mV. The error decision's was estimated, not simulated, and the need at the other searched codes waits for the offset bench (pending, offset_range_other_ghf).

The trained offset codes (OFSE 1, OFSO 0 and OFSR 0 at tt, ss_hot and ss_cold, OFSR 1 at ff_cold) drive the lane's DACs. The offset engine calibrates at one GHF code, the link table's offset terms are the writer's defaults and the offset bench is not built, so the three decision_offset rows stay pending. The CTLE's input, shelf and low-frequency pairs are split into separate Nx=1 instances, because the kit draws one area mismatch an instance whatever its Nx. In a scratch deck of 40 tt mismatch draws this cut the chain's offset shift from GHF 3 to GHF 15 at the summer output from 5.9 to 2.1 mV sigma and its offset at GHF 3 from 25.2 to 18.3 mV sigma (design notes, section 8.5). Each sampler's loads are 100 ohm at 3 mA, so that it forgets its last decision before its next sampling edge, and its data pair is twelve Nx=1 instances a side. The dfe bench prints each decision's memory split (the threshold after a held 0 less that after a held 1) at its corner: 1.49, 1.51 and 2.22 mV (even, odd, error) at tt, 3.90, 3.88 and 3.51 mV at ss_hot, 1.32, 1.34 and 1.88 mV at ss_cold and 0.95, 0.11 and 0.95 mV at ff_cold.

The core's DAC bias nodes carry MIM to their rails (8 pF on VC, 1 pF on VCL and NPC, 2 pF on VBL, and 2 pF each on the offset DACs' VRO, VRR and VHO). Over the compared window VC drifted 0.007 to 0.088 mV with 0.16 to 0.28 mV of ripple, and VRO, VRR and VHO 0.008 to 0.29 mV with 0.013 to 0.35 mV of ripple (lane, word means and peak to peak). In the CI run of commit 3f41ed2 the pads' common mode climbed by 25.6 to 31.3 mV through the compared window, because the lossy cells of the channel's host section return the wave that the pads launch while VTERM ramps with a slow tail. The pattern now starts 8 ns later, and the drift was 0.90, 1.46, 0.76 and 0.66 mV at tt, ss_hot, ss_cold and ff_cold (design notes, section 8.11). The dfe bench loads the data and error flops with the first latches of their demuxes, clocked as in the lane.

The trained codes were TRIM 27, 47, 17 and 12, GHF 11 and GLF 7 at every corner, H1 47, 42, 49 and 48 and DLEV 36, 30, 35 and 41 (tt, ss_hot, ss_cold, ff_cold). The lane prints "logic on the model" as their source. Energy was 10.92, 10.90 and 13.33 pJ/bit at the other corners, 1.35 pJ/bit more at tt than at commit 611e889, from the rebuilt error path's preamp and clock stage, the samplers' 3 mA and the offset DACs' bias. The largest Vce over the compared window was 1.30 to 1.42 V (1.36, 1.30, 1.42 and 1.39 V). The tt eye at the summer output is plotted in `doc/eye_tt.png`, and the tt training trace (codes against word clocks) in `doc/training_trace.png`, both from runs before the core was made final.

The sampling phase is the one at which the model's statistical eye, with h1 and DLEV where LMS settles at that phase, is widest over the pulse's main lobe, and a code whose eye is closed at every phase is reported closed. On the specified channel it lies within 1 ps of the former peak-distortion choice (3728.67, 3734.37, 3729.37 and 3724.56 ps). A scan of the tt lane with the bench clock moved by -10 to +10 ps and the codes fixed gave 0 errors at every phase, with the widest lane eye between 0 and +5 ps (runs at commit 9b3f21f, whose search chose 3729.27 ps on the same block runs, `doc/phase_scan_tt.txt`, written by `make phase_scan`, outside CI, design notes, section 7).

### 2.1 Lane bench

The lane bench first runs everything that the train bench runs at its corner, beside the release deck of its own start, which takes no code, and then runs the corner's whole transistor lane on the trained codes, with PRBS7 from the bench driver through the emitted channel for 39 ns. The lane never asks ngspice for an operating point, because every CML latch is bistable with its clock still. It starts from zero with bench start aids instead, and every one of them is off before data reaches the pads at about 15.1 ns:

- the supplies and IREF ramp up over 2 ns, and the driver's common level ramps to VTERM with them,
- the bias block's IREF, PG and PC nodes, its 19 IB outputs, the DFE core's DAC cascode gate VC, its DLEV bias chain (NPL, NPC, VCL and VBL) and the offset DACs' bias loop (OA, OF, OW, OT, VRO, VRR, VHO and VZO), whose DAC bias nodes carry MIM to their rails, are held through kit NMOS switches, each sized to its net's gate and MIM load, which open between 4.5 and 5.5 ns. The hold levels are set on a release deck of the bias block, term and every device on a held net, started and released as the lane is, so that each net sits at its own operating point 1 ns after the switches open, and the core's bias levels come from an operating point of its own bias devices and the offset DACs' sign gate resistors,
- a current kick on one output of every latch and on the phase counter's state nodes, from 0.5 to 4.5 ns,
- the bench clock from 5.5 ns, delayed to the model's sampling phase, and the pattern from 11.5 ns at the driver, two words after the lane has settled, because the pads' common mode takes about 15 ns to settle after the supply ramp (design notes, section 8.11).

The held offset DAC bias loop is up at once, so the lane bench does not show the wait after power-up of section 1.1.

The lane transient is first integrated by trapezoidal steps of at most 5 ps, with the bench driver and clock written as B sources of time whose raised-cosine edges keep the levels, crossings and 10 to 90% rise times of the PWL and PULSE sources but set no breakpoints. Where it runs through it costs 29% less CPU a bit than gear with the PWL and PULSE sources. A run that stops on "Timestep too small" after the NaN of the npn13G2 self-heating model is repeated by gear with a 5 ps largest step and then by trapezoidal steps of at most 4 ps, both with the PWL and PULSE sources, because that failure follows the step sequence (design notes, sections 8.2 and 8.9). Gear never takes the B sources, because without their breakpoints its 5 ps steps lower the summer output's main cursor by about 1.3%. The lane prints the run it kept (lane_run) and the CPU of any run that stopped. In the CI run of section 2 it ran the tt, ss_cold and ff_cold lanes through, and gear ran the ss_hot lane.

The words are read from DATA[63:0] on PH4 and PH0, aligned within the pad-to-word delay of 3.0 to 10.5 ns and compared with the bits sent. The 39 ns run compares 278 to 334 bits, one word or more beyond the 254 that prbs_bits needs, and words arrive every 4 ns, so it is not cut shorter.

The lane prints each held net's drift over the compared window, the largest minus the smallest of its mean over one word, and the ripple (peak to peak) of the DFE core's decoupled bias nodes. VC drifted 0.007 to 0.088 mV with 0.16 to 0.28 mV of ripple, IBDFE 0.11 to 0.29 mV, IBTERM 0.45, 0.87, 0.34 and 0.34 mV and IBCTLE 0.15, 0.27, 0.12 and 0.12 mV at tt, ss_hot, ss_cold and ff_cold, and the pads' common mode 0.66 to 1.46 mV. IBTERM at ss_hot and the offset DACs' sign gates, which drift 10 to 13 mV behind their 200 kohm, stand on the pending list (held_net_drift). It also prints thin_vmax_v, the largest voltage of any node of a thin-oxide MOS in the capture row of line 0 and the phase divider over the compared window.

### 2.2 Planted faults

Each planted fault is a patch that signoff applies to a copy of the project, and each must fail the row named in the following table. All three failed their rows in the CI run above.

| Fault | Patch | Row | Figure under the fault |
|---|---|---|---|
| CTLE peaking capacitors' pins swapped | `tests/faults/ctle_peaking_cap_pins.patch` | ctle_boost | 7.54 to 8.83 dB over the four corners (schematic, ctle) |
| DLEV update sign inverted in the LMS engine | `tests/faults/lms_dlev_sign.patch` | logic_bench | 11 failed checks (RTL under Verilator, logic) |
| h1 DAC steering pair's bases swapped | `tests/faults/h1dac_steering_swapped.patch` | vertical_opening | -362.4 to -159.1 mV over the four corners (model, train) |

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

The train bench's block runs form two chains that share no result (termination, CTLE AC and clock path; DAC sweep and dfe deck), and they run side by side, as do the lane's training and the release deck of its start, which takes no code. Each run's CPU is booked from its own rusage. The CI run of commit 611e889, pinned to two cores, spent about 8,980 CPU s and took 80.1 minutes.

The CI run of commit 3f41ed2, before the last changes to the core, ran on all eight cores of this host and spent about 11,900 CPU s, about 106 minutes of two cores. The CI run of commit a38e349 named at the head of section 2 was pinned to two cores (`taskset -c 0,1`) on a fresh clone with an empty HOME and took 71.9 minutes, within the plan of 100 minutes and CI's 120. Signoff's spec checks took 65.5 minutes and its fault checks 5.1 minutes. Its CPU went as in the following table, from the benches' printed cpu_s, block_cpu_s, start_cpu_s, cpu_s_per_bit and earlier_runs_cpu_s figures. The deck benches print no CPU figure, so the dfe and ctle rows give the sum of their runs' wall times, each run on one core.

| Runs | Count | CPU s |
|---|---|---|
| lane transients, 624 bit times (1.28 to 1.61 s a bit) | 4 | 3,491 |
| lane transient that ended early (ss_hot, first run) | 1 | 112 |
| training and block runs inside the lane benches | 4 | 618 |
| release deck of the lane's start | 4 | 372 |
| train bench at the four corners | 4 | 455 |
| train bench under the 8 mismatch samples, termination and trim engine | 8 | 170 |
| dfe bench, four corners and 12 samples | 16 | 2,448 (wall) |
| ctle bench, four corners | 4 | 23 (wall) |
| fault checks (h1 DAC fault at four corners, CTLE and LMS faults) | 3 | about 600 (305 s of two cores) |

The lane's first run takes trapezoidal steps on B-source driver and clock, which ran the tt, ss_cold and ff_cold lanes through and cost 29% less a bit than gear on the PWL and PULSE sources (section 2.1), and the later pattern added 128 bit times to every lane. The samplers' twelve-device data pairs left the core with 12 fewer npn13G2 and cut the dfe bench's nominal run from about 208 to 142 CPU s at tt (design notes, section 8.8). The decks that hold the core still take far more than 10% over commit 611e889 (pending, core_deck_cpu). The specification's aim of 30 minutes stands on the pending list (ci_time).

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
