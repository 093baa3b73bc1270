#!/usr/bin/env python3
# =============================================================================
# channel.py    differential channel model and its SPICE ladder
# =============================================================================

import os

# Single-threaded BLAS, because the fit's matrices are small and the cores are shared.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import argparse
import dataclasses
import functools
import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, least_squares, nnls

ROOT           = Path(__file__).resolve().parent.parent
SPICE_PATH     = ROOT / "channel" / "channel.spice"
PLOT_PATH      = ROOT / "doc" / "channel_loss.png"
BUILD_DIR      = ROOT / "build" / "channel"
S21_PATH       = BUILD_DIR / "s21.npz"
RUN_DIR        = BUILD_DIR / "check"
COMMAND        = "python channel/channel.py"

C0             = 299_792_458.0
F_REF          = 1e9            # Dk, tan delta and skin resistance are quoted here
F_DS_LOW       = 1e3            # Djordjevic-Sarkar relaxation band
F_DS_HIGH      = 1e12
C_COUPLING     = 100e-9
Z_REF          = 50.0           # odd-mode half circuit, so its S21 is SDD21
LOSS_TARGET_DB = -16.0
F_TARGET       = 8e9


# -----------------------------------------------------------------------------
# Sections
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Section:
    name: str
    length_m: float
    z_diff: float           # differential impedance at F_REF
    dk: float
    tan_delta: float
    r_dc: float             # ohm/m, one side of the odd-mode half circuit
    r_skin: float           # ohm/m at F_REF, rising with the square root of f
    cells: int              # T cells of the emitted ladder
    poles: int              # relaxation branches in each ladder arm

    @property
    def z_odd(self):
        return self.z_diff / 2


# The host length here is only a start: it is solved for the loss target.
#                  name      length  Zdiff   Dk    tan d   Rdc   Rskin  cells poles
HOST = Section(   "host",    0.450,  100.0,  3.90, 0.012,  8.0,  45.0,  4,    5)
CONNECTOR = Section("conn",  0.008,   80.0,  2.80, 0.004,  2.0,  30.0,  1,    3)
MODULE = Section( "module",  0.050,  100.0,  3.60, 0.008, 10.0,  55.0,  2,    4)
PACKAGE = Section("pkg",     0.012,  100.0,  3.40, 0.006, 60.0, 160.0,  1,    4)


def djordjevic_sarkar(freq_hz, dk, tan_delta):
    """Complex permittivity with a near-constant loss tangent that stays causal."""
    w1, w2 = 2 * np.pi * F_DS_LOW, 2 * np.pi * F_DS_HIGH

    def shape(f):
        w = 2 * np.pi * np.asarray(f, dtype=float)
        return np.log10((w2 + 1j * w) / (w1 + 1j * w)) / math.log10(w2 / w1)

    ref = shape(F_REF)
    spread = -tan_delta * dk / ref.imag
    eps_inf = dk - spread * ref.real
    return eps_inf + spread * shape(freq_hz)


def rlgc(section, freq_hz):
    """Series impedance and shunt admittance per metre of one section."""
    w = 2 * np.pi * np.asarray(freq_hz, dtype=float)
    l_ext = section.z_odd * math.sqrt(section.dk) / C0
    c_ref = math.sqrt(section.dk) / (C0 * section.z_odd)

    # Rdc sqrt(1 + jw/wd) is causal, and well above fd its real part is r_skin sqrt(f/F_REF)
    w_skin = math.pi * F_REF * section.r_dc**2 / section.r_skin**2
    z = 1j * w * l_ext + section.r_dc * np.sqrt(1 + 1j * w / w_skin)
    y = 1j * w * c_ref * djordjevic_sarkar(freq_hz, section.dk, section.tan_delta) / section.dk
    return z, y


def line_delay(section, freq_hz):
    z, y = rlgc(section, [freq_hz])
    return np.sqrt(z * y)[0].imag * section.length_m / (2 * np.pi * freq_hz)


