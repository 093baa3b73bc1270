# =============================================================================
# measure.py    lane waveform measurements: edges, eye, bits, energy
# =============================================================================

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view


# -----------------------------------------------------------------------------
# edges and samples
# -----------------------------------------------------------------------------

def crossings(t, v, level=0.0, direction=0):
    """Times where v crosses level, by linear interpolation (+1 rising, -1 falling, 0 both)."""
    t, v = _trace(t, v)
    above = v > level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    edge = {1: rising, -1: falling, 0: rising | falling}[direction]

    i = np.nonzero(edge)[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def sample_at(t, v, instants):
    """Linear interpolation, never past either end of the trace."""
    t, v = _trace(t, v)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < t[0] or instants.max() > t[-1]):
        raise ValueError(f"sampling instants outside the trace {t[0]:.4g} to {t[-1]:.4g} s")
    return np.interp(instants, t, v)


# -----------------------------------------------------------------------------
# eye and bits
# -----------------------------------------------------------------------------

def inner_eye_height(values, bits):
    """Lowest sample of the 1s less the highest sample of the 0s, negative when closed."""
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    if values.shape != bits.shape:
        raise ValueError(f"{values.size} samples against {bits.size} bits")
    ones, zeros = values[bits == 1], values[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("inner eye needs both decided 1s and decided 0s")
    return ones.min() - zeros.max()


def align_bits(received, sent, max_shift):
    """Shift s in 0..max_shift with the fewest errors when received[i] is compared with sent[i + s].

    sent must cover len(received) + max_shift bits, so every shift compares the
    same count. Returns (shift, errors, compared); the lowest shift wins a tie.
    """
    received, sent = np.asarray(received), np.asarray(sent)
    n = received.size
    if n == 0:
        raise ValueError("no received bits to align")
    if sent.size < n + max_shift:
        raise ValueError(f"{sent.size} sent bits cannot cover {n} received bits shifted up to {max_shift}")

    windows = sliding_window_view(sent, n)[: max_shift + 1]
    errors = np.count_nonzero(windows != received, axis=1)
    shift = int(np.argmin(errors))
    return shift, int(errors[shift]), n


def count_errors(received, expected):
    received, expected = np.asarray(received), np.asarray(expected)
    if received.shape != expected.shape:
        raise ValueError(f"{received.size} received bits against {expected.size} expected")
    return int(np.count_nonzero(received != expected))


# -----------------------------------------------------------------------------
# levels and energy
# -----------------------------------------------------------------------------

def mean_level(t, v, t0, t1):
    t_window, v_window = _window(t, v, t0, t1)
    return np.trapezoid(v_window, t_window) / (t1 - t0)


def mean_power(t, current, volts, t0, t1):
    """Mean power in W of a supply, with current drawn from it (that is -i(V) in ngspice)."""
    t = np.asarray(t, dtype=float)
    power = np.asarray(current, dtype=float) * np.broadcast_to(np.asarray(volts, dtype=float), t.shape)
    return mean_level(t, power, t0, t1)


def energy_per_bit_pj(t, currents_by_supply, volts_by_supply, t0, t1, bit_rate):
    """Sum over the supplies of mean power over [t0, t1] divided by the bit rate, in pJ.

    Currents are those drawn from each supply, so a supply that delivers power
    has a positive current. A negative mean power raises, because it is the
    sign of ngspice's source current passed unchanged.
    """
    total = 0.0
    for supply, current in currents_by_supply.items():
        power = mean_power(t, current, volts_by_supply[supply], t0, t1)
        if power < 0:
            raise ValueError(f"supply {supply} delivers {power * 1e3:.3g} mW: pass the current drawn from it")
        total += power
    return total / bit_rate * 1e12


# -----------------------------------------------------------------------------
# timing margins
# -----------------------------------------------------------------------------

def setup_hold_margins(data_edges, clock_edges):
    """Worst (setup, hold) over the sampling edges.

    Setup is the clock edge less the latest data edge at or before it, hold the
    first data edge after it less the clock edge. A clock edge with no data edge
    on one side sets no margin on that side.
    """
    data = np.sort(np.asarray(data_edges, dtype=float))
    clock = np.sort(np.asarray(clock_edges, dtype=float))
    after = np.searchsorted(data, clock, side="right")

    has_before = after > 0
    has_after = after < data.size
    if not has_before.any() or not has_after.any():
        raise ValueError("setup and hold need data edges before and after the sampling edges")

    setup = clock[has_before] - data[after[has_before] - 1]
    hold = data[after[has_after]] - clock[has_after]
    return setup.min(), hold.min()


# -----------------------------------------------------------------------------
# helpers
# -----------------------------------------------------------------------------

def _trace(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("time and value must be equal 1-D arrays of two samples or more")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def _window(t, v, t0, t1):
    """Samples inside [t0, t1] with both ends interpolated."""
    t, v = _trace(t, v)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:.4g} to {t1:.4g} s is not inside the data {t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t > t0) & (t < t1)
    t_window = np.concatenate(([t0], t[inside], [t1]))
    return t_window, np.interp(t_window, t, v)
