# =============================================================================
# blocks.py    block measurements of the lane bench at one corner
# =============================================================================
import numpy as np

from lairrx import measure, netlist, spice, waveform
from lairrx.decks import CODE_BITS, UI, clock_source, code_sources, deck_head, finish, top_nets
from lairrx.spice import ROOT, SpiceError

FRONT_CELLS    = ("rx_pad", "term", "ctle", "dfe_core", "clkbuf")
LATCH_CELLS    = ("dfe_sampler", "dfe_latch")
BIAS_CURRENT   = 100e-6     # A into each IB pin, one copy of the bias block
STEER_LEVEL    = 0.3        # V below VCC, QN of a resolved latch (2 mA in 150 ohm)
STEER_GATE     = 2.0        # V above VCC on the steering switches
STEER_RELEASE  = 50e-12
RESOLVED       = 0.15       # V at least from QP down to QN of a holding latch
AC_SOURCE      = 0.5        # V open-circuit a side
PAD_CURRENT    = 1e-3       # A from PADN into PADP, 100 mV across the two 50 ohm legs
CLOCK_DELAY    = 0.1e-9
CLOCK_STOP     = 1.2e-9
CLOCK_SETTLED  = 0.6e-9
CLOCK_SPREAD   = 0.5e-12    # largest spread of the settled delays

# ngspice falls back to a 10 us transient when gmin and source stepping fail.
# The fallback is cut to ten 1 ps steps, and a log that shows it fails the run.
OP_FALLBACK    = "optran 1 1 1 1p 10p 0"
FALLBACK_NOTE  = "Transient op started"


# -----------------------------------------------------------------------------
# Front end with the lane's loads
# -----------------------------------------------------------------------------
def instance_line(instance):
    """One lane instance as the top of a deck names it."""
    params = " ".join(f"{key}={value}" for key, value in instance.params.items())
    return f"{instance.name} {' '.join(top_nets(instance.nets))} {instance.cell} {params}".rstrip()


def front_instances(subcircuits):
    """Lane instances of the front end, and the lane's wire loads on their nets."""
    lane = subcircuits["lane"]
    kept = [instance for instance in lane.instances if instance.cell in FRONT_CELLS]
    nets = {net for instance in kept for net in instance.nets}
    wires = [instance for instance in lane.instances
             if instance.cell == "cparasitic" and instance.nets[0] in nets]
    return kept, wires


def bias_sources(subcircuits, kept):
    """100 uA into the IB pin of each block kept, on the net the bias block feeds in the lane."""
    bias = next(instance for instance in subcircuits["lane"].instances if instance.cell == "bias")
    fed = {net for instance in kept for net in instance.nets}
    nets = [net for net in bias.nets[1:-2] if net in fed]
    if not nets:
        raise SpiceError("no bias net of the lane reaches the front-end blocks")
    return [f"IBIAS{index} vcc {net} {BIAS_CURRENT:.3e}" for index, net in enumerate(nets)]


def latches(subcircuits, core):
    """QP, QN and CKP nets of every latch in the DFE core, as the deck names them."""
    nets = dict(zip(subcircuits[core.cell].ports, top_nets(core.nets)))
    found = []
    for _, instance, names in netlist.walk(subcircuits, core.cell, core.name, nets):
        if instance.cell in LATCH_CELLS:
            ports = subcircuits[instance.cell].ports
            found.append(tuple(names[ports.index(port)] for port in ("qp", "qn", "ckp")))
    if not found:
        raise SpiceError(f"no latch found in {core.cell}")
    return found


def holding(outputs):
    """QP and QN of the latches that hold at the bench clock's first level, where CK8P is low."""
    return [(qp, qn) for qp, qn, ckp in outputs if ckp == "ck8p"]