def line_network(section, frequency):
    z, y = rlgc(section, frequency.f)
    w = 2 * np.pi * frequency.f
    media = skrf.media.DistributedCircuit(
        frequency, z0_port=Z_REF, R=z.real, L=z.imag / w, G=y.real, C=y.imag / w)
    return media.line(section.length_m, unit="m", name=section.name)


# -----------------------------------------------------------------------------
# Channel model
# -----------------------------------------------------------------------------

def _cascade(parts, frequency):
    media = skrf.media.DefinedGammaZ0(frequency, z0_port=Z_REF, z0=Z_REF)
    host, connector, module, package = [line_network(s, frequency) for s in parts]
    coupling = media.capacitor(C_COUPLING, name="coupling")
    network = host ** connector ** coupling ** module ** package
    network.name = "channel"
    return network


@functools.lru_cache(maxsize=1)
def host_length():
    """Host board length that puts SDD21 at the loss target at 8 GHz."""
    frequency = skrf.Frequency.from_f([F_TARGET], unit="hz")

    def miss(length):
        host = dataclasses.replace(HOST, length_m=length)
        network = _cascade([host, CONNECTOR, MODULE, PACKAGE], frequency)
        return 20 * np.log10(abs(network.s[0, 1, 0])) - LOSS_TARGET_DB

    return brentq(miss, 0.05, 2.0, xtol=1e-9)


def sections():
    return [dataclasses.replace(HOST, length_m=host_length()), CONNECTOR, MODULE, PACKAGE]


def build_channel(freq_hz=None):
    """Odd-mode half circuit of the channel with 50 ohm ports, so S21 is SDD21."""
    if freq_hz is None:
        freq_hz = np.linspace(10e6, 40e9, 4000)
    frequency = skrf.Frequency.from_f(np.asarray(freq_hz, dtype=float), unit="hz")
    return _cascade(sections(), frequency)


def s21(freq_hz):
    """Complex SDD21 on any grid, zero at DC because of the coupling capacitors."""
    f = np.atleast_1d(np.asarray(freq_hz, dtype=float))
    out = np.zeros(f.shape, dtype=complex)
    positive = f != 0
    if positive.any():
        grid, index = np.unique(np.abs(f[positive]), return_inverse=True)
        values = build_channel(grid).s[:, 1, 0][index]
        out[positive] = np.where(f[positive] < 0, np.conj(values), values)
    return out if np.ndim(freq_hz) else out[0]


# -----------------------------------------------------------------------------
# Two-port algebra
# -----------------------------------------------------------------------------

def _chain(*mats):
    out = mats[0]
    for m in mats[1:]:
        out = np.einsum("fij,fjk->fik", out, m)
    return out


def _abcd(a, b, c, d):
    m = np.empty((len(a), 2, 2), dtype=complex)
    m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1] = a, b, c, d
    return m


def _series(z):
    return _abcd(np.ones_like(z), z, np.zeros_like(z), np.ones_like(z))


def _shunt(y):
    return _abcd(np.ones_like(y), np.zeros_like(y), y, np.ones_like(y))


def _tline(freq_hz, z0, delay):
    phase = 2 * np.pi * np.asarray(freq_hz, dtype=float) * delay
    return _abcd(np.cos(phase), 1j * z0 * np.sin(phase), 1j * np.sin(phase) / z0,
                 np.cos(phase))


def _line(section, freq_hz):
    z, y = rlgc(section, freq_hz)
    gamma = np.sqrt(z * y) * section.length_m
    zc = np.sqrt(z / y)
    return _abcd(np.cosh(gamma), zc * np.sinh(gamma), np.sinh(gamma) / zc, np.cosh(gamma))


def _s21_from_abcd(m):
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    return 2 / (a + b / Z_REF + c * Z_REF + d)


def _s11_from_abcd(m):
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    return (a + b / Z_REF - c * Z_REF - d) / (a + b / Z_REF + c * Z_REF + d)


# -----------------------------------------------------------------------------
# Ladder fit
# -----------------------------------------------------------------------------

