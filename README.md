# Lair-rx

Lair-rx is a 16 Gb/s NRZ receiver slice in IHP SG13G2, from pad to 64-bit word, for the host side of an optical module's retimer. The data path is npn13G2 current-mode logic on a 2.5 V supply, and the slow demux, code switches and capture flops are 1.2 V CMOS. A low-bandwidth CTLE (802.3cd form, a = 0.6) leaves the first post-cursor to a half-rate DFE with direct h1 feedback, so the link runs as a 1 + alpha D partial-response target whose alpha the link model reports.

## 1 Block diagram

The lane is built from the blocks below, one subcircuit a file in `circuits/`, joined in `circuits/lane.spice`.

```
 PADP/PADN --[rx_pad]--[term]--[ctle]--[dfe_core: summers, h1 DACs, flops, error latch]
                         |                   | DE          | DO          | E
                    trim, replica,      [demux_1to4]  [demux_1to4]  [demux_1to4]
                    comparator               | 4 lines      | 4 lines      | 1 line
                                        [cml2cmos] x 9 --> [capture8] x 9 --> DATA[63:0], ERR[7:0]
 CKIN 8 GHz --[clkbuf]-- CK8 --> dfe_core
                    \--- CKD --[cml_div2]-- CK4E, CK4O --[cml_div2]-- CK2 --[cml2cmos]--[phase_div8]-- PH[7:0]
 IREF --[bias]-- 100 uA to every block
```

## 2 Results

Every figure below comes from the schematic: hand-written transistor subcircuits with junction areas and estimated wire loads, simulated in ngspice 45 with the kit's models. None comes from an extracted layout, and no row is judged on the model yet. The block figures were printed by the sign-off benches (`signoff sim signoff/lane.toml BENCH --corner CORNER`) on 2026-12-19, the termination figures by the term deck (`benches/term.sp`) at each corner.

The locked rows met so far are given in the following table.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|---|
| CTLE boost at maximum codes (dB) | at least 11 | 13.04 | 12.22 | 12.66 | 13.65 | ctle bench |
| CTLE peak at maximum codes (GHz) | 4.5 to 7.5 | 5.90 | 5.26 | 6.25 | 6.62 | ctle bench |
| h1 settled to 90% from the launching edge (ps) | at most 62.5 | 28.6 | 36.7 | 30.2 | 22.7 | dfe bench |
| data latch offset, mean plus and minus 3 sigma (mV) | within 6 | -2.72 to 4.39 | | | | dfe bench, 12 mismatch samples |

The following figures belong to rows whose bench is not built yet, so they are not signed off and the rows stay on the pending list.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|---|
| termination at the trimmed code (ohm) | 46 to 54 | 50.09 | 49.80 | 49.84 | 50.04 | term deck |
| trimmed code | | 26 | 46 | 17 | 12 | term deck |
| differential return loss, 50 MHz to 8 GHz (dB) | at least 8 | 9.46 | 8.93 | 8.91 | 10.01 | term deck, 35 fF CTLE input stand-in |

The lane rows (PRBS7 errors, bits compared, eye height, model agreement, energy and largest Vce) have no figure yet. The operating point of the whole lane does not converge in ngspice, so the lane bench stops before its transient and says so. The design notes record the attempts. The sum of the block benches' supply currents at tt is about 70 mA at VCC and 3.2 mA at VDD, or about 11 pJ/bit. That sum is an estimate from separate block runs, not a lane figure, and the energy row stays pending.

The lane's CPU time a bit is not measured yet, because the lane transient has not run. The whole of CI (`.ci/run` on a fresh clone, 8 cores, 2026-12-19) took 1,215 s, most of it the lane bench's failed operating-point attempt at ss_cold.

## 3 Set-up

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which CI prints.

The typical-corner lane, the main job, is run by

    make lane

and the project's tests followed by the whole sign-off on every configuration by

    make test

`make ctle` and `make dfe` run one block bench at `CORNER=tt` (or another locked corner). The Python packages are pinned in `requirements.txt` and installed into `.venv` by the first make call.

## 4 Repository

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| `circuits/` | hand-written SPICE subcircuits, one block a file, and the lane top level |
| `benches/` | ngspice decks of the block benches |
| `channel/` | the channel model and its emitted SPICE ladder (generated, do not edit) |
| `lairrx/` | link model, measurement code and the lane bench command |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review record, design notes and plots |
