# Lair-rx

Lair-rx is a 16 Gb/s NRZ receiver slice in IHP SG13G2, from pad to 64-bit word, for the host side of an optical module's retimer. The data path is npn13G2 current-mode logic on a 2.5 V supply, and the slow demux, code switches and capture flops are 1.2 V CMOS. A low-bandwidth CTLE (802.3cd form, a = 0.6) leaves the first post-cursor to a half-rate DFE with direct h1 feedback, so the link runs as a 1 + alpha D partial-response target whose alpha the link model reports.

## 1 Block diagram

The lane is built from the blocks below, one subcircuit a file in `circuits/`, joined in `circuits/lane.spice`. The logic in `rtl/` retimes the word, runs the training engines and holds the registers of `doc/register_map.rst`, and the C code in `fw/` sequences the training through those registers.

```
 PADP/PADN --[rx_pad]--[term]--[ctle]--[dfe_core: summers, h1 DACs, flops, error latch]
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

The figures below were printed by the CI run of 2026-12-21 (`.ci/run` on a fresh clone of main at commit e384879, pinned to two cores with `taskset -c 0,1`, `signoff run signoff/lane.toml`, verdict SIGNOFF OPEN). Every figure of its spec and fault checks, and every figure that the lane and train benches printed, was the same as in the CI run of commit 52745d2 that day. Transistor figures come from the schematic: hand-written subcircuits with junction areas and estimated wire loads, simulated in ngspice 45 with the kit's models. None comes from an extracted layout. Model figures come from the link model built at each corner from the train bench's transistor block runs and the channel's S21, and the codes come from the RTL and the C training code under Verilator on that model.

Every locked row at every corner is given in the following table. A row is met only where every corner shown meets its limit.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source, bench |
|---|---|---|---|---|---|---|
| prbs_tt, prbs: PRBS7 errors through the channel | 0 | 0 | 0 | 0 | 0 | schematic, lane |
| prbs_bits: bits compared | at least 254 | 326 | 278 | 334 | 326 | schematic, lane |
| eye_height: inner eye at the summer output (mV) | at least 60 | 362.0 | 304.2 | 273.7 | 401.2 | schematic, lane |
| model_agreement: model eye against the transistors' (%) | at most 20 | 5.1 | 6.0 | 9.8 | 5.2 | model and schematic, lane |
| energy: pad to 64-bit word (pJ/bit) | at most 16 | 10.69 | | | | schematic, lane |
| hbt_vce: largest npn13G2 Vce of the settled lane (V) | at most 1.5 | 1.19 | 1.18 | 1.24 | 1.20 | schematic, lane, at 7.0 ns |
| thin_oxide_vmax: largest thin-oxide MOS node (V) | at most 1.32 | 1.316 | 1.251 | 1.288 | 1.386 | schematic, lane, missed at ff_cold |
| error_decisions, error_compared | 0, at least 16 | not built | | | | lane does not read ERR[7:0] yet |
| vertical_opening: at 1e-12, 1.5 mV and 0.5 ps rms (mV) | at least 24 | 316.0 | 270.5 | 236.8 | 350.9 | model estimate, train |
| training: word clocks from reset | at most 100,000 | 29,323 | 30,647 | 32,261 | 32,039 | RTL and firmware on the model, train |
| h1_ratio: h1 over the main cursor | stretch, no limit | 0.387 | 0.416 | 0.403 | 0.343 | model, train |
| term_p, term_n: legs at the trained TRIM code (ohm) | 46 to 54 | 49.70 | 49.47 | 49.82 | 50.03 | schematic, train |
| term_p_mismatch, term_n_mismatch (ohm) | 46 to 54 | 49.52 to 50.23, 49.51 to 50.32 | | | | schematic, train, 8 samples |
| return_loss: 50 MHz to 8 GHz (dB) | at least 8 | 9.77 | 9.21 | 9.19 | 10.28 | schematic, train |
| return_loss_stretch (dB) | stretch, 10 | 9.77 | 9.21 | 9.19 | 10.28 | schematic, train |
| ctle_boost: at maximum codes (dB) | at least 11 | 13.11 | 12.28 | 12.72 | 13.70 | schematic, ctle |
| ctle_peak: at maximum codes (GHz) | 4.5 to 7.5 | 5.97 | 5.26 | 6.32 | 6.70 | schematic, ctle |
| h1_settle: 90% from the launching edge (ps) | at most 62.5 | 28.6 | 36.7 | 30.2 | 22.7 | schematic, dfe |
| latch_offset: even sampler, mean and 3 sigma (mV) | within 6 | -2.86 to 4.60 | | | | schematic, dfe, 12 samples |
| decision_offset_even, _odd, _error (mV) | within 6 | not built | | | | offset bench not written |
| logic_bench: failed checks | 0 | 0 | | | | RTL under Verilator, logic |
| trim_timeout: untrimmable replica status | 1 | 1 | | | | RTL under Verilator, logic |
| reset_known: unknown outputs after reset | 0 | 0 | | | | RTL under Icarus, reset |
| setup_slack, hold_slack, route_clean | | not built | | | | flow script not written |

The rows of the offset calibration and of the error decisions (decision_offset_even, decision_offset_odd, decision_offset_error, error_decisions and error_compared) are not built yet, and thin_oxide_vmax misses at ff_cold after three attempts. Each is on the pending list with its reason, as are the three flow rows. Under eight mismatch samples at tt the trimmed legs were 49.52 to 50.23 and 49.51 to 50.32 ohm (positive, then negative). latch_offset covers the even sampler only, and the error line of the landed lane still holds still.

The trained codes were TRIM 27, 47, 17 and 12, GHF 11 and GLF 7 at every corner, H1 45, 40, 46 and 45 and DLEV 47, 38, 49 and 53 (tt, ss_hot, ss_cold, ff_cold), the same as before this round. The lane prints "logic on the model" as their source. Energy was 9.73, 9.67 and 11.79 pJ/bit at the other corners. The largest Vce over the compared window was 1.30 to 1.40 V. The lane's demux margins were at least 71.8 ps setup (the odd line at ff_cold) and 41.6 ps hold (the even line at ss_hot), and its capture margins at least 273.2 ps setup and 179.1 ps hold over the four corners. The tt eye at the summer output is plotted in `doc/eye_tt.png`, and the tt training trace (codes against word clocks) in `doc/training_trace.png`.

The clock bench (`make clock`) prints the demux, capture and PH delay figures of the clock path, dividers, demuxes and CMOS back end on their own, and the largest thin-oxide node voltage over its run. Its figures gate no locked row, so `signoff run` does not run it. At ff_cold it gave 1.386 V, capture margins of 275.5 ps setup and 214.7 ps hold and a PH delay of 471.6 ps (`signoff sim` with the clock bench, schematic, 2026-12-21).

### 2.1 Lane bench

The lane bench first runs everything that the train bench runs at its corner and then runs the corner's whole transistor lane on the trained codes, with PRBS7 from the bench driver through the emitted channel for 31 ns. The lane never asks ngspice for an operating point, because every CML latch is bistable with its clock still. It starts from zero with bench start aids instead, and every one of them is off before data reaches the pads at about 7.1 ns:

- the supplies and IREF ramp up over 2 ns, and the driver's common level ramps to VTERM with them,
- the bias block's IREF, PG and PC nodes, its 19 IB outputs and the DFE core's DAC cascode gate VC are held through kit NMOS switches, each sized to its net's gate load, which open between 4.5 and 5.5 ns. The hold levels are set on a release deck of the bias block, term and every device on a held net, started and released as the lane is, so that each net sits at its own operating point 1 ns after the switches open,
- a current kick on one output of every latch and on the phase counter's state nodes, from 0.5 to 4.5 ns,
- the bench clock from 5.5 ns, delayed to the model's sampling phase, and the pattern from 3.5 ns at the driver.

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

The lane repeats the train bench's block runs and gets the same cuts. The release deck of the lane's start adds about 175 s of CPU a corner. Training reads the h1 step, its settling and DLEV from the dfe deck, so the copy of that deck that training runs (in the train bench, the lane bench and the h1 DAC fault) takes no step of the deck's even-latch offset search, which is the dfe bench's own latch_offset row (37 of 69 s of CPU at tt). After the cuts the CI run named at the head of section 2 spent its CPU as in the following table, with no other simulation on the host.

| Runs (after) | Count | CPU s |
|---|---|---|
| lane transients, 496 bits (2.78 to 3.28 s a bit) | 4 | 6,102 |
| training and block runs inside the lane benches | 4 | 822 |
| release deck of the lane's start | 4 | 705 |
| train bench at the four corners | 4 | 647 |
| train bench under the 8 mismatch samples, termination and trim engine | 8 | 375 |
| h1 DAC fault, train bench at four corners | 4 | 638 |
| dfe bench, four corners and 12 samples | 16 | 1,315 (wall) |
| ctle bench and its fault, logic and its fault, reset | 14 | about 70 (wall) |
| total | | about 10,700 |

That run took 97.7 minutes on two cores (CI time 5,864 s, `CI time` line of `.ci/run`), within the plan of 100 minutes. Signoff's spec checks took 84.3 minutes: the four lanes two at a time, 30.4 and 33.6 minutes, then the other benches, about 20 minutes. Its fault checks took 11.1 minutes, nearly all of it the h1 DAC fault's four train runs one after another. The run before the last cut (commit 52745d2, the same day, sharing the host with other simulations on its other six cores) took 110.3 minutes, with its lane transients at 3.04 to 3.78 s a bit. The lane transients are now most of the CPU, and the specification's aim of 30 minutes stands on the pending list (ci_time).

## 3 Set-up

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11, Verilator 5, Icarus Verilog 13, Yosys with read_slang, a C and C++ compiler and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which CI prints.

The typical-corner lane, the main job, is run by

    make lane

and the project's tests followed by the whole sign-off on every configuration by

    make test

`make build` checks the channel ladder, lints and synthesises the RTL and builds the Verilator harness. `make ctle`, `make dfe`, `make clock` and `make train` run one bench at `CORNER=tt` (or another locked corner), and `make logic` and `make reset` run the logic bench and the reset test. `make channel-fit` refits the channel ladder (CI only checks the committed one by its figures), `make eye` plots the summer-output eye of the last lane run at that corner and `make trace` the codes of the last train run against word clocks, both into `doc/`. The Python packages are pinned in `requirements.txt` and installed into `.venv` by the first make call.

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