FIT_FREQ           = np.geomspace(1e4, 30e9, 300)
FIT_WEIGHT         = 1 / (1 + (FIT_FREQ / 20e9) ** 4)
FIT_POLE_RANGE     = (3e6, 100e9)   # starting poles, log spaced
POLE_LIMIT         = (1e5, 200e9)   # the fit keeps every pole inside
DELAY_STEPS        = 21
F_DELAY_TOP        = 25e9           # the delay scan runs up to the line's delay here
POLISH_EVALUATIONS = 60             # bounds the least-squares passes, not time
NEGLIGIBLE         = 1e-15          # extra L in H or C in F left out of the netlist
TINY_R             = 1e-4           # series R in ohm left out of the netlist
TINY_G             = 1e-9           # shunt branch G in S left out of the netlist


@dataclass
class Arm:
    r0: float
    branches: list          # series arm: (R, L) in parallel, shunt arm: (R, C) in series
    extra: float            # series arm: L, shunt arm: C


@dataclass
class SectionLadder:
    section: Section
    series: Arm             # one whole cell, the end arms take half of it
    shunt: Arm
    z_line: float
    delay: float


def _arm_series(arm, freq_hz):
    jw = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    return arm.r0 + jw * arm.extra + sum(r * jw * l / (r + jw * l) for r, l in arm.branches)


def _arm_shunt(arm, freq_hz):
    jw = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    return jw * arm.extra + sum(jw * c / (1 + jw * r * c) for r, c in arm.branches)


def _nnls_complex(basis, target, weight):
    weighted = basis * weight[:, None]
    a = np.vstack([weighted.real, weighted.imag])
    b = np.concatenate([(target * weight).real, (target * weight).imag])
    coef, _ = nnls(a, b, maxiter=50 * a.shape[1])
    return coef


def _start_ladder(section, delay):
    """Linear fit of the arms to the image parameters of the delay-free remainder."""
    f = FIT_FREQ
    block = _chain(_line(section, f), np.linalg.inv(_tline(f, section.z_odd, delay)))

    # image parameters
    a, b, c, d = block[:, 0, 0], block[:, 0, 1], block[:, 1, 0], block[:, 1, 1]

    # arccosh is many-valued, so take the branch nearest the line's own exponent
    z, y = rlgc(section, f)
    estimate = np.sqrt(z * y) * section.length_m - 2j * np.pi * f * delay
    theta = np.arccosh((a + d) / 2)
    near = theta + 2j * np.pi * np.round((estimate.imag - theta.imag) / (2 * np.pi))
    far = -theta + 2j * np.pi * np.round((estimate.imag + theta.imag) / (2 * np.pi))
    theta = np.where(np.abs(near - estimate) <= np.abs(far - estimate), near, far)
    z_image = np.sqrt(b / c)

    # per-cell targets
    n = section.cells
    z_cell = 2 * z_image * np.tanh(theta / (2 * n))
    y_cell = np.sinh(theta / n) / z_image

    # weights turn arm errors into errors of the propagation exponent
    poles = np.geomspace(*FIT_POLE_RANGE, section.poles)
    x = 1j * f[:, None] / poles[None, :]
    relax = x / (1 + x)
    jw = 2j * np.pi * f[:, None]
    ones = np.ones((len(f), 1), dtype=complex)
    coef = _nnls_complex(np.hstack([ones, relax, jw * 1e-9]), z_cell,
                         FIT_WEIGHT / (2 * np.abs(z_image)))
    series = Arm(coef[0], [(r, r / (2 * np.pi * p)) for r, p in zip(coef[1:-1], poles) if r > 0],
                 coef[-1] * 1e-9)
    coef = _nnls_complex(np.hstack([relax, jw * 1e-12]), y_cell,
                         FIT_WEIGHT * np.abs(z_image) / 2)
    shunt = Arm(0.0, [(1 / g, g / (2 * np.pi * p)) for g, p in zip(coef[:-1], poles) if g > 0],
                coef[-1] * 1e-12)
    return SectionLadder(section, series, shunt, section.z_odd, delay)


def _residual(ladder, want_s21, want_s11):
    got = ladder_abcd([ladder], FIT_FREQ, coupling=False)
    error = np.log(_s21_from_abcd(got) / want_s21) * FIT_WEIGHT
    reflection = (_s11_from_abcd(got) - want_s11) * FIT_WEIGHT
    return np.concatenate([error.real, error.imag, reflection.real, reflection.imag])


