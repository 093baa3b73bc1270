# =============================================================================
# lane.py    transistor lane at one corner, PRBS7 through the channel
# =============================================================================
import sys
import traceback
from dataclasses import dataclass, field

import numpy as np

from lairrx import measure, model, prbs, spice, waveform
from lairrx.spice import ROOT, SpiceError

BIT_RATE = 16e9
UI = 1.0 / BIT_RATE
DRIVER_SWING = 0.8          # V peak-to-peak differential into a matched load
DRIVER_EDGE = 25e-12
DRIVER_IMPEDANCE = 50.0
CLOCK_EDGE = 20e-12
CLOCK_SWING = 0.6           # V single-ended behind 50 ohm, half of it at the pins
CLOCK_OFFSET = 0.4          # V below VCC
PATTERN_START = 0.2e-9      # driver holds its mid level until here
LANE_BITS = 600
SETTLE_BITS = 16            # ISI memory left out of the comparison
NOISE_RMS_MV = 1.5
RJ_RMS_PS = 0.5
BER = 1e-12

CODE_BITS = {"TRIM": 6, "GHF": 4, "GLF": 3, "H1": 6, "DLEV": 6}
PARENTS = ("dfe_core", "cml_div2", "demux_1to4", "lane")


@dataclass
class Codes:
    trim: int = 32
    ghf: int = 15
    glf: int = 7
    h1: int = 0
    dlev: int = 32
    phase_s: float = 0.0
    source: dict = field(default_factory=dict)


# -----------------------------------------------------------------------------
# Deck pieces
# -----------------------------------------------------------------------------
def deck_head(corner, title, channel=False):
    lines = [f"{title}",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'circuits' / (name + '.spice')}" for name in PARENTS]
    if channel:
        lines.append(f".include {ROOT / 'channel' / 'channel.spice'}")
    lines += ["VCC vcc 0 {vdd}",
              "VDD vdd 0 {vdd_cmos}",
              "IREF vcc iref 100u",
              "RREF rref vcc 50.0"]
    return lines


def code_sources(codes):
    """Static codes, with TRIMEN and CMPCLK held low outside trim."""
    values = {"TRIM": codes.trim, "GHF": codes.ghf, "GLF": codes.glf,
              "H1": codes.h1, "DLEV": codes.dlev}
    lines = []
    for bus, width in CODE_BITS.items():
        for bit in range(width):
            level = "{vdd_cmos}" if (values[bus] >> bit) & 1 else "0"
            lines.append(f"V{bus}{bit} {bus.lower()}{bit} 0 {level}")
    return lines + ["VTRIMEN trimen 0 0", "VCMPCLK cmpclk 0 0"]


def lane_instance():
    codes = " ".join(f"{bus.lower()}{bit}" for bus, width in CODE_BITS.items()
                     for bit in range(width))
    data = " ".join(f"data{i}" for i in range(64))
    err = " ".join(f"err{i}" for i in range(8))
    return (f"Xlane padp padn ckinp ckinn iref rref {codes} trimen cmpclk cmp "
            f"{data} {err} ph0 vcc vdd 0 lane")


def clock_source(delay_s, stop_s=None):
    period = 2 * UI
    high = period / 2 - CLOCK_EDGE
    swing = CLOCK_SWING / 2
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        low_v = f"{{vdd-{CLOCK_OFFSET}{'-' if sign > 0 else '+'}{swing}}}"
        high_v = f"{{vdd-{CLOCK_OFFSET}{'+' if sign > 0 else '-'}{swing}}}"
        lines.append(f"VCK{side} cks{side} 0 PULSE({low_v} {high_v} {delay_s:.4e} "
                     f"{CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.4e} {period:.4e})")
        lines.append(f"RCK{side} cks{side} ckin{side} 50")
    return lines