def steering_sources(held):
    """QN of each holding latch tied to its resolved level through a kit NMOS switch.

    With a still clock a holding latch is bistable, and gmin stepping stalls on
    it or ends at its balance point. Tied, the latch has one state, QP high,
    where the switch carries almost nothing. A transient opens the switches
    over the first 50 ps.
    """
    lines = [f"VSTEER steer 0 PWL(0 {{vdd+{STEER_GATE}}} {STEER_RELEASE:.3e} 0)",
             f"VSTEERL steerl 0 {{vdd-{STEER_LEVEL}}}"]
    for index, (_, qn) in enumerate(held):
        lines.append(f"XSTEER{index} {qn} steer steerl 0 sg13_hv_nmos w=40u l=0.45u ng=4")
    return lines


def front_deck(corner, title, subcircuits, codes):
    """Pads, term, CTLE, DFE core and clock buffer as wired and loaded in the lane.

    Each block's IB pin takes 100 uA straight from a source, so the bias block
    and IREF are left out. The bench clock holds its first level until
    CLOCK_DELAY, which is all that an AC run sees. Returns the deck lines and
    the holding latches.
    """
    kept, wires = front_instances(subcircuits)
    core = next(instance for instance in kept if instance.cell == "dfe_core")
    held = holding(latches(subcircuits, core))
    lines = [line for line in deck_head(corner, title) if not line.startswith("IREF ")]
    lines += code_sources(codes) + clock_source(CLOCK_DELAY)
    lines += [instance_line(instance) for instance in kept + wires]
    lines += bias_sources(subcircuits, kept)
    lines += steering_sources(held)
    # gmin steps of a third instead of a tenth, which the steered latches need
    lines.append(".option gminfactor=3")
    return lines, held