def _polish(ladder):
    """Least squares on values, poles and delay against the section's own S21 and S11."""
    want = _line(ladder.section, FIT_FREQ)
    want_s21, want_s11 = _s21_from_abcd(want), _s11_from_abcd(want)
    ks, kp = len(ladder.series.branches), len(ladder.shunt.branches)
    tiny = 1e-30

    # log parameters keep every element positive, values in ohm, nH, pF, ns, Grad/s
    def unpack(x):
        v = np.exp(x[:-1])
        r, w_series = v[3:3 + ks], v[3 + ks:3 + 2 * ks]
        g, w_shunt = v[3 + 2 * ks:3 + 2 * ks + kp], v[3 + 2 * ks + kp:]
        series = Arm(v[0], [(a, a / w * 1e-9) for a, w in zip(r, w_series)], v[1] * 1e-9)
        shunt = Arm(0.0, [(1 / a, a / w * 1e-9) for a, w in zip(g, w_shunt)], v[2] * 1e-12)
        return SectionLadder(ladder.section, series, shunt, ladder.z_line, x[-1] * 1e-9)

    # start values and bounds
    x0 = np.concatenate([
        np.log([ladder.series.r0 + tiny, ladder.series.extra * 1e9 + tiny,
                ladder.shunt.extra * 1e12 + tiny]),
        np.log([r for r, _ in ladder.series.branches]),
        np.log([r / l * 1e-9 for r, l in ladder.series.branches]),
        np.log([1 / r for r, _ in ladder.shunt.branches]),
        np.log([1 / (r * c) * 1e-9 for r, c in ladder.shunt.branches]),
        [ladder.delay * 1e9]])
    low = np.full_like(x0, -60.0)
    high = np.full_like(x0, 20.0)
    for start, count in ((3 + ks, ks), (3 + 2 * ks + kp, kp)):
        low[start:start + count] = math.log(2 * math.pi * POLE_LIMIT[0] * 1e-9)
        high[start:start + count] = math.log(2 * math.pi * POLE_LIMIT[1] * 1e-9)
    low[-1], high[-1] = 0.98 * x0[-1], 1.02 * x0[-1]
    x0 = np.clip(x0, low + 1e-9, high - 1e-9)
    result = least_squares(lambda x: _residual(unpack(x), want_s21, want_s11), x0,
                           bounds=(low, high), max_nfev=POLISH_EVALUATIONS)
    fitted = unpack(result.x)

    # near-zero resistors would make the netlist's matrix stiff, and they carry nothing
    series = fitted.series
    fitted.series = Arm(series.r0 if series.r0 > TINY_R else 0.0,
                        [(r, l) for r, l in series.branches if r > TINY_R], series.extra)
    fitted.shunt.branches = [(r, c) for r, c in fitted.shunt.branches if 1 / r > TINY_G]
    return fitted


def fit_section(section):
    """Delay-free T-cell ladder followed by a lossless line, matched to one section."""
    want = _line(section, FIT_FREQ)
    want_s21, want_s11 = _s21_from_abcd(want), _s11_from_abcd(want)
    low, high = line_delay(section, F_DS_HIGH), line_delay(section, F_DELAY_TOP)
    starts = [_start_ladder(section, delay) for delay in np.linspace(low, high, DELAY_STEPS)]
    best = min(starts, key=lambda l: np.sum(_residual(l, want_s21, want_s11) ** 2))
    return _polish(best)


def fit_ladder():
    return [fit_section(s) for s in sections()]


def ladder_abcd(ladders, freq_hz, coupling=True):
    f = np.asarray(freq_hz, dtype=float)
    mats = []
    for ladder in ladders:
        z = _arm_series(ladder.series, f)
        y = _arm_shunt(ladder.shunt, f)
        cells = [_series(z / 2)]
        for k in range(ladder.section.cells):
            last = k == ladder.section.cells - 1
            cells += [_shunt(y), _series(z / 2 if last else z)]
        cells.append(_tline(f, ladder.z_line, ladder.delay))
        mats += cells
        if coupling and ladder.section.name == CONNECTOR.name:
            mats.append(_series(1 / (2j * np.pi * f * C_COUPLING)))
    return _chain(*mats)


