# =============================================================================
# figures.py    lane figures from the transistor run
# =============================================================================
import re

import numpy as np

from lairrx import measure, netlist
from lairrx.decks import BIT_RATE, PATTERN_START, UI
from lairrx.spice import SpiceError

SETTLE_BITS = 16            # ISI memory left out of the comparison
WORD_BITS   = 64
ALIGN_BITS  = 127           # compared at every shift of the search, one PRBS7 period
FIT_PRE     = 2             # cursors fitted to the summer samples
FIT_POST    = 12
START_BITS  = 64            # first compared samples, whose h1 feedback is checked
ERROR_BITS  = 8             # ERR[p] is the error decision on word bit 8 p
ERROR_GUARD = 15.0          # mV between summer sample and DLEV below which no error is judged

# Delay from the driver launching a bit to the instant it is taken, the
# channel's 3.6 ns included. The span holds fewer than 127 shifts, because
# PRBS7 shifts a period apart tie exactly.
TAKEN_DELAY = (3.0e-9, 10.5e-9)

PH_NETS = ["ph0"] + [f"xlane.ph{p}" for p in range(1, 8)]
# capture8 samples its delayed input DS, so its margins are taken there
SAMPLED_NETS = [f"xlane.xcap{l}.ds" for l in range(8)]
ERROR_NET = "xlane.xcape.ds"
SUMMER_NETS = ["xlane.xdfe.sep", "xlane.xdfe.sen", "xlane.xdfe.sop", "xlane.xdfe.son"]
CLOCK_NETS = ["xlane.ck8p", "xlane.ck8n", "xlane.ck4ep", "xlane.ck4en",
              "xlane.ck4op", "xlane.ck4on"]
FLOP_NETS = ["xlane.dep", "xlane.den", "xlane.dop", "xlane.don", "xlane.ep", "xlane.en"]
# DAC bias nodes of the DFE core, decoupled by MIM, whose drift and ripple are printed
BIAS_NODES = ["xlane.xdfe.vc", "xlane.xdfe.vcl", "xlane.xdfe.vbl",
              "xlane.xdfe.vro", "xlane.xdfe.vrr", "xlane.xdfe.vho"]

SNAPSHOT    = re.compile(r"^\s*snapshot at\s+(\S+)\s*$")
TABLE_ROWS  = ("device", "model", "vbe", "vbc")
ROW_AFTER   = {None: ("device",), "device": ("model", "vbe"), "model": ("vbe",),
               "vbe": ("vbc",), "vbc": ("device",)}
# ngspice cuts device names to 21 characters in these tables, so a device is
# known by the start of its name only
LANE_DEVICE = "q.xlane."

# Thin-oxide devices of one capture row and the phase divider, whose nets are
# judged against the 1.32 V that 1.2 V devices may see
THIN_CELLS     = ("sg13_lv_nmos", "sg13_lv_pmos")
THIN_INSTANCES = ("xlane.xcap0", "xlane.xph")

# A held net's level is its mean over one word, which holds a whole number of
# periods of every clock of the lane
DRIFT_SPAN     = WORD_BITS * UI
DRIFT_STEP     = 1e-12


def lane_vectors():
    nets = (["padp", "padn"] + SUMMER_NETS + CLOCK_NETS + FLOP_NETS + BIAS_NODES + SAMPLED_NETS + [ERROR_NET] + PH_NETS
            + [f"data{i}" for i in range(64)] + [f"err{p}" for p in range(ERROR_BITS)])
    return [f"v({net})" for net in nets] + ["i(vcc)", "i(vdd)"]


def thin_oxide_vectors(subcircuits, top_nets, instances=THIN_INSTANCES):
    """v() of every net of every thin-oxide MOS below the given lane instances, ground left out.

    top_nets maps each lane port to the net the deck ties it to.
    """
    nets = set()
    for path, instance, names in netlist.walk(subcircuits, "lane", "xlane", top_nets):
        if instance.cell in THIN_CELLS and any(path.startswith(f"{name}.") for name in instances):
            nets.update(names)
    for name in instances:
        if not any(net.startswith(f"{name}.") for net in nets):
            raise SpiceError(f"no thin-oxide MOS found below {name}")
    return [f"v({net})" for net in sorted(nets - {"0"})]


