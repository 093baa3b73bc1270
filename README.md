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

The figures below were printed by the CI run of 2026-12-20 (`.ci/run` on a fresh clone of main at commit b4c90b8, 8 cores, `signoff run signoff/lane.toml`, verdict SIGNOFF OPEN). Transistor figures come from the schematic: hand-written subcircuits with junction areas and estimated wire loads, simulated in ngspice 45 with the kit's models. None comes from an extracted layout. Model figures come from the link model built at each corner from the train bench's transistor block runs and the channel's S21, and the codes come from the RTL and the C training code under Verilator on that model.

Every locked row at every corner is given in the following table. A row is met only where every corner shown meets its limit.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source, bench |
|---|---|---|---|---|---|---|
| prbs_tt, prbs: PRBS7 errors through the channel | 0 | 0 | 0 | 0 | 0 | schematic, lane |
| prbs_bits: bits compared | at least 254 | 334 | 334 | 334 | 326 | schematic, lane |
| eye_height: inner eye at the summer output (mV) | at least 60 | 354.9 | 297.9 | 267.9 | 393.5 | schematic, lane |
| model_agreement: model eye against the transistors' (%) | at most 20 | 7.2 | 8.3 | 12.2 | 7.2 | model and schematic, lane |
| energy: pad to 64-bit word (pJ/bit) | at most 16 | 10.56 | | | | schematic, lane |
| hbt_vce: largest npn13G2 Vce of the settled lane (V) | at most 1.5 | 1.18 | 1.17 | 1.23 | 1.20 | schematic, lane, at 7.0 ns |
| vertical_opening: at 1e-12, 1.5 mV and 0.5 ps rms (mV) | at least 24 | 316.0 | 270.5 | 236.8 | 350.9 | model estimate, train |
| training: word clocks from reset | at most 100,000 | 29,323 | 30,647 | 32,261 | 32,039 | RTL and firmware on the model, train |
| h1_ratio: h1 over the main cursor | stretch, no limit | 0.387 | 0.416 | 0.403 | 0.343 | model, train |
| term_p, term_n: legs at the trained TRIM code (ohm) | 46 to 54 | 49.70 | 49.47 | 49.82 | 50.03 | schematic, train |
| term_p_mismatch, term_n_mismatch (ohm) | 46 to 54 | 49.65 to 50.38, 49.51 to 50.32 | | | | schematic, train, 8 samples |
| return_loss: 50 MHz to 8 GHz (dB) | at least 8 | 9.77 | 9.21 | 9.19 | 10.28 | schematic, train |
| return_loss_stretch (dB) | stretch, 10 | 9.77 | 9.21 | 9.19 | 10.28 | schematic, train |
| ctle_boost: at maximum codes (dB) | at least 11 | 13.11 | 12.28 | 12.72 | 13.70 | schematic, ctle |
| ctle_peak: at maximum codes (GHz) | 4.5 to 7.5 | 5.97 | 5.26 | 6.32 | 6.70 | schematic, ctle |
| h1_settle: 90% from the launching edge (ps) | at most 62.5 | 28.6 | 36.7 | 30.2 | 22.7 | schematic, dfe |
| latch_offset: even sampler, mean and 3 sigma (mV) | within 6 | -2.72 to 4.39 | | | | schematic, dfe, 12 samples |
| logic_bench: failed checks | 0 | 0 | | | | RTL under Verilator, logic |
| trim_timeout: untrimmable replica status | 1 | 1 | | | | RTL under Verilator, logic |
| reset_known: unknown outputs after reset | 0 | 0 | | | | RTL under Icarus, reset |
| setup_slack, hold_slack, route_clean | | not built | | | | flow script not written |

Only the three flow rows are open, because the flow script is not written yet. Under eight mismatch samples at tt the trimmed legs were 49.65 to 50.38 ohm (positive) and 49.51 to 50.32 ohm (negative) at TRIM 26 to 28. latch_offset covers the even sampler only. A bench of all three decisions and a reworked error path were built but are not landed, and the error line of the landed lane still holds nearly still (0 to 2 edges over the compared window). Every open item is on the pending list.