def ladder_s21(ladders, freq_hz):
    return _s21_from_abcd(ladder_abcd(ladders, freq_hz))


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def _value(x):
    return f"{x:.6e}"


def _element(lines, name, a, b, value):
    lines.append(f"{name:<14s} {a:<14s} {b:<14s} {_value(value)}")


def _series_arm(lines, name, node_a, node_b, arm, scale):
    parts = [("R", arm.r0 * scale, 0.0)] if arm.r0 > 0 else []
    parts += [("RL", r * scale, l * scale) for r, l in arm.branches]
    if arm.extra > NEGLIGIBLE:
        parts.append(("L", 0.0, arm.extra * scale))
    nodes = [node_a] + [f"{name}_{k}" for k in range(1, len(parts))] + [node_b]
    for k, (kind, r, l) in enumerate(parts):
        if "R" in kind:
            _element(lines, f"RS{name}_{k}", nodes[k], nodes[k + 1], r)
        if "L" in kind:
            _element(lines, f"LS{name}_{k}", nodes[k], nodes[k + 1], l)


def _shunt_arm(lines, name, node, arm):
    for k, (r, c) in enumerate(arm.branches, start=1):
        _element(lines, f"RG{name}_{k}", node, f"{name}_{k}", r)
        _element(lines, f"CG{name}_{k}", f"{name}_{k}", "0", c)
    if arm.extra > NEGLIGIBLE:
        _element(lines, f"CG{name}_0", node, "0", arm.extra)


def _side(lines, ladders, side, node_in, node_out):
    node = node_in
    for index, ladder in enumerate(ladders):
        section = ladder.section
        tag = f"{section.name}{side}"
        node_end = node_out if index == len(ladders) - 1 else f"{tag}_out"
        lines.append(f"* {section.name}, {side} side")
        cells = [f"{tag}_c{k}" for k in range(1, section.cells + 1)] + [f"{tag}_t"]
        _series_arm(lines, f"{tag}s0", node, cells[0], ladder.series, 0.5)
        for k in range(section.cells):
            _shunt_arm(lines, f"{tag}g{k + 1}", cells[k], ladder.shunt)
            half = k == section.cells - 1
            _series_arm(lines, f"{tag}s{k + 1}", cells[k], cells[k + 1], ladder.series,
                        0.5 if half else 1.0)
        lines.append(f"{'T' + tag:<14s} {tag + '_t':<14s} 0 {node_end:<14s} 0 "
                     f"z0={ladder.z_line:g} td={_value(ladder.delay)} rel=10")
        node = node_end
        if section.name == CONNECTOR.name:
            _element(lines, f"CCOUP{side}", node, f"{tag}_cap", C_COUPLING)
            node = f"{tag}_cap"
        lines.append("")


def emit_spice(ladders):
    rule = "*" + "=" * 78
    cells = sum(l.section.cells for l in ladders)
    loss = 20 * math.log10(abs(s21(F_TARGET)))
    lines = [
        rule,
        "* channel.spice    differential channel ladder for the lane bench",
        rule,
        f"* Generated by channel/channel.py with `{COMMAND}`.",
        "* Do not edit it by hand. Change the model in the script and rerun it.",
        "*",
        "* Each side is the odd-mode half circuit of its section, so the ports are",
        "* 50 ohm to ground a side (100 ohm differential). Every section is a ladder of",
        "* T cells with its delay taken out, followed by an ideal line carrying that",
        "* delay. Series arms are R || L branches, whose resistance rises with",
        "* frequency, and shunt arms are series R-C branches, whose conductance rises",
        "* with frequency and which leave no DC path to ground.",
        "*",
        f"* {'section':<8s} {'length/mm':>10s} {'Zdiff/ohm':>10s} {'Dk':>6s} {'tan d':>7s}"
        f" {'cells':>6s} {'td/ps':>9s}",
    ]
    for ladder in ladders:
        s = ladder.section
        lines.append(f"* {s.name:<8s} {s.length_m * 1e3:>10.2f} {s.z_diff:>10.1f} {s.dk:>6.2f}"
                     f" {s.tan_delta:>7.3f} {s.cells:>6d} {ladder.delay * 1e12:>9.2f}")
    lines += [
        "*",
        f"* {cells} T cells a side, td is that of each section's ideal line. One 100 nF",
        "* coupling capacitor a side follows the connector.",
        f"* SDD21 of the model at 8 GHz is {loss:.2f} dB.",
        rule,
        "",
        ".subckt channel INP INN OUTP OUTN",
        "",
    ]
    _side(lines, ladders, "p", "INP", "OUTP")
    _side(lines, ladders, "n", "INN", "OUTN")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Check in ngspice