def driver_sources(bits):
    """Differential PWL driver, at its mid level until PATTERN_START."""
    amplitude = DRIVER_SWING / 2          # open-circuit, each side
    common = 1.25
    points_p = [(0.0, 0.0)]
    level = 0.0
    for k, bit in enumerate(bits):
        target = amplitude if bit else -amplitude
        start = PATTERN_START + k * UI
        if target != level:
            points_p.append((start, level))
            points_p.append((start + DRIVER_EDGE, target))
            level = target
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        pairs = " ".join(f"{t:.5e} {common + sign * v:.5f}" for t, v in points_p)
        lines.append(f"VDRV{side} drvs{side} 0 PWL({pairs})")
        lines.append(f"RDRV{side} drvs{side} drv{side} {DRIVER_IMPEDANCE}")
        lines.append(f"XDRVPAD{side} drv{side} vbench 0 rx_pad")
    lines.append("VBENCH vbench 0 {vdd}")
    return lines


def front_deck(corner, title, codes):
    """Pads, term, CTLE, DFE core and clock buffer with the lane's loads.

    The operating point of the whole lane does not converge in ngspice (its 45
    demux latches and the CMOS back end), so the AC and clock-path runs use the
    blocks that set those responses, each loaded as in the lane.
    """
    lines = deck_head(corner, title) + code_sources(codes)
    lines += clock_source(0.0)
    trim = " ".join(f"trim{bit}" for bit in range(6))
    ghf = " ".join(f"ghf{bit}" for bit in range(4))
    glf = " ".join(f"glf{bit}" for bit in range(3))
    h1 = " ".join(f"h1{bit}" for bit in range(6))
    dlev = " ".join(f"dlev{bit}" for bit in range(6))
    spare = [f"ibs{index}" for index in range(14)]
    lines += [f"XBIAS iref ibterm ibctle ibdfe ibclk {' '.join(spare)} ibl vcc 0 bias",
              "XPADP padp vcc 0 rx_pad", "XPADN padn vcc 0 rx_pad",
              f"XTERM padp padn {trim} trimen ibterm rref cmpclk cmp vcc vdd 0 term",
              f"XCTLE padp padn ctlep ctlen {ghf} {glf} ibctle vcc vdd 0 ctle",
              f"XDFE ctlep ctlen ck8p ck8n {h1} {dlev} dep den dop don ep en ibdfe vcc vdd 0 dfe_core",
              "XCLK ckinp ckinn ck8p ck8n ckdp ckdn ibclk vcc 0 clkbuf"]
    for net, farads in (("padp", 15), ("padn", 15), ("ctlep", 10), ("ctlen", 10), ("ck8p", 30),
                        ("ck8n", 30), ("dep", 15), ("den", 15), ("dop", 15), ("don", 15),
                        ("ep", 15), ("en", 15)):
        lines.append(f"XW{net} {net} 0 cparasitic c={farads}f")
    # stand-ins for the bias loads of the blocks left out
    for net in spare + ["ibl"]:
        lines.append(f"XD{net} {net} {net} 0 0 sg13_hv_nmos w=60u l=1u ng=6 "
                     "as=14.4p ad=11.4p ps=82.88u pd=62.28u")
    return lines


# -----------------------------------------------------------------------------
# Block measurements at this corner
# -----------------------------------------------------------------------------
def run_bench_deck(corner, bench, names):
    """A committed block deck run at this corner in the lane's own folder."""
    body = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
    deck = "\n".join([f"* lane copy of the {bench} bench at {corner.name}",
                      f".include {corner.header}",
                      f".include {corner.netlist}"] + body) + "\n"
    log = spice.run(deck, corner.folder / bench, bench)
    values = waveform.read_ngspice_values(log)
    for name in names:
        if name not in values:
            raise SpiceError(f"the {bench} deck printed no {name}")
    return values


def measure_trim(corner):
    """Replica comparator decision at every TRIM code, from the term deck."""
    values = run_bench_deck(corner, "term", ("trim_code",))
    return int(round(values["trim_code"])), values