The trained codes were TRIM 27, 47, 17 and 12, GHF 11 and GLF 7 at every corner, H1 45, 40, 46 and 45 and DLEV 47, 38, 49 and 53 (tt, ss_hot, ss_cold, ff_cold). The lane prints "logic on the model" as their source. Energy was 9.55 to 11.62 pJ/bit at the other corners. The largest Vce over the compared window was 1.31 to 1.41 V. The lane's demux margins were at least 63.9 ps setup and 39.8 ps hold (the error line at ss_hot), and its capture margins at least 281.9 ps setup and 164.7 ps hold over the four corners. The tt eye at the summer output is plotted in `doc/eye_tt.png`, and the tt training trace (codes against word clocks) in `doc/training_trace.png`.

The clock bench (`make clock`) prints the demux, capture and PH delay figures of the clock path, dividers, demuxes and CMOS back end on their own. Its figures gate no locked row, so `signoff run` does not run it. The working runs at the four corners (`signoff sim` with the clock bench, schematic, 2026-12-20) gave at least 71.6 ps setup and 39.5 ps hold at the first demux stages, at least 283.1 ps setup and 163.5 ps hold at capture, and a PH delay of 477 to 824 ps from the CK2 edge.

### 2.1 Lane bench

The lane bench first runs everything that the train bench runs at its corner and then runs the corner's whole transistor lane on the trained codes, with PRBS7 from the bench driver through the emitted channel for 31 ns. The lane never asks ngspice for an operating point, because every CML latch is bistable with its clock still. It starts from zero with bench start aids instead, and every one of them is off before data reaches the pads at about 7.1 ns:

- the supplies and IREF ramp up over 2 ns, and the driver's common level ramps to VTERM with them,
- the bias block's IREF, PG and PC nodes and its 19 IB outputs are held at the bias block's own operating point, and the DFE core's DAC cascode gate VC at the operating point of its own divider, through kit NMOS switches, which open between 4.5 and 5.5 ns,
- a current kick on one output of every latch and on the phase counter's state nodes, from 0.5 to 4.5 ns,
- the bench clock from 5.5 ns, delayed to the model's sampling phase, and the pattern from 3.5 ns at the driver.

The words are read from DATA[63:0] on PH4 and PH0, aligned within the pad-to-word delay of 3.0 to 10.5 ns and compared with the bits sent. In the CI run the lane cost 2.40 (ss_hot) to 2.92 (ss_cold) CPU s a bit, 20 to 24 minutes a corner, and the training and block runs before it 7 to 11 minutes of CPU more.

The whole of CI (`.ci/run` on a fresh clone, 8 cores, 2026-12-20) took 3,091 s, with SIGNOFF OPEN. The four lane corners run in parallel and take most of it, and the planted fault of the h1 DAC reruns the train bench at every corner after them, so CI misses the specification's aim of 30 minutes. A 2-core machine would need about two and a half hours, estimated from the CPU time of the benches in that run.

### 2.2 Planted faults

Each planted fault is a patch that signoff applies to a copy of the project, and each must fail the row named in the following table. All three failed their rows in the CI run above.

| Fault | Patch | Row | Figure under the fault |
|---|---|---|---|
| CTLE peaking capacitors' pins swapped | `tests/faults/ctle_peaking_cap_pins.patch` | ctle_boost | 7.84 to 9.16 dB over the four corners (schematic, ctle) |
| DLEV update sign inverted in the LMS engine | `tests/faults/lms_dlev_sign.patch` | logic_bench | 7 failed checks (RTL under Verilator, logic) |
| h1 DAC steering pair's bases swapped | `tests/faults/h1dac_steering_swapped.patch` | vertical_opening | -329.7, -345.0, -290.5 and -42.7 mV at tt, ss_hot, ss_cold and ff_cold, the h1 code at 63 and the firmware returning 3 (CTLE eye closed) or, at ff_cold, 7 (LMS code at its top) (model, train) |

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