# -----------------------------------------------------------------------------

# Bounds on the worst |dB| difference in each band (name, from, to, bound) and on the
# worst pulse difference as a share of the pulse peak.
AC_BANDS = [
    ("ac_error_low_db",   1e3,  50e6, 0.3),
    ("ac_error_db",       50e6, 8e9,  0.3),
    ("ac_error_16ghz_db", 8e9,  16e9, 0.5),
]
PULSE_BOUND_PCT = 2.0
PULSE_WIDTH     = 62.5e-12
PULSE_EDGE      = 25e-12
PULSE_START     = 100e-12
TRAN_STEP       = 0.5e-12
TRAN_AFTER      = 3e-9          # simulated past the channel delay
FFT_POINTS      = 2**15
FFT_STEP        = 0.5e-12
NGSPICE_TIMEOUT = 600           # s, guards against a hung ngspice only


class CheckError(Exception):
    pass


def _hertz(f):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if f >= scale:
            return f"{f / scale:.3g} {unit}"
    return f"{f:.3g} Hz"


def _validate_netlist(path):
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    text = path.read_text(errors="replace")
    lines = [l.strip().lower() for l in text.splitlines()]
    header = re.compile(r"^\.subckt\s+channel\s+inp\s+inn\s+outp\s+outn\s*$")
    starts = [k for k, l in enumerate(lines) if header.match(l)]
    if len(starts) != 1:
        raise CheckError(f"{path} has no single '.subckt channel INP INN OUTP OUTN' line")
    if not any(l.startswith(".ends") for l in lines[starts[0]:]):
        raise CheckError(f"{path} is truncated: no .ends after .subckt channel")
    if not any(l.startswith("t") for l in lines[starts[0]:]):
        raise CheckError(f"{path} has no T line carrying the delay")
    return text


def _deck(spice_path, tstop):
    rise = PULSE_EDGE
    flat = PULSE_WIDTH - PULSE_EDGE
    pulse = f"{PULSE_START:g} {rise:g} {rise:g} {flat:g} 1"
    return "\n".join([
        "* channel ladder check",
        f'.include "{spice_path}"',
        f"Vp  srcp 0 dc 0 ac 0.5     pulse(0  0.5 {pulse})",
        f"Vn  srcn 0 dc 0 ac 0.5 180 pulse(0 -0.5 {pulse})",
        "Rsp srcp inp  50",
        "Rsn srcn inn  50",
        "X1  inp inn outp outn channel",
        "Rlp outp 0    50",
        "Rln outn 0    50",
        ".control",
        "set num_threads=1",
        "ac dec 40 1k 20G",
        "let vd = v(outp) - v(outn)",
        "wrdata ac.txt vd",
        f"tran {TRAN_STEP:g} {tstop:g} 0 {TRAN_STEP:g}",
        "let vd = v(outp) - v(outn)",
        "wrdata tran.txt vd",
        ".endc",
        ".end",
        ""])