def measure_ac(corner, codes, ghf_codes):
    """Pad, CTLE and summer AC responses at each GHF code."""
    lines = front_deck(corner, f"* lane block AC at {corner.name}", codes)
    lines += ["VACP acsp 0 dc 0 ac 0.5", "VACN acsn 0 dc 0 ac -0.5",
              "RACP acsp acp 50", "RACN acsn acn 50",
              "CACP acp padp 100n", "CACN acn padn 100n"]
    out = corner.folder / "ac"
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    for code in ghf_codes:
        for bit in range(CODE_BITS["GHF"]):
            level = corner.vdd_cmos if (code >> bit) & 1 else 0.0
            control.append(f"alter vghf{bit} dc = {level}")
        control += ["ac dec 40 1e6 80e9",
                    "let hpad = (v(padp) - v(padn)) / 0.5",
                    "let hctle = (v(ctlep) - v(ctlen)) / (v(padp) - v(padn))",
                    "let hsum = (v(xdfe.sep) - v(xdfe.sen)) / (v(ctlep) - v(ctlen))",
                    f"wrdata {out}/ac_{code}.txt real(hpad) imag(hpad) real(hctle) "
                    "imag(hctle) real(hsum) imag(hsum)",
                    "destroy all"]
    control += [".endc", ".end"]
    spice.run("\n".join(lines + control) + "\n", out, "ac")
    responses = {}
    for code in ghf_codes:
        data = waveform.read_wrdata(out / f"ac_{code}.txt",
                                    ["real(hpad)", "imag(hpad)", "real(hctle)",
                                     "imag(hctle)", "real(hsum)", "imag(hsum)"])
        freq = data["time"]
        responses[code] = {
            "freq": freq,
            "pad": data["real(hpad)"] + 1j * data["imag(hpad)"],
            "ctle": data["real(hctle)"] + 1j * data["imag(hctle)"],
            "summer": data["real(hsum)"] + 1j * data["imag(hsum)"],
        }
    return responses


def measure_clock_path(corner, codes):
    """Delay from a rising bench clock crossing to the rising CK8 crossing at the DFE."""
    lines = front_deck(corner, f"* lane clock path at {corner.name}", codes)
    lines += ["RPADP padp 0 1g", "RPADN padn 0 1g"]
    out = corner.folder / "clock"
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "tran 0.5p 1.2n 0 1p",
              f"wrdata {out}/clock.txt v(cksp) v(cksn) v(ck8p) v(ck8n)",
              ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", out, "clock")
    data = waveform.read_wrdata(out / "clock.txt", ["v(cksp)", "v(cksn)", "v(ck8p)", "v(ck8n)"])
    t = data["time"]
    source = measure.crossings(t, data["v(cksp)"] - data["v(cksn)"], 0.0, +1)
    ck8 = measure.crossings(t, data["v(ck8p)"] - data["v(ck8n)"], 0.0, +1)
    ck8 = ck8[ck8 > 0.6e-9]
    if len(source) == 0 or len(ck8) == 0:
        raise SpiceError("clock path run shows no clock at CK8")
    return float(np.mod(ck8[0] - source[0], 2 * UI))


# ngspice falls back to a transient operating point over 10 us by default, which
# does not finish on the whole lane. The fallback is cut to ten 10 ps steps after
# the usual gmin and source stepping, and the levels below tell a converged point
# from the fallback's unsettled one.
OPERATING_POINT_FALLBACK = "optran 1 1 1 10p 100p 0"
OPERATING_POINT_WINDOWS = {
    "xlane.xterm.vterm": (-1.05, -0.75),
    "xlane.ctlep": (-0.75, -0.30),
    "xlane.ctlen": (-0.75, -0.30),
    "xlane.xdfe.sep": (-0.45, 0.0),
    "xlane.xdfe.sen": (-0.45, 0.0),
}


def check_operating_point(corner, codes):
    """Whole-lane operating point, held to the level plan before any long run."""
    lines = deck_head(corner, f"* lane operating point at {corner.name}")
    lines += code_sources(codes)
    lines += ["RPADP padp 0 1g", "RPADN padn 0 1g"]
    lines += clock_source(0.0)
    lines.append(lane_instance())
    lines += [".control", OPERATING_POINT_FALLBACK, "op"]
    lines += [f"print v({net})" for net in OPERATING_POINT_WINDOWS]
    lines += [".endc", ".end"]
    try:
        log = spice.run("\n".join(lines) + "\n", corner.folder / "op", "op")
        values = waveform.read_ngspice_values(log)
    except (SpiceError, ValueError) as error:
        raise SpiceError(f"the whole-lane operating point did not converge: {error}") from error
    for net, (low, high) in OPERATING_POINT_WINDOWS.items():
        level = values.get(f"v({net})")
        if level is None or not corner.vdd + low <= level <= corner.vdd + high:
            raise SpiceError(f"the whole-lane operating point did not converge: v({net}) = {level}, "
                             f"outside VCC{low:+.2f} to VCC{high:+.2f} V")
    return values

