# =============================================================================
# test_figures.py    lane figures on known inputs
# =============================================================================
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from lairrx import decks, figures, lane, measure, netlist, prbs
from lairrx.decks import PATTERN_START, UI
from lairrx.figures import WORD_BITS
from lairrx.spice import Corner, SpiceError

VDD_CMOS = 1.2

SHOW_TABLE = """\
 VBIC: Vertical Bipolar Inter-Company Model
     device q.xlane.xctle.xq1.qnpn13g2 q.xlane.xdfe.xq2.qnpn13g2 q.xdrv.xq1.qnpn13g2
      model xlane.xctle.xq1:npn xlane.xdfe.xq2:npn xdrv.xq1:npn
        vbe              0.850000              0.900000              0.800000
        vbc             -0.300000             -0.200000             -2.000000

 VBIC: Vertical Bipolar Inter-Company Model
     device q.xlane.xclk.xq3.qnpn13g2
      model xlane.xclk.xq3:npn
        vbe              0.880000
        vbc             -0.400000
"""

MESSAGES = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
            "Warning: vbic: vbc forward biased, check the bias",
            "",
            "Note: Starting dynamic gmin stepping"]


def with_messages(table):
    """The table with ngspice messages after every one of its rows."""
    lines = []
    for line in table.splitlines():
        lines += [line] + MESSAGES
    return "\n".join(lines) + "\n"


def show_table(devices):
    """A 'show q : vbe vbc' table in ngspice's layout, three devices a group."""
    groups = []
    for start in range(0, len(devices), 3):
        names, vbe, vbc = zip(*devices[start:start + 3])
        groups.append("\n".join([
            " VBIC: Vertical Bipolar Inter-Company Model",
            "     device " + " ".join(f"{name:>21.21}" for name in names),
            "      model " + " ".join(f"{'npn13g2':>21}" for _ in names),
            "        vbe " + " ".join(f"{value:21.6g}" for value in vbe),
            "        vbc " + " ".join(f"{value:21.6g}" for value in vbc),
            ""]))
    return "\n".join(groups) + "\n"


def snapshot_log(snapshots):
    """A lane log with one table a snapshot; each snapshot is (time, [(device, vbe, vbc)])."""
    text = "Circuit: * Lair-rx lane, PRBS7 at tt\nDoing analysis at TEMP = 27.000000\n"
    for instant, devices in snapshots:
        text += f"snapshot at {instant:.4e}\n" + show_table(devices)
    return text


def lane_devices(worst_name, worst_vce):
    """Three lane devices and a bench device; worst_name has worst_vce, the other lane devices less."""
    devices = [("q.xlane.xctle.xq1.qnpn13g2", 0.85, -0.25),
               ("q.xlane.xdfe.xse.xq1.qnpn13g2", 0.86, -0.20),
               ("q.xlane.xclk.xq3.qnpn13g2", 0.84, -0.15),
               ("q.xdrvpadp.xq1.qnpn13g2", 0.80, -2.00)]
    devices = [(name, be, bc) for name, be, bc in devices if name[:21] != worst_name[:21]]
    return devices[:2] + [(worst_name, 0.85, 0.85 - worst_vce)] + devices[2:]


# -----------------------------------------------------------------------------
# Largest Vce
# -----------------------------------------------------------------------------
def test_max_vce_picks_the_largest_lane_device():
    vce, device = figures.max_vce(SHOW_TABLE)
    assert vce == pytest.approx(1.28)
    assert device == "q.xlane.xclk.xq3.qnpn13g2"


def test_max_vce_ignores_devices_outside_the_lane():
    # the bench device has 2.8 V but is not part of the lane
    vce, _ = figures.max_vce(SHOW_TABLE)
    assert vce < 2.0


def test_max_vce_in_either_order():
    swapped = SHOW_TABLE.replace("-0.300000", "-0.900000").replace("-0.400000", "-0.100000")
    vce, device = figures.max_vce(swapped)
    assert vce == pytest.approx(1.75)
    assert device == "q.xlane.xctle.xq1.qnpn13g2"


def test_max_vce_skips_messages_inside_the_table():
    vce, device = figures.max_vce(with_messages(SHOW_TABLE))
    assert vce == pytest.approx(1.28)
    assert device == "q.xlane.xclk.xq3.qnpn13g2"


@pytest.mark.parametrize("old, new, message", [
    ("0.900000", "", "2 vbe values for 3 devices"),
    ("0.900000", "0.9OO000", "is not a number"),
    ("0.900000", "nan", "is not a number"),
    ("0.880000", "<<NAN, error = 1>>", "4 vbe values for 1 devices"),
    (" xlane.xdfe.xq2:npn", "", "2 model values"),
    ("        vbc             -0.400000\n", "", "no vbc row"),
    ("        vbe              0.880000\n", "", "a vbc row after the model row"),
    ("     device q.xlane.xclk.xq3.qnpn13g2\n", "", "a model row after the vbc row"),
])
def test_max_vce_garbled_table_fails(old, new, message):
    garbled = SHOW_TABLE.replace(old, new)
    assert garbled != SHOW_TABLE
    with pytest.raises(SpiceError, match=message):
        figures.max_vce(with_messages(garbled))


def test_max_vce_without_lane_devices_fails():
    with pytest.raises(SpiceError, match="no npn13G2 of the lane"):
        figures.max_vce("no table here\n")