def _run_ngspice(deck, run_dir):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CheckError("ngspice is not on PATH, so the ladder cannot be checked")
    run_dir.mkdir(parents=True, exist_ok=True)
    for name in ("ac.txt", "tran.txt"):
        (run_dir / name).unlink(missing_ok=True)
    (run_dir / "check.cir").write_text(deck)
    try:
        done = subprocess.run([ngspice, "-n", "-b", "check.cir"], cwd=run_dir,
                              capture_output=True, text=True, timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice did not finish within {NGSPICE_TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (run_dir / "ngspice.log").write_text(log)
    errors = [l.strip() for l in log.splitlines() if re.search(r"\berror\b", l, re.I)]
    if done.returncode != 0 or errors:
        detail = "; ".join(errors[:5] or log.strip().splitlines()[-1:])
        raise CheckError(f"ngspice failed (exit {done.returncode}): {detail}")
    results = []
    for name, columns in (("ac.txt", 3), ("tran.txt", 2)):
        path = run_dir / name
        data = np.loadtxt(path, ndmin=2) if path.is_file() else np.empty((0, 0))
        if data.shape[0] < 10 or data.shape[1] != columns or not np.isfinite(data).all():
            raise CheckError(f"ngspice wrote no usable {name}, see {run_dir / 'ngspice.log'}")
        results.append(data)
    return results


def reference_pulse(time_s):
    """Differential output for the check's pulse, from the FFT of the model's S21."""
    freq = np.fft.rfftfreq(FFT_POINTS, FFT_STEP)
    h = s21(freq)

    # The window is far shorter than the coupling time constant (10 us), so its DC bin
    # takes the response just above the coupling corner instead of the true zero.
    h[0] = abs(s21(1e6))

    # trapezoid source
    width = PULSE_WIDTH
    centre = PULSE_START + PULSE_EDGE + (PULSE_WIDTH - PULSE_EDGE) / 2
    source = width * np.sinc(freq * width) * np.sinc(freq * PULSE_EDGE) \
        * np.exp(-2j * np.pi * freq * centre)
    wave = 0.5 * np.fft.irfft(h * source / FFT_STEP, n=FFT_POINTS)
    return np.interp(time_s, np.arange(FFT_POINTS) * FFT_STEP, wave)


def check(spice_path=SPICE_PATH, run_dir=RUN_DIR):
    """Runs the ladder in ngspice against the model, returns the figures or raises."""
    spice_path = Path(spice_path).resolve()
    run_dir = Path(run_dir)
    _validate_netlist(spice_path)
    delay = sum(line_delay(s, F_DELAY_TOP) for s in sections())
    tstop = PULSE_START + delay + TRAN_AFTER
    ac, tran = _run_ngspice(_deck(spice_path, tstop), run_dir)

    # AC bands
    freq = ac[:, 0]
    ladder = 2 * (ac[:, 1] + 1j * ac[:, 2])
    model = s21(freq)
    error_db = np.abs(20 * np.log10(np.abs(ladder) / np.abs(model)))
    figures = {}
    failures = []
    for name, low, high, bound in AC_BANDS:
        band = (freq >= low * 0.999) & (freq <= high * 1.001)
        if not band.any():
            raise CheckError(f"ngspice AC run has no points from {low:g} to {high:g} Hz")
        figures[name] = float(error_db[band].max())
        if not figures[name] <= bound:
            worst = freq[band][np.argmax(error_db[band])]
            failures.append(f"{name} = {figures[name]:.2f} dB at {_hertz(worst)}"
                            f" (bound {bound} dB)")

    # pulse
    want = reference_pulse(tran[:, 0])
    peak = want.max()
    figures["pulse_error_pct"] = float(100 * np.abs(tran[:, 1] - want).max() / peak)
    figures["pulse_peak_mv"] = float(1e3 * tran[:, 1].max())
    figures["pulse_peak_ns"] = float(1e9 * tran[np.argmax(tran[:, 1]), 0])
    if not figures["pulse_error_pct"] <= PULSE_BOUND_PCT:
        failures.append(f"pulse_error_pct = {figures['pulse_error_pct']:.2f}"
                        f" (bound {PULSE_BOUND_PCT})")
    figures["ladder_ac"] = (freq, ladder)
    if failures:
        raise CheckError("ladder does not match the model: " + "; ".join(failures))
    return figures


def print_figures(figures):
    for name, _, _, bound in AC_BANDS:
        print(f"{name:<18s} = {figures[name]:.3f}   (bound {bound} dB)")
    print(f"{'pulse_error_pct':<18s} = {figures['pulse_error_pct']:.2f}    "
          f"(bound {PULSE_BOUND_PCT} % of the pulse peak)")
    print(f"{'pulse_peak_mv':<18s} = {figures['pulse_peak_mv']:.1f}   "
          f"at {figures['pulse_peak_ns']:.3f} ns, 1 V differential source")


# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------

def write_s21(path=S21_PATH):
    freq = np.arange(0, 100e9 + 1, 10e6)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, freq_hz=freq, s21=s21(freq))


def write_plot(ac, path=PLOT_PATH):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = np.linspace(10e6, 20e9, 800)
    ladder_freq, ladder = ac
    keep = ladder_freq >= 100e6
    fig, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(freq / 1e9, 20 * np.log10(np.abs(s21(freq))), lw=1.5, label="model")
    axis.plot(ladder_freq[keep] / 1e9, 20 * np.log10(np.abs(ladder[keep])), "--", lw=1.2,
              label="emitted ladder (ngspice)")
    axis.plot([F_TARGET / 1e9], [LOSS_TARGET_DB], "ko", ms=5)
    axis.annotate(f"{LOSS_TARGET_DB:.1f} dB at {F_TARGET / 1e9:.0f} GHz",
                  (F_TARGET / 1e9, LOSS_TARGET_DB), xytext=(10, 8), textcoords="offset points")
    axis.set_xlim(0, 20)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("SDD21 (dB)")
    axis.grid(alpha=0.3)
    axis.legend(loc="lower left")
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100)
    plt.close(fig)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def print_model(ladders):
    print(f"{'section':<8s} {'length/mm':>10s} {'Zdiff/ohm':>10s} {'Dk':>5s} {'tan d':>6s} "
          f"{'cells':>5s} {'branches':>9s} {'delay/ps':>9s}")
    for ladder in ladders:
        s = ladder.section
        branches = f"{len(ladder.series.branches)}+{len(ladder.shunt.branches)}"
        print(f"{s.name:<8s} {s.length_m * 1e3:>10.2f} {s.z_diff:>10.1f} {s.dk:>5.2f} "
              f"{s.tan_delta:>6.3f} {s.cells:>5d} {branches:>9s} {ladder.delay * 1e12:>9.2f}")
    print(f"sdd21_8ghz_db = {20 * math.log10(abs(s21(F_TARGET))):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Channel model and its SPICE ladder.")
    parser.add_argument("--check", action="store_true",
                        help="check the committed netlist without rewriting it")
    parser.add_argument("--spice", type=Path, default=SPICE_PATH,
                        help="netlist to check (with --check)")
    parser.add_argument("--run-dir", type=Path, default=RUN_DIR,
                        help="folder for the ngspice run")
    args = parser.parse_args(argv)
    start = time.perf_counter()

    try:
        if args.check:
            print(f"sdd21_8ghz_db = {20 * math.log10(abs(s21(F_TARGET))):.2f}")
            figures = check(args.spice, args.run_dir)
            print_figures(figures)
        else:
            # fit and emit
            ladders = fit_ladder()
            print_model(ladders)
            band = FIT_FREQ[(FIT_FREQ >= 50e6) & (FIT_FREQ <= 16e9)]
            error = np.abs(20 * np.log10(np.abs(ladder_s21(ladders, band) / s21(band))))
            print(f"fit_error_db = {error.max():.3f}   (ladder algebra, 50 MHz to 16 GHz)")
            SPICE_PATH.write_text(emit_spice(ladders))
            write_s21()

            # check and plot
            figures = check(SPICE_PATH, args.run_dir)
            print_figures(figures)
            write_plot(figures["ladder_ac"])
            print(f"wrote {SPICE_PATH.relative_to(ROOT)}, {S21_PATH.relative_to(ROOT)}, "
                  f"{PLOT_PATH.relative_to(ROOT)}")
    except CheckError as error:
        print(f"channel check FAILED: {error}", file=sys.stderr)
        return 1
    print(f"elapsed_s = {time.perf_counter() - start:.1f}")
    print("channel check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