# -----------------------------------------------------------------------------
# First-cut pulse-response model
# -----------------------------------------------------------------------------
def chain_response(freq, response, channel_s21):
    """Channel, pad, CTLE and summer on one uniform grid."""
    blocks = response["pad"] * response["ctle"] * response["summer"]
    magnitude = np.interp(freq, response["freq"], np.abs(blocks), left=np.abs(blocks[0]), right=0.0)
    phase = np.interp(freq, response["freq"], np.unwrap(np.angle(blocks)))
    return channel_s21 * magnitude * np.exp(1j * phase)


def build_model(responses, h1_mv_per_code, dlev_mv_per_code, settled_frac):
    sys.path.insert(0, str(ROOT / "channel"))
    import channel as channel_model

    freq = np.arange(0.0, 80e9, 10e6)
    s21 = channel_model.s21(freq)
    candidates, cursors_by_code, slopes = {}, {}, {}
    for code, response in responses.items():
        h = chain_response(freq, response, s21)
        t, p = model.pulse_response(freq, h, UI, 32, 1024, DRIVER_EDGE,
                                    amplitude=DRIVER_SWING / 2 * 1e3)
        phase = model.best_phase(t, p, UI)
        taps, main = model.cursors(t, p, UI, phase, post=40)
        slope = model.jitter_slope(t, p, UI, phase)
        candidates[code] = {"t": t, "p": p, "phase": phase, "cursors": taps, "main": main,
                            "slope": slope}
        cursors_by_code[code], slopes[code] = taps, slope
    main = next(iter(candidates.values()))["main"]
    choice = model.choose_codes(cursors_by_code, main, h1_mv_per_code, dlev_mv_per_code,
                                settled_frac, slopes_mv_per_ps=slopes,
                                noise_rms_mv=NOISE_RMS_MV, rj_rms_ps=RJ_RMS_PS, ber=BER)
    return candidates, choice


# -----------------------------------------------------------------------------
# Transistor lane
# -----------------------------------------------------------------------------
PH_NETS = ["ph0"] + [f"xlane.ph{p}" for p in range(1, 8)]
# capture8 samples its delayed input DS, so its margins are taken there
SAMPLED_NETS = [f"xlane.xcap{l}.ds" for l in range(8)]
SUMMER_NETS = ["xlane.xdfe.sep", "xlane.xdfe.sen", "xlane.xdfe.sop", "xlane.xdfe.son"]
CLOCK_NETS = ["xlane.ck8p", "xlane.ck8n", "xlane.ck4ep", "xlane.ck4en",
              "xlane.ck4op", "xlane.ck4on"]
FLOP_NETS = ["xlane.dep", "xlane.den", "xlane.dop", "xlane.don", "xlane.ep", "xlane.en"]


def lane_vectors():
    nets = (["padp", "padn"] + SUMMER_NETS + CLOCK_NETS + FLOP_NETS + SAMPLED_NETS + PH_NETS
            + [f"data{i}" for i in range(64)])
    return [f"v({net})" for net in nets] + ["i(vcc)", "i(vdd)"]


def run_lane(corner, codes, bits, clock_delay_s, stop_s):
    lines = deck_head(corner, f"* Lair-rx lane, PRBS7 at {corner.name}", channel=True)
    lines += code_sources(codes)
    lines += driver_sources(bits)
    lines.append("XCH drvp drvn padp padn channel")
    lines += clock_source(clock_delay_s)
    lines.append(lane_instance())
    vectors = lane_vectors()
    out = corner.folder / "lane"
    lines.append(".save " + " ".join(vectors))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              "op", "show q : vbe vbc", "destroy all",
              f"tran 1p {stop_s:.4e} 0 2.5p",
              f"wrdata {out}/lane.txt " + " ".join(vectors),
              ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", out, "lane")
    return log, waveform.read_wrdata(out / "lane.txt", vectors)


