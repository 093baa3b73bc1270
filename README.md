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

Every figure below comes from the schematic: hand-written transistor subcircuits with junction areas and estimated wire loads, simulated in ngspice 45 with the kit's models. None comes from an extracted layout. The block figures were printed by the sign-off benches (`signoff sim signoff/lane.toml BENCH --corner CORNER`) on 2026-12-19, the termination figures by the term deck (`benches/term.sp`) at each corner, and the lane figures by the lane bench in the CI run of 2026-12-20 (`.ci/run` on a fresh clone, 8 cores), which repeated to the last digit the figures of the working runs (`signoff sim signoff/lane.toml lane --corner tt`, and the same with `--corner ss_hot,ss_cold,ff_cold`).

The locked rows and their figures are given in the following table. A row is met only where every corner shown meets its limit.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|---|
| PRBS7 errors through the channel | 0 | 0 | 0 | 0 | 0 | lane bench |
| bits compared | at least 254 | 334 | 334 | 334 | 326 | lane bench |
| inner eye at the summer output (mV) | at least 60 | 371 | 270 | 295 | 428 | lane bench |
| model eye against the transistors' (%) | at most 20 | 11.0 | 30.6 (missed) | 8.1 | 4.5 | lane bench, first-cut model against the schematic |
| energy, pad to word (pJ/bit) | at most 16 | 11.4 | | | | lane bench |
| largest npn13G2 Vce of the settled lane (V) | at most 1.5 | 1.18 | 1.14 | 1.23 | 1.20 | lane bench, at 7.0 ns |
| CTLE boost at maximum codes (dB) | at least 11 | 13.04 | 12.22 | 12.66 | 13.65 | ctle bench |
| CTLE peak at maximum codes (GHz) | 4.5 to 7.5 | 5.90 | 5.26 | 6.25 | 6.62 | ctle bench |
| h1 settled to 90% from the launching edge (ps) | at most 62.5 | 28.6 | 36.7 | 30.2 | 22.7 | dfe bench |
| data latch offset, mean plus and minus 3 sigma (mV) | within 6 | -2.72 to 4.39 | | | | dfe bench, 12 mismatch samples |

The lane's codes and sampling phase come from its first-cut pulse-response model, built at each corner from the lane's own block runs (CTLE and summer AC in the lane's wiring, the h1 and DLEV DAC steps, the settled fraction of the h1 step, the clock path), and TRIM from the term deck's replica decisions. At tt they were GHF 11, GLF 7, H1 42, DLEV 49 and TRIM 26. The lane also prints the largest Vce over eight snapshots in the compared window (1.45 V at tt), the demux setup and hold margins (at least 74 and 45 ps at tt) and the capture margins (295 ps setup, 195 ps hold at tt). The tt eye at the summer output is plotted in `doc/eye_tt.png`.

The following figures belong to rows whose bench is not built yet, so they are not signed off and the rows stay on the pending list.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|---|
| termination at the trimmed code (ohm) | 46 to 54 | 50.09 | 49.80 | 49.84 | 50.04 | term deck |
| trimmed code | | 26 | 46 | 17 | 12 | term deck |
| differential return loss, 50 MHz to 8 GHz (dB) | at least 8 | 9.46 | 8.93 | 8.91 | 10.01 | term deck, 35 fF CTLE input stand-in |

### 2.1 Lane bench

The lane bench runs the corner's whole transistor lane with PRBS7 from the bench driver through the emitted channel for 33 ns. The lane never asks ngspice for an operating point, because every CML latch is bistable with its clock still. It starts from zero with bench start aids instead, and every one of them is off before data reaches the pads at about 7.1 ns:

- the supplies and IREF ramp up over 2 ns, and the driver's common level ramps to VTERM with them,
- the bias block's IREF, PG and PC nodes and its 19 IB outputs are held at the bias block's own operating point through kit NMOS switches, which open between 4.5 and 5.5 ns,
- a current kick on one output of every latch and on the phase counter's state nodes, from 0.5 to 4.5 ns,
- the bench clock from 5.5 ns, delayed to the model's sampling phase, and the pattern from 3.5 ns at the driver.

The words are read from DATA[63:0] on PH4 and PH0, aligned within the pad-to-word delay of 3.0 to 10.5 ns and compared with the bits sent. In that CI run the lane cost 3.1 (tt) to 3.5 (ff_cold) CPU s a bit, or 27 to 31 minutes for 33 ns, and its block runs 9 to 16 minutes of CPU more, most of them in the term deck's scan of every TRIM code.

The whole of CI (`.ci/run` on a fresh clone, 8 cores, 2026-12-20) took 2,710 s, with SIGNOFF OPEN. The four lane corners run in parallel and take most of it, so CI misses the specification's aim of 30 minutes, and a 2-core machine would take about twice as long.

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
| `benches/` | ngspice decks of the block benches (ctle, dfe, clock, term) and the Icarus reset testbench |
| `rtl/` | SystemVerilog of rx_logic and its make fragment (lint, synthesis, reset test) |
| `fw/` | C training code and the register header |
| `harness/` | Verilator harness that runs rx_logic and the training code on a link table |
| `channel/` | the channel model and its emitted SPICE ladder (generated, do not edit) |
| `lairrx/` | link model, block measurements and the train, lane, logic and reset bench commands |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review record, design notes, register map and plots |
