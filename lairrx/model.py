# =============================================================================
# model.py    pulse-response link model and statistical eye
# =============================================================================
#
# Cursors are the response to one symbol d = +1 of a stream whose levels are
# +-amplitude about the mid level, so the summer output is sum c_j d[k - j]
# with d in {-1, +1}. The eye functions take cursors, DAC levels and noise in
# mV, and an opening is the full height (top less bottom) as inner_eye_height
# measures it on the transistors.

import numpy as np
from scipy.special import erfcinv, ndtr

PRE = 2
POST = 20
DAC_CODES = 64
FINE_STEPS = 21


def q_factor(ber):
    """Q with 0.5 erfc(Q / sqrt 2) = ber (7.03 at 1e-12)."""
    return np.sqrt(2.0) * erfcinv(2.0 * ber)


# -----------------------------------------------------------------------------
# pulse response
# -----------------------------------------------------------------------------

def pulse_response(freq_hz, h, ui_s, samples_per_ui, n_ui, rise_s, amplitude=1.0):
    """Response of the chain h to one bit of height amplitude, by inverse FFT.

    The bit ramps linearly (0 to 100 % in rise_s) from t = 0 and falls from
    ui_s, as an ngspice PULSE does. The record is circular and n_ui long.
    Returns (t, p) with p in the unit of amplitude times h.
    """
    dt = ui_s / samples_per_ui
    n = samples_per_ui * n_ui
    f = np.fft.rfftfreq(n, dt)
    if np.max(freq_hz) < 1.0 / ui_s:
        raise ValueError(f"response ends at {np.max(freq_hz):.3g} Hz, below the bit rate {1 / ui_s:.3g}")

    bit = amplitude * ui_s * np.sinc(f * ui_s) * np.sinc(f * rise_s) * np.exp(-1j * np.pi * f * (ui_s + rise_s))
    p = np.fft.irfft(response_on_grid(freq_hz, h, f) * bit, n) / dt
    return np.arange(n) * dt, p