def max_vce(log):
    """Largest Vce of the lane's npn13G2 from the operating-point 'show' table."""
    worst = (-1.0, "")
    devices, vbe = [], []
    for line in log.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            devices = words[1:]
        elif words[0] == "vbe":
            vbe = [float(w) for w in words[1:]]
        elif words[0] == "vbc":
            vbc = [float(w) for w in words[1:]]
            if len(vbc) != len(devices) or len(vbe) != len(devices):
                raise SpiceError("operating-point table of the npn13G2 is garbled")
            for name, be, bc in zip(devices, vbe, vbc):
                if name.startswith("q.xlane.") and be - bc > worst[0]:
                    worst = (be - bc, name)
    if not worst[1]:
        raise SpiceError("no npn13G2 of the lane in the operating-point table")
    return worst


# -----------------------------------------------------------------------------
# Lane figures
# -----------------------------------------------------------------------------
def read_words(t, data, vdd_cmos):
    """64-bit words as word_retime takes them: flops 0-3 on PH4, flops 4-7 on the next PH0."""
    threshold = vdd_cmos / 2
    ph4 = measure.crossings(t, data["v(xlane.ph4)"], threshold, +1)
    ph0 = measure.crossings(t, data["v(ph0)"], threshold, +1)
    words = []
    for edge4 in ph4:
        later = ph0[ph0 > edge4]
        if len(later) == 0:
            break
        early_read, late_read = edge4 - 20e-12, later[0] - 20e-12
        word = np.zeros(64, dtype=np.uint8)
        for index in range(64):
            instant = early_read if index < 32 else late_read
            value = measure.sample_at(t, data[f"v(data{index})"], [instant])[0]
            word[index] = value > threshold
        words.append(word)
    if not words:
        raise SpiceError("no whole word was captured; PH0 or PH4 never toggled")
    return np.concatenate(words)


def aligned_compare(received, sent, first, max_shift):
    """Best latency s with received[i] against sent[i - s], sent index from first on."""
    best = None
    for shift in range(max_shift + 1):
        index = np.arange(len(received)) - shift
        keep = (index >= first) & (index < len(sent))
        if keep.sum() == 0:
            continue
        errors = measure.count_errors(received[keep], sent[index[keep]])
        if best is None or errors < best[1]:
            best = (shift, errors, int(keep.sum()), np.nonzero(keep)[0])
    if best is None:
        raise SpiceError("no received bit lines up with the sent pattern")
    return best


def summer_samples(t, data):
    even_edges = measure.crossings(t, data["v(xlane.ck8p)"] - data["v(xlane.ck8n)"], 0.0, +1)
    odd_edges = measure.crossings(t, data["v(xlane.ck8p)"] - data["v(xlane.ck8n)"], 0.0, -1)
    even = measure.sample_at(t, data["v(xlane.xdfe.sep)"] - data["v(xlane.xdfe.sen)"], even_edges)
    odd = measure.sample_at(t, data["v(xlane.xdfe.sop)"] - data["v(xlane.xdfe.son)"], odd_edges)
    instants = np.concatenate([even_edges, odd_edges])
    values = np.concatenate([even, odd])
    order = np.argsort(instants)
    return instants[order], values[order]


def lane_figures(corner, data, bits, log):
    t = data["time"]
    figures = {}

    received = read_words(t, data, corner.vdd_cmos)
    shift, errors, compared, _ = aligned_compare(received, bits, SETTLE_BITS, len(received) - 1)
    figures["errors"] = errors
    figures["bits"] = compared
    figures["word_latency_bits"] = shift

    instants, values = summer_samples(t, data)
    decided = (values > 0).astype(np.uint8)
    sample_shift, _, _, kept = aligned_compare(decided, bits, SETTLE_BITS, len(decided) - 1)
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
        data_edges = inside(measure.crossings(t, flop, 0.0, 0))
        clock_edges = inside(measure.crossings(
            t, data[f"v(xlane.{clock}p)"] - data[f"v(xlane.{clock}n)"], 0.0, 0))
        setup, _ = measure.setup_hold_margins(data_edges, clock_edges)
        figures[f"demux_{name}_setup_ps"] = setup * 1e12

    threshold = corner.vdd_cmos / 2
    sampling = np.sort(np.concatenate([inside(measure.crossings(t, data[f"v({net})"], threshold, +1))
                                       for net in PH_NETS]))
    worst_setup, worst_hold = np.inf, np.inf
    for net in SAMPLED_NETS:
        line_edges = inside(measure.crossings(t, data[f"v({net})"], threshold, 0))
        setup, hold = measure.setup_hold_margins(line_edges, sampling)
        worst_setup, worst_hold = min(worst_setup, setup), min(worst_hold, hold)
    figures["capture_setup_ps"] = worst_setup * 1e12
    figures["capture_hold_ps"] = worst_hold * 1e12

    vce, device = max_vce(log)
    figures["vce_max_v"] = vce
    return figures, device, (sent_index, eye_values)