# -----------------------------------------------------------------------------
# Window figures
# -----------------------------------------------------------------------------
def _inside(t, window):
    t = np.asarray(t, dtype=float)
    inside = (t >= window[0]) & (t <= window[1])
    if window[1] <= window[0] or not inside.any():
        raise SpiceError(f"no time point inside the window {window[0]:.4e} to {window[1]:.4e} s")
    return inside


def word_mean_drift_mv(t, values, window, span=DRIFT_SPAN):
    """Largest minus smallest mean over span of values(t), over every span wholly inside the window, in mV.

    The mean over a word leaves out the ripple of the clocks and the data, so
    that only the net's drift is read.
    """
    if window[1] - window[0] < 2 * span:
        raise SpiceError(f"the window {window[0]:.4e} to {window[1]:.4e} s is shorter than two "
                         f"spans of {span:.1e} s")
    _inside(t, window)
    grid = np.arange(window[0], window[1], DRIFT_STEP)
    points = int(round(span / DRIFT_STEP))
    sampled = np.interp(grid, t, np.asarray(values, dtype=float))
    sums = np.concatenate([[0.0], np.cumsum(sampled)])
    means = (sums[points:] - sums[:-points]) / points
    return float(means.max() - means.min()) * 1e3


def held_drift_mv(data, nets, window, span=DRIFT_SPAN):
    """Word-mean drift of each held net inside the window, in mV, keyed by net."""
    drift = {net: word_mean_drift_mv(data["time"], _saved(data, net), window, span) for net in nets}
    if not drift:
        raise SpiceError("no held net to judge")
    return drift


def figure_name(net):
    """A lane net as its figures name it: the net, below its block's instance where it is deeper."""
    parts = net.split(".")
    return "_".join(parts[2:]) if len(parts) > 2 else parts[-1]


def held_ripple_mv(data, nets, window):
    """Peak-to-peak of each net inside the window, in mV, keyed by net."""
    inside = _inside(data["time"], window)
    ripple = {}
    for net in nets:
        values = np.asarray(_saved(data, net), dtype=float)[inside]
        ripple[net] = float(values.max() - values.min()) * 1e3
    if not ripple:
        raise SpiceError("no net to judge")
    return ripple


def pad_common_drift_mv(data, window, span=DRIFT_SPAN):
    """Word-mean drift of the pads' common mode, (PADP + PADN) / 2, inside the window, in mV."""
    common = (np.asarray(_saved(data, "padp"), dtype=float)
              + np.asarray(_saved(data, "padn"), dtype=float)) / 2
    return word_mean_drift_mv(data["time"], common, window, span)


def _saved(data, net):
    vector = f"v({net})"
    if vector not in data:
        raise SpiceError(f"net {net} was not saved ({vector} missing)")
    return data[vector]


def largest_voltage(data, vectors, window):
    """(volts, vector) of the highest value of any of the vectors inside the window."""
    if not vectors:
        raise SpiceError("no vector to judge")
    inside = _inside(data["time"], window)
    worst = (-np.inf, "")
    for vector in vectors:
        if vector not in data:
            raise SpiceError(f"{vector} was not saved")
        peak = float(np.max(np.asarray(data[vector], dtype=float)[inside]))
        if peak > worst[0]:
            worst = (peak, vector)
    return worst


# -----------------------------------------------------------------------------
# npn13G2 Vce
# -----------------------------------------------------------------------------
def max_vce(text):
    """(volts, device) of the largest Vce of the lane's npn13G2 in 'show q : vbe vbc' tables."""
    worst = (-np.inf, "")
    last, group = None, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in TABLE_ROWS:
            continue
        row, values = words[0], words[1:]
        if row not in ROW_AFTER[last]:
            after = f"the {last} row" if last else "no device row"
            raise SpiceError(f"npn13G2 table garbled, a {row} row after {after}: {_quote(line)}")
        if row == "device":
            group = {"device": values}
        elif len(values) != len(group["device"]):
            raise SpiceError(f"npn13G2 table garbled, {len(values)} {row} values for "
                             f"{len(group['device'])} devices: {_quote(line)}")
        elif row in ("vbe", "vbc"):
            group[row] = [_volts(value, line) for value in values]
        last = row

        if row == "vbc":
            for name, be, bc in zip(group["device"], group["vbe"], group["vbc"]):
                if name.startswith(LANE_DEVICE) and be - bc > worst[0]:
                    worst = (be - bc, name)
    if last not in (None, "vbc"):
        raise SpiceError(f"npn13G2 table ends after its {last} row, with no vbc row")
    if not worst[1]:
        raise SpiceError("no npn13G2 of the lane in the 'show' table")
    return worst