def control_head():
    return [".control", OP_FALLBACK, "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]


def check_operating_point(log, deck):
    if FALLBACK_NOTE in log:
        raise SpiceError(f"the {deck} deck found no operating point: gmin and source stepping failed")


# -----------------------------------------------------------------------------
# Committed block decks
# -----------------------------------------------------------------------------
def run_bench_deck(corner, bench, names):
    """A committed block deck run at this corner in the lane's own folder.

    The deck's includes name paths from the project's root, so they are made
    absolute for a run in another folder.
    """
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    body = text.replace(".include circuits/", f".include {ROOT}/circuits/").splitlines()[1:]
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


def measure_dfe(corner):
    """h1 settling and the h1 and DLEV DAC full scale, from the dfe deck."""
    return run_bench_deck(corner, "dfe", ("settled_frac", "h1_step_mv", "dlev_mv"))


# -----------------------------------------------------------------------------
# AC responses
# -----------------------------------------------------------------------------
def ac_deck(corner, subcircuits, codes, ghf_codes, out):
    lines, held = front_deck(corner, f"* lane block AC at {corner.name}", subcircuits, codes)
    lines += [f"VACP acsp 0 dc 0 ac {AC_SOURCE}", f"VACN acsn 0 dc 0 ac {-AC_SOURCE}",
              "RACP acsp acp 50", "RACN acsn acn 50",
              "CACP acp padp 100n", "CACN acn padn 100n"]
    lines += control_head() + ["op"]
    for index, (qp, qn) in enumerate(held):
        lines += [f"let held{index} = v({qp}) - v({qn})", f"print held{index}"]
    lines.append("destroy all")
    for code in ghf_codes:
        for bit in range(CODE_BITS["GHF"]):
            level = corner.vdd_cmos if (code >> bit) & 1 else 0.0
            lines.append(f"alter vghf{bit} dc = {level}")
        lines += ["ac dec 40 1e6 80e9",
                  f"let hpad = (v(padp) - v(padn)) / {AC_SOURCE}",
                  "let hctle = (v(ctlep) - v(ctlen)) / (v(padp) - v(padn))",
                  "let hsum = (v(xdfe.sep) - v(xdfe.sen)) / (v(ctlep) - v(ctlen))",
                  f"wrdata {out}/ac_{code}.txt hpad hctle hsum",
                  "destroy all"]
    return lines + [".endc", ".end"], held


def check_held(levels, held, deck):
    for (qp, qn), level in zip(held, levels):
        if level is None or level < RESOLVED:
            raise SpiceError(f"the {deck} operating point holds v({qp}) - v({qn}) at {level} V, "
                             f"not {RESOLVED} V or more")


def measure_ac(corner, codes, ghf_codes):
    """Pad, CTLE and summer AC responses at each GHF code."""
    out = corner.folder / "ac"
    lines, held = ac_deck(corner, netlist.read_circuits(), codes, ghf_codes, out)
    log = spice.run(finish(lines), out, "ac")
    check_operating_point(log, "AC")
    values = waveform.read_ngspice_values(log)
    check_held([values.get(f"held{index}") for index in range(len(held))], held, "AC")

    responses = {}
    for code in ghf_codes:
        try:
            data = waveform.read_wrdata(out / f"ac_{code}.txt", ["hpad", "hctle", "hsum"])
        except waveform.WaveformError as error:
            raise SpiceError(f"the AC run left no response at GHF {code}: {error}") from error
        responses[code] = {"freq": data["frequency"], "pad": data["hpad"],
                           "ctle": data["hctle"], "summer": data["hsum"]}
    return responses


# -----------------------------------------------------------------------------
# Clock path
# -----------------------------------------------------------------------------
def clock_deck(corner, subcircuits, codes, out):
    lines, held = front_deck(corner, f"* lane clock path at {corner.name}", subcircuits, codes)
    # a steady input, so that every latch decides each cycle rather than balancing
    lines.append(f"IPAD padn padp {PAD_CURRENT:.3e}")
    vectors = ["v(cksp)", "v(cksn)", "v(ck8p)", "v(ck8n)"]
    vectors += [f"v({net})" for pair in held for net in pair]
    lines += control_head() + [f"tran 0.5p {CLOCK_STOP:.3e} 0 1p",
                               f"wrdata {out}/clock.txt {' '.join(vectors)}",
                               ".endc", ".end"]
    return lines, held, vectors


def measure_clock_path(corner, codes):
    """Delay from a rising bench clock crossing to the rising CK8 crossing at the DFE."""
    out = corner.folder / "clock"
    lines, held, vectors = clock_deck(corner, netlist.read_circuits(), codes, out)
    log = spice.run(finish(lines), out, "clock")
    check_operating_point(log, "clock path")
    try:
        data = waveform.read_wrdata(out / "clock.txt", vectors)
    except waveform.WaveformError as error:
        raise SpiceError(f"the clock path run left no waveform: {error}") from error
    check_held([data[f"v({qp})"][0] - data[f"v({qn})"][0] for qp, qn in held], held, "clock path")
    return clock_delay(data["time"], data["v(cksp)"] - data["v(cksn)"],
                       data["v(ck8p)"] - data["v(ck8n)"])


def clock_delay(t, source, ck8, settled=CLOCK_SETTLED, spread=CLOCK_SPREAD):
    """Mean delay of the settled rising CK8 crossings after the latest rising source crossing."""
    starts = measure.crossings(t, source, 0.0, +1)
    arrivals = measure.crossings(t, ck8, 0.0, +1)
    arrivals = arrivals[arrivals > settled]
    arrivals = arrivals[arrivals > starts[0]] if len(starts) else arrivals[:0]
    if len(arrivals) < 2:
        raise SpiceError(f"the clock path run shows {len(arrivals)} rising CK8 crossings "
                         f"after {settled * 1e9:.2f} ns")
    delays = arrivals - starts[np.searchsorted(starts, arrivals) - 1]
    if np.ptp(delays) > spread:
        raise SpiceError(f"the clock path delay has not settled: {delays.min() * 1e12:.2f} to "
                         f"{delays.max() * 1e12:.2f} ps")
    if delays.mean() >= 2 * UI:
        raise SpiceError(f"the clock path delay {delays.mean() * 1e12:.1f} ps exceeds a clock period")
    return float(np.mean(delays))