def measure_dfe(corner):
    """h1 settling and the h1 and DLEV DAC full scale, from the dfe deck."""
    return run_bench_deck(corner, "dfe", ("settled_frac", "h1_step_mv", "dlev_mv"))


def sampling_delay(phase_s, clock_delay_s):
    """Bench clock delay that puts the rising CK8 crossing at the model's sampling phase."""
    period = 2 * UI
    return float(np.mod(PATTERN_START + phase_s - clock_delay_s - CLOCK_EDGE / 2, period))


def main():
    corner = spice.Corner.from_environment()
    codes = Codes()
    check_operating_point(corner, codes)

    codes.trim, _ = measure_trim(corner)
    codes.source["trim"] = "replica comparator decisions at every TRIM code"

    dfe_values = measure_dfe(corner)
    settled = dfe_values["settled_frac"]
    ghf_candidates = (3, 7, 11, 15)
    responses = measure_ac(corner, codes, ghf_candidates)

    # full-scale DAC figures taken as linear; code 63 sits about 7% under 63 unit steps
    h1_mv_per_code = dfe_values["h1_step_mv"] / 63
    dlev_mv_per_code = dfe_values["dlev_mv"] / 63
    candidates, choice = build_model(responses, h1_mv_per_code, dlev_mv_per_code, settled)
    codes.ghf, codes.h1, codes.dlev = choice["ctle"], choice["h1"], choice["dlev"]
    codes.phase_s = candidates[codes.ghf]["phase"]
    codes.source["ctle"] = "first-cut model, largest statistical opening of four GHF codes"
    codes.source["h1"] = "first-cut model, nearest the h1 cursor"
    codes.source["dlev"] = "first-cut model, nearest the main cursor"
    clock_delay = measure_clock_path(corner, codes)

    bits = prbs.prbs7(LANE_BITS)
    stop = PATTERN_START + LANE_BITS * UI
    delay = sampling_delay(codes.phase_s, clock_delay)
    log, data = run_lane(corner, codes, bits, delay, stop)
    figures, device, (sent_index, eye_values) = lane_figures(corner, data, bits, log)

    chosen = candidates[codes.ghf]
    h1_mv = choice["h1_mv"]
    period = prbs.prbs7(127)
    model_values = model.dfe_output(period, chosen["cursors"], h1_mv, settled,
                                    main_index=chosen["main"])[sent_index % 127]
    model_eye = measure.inner_eye_height(model_values, bits[sent_index])
    figures["model_eye_mv"] = model_eye
    figures["model_error_pct"] = (abs(model_eye - figures["eye_height_mv"])
                                  / abs(figures["eye_height_mv"]) * 100)
    figures["model_opening_mv"] = choice["opening_mv"]
    figures["h1_ratio"] = model.h1_ratio(chosen["cursors"], chosen["main"])
    figures["settled_frac"] = settled
    figures["h1_mv_per_code"] = h1_mv_per_code
    figures["clock_delay_ps"] = clock_delay * 1e12
    figures["sampling_phase_ps"] = codes.phase_s * 1e12
    for name in ("trim", "ghf", "glf", "h1", "dlev"):
        figures[f"{name}_code"] = getattr(codes, name)

    print(f"lane at {corner.name}: transistors, PRBS7 through the emitted channel, "
          f"{LANE_BITS} bits simulated")
    for key, text in codes.source.items():
        print(f"{key} code source: {text}")
    print(f"largest npn13G2 Vce at the operating point: {device}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, waveform.WaveformError, OSError, KeyError, ValueError) as error:
        traceback.print_exc()
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