# -----------------------------------------------------------------------------
# Vce snapshots
# -----------------------------------------------------------------------------
def test_vce_snapshots_in_log_order():
    log = snapshot_log([(7e-9, lane_devices("q.xlane.xctle.xq1.qnpn13g2", 1.31)),
                        (12e-9, lane_devices("q.xlane.xclk.xq3.qnpn13g2", 1.44)),
                        (20e-9, lane_devices("q.xlane.xdfe.xse.xq1.qnpn13g2", 1.22))])
    snapshots = figures.vce_snapshots(with_messages(log))
    assert [instant for instant, _, _ in snapshots] == pytest.approx([7e-9, 12e-9, 20e-9])
    assert [vce for _, vce, _ in snapshots] == pytest.approx([1.31, 1.44, 1.22])
    # ngspice prints the first 21 characters of a name
    assert [device for _, _, device in snapshots] == ["q.xlane.xctle.xq1.qnp", "q.xlane.xclk.xq3.qnpn",
                                                      "q.xlane.xdfe.xse.xq1."]


@pytest.mark.parametrize("settled, later, window", [
    (1.31, (1.22, 1.44, 1.27), 1.44),
    (1.44, (1.27, 1.22, 1.31), 1.31),
])
def test_vce_figures_judge_the_settled_lane_first(settled, later, window):
    names = ["q.xlane.xctle.xq1.qnpn13g2", "q.xlane.xclk.xq3.qnpn13g2", "q.xlane.xdfe.xse.xq1.qnpn13g2"]
    log = snapshot_log([(7e-9, lane_devices(names[0], settled))]
                       + [(instant, lane_devices(name, vce))
                          for instant, name, vce in zip((9e-9, 18e-9, 27e-9), names, later)])
    values, device = figures.vce_figures(log)
    assert values["vce_max_v"] == pytest.approx(settled)
    assert values["vce_window_max_v"] == pytest.approx(window)
    assert device == "q.xlane.xctle.xq1.qnp"


def test_log_without_snapshot_fails():
    with pytest.raises(SpiceError, match="no 'snapshot at' line"):
        figures.vce_snapshots(SHOW_TABLE)


def test_snapshot_without_lane_device_fails():
    bench_only = [("q.xdrvpadp.xq1.qnpn13g2", 0.80, -2.00)]
    log = snapshot_log([(7e-9, lane_devices("q.xlane.xctle.xq1.qnpn13g2", 1.31)), (12e-9, bench_only)])
    with pytest.raises(SpiceError, match="snapshot at 1.2000e-08 s: no npn13G2 of the lane"):
        figures.vce_snapshots(log)


def test_garbled_snapshot_is_named():
    second = show_table(lane_devices("q.xlane.xclk.xq3.qnpn13g2", 1.44))
    log = (snapshot_log([(7e-9, lane_devices("q.xlane.xctle.xq1.qnpn13g2", 1.31))])
           + "snapshot at 1.2000e-08\n" + second.replace("vbc ", "vbc 0.1 ", 1))
    with pytest.raises(SpiceError, match="snapshot at 1.2000e-08 s: npn13G2 table garbled, 4 vbc values"):
        figures.vce_snapshots(log)


def test_settled_snapshot_alone_fails():
    log = snapshot_log([(7e-9, lane_devices("q.xlane.xctle.xq1.qnpn13g2", 1.31))])
    with pytest.raises(SpiceError, match="none from the compared window"):
        figures.vce_figures(log)


# -----------------------------------------------------------------------------
# Shift range
# -----------------------------------------------------------------------------
def test_shift_range_of_summer_samples():
    # taken 4.03 ns after launch at shift 0, one UI apart
    instants = PATTERN_START + 4.03e-9 + np.arange(200) * UI
    assert figures.shift_range(instants) == (-16, 103)


def test_shift_range_of_words():
    # newest bit of word 0 taken 5.01 ns after bit 63 left the driver, at shift 0
    reads = PATTERN_START + 5.01e-9 + 63 * UI + np.arange(6) * WORD_BITS * UI
    assert figures.shift_range(reads, WORD_BITS) == (-32, 87)


def test_shift_range_follows_a_stray_early_edge():
    instants = PATTERN_START + 4.03e-9 + np.arange(200) * UI
    assert figures.shift_range(np.r_[1e-9, instants]) == (-15, 104)


# -----------------------------------------------------------------------------
# Bit alignment
# -----------------------------------------------------------------------------
def junk(count, seed=7):
    return np.random.default_rng(seed).integers(0, 2, count).astype(np.uint8)


def test_aligned_compare_on_a_stream_begun_before_the_pattern():
    sent = prbs.prbs7(473)
    received = np.r_[junk(33), sent][:384]
    shift, errors, compared, kept = figures.aligned_compare(received, sent, 16, (-9, 111), 127)
    assert (shift, errors, compared) == (33, 0, 384 - 33 - 16)
    assert kept[0] == 33 + 16 and kept[-1] == 383


def test_aligned_compare_on_a_stream_begun_inside_the_pattern():
    sent = prbs.prbs7(473)
    received = sent[31:351].copy()
    shift, errors, compared, _ = figures.aligned_compare(received, sent, 16, (-72, 47), 127)
    assert (shift, errors, compared) == (-31, 0, 320)


def test_aligned_compare_counts_errors_over_every_bit_lined_up():
    sent = prbs.prbs7(473)
    received = np.r_[junk(33), sent][:384]
    # bit 60 lies before the search window, bit 300 inside it, bit 40 before the settled bits
    for index in (40, 60, 300):
        received[index] ^= 1
    shift, errors, compared, _ = figures.aligned_compare(received, sent, 16, (-9, 111), 127)
    assert (shift, errors, compared) == (33, 2, 335)


def test_aligned_compare_never_reports_a_clean_tail():
    sent = prbs.prbs7(473)
    received = junk(384)
    received[-20:] = sent[16:36]
    with pytest.raises(SpiceError, match="no clear alignment"):
        figures.aligned_compare(received, sent, 16, (-9, 111), 127)
    with pytest.raises(SpiceError, match="line up at every shift"):
        figures.aligned_compare(received, sent, 16, (0, 383), 127)