def _volts(word, line):
    try:
        value = float(word)
    except ValueError:
        value = np.nan
    if not np.isfinite(value):
        raise SpiceError(f"npn13G2 table garbled, {word!r} is not a number: {_quote(line)}")
    return value


def _quote(line):
    text = " ".join(line.split())
    return text if len(text) <= 70 else text[:67] + "..."


def vce_snapshots(log):
    """(time, largest Vce, device) of the lane's npn13G2 at each 'snapshot at' line, in log order."""
    lines = log.splitlines()
    marks = [(number, match) for number, line in enumerate(lines)
             if (match := SNAPSHOT.match(line))]
    if not marks:
        raise SpiceError("no 'snapshot at' line in the lane log, so no npn13G2 table to judge")

    snapshots = []
    ends = [number for number, _ in marks[1:]] + [len(lines)]
    for (number, match), end in zip(marks, ends):
        try:
            instant = float(match.group(1))
        except ValueError:
            raise SpiceError(f"snapshot line with no time: {lines[number].strip()}") from None
        try:
            snapshots.append((instant, *max_vce("\n".join(lines[number + 1:end]))))
        except SpiceError as error:
            raise SpiceError(f"snapshot at {instant:.4e} s: {error}") from None
    return snapshots


def vce_figures(log):
    """Vce of the settled lane (first snapshot), the largest over the later ones, and the first's device."""
    snapshots = vce_snapshots(log)
    if len(snapshots) < 2:
        raise SpiceError("the lane log holds the settled lane's npn13G2 table only, none from the "
                         "compared window")
    _, settled, device = snapshots[0]
    window = max(volts for _, volts, _ in snapshots[1:])
    return {"vce_max_v": settled, "vce_window_max_v": window}, device


# -----------------------------------------------------------------------------
# Bits and alignment
# -----------------------------------------------------------------------------
def read_lines(t, data, vdd_cmos, vectors, flops):
    """Captured bits as word_retime takes them: flops 0-3 on PH4, flops 4-7 on the next PH0.

    vectors[n] is read at the instant of capture flop flops[n]. Returns one
    row of bits a word, and each word's second read, which takes its newest bit.
    """
    threshold = vdd_cmos / 2
    ph4 = measure.crossings(t, data["v(xlane.ph4)"], threshold, +1)
    ph0 = measure.crossings(t, data["v(ph0)"], threshold, +1)
    words, reads = [], []
    for edge4 in ph4:
        later = ph0[ph0 > edge4]
        if len(later) == 0:
            break
        early_read, late_read = edge4 - 20e-12, later[0] - 20e-12
        word = np.zeros(len(vectors), dtype=np.uint8)
        for index, (vector, flop) in enumerate(zip(vectors, flops)):
            instant = early_read if flop < 4 else late_read
            word[index] = measure.sample_at(t, data[vector], [instant])[0] > threshold
        words.append(word)
        reads.append(late_read)
    if not words:
        raise SpiceError("no whole word was captured; PH0 or PH4 never toggled")
    return np.array(words), np.array(reads)