def response_on_grid(freq_hz, h, f):
    """h on the FFT frequencies f, interpolated in magnitude and unwrapped phase, zero above its band.

    A value at 0 Hz is not used. The coupling capacitors put a zero at DC far
    below the FFT step, and taking it would spread a false baseline shift over
    the whole record. The DC bin takes |h| at the lowest frequency above 0, with
    the phase of the two lowest points extrapolated to 0 Hz and rounded to 0 or pi.
    """
    freq_hz = np.asarray(freq_hz, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq_hz.ndim != 1 or freq_hz.shape != h.shape:
        raise ValueError("frequency and response must be equal 1-D arrays")
    if np.any(np.diff(freq_hz) <= 0):
        raise ValueError("frequency does not increase")
    above = freq_hz > 0
    if np.count_nonzero(above) < 2:
        raise ValueError("response needs two frequencies above 0 Hz")
    f_data, h_data = freq_hz[above], h[above]

    # DC anchor
    magnitude = np.abs(h_data)
    phase = np.unwrap(np.angle(h_data))
    slope = (phase[1] - phase[0]) / (f_data[1] - f_data[0])
    phase_dc = np.pi * np.round((phase[0] - slope * f_data[0]) / np.pi)

    f_data = np.concatenate(([0.0], f_data))
    magnitude = np.concatenate(([magnitude[0]], magnitude))
    phase = np.concatenate(([phase_dc], phase))

    grid = np.zeros(f.shape, dtype=complex)
    inside = f <= f_data[-1]
    grid[inside] = np.interp(f[inside], f_data, magnitude) * np.exp(1j * np.interp(f[inside], f_data, phase))
    return grid


# -----------------------------------------------------------------------------
# cursors and sampling phase
# -----------------------------------------------------------------------------

def cursors(t, p, ui_s, phase_s, pre=PRE, post=POST):
    """p at phase_s + k ui_s for k = -pre..post. Returns (values, main_index)."""
    k = np.arange(-pre, post + 1)
    return _circular(t, p, phase_s + k * ui_s), pre


def peak_distortion_phase(t, p, ui_s, pre=PRE, post=POST):
    """Phase, on the record's grid, that maximises p0 - sum |p_k| for k other than 0 and 1.

    Kept for comparison only. On the untrained pulse it sits early, and on a
    lossy channel it can land on the baseline.
    """
    t = np.asarray(t, dtype=float)
    k = np.arange(-pre, post + 1)
    table = _circular(t, p, t[:, None] + k * ui_s)
    isi = np.abs(table).sum(axis=1) - np.abs(table[:, pre]) - np.abs(table[:, pre + 1])
    return t[np.argmax(table[:, pre] - isi)]


def main_lobe(t, p, step_s):
    """Instants on a step_s grid where the pulse stands at half its peak or more, around the peak."""
    t = np.asarray(t, dtype=float)
    p = np.asarray(p, dtype=float)
    peak = int(np.argmax(p))
    if not p[peak] > 0:
        raise ValueError("the pulse has no positive peak")
    half = 0.5 * p[peak]
    first = last = peak
    while p[(first - 1) % p.size] >= half and peak - first < p.size:
        first -= 1
    while p[(last + 1) % p.size] >= half and last - peak < p.size:
        last += 1
    dt = t[1] - t[0]
    return np.arange(t[0] + first * dt, t[0] + last * dt + step_s / 2, step_s)


def lms_codes(values, main_index, h1_levels, dlev_levels, settled_frac):
    """h1 and DLEV codes where sign-sign LMS settles for these cursors.

    The d[k - 1] part of the residue is c1 - f h1, so LMS leaves f h1 on the
    first post-cursor, and DLEV on the main cursor, each at the nearest code.
    """
    first = values[main_index + 1]
    if settled_frac > 0:
        target = first / settled_frac
    else:
        target = np.max(h1_levels) if first > 0 else np.min(h1_levels)
    return _nearest(h1_levels, target), _nearest(dlev_levels, values[main_index])


def eye_phase(t, p, ui_s, h1_dac_mv, dlev_dac_mv, settled_frac, pre=PRE, post=POST, step_s=1e-12,
              noise_rms_mv=1.5, rj_rms_ps=0.5, ber=1e-12):
    """Sampling phase of the widest statistical opening, with h1 and DLEV trained at each phase.

    The candidates run over the main lobe in step_s. At each one the h1 and
    DLEV codes are those of lms_codes, and the opening is statistical_opening
    with the random jitter through that phase's own slope. A negative best
    opening means that the eye is closed at every phase, and closed says so.
    """
    h1_levels = _dac_levels(h1_dac_mv)
    dlev_levels = _dac_levels(dlev_dac_mv)
    derivative = pulse_derivative(t, p)

    def trained_eye(phase):
        values, main = cursors(t, p, ui_s, phase, pre, post)
        h1_code, dlev_code = lms_codes(values, main, h1_levels, dlev_levels, settled_frac)
        slopes, _ = cursors(t, derivative, ui_s, phase, pre, post)
        opening = statistical_opening(values, main, h1_levels[h1_code], settled_frac,
                                      noise_rms_mv=noise_rms_mv, rj_rms_ps=rj_rms_ps, ber=ber,
                                      slope_mv_per_ps=np.sqrt(np.sum(slopes**2)) * 1e-12)
        return opening, h1_code, dlev_code

    phases = main_lobe(t, p, step_s)
    scan = [trained_eye(phase) for phase in phases]

    # A step of the h1 code makes the eye ripple between candidates, so the
    # step either side of the best is searched again in tenths.
    coarse = int(np.argmax([row[0] for row in scan]))
    fine = phases[coarse] + np.linspace(-step_s, step_s, FINE_STEPS)
    phases = np.concatenate((phases, fine))
    scan += [trained_eye(phase) for phase in fine]
    openings = np.array([row[0] for row in scan])
    best = int(np.argmax(openings))
    order = np.argsort(phases, kind="stable")
    return {"phase": float(phases[best]), "opening_mv": float(openings[best]),
            "closed": not openings[best] > 0, "h1": scan[best][1], "dlev": scan[best][2],
            "phases": phases[order], "openings_mv": openings[order]}


def jitter_slope(t, p, ui_s, phase_s, pre=PRE, post=POST):
    """rms slope of the summer output at the sampling instant over random data, per ps.

    With d in {-1, +1} the slope is sum d_k p'(t0 + k UI), whose rms is the
    root sum of squares of the pulse slopes at the cursor instants.
    """
    values, _ = cursors(t, pulse_derivative(t, p), ui_s, phase_s, pre, post)
    return np.sqrt(np.sum(values**2)) * 1e-12


def pulse_derivative(t, p):
    """Central difference of a pulse on its uniform, circular grid, in mV per s."""
    p = np.asarray(p, dtype=float)
    return (np.roll(p, -1) - np.roll(p, 1)) / (2.0 * (t[1] - t[0]))


def h1_ratio(cursors, main_index):
    return cursors[main_index + 1] / cursors[main_index]


# -----------------------------------------------------------------------------
# DFE and eye
# -----------------------------------------------------------------------------

def dfe_output(bits, cursors, h1_mv, settled_frac, main_index=PRE):
    """Summer output at every bit of a repeating pattern, in mV.

    y[k] = sum_j c_j d[k - j] - h1 (f d[k - 1] + (1 - f) d[k - 3]), d = 2 bits - 1.
    Each half's h1 DAC follows the other half's flop, which holds a decision
    for two UI, so at bit k it is still moving from d[k - 3] to d[k - 1].
    The pattern wraps around, so a whole number of PRBS periods gives the
    steady state.
    """
    d = 2.0 * np.asarray(bits, dtype=float) - 1.0
    y = np.zeros(d.size)
    for index, value in enumerate(cursors):
        y += value * np.roll(d, index - main_index)
    return y - h1_mv * (settled_frac * np.roll(d, 1) + (1.0 - settled_frac) * np.roll(d, 3))


def residual_cursors(cursors, main_index, h1_mv, settled_frac):
    """Cursors left after the h1 DAC, with the unsettled part moved to d[k - 3]."""
    residual = np.zeros(max(len(cursors), main_index + 4))
    residual[: len(cursors)] = cursors
    residual[main_index + 1] -= settled_frac * h1_mv
    residual[main_index + 3] -= (1.0 - settled_frac) * h1_mv
    return residual


def statistical_eye(cursors, main_index, h1_mv, settled_frac, noise_rms_mv=1.5, rj_rms_ps=0.5,
                    ber=1e-12, slope_mv_per_ps=None):
    """Vertical opening in mV at the BER, negative when closed.

    The worst-case eye after the DFE, 2 (c0 - sum |r_j|) over the residual
    cursors, less 2 Q(ber) sigma. The random jitter becomes voltage noise
    through slope_mv_per_ps (from jitter_slope) and adds to the noise in
    quadrature.
    """
    if rj_rms_ps and slope_mv_per_ps is None:
        raise ValueError("random jitter needs the slope at the sampling point (jitter_slope)")
    residual = residual_cursors(cursors, main_index, h1_mv, settled_frac)
    main = residual[main_index]
    isi = np.abs(residual).sum() - abs(main)
    sigma = np.hypot(noise_rms_mv, (slope_mv_per_ps or 0.0) * rj_rms_ps)
    return 2.0 * (main - isi) - 2.0 * q_factor(ber) * sigma


def isi_distribution(values, step_mv):
    """Probabilities of sum r_j d_j over independent d_j = +-1, on a grid of step_mv.

    Each value is split between its two nearest grid points, which keeps the
    mean exact. Returns (levels in mV, probabilities).
    """
    values = np.asarray(values, dtype=float)
    # one bin more for each value, so that no split wraps around the record
    half = int(np.ceil(np.abs(values).sum() / step_mv)) + values.size + 2
    probability = np.zeros(2 * half + 1)
    probability[half] = 1.0
    for value in values:
        shift = value / step_mv
        whole = int(np.floor(shift))
        part = shift - whole
        moved = np.zeros_like(probability)
        for offset, weight in ((whole, 1.0 - part), (whole + 1, part),
                               (-whole, 1.0 - part), (-whole - 1, part)):
            if weight:
                moved += 0.5 * weight * np.roll(probability, offset)
        probability = moved
    return (np.arange(probability.size) - half) * step_mv, probability


def statistical_opening(cursors, main_index, h1_mv, settled_frac, noise_rms_mv=1.5, rj_rms_ps=0.5,
                        ber=1e-12, slope_mv_per_ps=None, step_mv=0.01):
    """Vertical opening in mV at the BER from the distribution of the residual ISI, negative when closed.

    Every residual cursor after the h1 DAC is an independent +-r term, and the
    noise (with the random jitter through slope_mv_per_ps) is Gaussian. The
    lower edge of a decided 1 is the level below which a fraction ber of its
    samples falls; the 0s mirror it, so the opening is twice that level.
    """
    if rj_rms_ps and slope_mv_per_ps is None:
        raise ValueError("random jitter needs the slope at the sampling point (jitter_slope)")
    sigma = np.hypot(noise_rms_mv, (slope_mv_per_ps or 0.0) * rj_rms_ps)
    if not sigma > 0:
        raise ValueError("the statistical eye needs noise or jitter above zero")
    residual = residual_cursors(cursors, main_index, h1_mv, settled_frac)
    main = residual[main_index]
    levels, probability = isi_distribution(np.delete(residual, main_index), step_mv)
    kept = probability > 0
    levels, probability = main + levels[kept], probability[kept]

    # The edge lies below the level under which 2 ber of the samples fall, so
    # levels 12 sigma above that add under 1e-32 each and are left out for speed.
    quantile = levels[min(np.searchsorted(np.cumsum(probability), 2.0 * ber), levels.size - 1)]
    near = levels <= quantile + 12.0 * sigma
    levels, probability = levels[near], probability[near]

    def below(edge):
        return np.sum(probability * ndtr((edge - levels) / sigma))

    low = levels.min() - 20.0 * sigma
    high = quantile + 20.0 * sigma
    for _ in range(40):          # brackets of under 1 V narrowed below 1e-9 mV
        middle = 0.5 * (low + high)
        if below(middle) < ber:
            low = middle
        else:
            high = middle
    return low + high


# -----------------------------------------------------------------------------
# code choice
# -----------------------------------------------------------------------------

def choose_codes(cursors_by_code, main_index, h1_dac_mv, dlev_dac_mv, settled_frac,
                 slopes_mv_per_ps=None, **eye):
    """CTLE code of the widest statistical opening, then the h1 and DLEV codes nearest its cursors.

    cursors_by_code maps each candidate CTLE code to its cursors in mV, and
    slopes_mv_per_ps maps it to its jitter slope. A DAC is given as its step in
    mV per code (64 codes from 0 mV) or as the measured level of every code.
    The first code wins a tie.
    """
    if not cursors_by_code:
        raise ValueError("no CTLE code to choose from")
    h1_levels = _dac_levels(h1_dac_mv)
    dlev_levels = _dac_levels(dlev_dac_mv)

    best = None
    for code, values in cursors_by_code.items():
        values = np.asarray(values, dtype=float)
        h1_code = _nearest(h1_levels, values[main_index + 1])
        dlev_code = _nearest(dlev_levels, values[main_index])
        slope = None if slopes_mv_per_ps is None else slopes_mv_per_ps[code]
        opening = statistical_eye(values, main_index, h1_levels[h1_code], settled_frac,
                                  slope_mv_per_ps=slope, **eye)
        if best is None or opening > best["opening_mv"]:
            best = {
                "ctle": code,
                "h1": h1_code,
                "dlev": dlev_code,
                "h1_mv": h1_levels[h1_code],
                "dlev_mv": dlev_levels[dlev_code],
                "opening_mv": opening,
                "h1_ratio": h1_ratio(values, main_index),
            }
    return best


# -----------------------------------------------------------------------------
# helpers
# -----------------------------------------------------------------------------

def _circular(t, p, instants):
    t = np.asarray(t, dtype=float)
    period = t.size * (t[1] - t[0])
    return np.interp(instants, t, np.asarray(p, dtype=float), period=period)


def _dac_levels(dac_mv):
    levels = np.asarray(dac_mv, dtype=float)
    return levels * np.arange(DAC_CODES) if levels.ndim == 0 else levels


def _nearest(levels, target):
    return int(np.argmin(np.abs(levels - target)))