def test_aligned_compare_refuses_a_span_of_a_prbs7_period():
    sent = prbs.prbs7(600)
    received = np.r_[junk(33), sent][:384]
    # shifts -94 and 33 lie a period apart
    with pytest.raises(SpiceError, match="no clear alignment, 0 errors in 335 at shift 33 against 0"):
        figures.aligned_compare(received, sent, 16, (-94, 33), 127)
    assert figures.aligned_compare(received, sent, 16, (-93, 33), 127)[:3] == (33, 0, 335)


def test_aligned_compare_never_matches_an_inverted_stream():
    sent = prbs.prbs7(473)
    received = 1 - np.r_[junk(33), sent][:384]
    with pytest.raises(SpiceError, match="no clear alignment"):
        figures.aligned_compare(received, sent, 16, (-9, 111), 127)


def test_aligned_compare_with_too_few_bits_fails():
    with pytest.raises(SpiceError, match="only 0 line up"):
        figures.aligned_compare(np.zeros(10, dtype=np.uint8), prbs.prbs7(20), 30, (0, 5), 1)
    sent = prbs.prbs7(473)
    with pytest.raises(SpiceError, match="only 126 line up at every shift from -9 to 111, 127 needed"):
        figures.aligned_compare(np.r_[junk(33), sent][:253], sent, 16, (-9, 111), 127)