def read_words(t, data, vdd_cmos):
    """64-bit words from DATA[63:0], word bit 8 p + l on capture flop p. Returns the bits and the reads."""
    words, reads = read_lines(t, data, vdd_cmos, [f"v(data{index})" for index in range(WORD_BITS)],
                              [index // 8 for index in range(WORD_BITS)])
    return words.reshape(-1), reads


def read_errors(t, data, vdd_cmos):
    """ERR[7:0] of each word, ERR[p] on capture flop p."""
    errors, _ = read_lines(t, data, vdd_cmos, [f"v(err{p})" for p in range(ERROR_BITS)],
                           list(range(ERROR_BITS)))
    return errors


def shift_range(instants, stride=1, delay=TAKEN_DELAY):
    """(lowest, highest) shift s, received[i] against sent[i - s], that fits the delay range.

    instants[n] takes received bit n * stride + stride - 1, the newest bit of
    that read, and its delay counts from that bit leaving the driver. The
    median keeps a stray edge early in the run from moving the range.
    """
    newest = np.arange(len(instants)) * stride + stride - 1
    anchor = float(np.median(np.asarray(instants, dtype=float) - newest * UI))
    lowest = int(np.ceil((delay[0] - anchor + PATTERN_START) / UI))
    highest = int(np.floor((delay[1] - anchor + PATTERN_START) / UI))
    return lowest, highest


def aligned_compare(received, sent, first, shifts, minimum, label="received bits"):
    """Latency s in shifts with received[i] against sent[i - s], sent index from first on.

    The shift is chosen on the received bits that every shift in the range
    compares, and must beat the runner-up clearly. The errors and the count are
    then those of every bit that the chosen shift lines up. Returns (shift,
    errors, compared, received indices compared).
    """
    received, sent = np.asarray(received), np.asarray(sent)
    lowest, highest = shifts
    start = max(first + highest, 0)
    stop = min(len(received), len(sent) + lowest)
    if highest < lowest or stop - start < max(minimum, 1):
        raise SpiceError(f"{label}: only {max(stop - start, 0)} line up at every shift from {lowest} "
                         f"to {highest}, {minimum} needed to align")

    window = received[start:stop]
    offset, best, _ = measure.align_bits(window, sent[start - highest:stop - lowest], highest - lowest)
    shift = highest - offset
    others = [measure.count_errors(window, sent[start - s:stop - s])
              for s in range(lowest, highest + 1) if s != shift]
    if others and 2 * best >= min(others):
        raise SpiceError(f"{label}: no clear alignment, {best} errors in {stop - start} at shift {shift} "
                         f"against {min(others)} at the next best")

    index = np.arange(len(received)) - shift
    kept = np.nonzero((index >= first) & (index < len(sent)))[0]
    return shift, measure.count_errors(received[kept], sent[index[kept]]), len(kept), kept


def summer_samples(t, data, halves=False):
    """Summer output at each CK8 crossing in time order, with halves=True also a flag of the even ones."""
    even_edges = measure.crossings(t, data["v(xlane.ck8p)"] - data["v(xlane.ck8n)"], 0.0, +1)
    odd_edges = measure.crossings(t, data["v(xlane.ck8p)"] - data["v(xlane.ck8n)"], 0.0, -1)
    even = measure.sample_at(t, data["v(xlane.xdfe.sep)"] - data["v(xlane.xdfe.sen)"], even_edges)
    odd = measure.sample_at(t, data["v(xlane.xdfe.sop)"] - data["v(xlane.xdfe.son)"], odd_edges)
    instants = np.concatenate([even_edges, odd_edges])
    values = np.concatenate([even, odd])
    flags = np.concatenate([np.ones(even_edges.size, bool), np.zeros(odd_edges.size, bool)])
    order = np.argsort(instants)
    if halves:
        return instants[order], values[order], flags[order]
    return instants[order], values[order]


def error_comparison(errors, word_shift, summer_mv, sample_shift, even, dlev_mv, first, sent_bits,
                     guard_mv=ERROR_GUARD):
    """Error decisions against the sign of the even summer sample less DLEV.

    errors[w, p] is ERR[p] of word w, the decision on received word bit
    64 w + 8 p, which is sent bit 64 w + 8 p - word_shift. Summer sample n
    holds sent bit n - sample_shift, and even[n] marks the even sampler's. Only
    sent bits from first on, and samples more than guard_mv from DLEV, are
    judged. Returns (wrong, compared).
    """
    errors = np.asarray(errors)
    summer_mv = np.asarray(summer_mv, dtype=float)
    wrong = compared = 0
    for word, row in enumerate(errors):
        for flop, decision in enumerate(row):
            sent = word * WORD_BITS + flop * 8 - word_shift
            sample = sent + sample_shift
            if sent < first or sent >= sent_bits or not 0 <= sample < summer_mv.size:
                continue
            if not even[sample]:
                raise SpiceError(f"ERR[{flop}] of word {word} lines up with an odd summer sample "
                                 f"(sent bit {sent})")
            difference = summer_mv[sample] - dlev_mv
            if abs(difference) <= guard_mv:
                continue
            compared += 1
            wrong += int(bool(decision) != (difference > 0))
    return wrong, compared


# -----------------------------------------------------------------------------
# Cursors of the summer samples
# -----------------------------------------------------------------------------
def symbol_matrix(bits, sent_index, pre, post):
    """Columns d[sent_index - j] for j = -pre..post (d = 2 bit - 1), then a column of ones."""
    bits, sent_index = np.asarray(bits), np.asarray(sent_index, dtype=int)
    if sent_index.size and (sent_index.min() - post < 0 or sent_index.max() + pre >= bits.size):
        raise ValueError(f"sent bits {sent_index.min()} to {sent_index.max()} leave no room for "
                         f"{pre} pre- and {post} post-cursors in {bits.size} bits")
    d = 2.0 * bits.astype(float) - 1.0
    return np.column_stack([d[sent_index - j] for j in range(-pre, post + 1)]
                           + [np.ones(sent_index.size)])


def fitted_cursors(values, bits, sent_index, pre=FIT_PRE, post=FIT_POST):
    """Cursors of the transistor summer samples, by least squares on the symbols sent.

    values[n] is the sample of sent bit sent_index[n], and the fit is
    y[n] = sum_j c_j d[sent_index[n] - j] + offset. The h1 DAC's subtraction
    sits inside c_1, which is therefore the h1 residue. Returns (cursors, main
    index, offset, rms of what the fit leaves).
    """
    values = np.asarray(values, dtype=float)
    if values.shape != np.shape(sent_index):
        raise ValueError(f"{values.size} samples against {np.size(sent_index)} sent bits")
    columns = pre + post + 2
    if values.size < 4 * columns:
        raise ValueError(f"{values.size} samples are too few to fit {columns - 1} cursors")
    matrix = symbol_matrix(bits, sent_index, pre, post)
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < columns:
        raise ValueError("the bits sent do not tell every cursor apart")
    left = values - matrix @ solution
    return solution[:-1], pre, float(solution[-1]), float(np.sqrt(np.mean(left**2)))


def h1_start_mv(values, bits, sent_index, count=START_BITS, pre=FIT_PRE, post=FIT_POST):
    """h1 residue of the first count samples above that of the whole run.

    The cursors are fitted on the whole run, and what they leave in the first
    samples is projected on d[k - 1]. A DAC still short after the start shows
    as a positive value.
    """
    values = np.asarray(values, dtype=float)
    if values.size < 2 * count:
        raise ValueError(f"{values.size} samples are too few to judge the first {count}")
    cursors, main, offset, _ = fitted_cursors(values, bits, sent_index, pre, post)
    matrix = symbol_matrix(bits, sent_index[:count], pre, post)
    left = values[:count] - matrix @ np.append(cursors, offset)
    previous = matrix[:, main + 1]
    return float(left @ previous / (previous @ previous))


# -----------------------------------------------------------------------------
# Lane figures
# -----------------------------------------------------------------------------
def edges_inside(t, v, level, window):
    """Crossings of level, either way, strictly between the window's two instants."""
    start, stop = window
    if not start < stop:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is empty")
    edges = measure.crossings(t, v, level, 0)
    return edges[(edges > start) & (edges < stop)]


def lane_figures(corner, data, bits, log, held=(), thin=None, dlev_mv=None):
    """Figures of the compared window, from the first to the last compared summer sample.

    held names the nets held through the start, whose drift is printed, and
    thin is (table, vectors) of the thin-oxide nets. With dlev_mv, DLEV's level
    at the summer output, the error decisions of ERR[7:0] are judged too.
    """
    t = data["time"]
    figures = {}

    received, reads = read_words(t, data, corner.vdd_cmos)
    shift, errors, compared, _ = aligned_compare(received, bits, SETTLE_BITS,
                                                 shift_range(reads, WORD_BITS), ALIGN_BITS,
                                                 "word bits")
    figures["errors"] = errors
    figures["bits"] = compared
    figures["word_latency_bits"] = shift

    instants, values, even = summer_samples(t, data, halves=True)
    decided = (values > 0).astype(np.uint8)
    sample_shift, _, _, kept = aligned_compare(decided, bits, SETTLE_BITS, shift_range(instants),
                                               ALIGN_BITS, "summer decisions")
    if dlev_mv is not None:
        errors = read_errors(t, data, corner.vdd_cmos)
        figures["error_wrong"], figures["error_compared"] = error_comparison(
            errors, shift, values * 1e3, sample_shift, even, dlev_mv, SETTLE_BITS, len(bits))
    sent_index = kept - sample_shift
    eye_values = values[kept] * 1e3
    figures["eye_height_mv"] = measure.inner_eye_height(eye_values, bits[sent_index])
    window = (instants[kept][0], instants[kept][-1])

    currents = {"vcc": -data["i(vcc)"], "vdd": -data["i(vdd)"]}
    volts = {"vcc": corner.vdd, "vdd": corner.vdd_cmos}
    figures["energy_pj"] = measure.energy_per_bit_pj(t, currents, volts, window[0], window[1],
                                                     BIT_RATE)
    figures["pad_mean_mv"] = 1e3 * measure.mean_level(t, data["v(padp)"] - data["v(padn)"],
                                                      window[0], window[1])

    inside = lambda edges: edges[(edges > window[0]) & (edges < window[1])]
    for name, pair, clock in (("even", "de", "ck4e"), ("odd", "do", "ck4o"), ("error", "e", "ck4e")):
        flop = data[f"v(xlane.{pair}p)"] - data[f"v(xlane.{pair}n)"]
        data_edges = edges_inside(t, flop, 0.0, window)
        clock_edges = edges_inside(t, data[f"v(xlane.{clock}p)"] - data[f"v(xlane.{clock}n)"], 0.0,
                                   window)
        # the error flop may hold still for a whole window; it then sets no margin
        if name == "error":
            figures["error_flop_edges"] = data_edges.size
            if data_edges.size == 0:
                continue
        setup, hold = measure.setup_hold_margins(data_edges, clock_edges)
        figures[f"demux_{name}_setup_ps"] = setup * 1e12
        figures[f"demux_{name}_hold_ps"] = hold * 1e12

    threshold = corner.vdd_cmos / 2
    sampling = np.sort(np.concatenate([inside(measure.crossings(t, data[f"v({net})"], threshold, +1))
                                       for net in PH_NETS]))
    worst_setup, worst_hold = np.inf, np.inf
    for net in SAMPLED_NETS + [ERROR_NET]:
        line_edges = edges_inside(t, data[f"v({net})"], threshold, window)
        # the error line may hold still for a whole window; it then sets no margin
        if net == ERROR_NET:
            figures["error_line_edges"] = line_edges.size
            if line_edges.size == 0:
                continue
        setup, hold = measure.setup_hold_margins(line_edges, sampling)
        worst_setup, worst_hold = min(worst_setup, setup), min(worst_hold, hold)
    figures["capture_setup_ps"] = worst_setup * 1e12
    figures["capture_hold_ps"] = worst_hold * 1e12

    vce, device = vce_figures(log)
    figures.update(vce)

    # held nets, bias nodes, pad common mode and thin oxide over the same window
    notes = {"window": window}
    if held:
        drift = held_drift_mv(data, held, window)
        for net, value in drift.items():
            figures[f"drift_{figure_name(net)}_mv"] = value
        figures["held_drift_max_mv"] = max(drift.values())
    free = [net for net in BIAS_NODES if net not in held]
    if free:
        for net, value in held_drift_mv(data, free, window).items():
            figures[f"drift_{figure_name(net)}_mv"] = value
    for net, value in held_ripple_mv(data, BIAS_NODES, window).items():
        figures[f"ripple_{figure_name(net)}_mv"] = value
    figures["drift_pad_common_mv"] = pad_common_drift_mv(data, window)
    if thin is not None:
        table, vectors = thin
        figures["thin_vmax_v"], notes["thin_vmax_node"] = largest_voltage(table, vectors, window)
    return figures, device, (sent_index, eye_values), notes