# -----------------------------------------------------------------------------
# Words and summer samples from waveforms
# -----------------------------------------------------------------------------
def word_run(first_ph4, received):
    """PH0, PH4 and DATA waves of capture flops that hold received, one word per PH4 from first_ph4."""
    step, period = 5e-12, WORD_BITS * UI
    # counted in whole steps, so that no stray PH4 edge appears where the phase rounds
    ticks = np.arange(int(round((first_ph4 + len(received) // WORD_BITS * period - UI) / step)))
    t = ticks * step
    half = int(round(period / 2 / step))
    phase = np.mod(ticks - int(round(first_ph4 / step)), 2 * half)
    running = ticks >= int(round(first_ph4 / step)) - half
    data = {"time": t,
            "v(xlane.ph4)": VDD_CMOS * (running & (phase < half)),
            "v(ph0)": VDD_CMOS * (running & (phase >= half))}
    words = np.reshape(received, (-1, WORD_BITS))
    for index in range(WORD_BITS):
        # flops 0-3 change after PH0, flops 4-7 after PH4
        settle = first_ph4 + 0.1e-9 - (period / 2 if index < WORD_BITS // 2 else 0.0)
        word = np.floor((t - settle) / period).astype(int)
        valid = (word >= 0) & (word < len(words))
        held = words[np.clip(word, 0, len(words) - 1), index]
        data[f"v(data{index})"] = VDD_CMOS * np.where(valid, held, 0)
    return t, data


@pytest.mark.parametrize("first_ph4, latency, count, compared", [
    (PATTERN_START + 9.5e-9, -31, 5, 320),
    (PATTERN_START + 5.5e-9, 33, 6, 335),
])
def test_words_from_waveforms_line_up(first_ph4, latency, count, compared):
    sent = prbs.prbs7(473)
    index = np.arange(count * WORD_BITS) - latency
    received = np.where(index >= 0, sent[np.clip(index, 0, None)], junk(count * WORD_BITS))
    t, data = word_run(first_ph4, received)

    bits, reads = figures.read_words(t, data, VDD_CMOS)
    assert np.array_equal(bits, received)
    assert reads == pytest.approx(first_ph4 + (np.arange(count) + 0.5) * WORD_BITS * UI - 20e-12, abs=3e-12)
    shift, errors, bits_compared, _ = figures.aligned_compare(
        bits, sent, figures.SETTLE_BITS, figures.shift_range(reads, WORD_BITS), figures.ALIGN_BITS)
    assert (shift, errors, bits_compared) == (latency, 0, compared)


def test_failing_words_from_waveforms_are_no_alignment():
    sent = prbs.prbs7(473)
    received = junk(5 * WORD_BITS)
    received[-20:] = sent[16:36]
    t, data = word_run(PATTERN_START + 9.5e-9, received)
    bits, reads = figures.read_words(t, data, VDD_CMOS)
    with pytest.raises(SpiceError, match="word bits: no clear alignment"):
        figures.aligned_compare(bits, sent, figures.SETTLE_BITS, figures.shift_range(reads, WORD_BITS),
                                figures.ALIGN_BITS, "word bits")


def test_summer_samples_line_up_with_a_known_eye():
    # CK8 from 7.5 ns after the pattern; the sample taken n UI later holds sent bit n + 60
    start, latency = PATTERN_START + 7.5e-9, -60
    sent = prbs.prbs7(473)
    t = np.arange(0.0, PATTERN_START + 29.5e-9, 1e-12)
    clock = np.where(t < start - UI / 2, -0.3, 0.3 * np.sin(np.pi * (t - start) / UI))
    index = np.clip(np.rint((t - start) / UI).astype(int) - latency, 0, len(sent) - 1)
    summer = np.where(t < start, 0.0, 0.1 * (2.0 * sent[index] - 1.0))
    data = {"time": t, "v(xlane.ck8p)": clock, "v(xlane.ck8n)": np.zeros_like(t),
            "v(xlane.xdfe.sep)": summer, "v(xlane.xdfe.sen)": np.zeros_like(t),
            "v(xlane.xdfe.sop)": summer, "v(xlane.xdfe.son)": np.zeros_like(t)}

    instants, values = figures.summer_samples(t, data)
    assert instants[:3] == pytest.approx(start + np.arange(3) * UI, abs=0.1e-12)
    decided = (values > 0).astype(np.uint8)
    shift, errors, _, kept = figures.aligned_compare(decided, sent, figures.SETTLE_BITS,
                                                     figures.shift_range(instants), figures.ALIGN_BITS)
    assert (shift, errors) == (latency, 0)
    eye = measure.inner_eye_height(values[kept] * 1e3, sent[kept - shift])
    assert eye == pytest.approx(200.0)


# -----------------------------------------------------------------------------
# Error decisions against the summer samples
# -----------------------------------------------------------------------------
def error_case(word_shift=0, sample_shift=0, words=3):
    """Summer samples 0, 1, ... with even ones at even indices, and error bits that agree with them.

    Sample n holds sent bit n - sample_shift. Every even sample sits 40 mV above or
    below a DLEV of 100 mV, in a repeating pattern, except a few within the guard.
    """
    count = words * WORD_BITS + 64
    summer = np.where(np.arange(count) % 3 == 0, 140.0, 60.0)
    summer[::16] = 108.0
    even = np.arange(count) % 2 == 0
    errors = np.zeros((words, figures.ERROR_BITS), dtype=np.uint8)
    for word in range(words):
        for flop in range(figures.ERROR_BITS):
            sample = word * WORD_BITS + 8 * flop - word_shift + sample_shift
            errors[word, flop] = summer[sample] > 100.0
    return errors, summer, even


def test_error_decisions_that_agree_count_none_wrong():
    errors, summer, even = error_case()
    wrong, compared = figures.error_comparison(errors, 0, summer, 0, even, 100.0, 0, 1000)
    # 24 decisions, of which those on samples 0, 16, 32, ... lie within 15 mV of DLEV
    assert (wrong, compared) == (0, 12)


def test_error_decisions_flipped_are_counted_wrong():
    errors, summer, even = error_case()
    errors[1, 1] ^= 1          # sample 72, 140 mV
    errors[2, 3] ^= 1          # sample 152, 60 mV
    errors[0, 2] ^= 1          # sample 16, within the guard
    wrong, compared = figures.error_comparison(errors, 0, summer, 0, even, 100.0, 0, 1000)
    assert (wrong, compared) == (2, 12)


def test_error_decisions_follow_both_shifts_and_the_first_bit():
    errors, summer, even = error_case(word_shift=-6, sample_shift=10)
    assert figures.error_comparison(errors, -6, summer, 10, even, 100.0, 0, 1000) == (0, 12)
    # sent bits 6 and 14 fall before the first judged bit, and bit 6 was within the guard
    assert figures.error_comparison(errors, -6, summer, 10, even, 100.0, 16, 1000) == (0, 11)
    # a still line at 0 is wrong wherever the sample lies above DLEV
    still = np.zeros_like(errors)
    assert figures.error_comparison(still, -6, summer, 10, even, 100.0, 0, 1000) == (4, 12)


def test_error_decision_on_an_odd_sample_fails():
    errors, summer, even = error_case(word_shift=0, sample_shift=1)
    with pytest.raises(SpiceError, match="odd summer sample"):
        figures.error_comparison(errors, 0, summer, 1, even, 100.0, 0, 1000)


def test_error_bits_are_read_with_their_capture_flops():
    received = prbs.prbs7(5 * WORD_BITS)
    t, data = word_run(13e-9, received)
    period = WORD_BITS * UI
    errors = received.reshape(-1, WORD_BITS)[:, ::8]
    for flop in range(figures.ERROR_BITS):
        settle = 13e-9 + 0.1e-9 - (period / 2 if flop < 4 else 0.0)
        word = np.floor((t - settle) / period).astype(int)
        held = errors[np.clip(word, 0, len(errors) - 1), flop]
        data[f"v(err{flop})"] = VDD_CMOS * np.where((word >= 0) & (word < len(errors)), held, 0)
    assert np.array_equal(figures.read_errors(t, data, VDD_CMOS), errors)


# -----------------------------------------------------------------------------
# Bench clock delay
# -----------------------------------------------------------------------------
def test_sampling_delay_puts_the_ck8_edge_on_the_phase():
    phase, clock_path = 1.5e-9, 20e-12
    delay = lane.sampling_delay(phase, clock_path)
    edge = delay + lane.CLOCK_EDGE / 2 + clock_path
    offset = np.mod(edge - (lane.PATTERN_START + phase), 2 * lane.UI)
    assert min(offset, 2 * lane.UI - offset) == pytest.approx(0.0, abs=1e-15)
    assert decks.CLOCK_START <= delay < decks.CLOCK_START + 2 * lane.UI


def test_the_phase_offset_is_read_in_ps(monkeypatch):
    monkeypatch.delenv(lane.PHASE_OFFSET_VARIABLE, raising=False)
    assert lane.phase_offset() == 0.0
    monkeypatch.setenv(lane.PHASE_OFFSET_VARIABLE, "-10")
    assert lane.phase_offset() == pytest.approx(-10e-12)
    for text in ("ten", "62.5"):
        monkeypatch.setenv(lane.PHASE_OFFSET_VARIABLE, text)
        with pytest.raises(ValueError, match=lane.PHASE_OFFSET_VARIABLE):
            lane.phase_offset()


def test_a_moved_clock_takes_the_model_at_its_own_phase():
    t = np.arange(32 * 64) * UI / 32
    p = np.interp(t, [0, 100e-12, 162.5e-12, 225e-12, 300e-12], [0, 200.0, 80.0, 0.0, 0.0])
    levels = list(2.0 * np.arange(64))
    pulse = {"t": t, "p": p, "phase": 100e-12}
    trained = SimpleNamespace(codes=SimpleNamespace(phase_s=100e-12), cursors=[0.0, 0.0, 200.0, 80.0, 0.0],
                              main=2, opening_mv=300.0, h1_mv=80.0, settled_frac=1.0, pulse=pulse)
    assert lane.sampled_model(trained, 0.0)["opening_mv"] == 300.0
    later = lane.sampled_model(trained, 10e-12)
    assert later["cursors"][later["main"]] == pytest.approx(200.0 - 120.0 * 10 / 62.5, rel=1e-3)
    assert later["cursors"][later["main"] + 1] == pytest.approx(80.0 - 80.0 * 10 / 62.5, rel=1e-3)
    opening, code = lane.retrained_opening(trained, later["pulse"], levels, levels)
    assert code == round(later["cursors"][later["main"] + 1] / 2.0)
    assert opening > later["opening_mv"]


# -----------------------------------------------------------------------------
# Cursors fitted to the summer samples
# -----------------------------------------------------------------------------
KNOWN_CURSORS = np.array([0.4, 11.0, 195.0, -2.5, 4.0, -1.5, 2.0, 1.0, 0.5, 0.3, 0.2, 0.1, 0.0, 0.0, 0.0])


def known_samples(count=360, first=20, noise_mv=3.0, short_mv=0.0, short_count=0):
    """Summer samples of PRBS7 from the known cursors, the h1 DAC short by short_mv at the start."""
    sent = prbs.prbs7(first + count + figures.FIT_PRE + 1)
    sent_index = np.arange(first, first + count)
    d = 2.0 * sent - 1.0
    values = sum(c * d[sent_index - j] for j, c in zip(range(-2, 13), KNOWN_CURSORS)) + 1.5
    values[:short_count] += short_mv * d[sent_index[:short_count] - 1]
    values += np.random.default_rng(7).normal(0.0, noise_mv, count)
    return values, sent, sent_index


def test_fitted_cursors_recover_the_known_pulse():
    values, sent, sent_index = known_samples()
    cursors, main, offset, rms = figures.fitted_cursors(values, sent, sent_index)
    assert main == 2
    assert cursors == pytest.approx(KNOWN_CURSORS, abs=0.6)
    assert offset == pytest.approx(1.5, abs=0.4)
    assert rms == pytest.approx(3.0, rel=0.15)


def test_fitted_cursors_see_an_inverted_lane():
    values, sent, sent_index = known_samples()
    cursors, main, _, _ = figures.fitted_cursors(-values, sent, sent_index)
    assert cursors[main] == pytest.approx(-195.0, abs=0.6)
    assert cursors[main - 1] == pytest.approx(-11.0, abs=0.6)


@pytest.mark.parametrize("cut, message", [
    (lambda v, s, i: (v[:-1], s, i), "samples against"),
    (lambda v, s, i: (v[:40], s, i[:40]), "too few to fit"),
    (lambda v, s, i: (v, s, i - 15), "leave no room"),
    (lambda v, s, i: (v, s[:100], i), "leave no room"),
])
def test_fitted_cursors_refuse_a_garbled_input(cut, message):
    with pytest.raises(ValueError, match=message):
        figures.fitted_cursors(*cut(*known_samples()))


def test_h1_start_finds_a_dac_short_at_the_start():
    values, sent, sent_index = known_samples(short_mv=30.0, short_count=figures.START_BITS)
    assert figures.h1_start_mv(values, sent, sent_index) == pytest.approx(30.0 * 296 / 360, abs=2.0)
    values, sent, sent_index = known_samples()
    assert figures.h1_start_mv(values, sent, sent_index) == pytest.approx(0.0, abs=1.5)


def test_h1_start_needs_twice_its_window():
    values, sent, sent_index = known_samples(count=100)
    with pytest.raises(ValueError, match="too few to judge the first 64"):
        figures.h1_start_mv(values, sent, sent_index)


def test_cursor_figures_set_the_model_beside_the_lane():
    values, sent, sent_index = known_samples()
    trained = SimpleNamespace(cursors=np.r_[0.0, 12.0, 200.0, 85.0, 3.0], main=2, h1_mv=86.0,
                              settled_frac=0.99)
    sampled = {"cursors": trained.cursors, "main": trained.main}
    result = lane.cursor_figures(trained, sampled, values, sent, sent_index)
    assert result["lane_main_mv"] == pytest.approx(195.0, abs=0.6)
    assert result["lane_pre_mv"] == pytest.approx(11.0, abs=0.6)
    assert result["lane_h1_residue_mv"] == pytest.approx(-2.5, abs=0.6)
    assert result["model_main_mv"] == 200.0
    assert result["model_pre_mv"] == 12.0
    assert result["model_h1_residue_mv"] == pytest.approx(85.0 - 0.99 * 86.0)


# -----------------------------------------------------------------------------
# DFE core bias nets held through the start
# -----------------------------------------------------------------------------
def divider_corner():
    return Corner(name="ss_hot", header=Path("/kit/header.spice"), netlist=Path("/kit/cells.spice"),
                  vdd=2.375, vdd_cmos=1.14, temp=105.0, folder=Path("unused"))


CORE_LEVELS = (("vc", 1.616), ("npl", 0.6), ("npc", 1.2), ("vcl", 1.5), ("vbl", 0.47),
               ("oa", 1.29), ("of", 0.42), ("ow", 0.44), ("ot", 1.3), ("vro", 0.59),
               ("vrr", 0.5), ("vho", 1.59), ("vzo", 0.6))


def test_core_bias_deck_holds_the_divider_the_dlev_chain_and_the_offset_loop():
    lines, held = lane.core_bias_deck(divider_corner(), netlist.read_circuits(), 0.56)
    gates = {f"xlane.xdfe.{dac}.{gate}": node for dac in ("xofe", "xofo", "xofr")
             for gate, node in (("ga", "vho"), ("gb", f"{dac}_gb"))}
    assert held == {**{f"xlane.xdfe.{net}": net for net, _ in CORE_LEVELS}, **gates}
    devices = {words[0]: words for words in (line.split() for line in lines)
               if words and words[0].endswith("_core")}
    assert devices["xrc1_core"][1:5] == ["vcc", "vc", "0", "rhigh"]
    assert devices["xrc2_core"][1:5] == ["vc", "0", "0", "rhigh"]
    assert devices["xmlq_core"][1:6] == ["vcl", "npc", "vcc", "vcc", "sg13_hv_pmos"]
    assert devices["xcnp_core"][1:4] == ["npc", "vcc", "cap_cmim"]
    assert devices["xomf_core"][1:6] == ["of", "ib", "0", "0", "sg13_lv_nmos"]
    assert devices["xom1_core"][1:6] == ["vro", "ow", "ot", "ot", "sg13_hv_pmos"]
    assert devices["xohc_core"][1:5] == ["vho", "vho", "vzo", "0"]
    assert devices["xcro_core"][1:4] == ["vro", "0", "cap_cmim"]
    # one sign gate resistor and its pulldown a DAC on VHO, and no cascode or unit of a DAC
    assert devices["xofr_xrgb_core"][1:5] == ["vho", "xofr_gb", "0", "rhigh"]
    assert devices["xofe_xmgb_core"][1:6] == ["xofe_gb", "vho", "0", "0", "sg13_hv_nmos"]
    assert sum(name.startswith("xof") for name in devices) == 6
    # no DAC, summer or latch of the core
    assert not any(name.startswith(("xhe", "xdl", "xse", "xem")) for name in devices)
    assert "VIB ib 0 0.560000" in lines
    assert not any(line.startswith("IREF ") for line in lines)
    assert {"print v(vc)", "print v(vbl)", "print v(xofr_gb)"} <= set(lines)
    assert sum(line == "print v(vho)" for line in lines) == 1


def test_core_bias_deck_refuses_a_net_on_no_bias_device():
    circuits = netlist.read_circuits()
    core = circuits["dfe_core"]
    core.instances = [i for i in core.instances if "vbl" not in i.nets or i.cell == "dfe_idac"]
    with pytest.raises(SpiceError, match="net vbl is on none"):
        lane.core_bias_deck(divider_corner(), circuits, 0.56)


def test_core_bias_levels_are_keyed_by_their_lane_name(monkeypatch, tmp_path):
    corner = divider_corner()
    corner.folder = tmp_path
    runs = []

    def run(deck, folder, name):
        runs.append((folder.name, name, "VIB ib 0 0.561000" in deck))
        return "".join(f"v({net}) = {volts}\n" for net, volts in
                       CORE_LEVELS + tuple((f"{dac}_gb", 0.02) for dac in ("xofe", "xofo", "xofr")))

    monkeypatch.setattr(lane.spice, "run", run)
    levels = lane.core_bias_levels(corner, netlist.read_circuits(), {"xlane.ibdfe": 0.561})
    gates = {f"xlane.xdfe.{dac}.{gate}": volts for dac in ("xofe", "xofo", "xofr")
             for gate, volts in (("ga", 1.59), ("gb", 0.02))}
    assert levels == pytest.approx({**{f"xlane.xdfe.{net}": volts for net, volts in CORE_LEVELS}, **gates})
    assert runs == [("core", "core", True)]
    with pytest.raises(SpiceError, match="IB net ibdfe"):
        lane.core_bias_levels(corner, netlist.read_circuits(), {"xlane.ibctle": 0.5})


def test_sign_gate_levels_swap_for_a_negative_code():
    circuits = netlist.read_circuits()
    levels = {"xlane.xdfe.vho": 1.59}
    for dac in ("xofe", "xofo", "xofr"):
        levels.update({f"xlane.xdfe.{dac}.ga": 1.59, f"xlane.xdfe.{dac}.gb": 0.02})
    signed = lane.signed_gate_levels(circuits, levels, decks.Codes(ofse=1, ofso=0, ofsr=-3))
    assert signed["xlane.xdfe.xofe.ga"] == 1.59 and signed["xlane.xdfe.xofo.ga"] == 1.59
    assert signed["xlane.xdfe.xofr.ga"] == 0.02 and signed["xlane.xdfe.xofr.gb"] == 1.59
    assert levels["xlane.xdfe.xofr.ga"] == 1.59


def test_figure_names_keep_the_block_below_the_core():
    assert figures.figure_name("xlane.xdfe.xofe.ga") == "xofe_ga"
    assert figures.figure_name("xlane.xdfe.vho") == "vho"
    assert figures.figure_name("xlane.xbias.pg") == "pg"
    assert figures.figure_name("xlane.ibdfe") == "ibdfe"
    assert figures.figure_name("iref") == "iref"


def test_an_operating_point_without_a_held_net_fails(monkeypatch, tmp_path):
    corner = divider_corner()
    corner.folder = tmp_path
    monkeypatch.setattr(lane.spice, "run", lambda deck, folder, name: "v(xbias.pg) = 1.2\n")
    with pytest.raises(SpiceError, match="the bias operating point printed no v.xbias.pc."):
        lane.operating_levels(corner, ["* deck"], "bias", {"xlane.xbias.pg": "xbias.pg",
                                                          "xlane.xbias.pc": "xbias.pc"})


# -----------------------------------------------------------------------------
# Held nets and thin oxide over the compared window
# -----------------------------------------------------------------------------
def window_table():
    t = np.linspace(0.0, 30e-9, 3001)
    return {"time": t,
            "v(xlane.ibdfe)": 0.55 + 2e-3 * (t > 10e-9) - 1e-3 * (t > 20e-9),   # 2 mV step, then -1 mV
            "v(iref)": 0.75 + 0.1 * (t < 5e-9),                                 # kicked before the window
            "v(xlane.xph.a)": 1.2 + 0.3 * np.exp(-((t - 12e-9) / 0.2e-9) ** 2),
            "v(xlane.xcap0.b)": 1.25 - 0.5 * (t > 15e-9)}


def test_held_drift_reads_the_word_mean_not_the_clock_ripple():
    table = window_table()
    t = table["time"]
    # 5 mV of 8 GHz ripple on a rise of 1 mV every 10 ns, and a fall of the same size
    table["v(xlane.ibdmxe)"] = 0.61 + 5e-3 * np.sin(2 * np.pi * 8e9 * t) + 1e-3 * t / 10e-9
    table["v(xlane.ibdmxo)"] = 0.61 + 5e-3 * np.sin(2 * np.pi * 8e9 * t) - 1e-3 * t / 10e-9
    drift = figures.held_drift_mv(table, ["xlane.ibdmxe", "xlane.ibdmxo", "iref"], (8e-9, 28e-9))
    # word means centred from 10 to 26 ns
    assert drift == pytest.approx({"xlane.ibdmxe": 1.6, "xlane.ibdmxo": 1.6, "iref": 0.0}, abs=0.01)


def test_held_drift_sees_a_step_inside_the_window():
    drift = figures.held_drift_mv(window_table(), ["xlane.ibdfe"], (12e-9, 28e-9))
    # means from 12-16 ns (2 mV) to 24-28 ns (1 mV)
    assert drift["xlane.ibdfe"] == pytest.approx(1.0, abs=0.01)


def test_held_drift_refuses_a_missing_net_or_a_short_window():
    with pytest.raises(SpiceError, match="xlane.ibctle"):
        figures.held_drift_mv(window_table(), ["xlane.ibdfe", "xlane.ibctle"], (8e-9, 28e-9))
    with pytest.raises(SpiceError, match="shorter"):
        figures.held_drift_mv(window_table(), ["xlane.ibdfe"], (8e-9, 14e-9))
    with pytest.raises(SpiceError, match="no time point"):
        figures.held_drift_mv(window_table(), ["xlane.ibdfe"], (40e-9, 50e-9))
    with pytest.raises(SpiceError):
        figures.held_drift_mv(window_table(), [], (8e-9, 28e-9))


def test_ripple_is_the_peak_to_peak_inside_the_window():
    table = window_table()
    t = table["time"]
    table["v(xlane.xdfe.vc)"] = 1.7 + 2.5e-3 * np.sin(2 * np.pi * 0.5e9 * t) + 0.02 * (t < 6e-9)
    table["v(xlane.xdfe.vbl)"] = 0.47 + 0.4e-3 * np.sin(2 * np.pi * 0.5e9 * t)
    ripple = figures.held_ripple_mv(table, ["xlane.xdfe.vbl", "xlane.xdfe.vc"], (8e-9, 28e-9))
    # the 20 mV before the window is left out
    assert ripple == pytest.approx({"xlane.xdfe.vc": 5.0, "xlane.xdfe.vbl": 0.8}, abs=0.01)
    # the 2 mV step of IBDFE and the fall after it
    assert figures.held_ripple_mv(table, ["xlane.ibdfe"], (8e-9, 28e-9))["xlane.ibdfe"] == pytest.approx(2.0)
    with pytest.raises(SpiceError, match="xlane.xdfe.vcl"):
        figures.held_ripple_mv(table, ["xlane.xdfe.vc", "xlane.xdfe.vcl"], (8e-9, 28e-9))
    with pytest.raises(SpiceError, match="no time point"):
        figures.held_ripple_mv(table, ["xlane.xdfe.vc"], (40e-9, 50e-9))


def test_pad_common_drift_reads_the_common_mode_alone():
    table = window_table()
    t = table["time"]
    swing = 0.2 * np.sign(np.sin(2 * np.pi * 4e9 * t + 0.1))
    # the common mode rises 3 mV over the window under a 400 mV differential swing
    common = 1.60 + 3e-3 * np.clip((t - 8e-9) / 20e-9, 0.0, 1.0)
    table["v(padp)"], table["v(padn)"] = common + swing, common - swing
    drift = figures.pad_common_drift_mv(table, (8e-9, 28e-9))
    # word means centred from 10 to 26 ns
    assert drift == pytest.approx(3.0 * 16 / 20, abs=0.02)
    table["v(padp)"], table["v(padn)"] = common - swing, common + swing
    assert figures.pad_common_drift_mv(table, (8e-9, 28e-9)) == pytest.approx(drift)
    del table["v(padn)"]
    with pytest.raises(SpiceError, match="padn"):
        figures.pad_common_drift_mv(table, (8e-9, 28e-9))


def test_largest_voltage_finds_the_peak_and_its_node():
    table = window_table()
    vectors = ["v(xlane.xph.a)", "v(xlane.xcap0.b)"]
    volts, vector = figures.largest_voltage(table, vectors, (8e-9, 28e-9))
    assert (volts, vector) == (pytest.approx(1.5, abs=1e-3), "v(xlane.xph.a)")
    # outside the pulse the capture node is the highest
    assert figures.largest_voltage(table, vectors, (13e-9, 14e-9)) == (pytest.approx(1.25), "v(xlane.xcap0.b)")
    with pytest.raises(SpiceError, match="xlane.xph.c"):
        figures.largest_voltage(table, vectors + ["v(xlane.xph.c)"], (8e-9, 28e-9))
    with pytest.raises(SpiceError):
        figures.largest_voltage(table, [], (8e-9, 28e-9))


def test_thin_oxide_nets_of_one_capture_row_and_the_phase_divider():
    subcircuits = netlist.read_circuits()
    top = dict(zip(subcircuits["lane"].ports, decks.lane_top_nets()))
    vectors = figures.thin_oxide_vectors(subcircuits, top)
    assert len(vectors) == len(set(vectors))
    assert {"v(vcmos)", "v(xlane.line0)", "v(ph0)", "v(xlane.ph4)", "v(data0)", "v(data56)",
            "v(xlane.ck2c)", "v(xlane.xcap0.ds)", "v(xlane.xph.q3)"} <= set(vectors)
    assert "v(0)" not in vectors and "v(vcc)" not in vectors
    assert not any(".xcap1." in vector or "data1)" in vector for vector in vectors)
    with pytest.raises(SpiceError, match="xlane.xcapx"):
        figures.thin_oxide_vectors(subcircuits, top, ("xlane.xcap0", "xlane.xcapx"))


# -----------------------------------------------------------------------------
# Edges over the compared window
# -----------------------------------------------------------------------------
def test_edges_inside_count_a_known_square_wave():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t // 1e-9) % 2, 1.0, 0.0)
    edges = figures.edges_inside(t, v, 0.5, (2.5e-9, 7.5e-9))
    assert edges.size == 5
    assert edges == pytest.approx([3e-9, 4e-9, 5e-9, 6e-9, 7e-9], abs=2e-12)


def test_edges_inside_leave_out_edges_beyond_the_window():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where(t > 1e-9, 1.2, 0.0) - np.where(t > 9e-9, 1.2, 0.0)
    assert figures.edges_inside(t, v, 0.6, (2e-9, 8e-9)).size == 0
    assert figures.edges_inside(t, v, 0.6, (0.5e-9, 9.5e-9)).size == 2


def test_edges_inside_an_empty_or_reversed_window_fail():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="empty"):
        figures.edges_inside(t, np.zeros(11), 0.0, (0.8e-9, 0.2e-9))


def test_edges_inside_a_garbled_trace_fail():
    with pytest.raises(ValueError):
        figures.edges_inside(np.linspace(0, 1e-9, 11), np.zeros(7), 0.0, (0.1e-9, 0.9e-9))



# -----------------------------------------------------------------------------
# Lane transient repeated with the next integration method
# -----------------------------------------------------------------------------
def lane_run_with(monkeypatch, tmp_path, failures):
    corner = Corner(name="tt", header=Path("/kit/h.spice"), netlist=Path("/kit/c.spice"),
                    vdd=2.5, vdd_cmos=1.2, temp=27.0, folder=tmp_path)
    decks_run = []

    def run(text, folder, name):
        method = "gear" if ".option method=gear" in text else "trap"
        step = "4p" if " 0 4p uic" in text else "5p"
        decks_run.append(f"{method} {step}")
        (folder / f"{name}.log").write_text(method)
        if failures:
            raise SpiceError(failures.pop(0))
        return "log"

    monkeypatch.setattr(lane.spice, "run", run)
    monkeypatch.setattr(lane.waveform, "read_wrdata", lambda path, table: {})
    result = lane.run_lane(corner, netlist.read_circuits(), decks.Codes(), prbs.prbs7(40), 5.6e-9, 8e-9,
                           {"xlane.ibdfe": 0.55}, 1.63)
    return result, decks_run


def test_a_lane_that_stops_on_its_time_step_is_repeated_by_the_next_run(monkeypatch, tmp_path):
    (_, _, _, _, _, run, stopped), runs = lane_run_with(
        monkeypatch, tmp_path, ["ngspice failed: Timestep too small; time = 9.1e-09",
                                "ngspice failed: Timestep too small; time = 2.3e-08"])
    assert runs == ["trap 5p", "gear 5p", "trap 4p"] and run == ("trap", 4e-12, "pwl")
    assert [tried for tried, _, _ in stopped] == [("trap", 5e-12, "smooth"), ("gear", 5e-12, "pwl")]
    assert (tmp_path / "lane" / "lane_run0.log").read_text() == "trap"
    assert (tmp_path / "lane" / "lane_run1.log").read_text() == "gear"


def test_a_lane_that_runs_through_is_integrated_once(monkeypatch, tmp_path):
    (_, _, _, _, _, run, stopped), runs = lane_run_with(monkeypatch, tmp_path, [])
    assert runs == ["trap 5p"] and run == ("trap", 5e-12, "smooth") and stopped == []


def test_a_lane_stopped_by_another_error_or_at_every_run_fails(monkeypatch, tmp_path):
    with pytest.raises(SpiceError, match="singular"):
        lane_run_with(monkeypatch, tmp_path, ["ngspice failed: singular matrix"])
    with pytest.raises(SpiceError, match="Timestep too small; time = 3"):
        lane_run_with(monkeypatch, tmp_path, ["Timestep too small; time = 1", "Timestep too small; time = 2",
                                              "Timestep too small; time = 3"])


def test_the_stop_instant_is_read_from_the_ngspice_message():
    message = "ngspice failed on lane.sp: Timestep too small; time = 9.11803e-09, timestep = 6.25e-24: trouble"
    assert lane.stop_instant(message) == pytest.approx(9.11803e-9)
    with pytest.raises(SpiceError, match="no stop instant"):
        lane.stop_instant("ngspice failed on lane.sp: singular matrix")
