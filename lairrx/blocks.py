# =============================================================================
# blocks.py    block measurements of the lane bench at one corner
# =============================================================================
import numpy as np

from lairrx import measure, netlist, spice, waveform
from lairrx.decks import CODE_BITS, UI, clock_source, code_sources, deck_head, finish, top_nets
from lairrx.spice import ROOT, SpiceError

FRONT_CELLS    = ("rx_pad", "term", "ctle", "dfe_core", "clkbuf")
LATCH_CELLS    = ("dfe_sampler", "dfe_latch")
CLOCKED_CELLS  = LATCH_CELLS + ("dfe_errclk",)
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

# Starting levels of the DFE core's DLEV bias chain, as in the dfe deck
DLEV_BIAS_START = {"npl": 0.65, "npc": 1.2, "vcl": 1.5, "vbl": 0.5}

# Starting levels of the offset DACs' bias and of each DAC's cascode source and
# sign gates at code +0, as in the dfe deck
OFFSET_BIAS_START = {"oa": 1.29, "of": 0.42, "ow": 0.43, "ot": 1.29, "vro": 0.6, "vrr": 0.5,
                     "vho": 1.59, "vzo": 0.6}
OFFSET_DAC_START  = {"x": 0.9, "ga": 1.59, "gb": 0.0}
OFFSET_DAC_CELL   = "dfe_ofsdac"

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
    lines = deck_head(corner, title, iref=False)
    lines += code_sources(codes) + clock_source(CLOCK_DELAY)
    lines += [instance_line(instance) for instance in kept + wires]
    lines += bias_sources(subcircuits, kept)
    lines += steering_sources(held)
    lines.append(dlev_bias_nodeset(core.name))
    lines += offset_dac_nodesets(subcircuits, core.name)
    # gmin steps of a third instead of a tenth, which the steered latches need
    lines.append(".option gminfactor=3")
    return lines, held


def dlev_bias_nodeset(core):
    """Nodeset of the DLEV bias chain below the DFE core instance named core."""
    return ".nodeset " + " ".join(f"v({core.lower()}.{net})={volts}" for net, volts in DLEV_BIAS_START.items())


def offset_instance(instance):
    """True for an offset DAC of the DFE core and for the devices of its bias."""
    return (instance.cell == OFFSET_DAC_CELL
            or any(net.lower() in OFFSET_BIAS_START for net in instance.nets))


def offset_dac_nodesets(subcircuits, core):
    """Nodesets of the offset DACs' bias and of every offset DAC of the DFE core instance named core."""
    core = core.lower()
    dacs = [instance.name.lower() for instance in subcircuits["dfe_core"].instances
            if instance.cell == OFFSET_DAC_CELL]
    if not dacs:
        raise SpiceError(f"dfe_core holds no {OFFSET_DAC_CELL}")
    nodes = [f"v({core}.{net})={volts}" for net, volts in OFFSET_BIAS_START.items()]
    nodes += [f"v({core}.{dac}.{net})={volts}" for dac in dacs for net, volts in OFFSET_DAC_START.items()]
    return [".nodeset " + " ".join(nodes[index:index + 6]) for index in range(0, len(nodes), 6)]


def control_head():
    return [".control", OP_FALLBACK, "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]


def check_operating_point(log, deck):
    if FALLBACK_NOTE in log:
        raise SpiceError(f"the {deck} deck found no operating point: gmin and source stepping failed")


# -----------------------------------------------------------------------------
# Committed block decks
# -----------------------------------------------------------------------------
def run_bench_deck(corner, bench, names, edits=()):
    """A committed block deck run at this corner in the lane's own folder.

    The deck's includes name paths from the project's root, so they are made
    absolute for a run in another folder. Each edit (old, new) must match the
    deck's text exactly once.
    """
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    for old, new in edits:
        if text.count(old) != 1:
            raise SpiceError(f"the {bench} deck holds '{old}' {text.count(old)} times, not once")
        text = text.replace(old, new)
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


# The dfe deck's h1 step starts from both flops at 1, and a reversed h1 DAC
# would then hold the odd flop still. With the DAC's measured sign negative the
# even flop and its sampler start at 0 instead, so the step is still launched.
EVEN_AT_ONE    = "v(xdfe.emp)={vdd} v(xdfe.emn)={vdd-0.3} v(dep)={vdd} v(den)={vdd-0.3}"
EVEN_AT_ZERO   = "v(xdfe.emp)={vdd-0.3} v(xdfe.emn)={vdd} v(dep)={vdd-0.3} v(den)={vdd}"

# Training reads the h1 step, its settling and DLEV from the dfe deck. The
# deck's even-latch offset search (13 transients, about half of the deck's CPU)
# is the dfe bench's own latch_offset row, which training does not read, so the
# copy run here takes no step of it. Its offset_mv is then not a figure. The
# error decision's checks (both ways and the sampling instant), the offset
# DACs' full-scale points, the memory split ramps and the power-up run are left
# out too.
OFFSET_SEARCH  = "while $k < 13"
NO_SEARCH      = "while $k < 0"
ERROR_CHECKS   = "set errchecks = 1"
NO_CHECKS      = "set errchecks = 0"
OFFSET_DACS    = "set ofschecks = 1"
NO_OFFSET_DACS = "set ofschecks = 0"
SPLIT_CHECKS   = "set splitchecks = 1"
NO_SPLITS      = "set splitchecks = 0"
POWER_UP       = "set pwrchecks = 1"
NO_POWER_UP    = "set pwrchecks = 0"
TRAIN_FIGURES  = ("settled_frac", "h1_step_mv", "dlev_mv")


def measure_dfe(corner, h1_sign=1.0):
    """h1 settling and the h1 and DLEV DAC full scale, from the dfe deck without its offset search,
    its error decision checks, its offset DAC points, its memory splits and its power-up run."""
    edits = [(OFFSET_SEARCH, NO_SEARCH), (ERROR_CHECKS, NO_CHECKS), (OFFSET_DACS, NO_OFFSET_DACS),
             (SPLIT_CHECKS, NO_SPLITS), (POWER_UP, NO_POWER_UP)]
    if h1_sign < 0:
        edits.append((EVEN_AT_ONE, EVEN_AT_ZERO))
    values = run_bench_deck(corner, "dfe", TRAIN_FIGURES, edits)
    return {name: values[name] for name in TRAIN_FIGURES}


# -----------------------------------------------------------------------------
# AC responses
# -----------------------------------------------------------------------------
def ac_deck(corner, subcircuits, codes, ghf_codes, out, per_decade=40, start=1e6):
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
        lines += [f"ac dec {per_decade} {start:.0e} 80e9".replace("e+0", "e"),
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


def measure_ac(corner, codes, ghf_codes, per_decade=40, start=1e6):
    """Pad, CTLE and summer AC responses at each GHF code."""
    out = corner.folder / "ac"
    lines, held = ac_deck(corner, netlist.read_circuits(), codes, ghf_codes, out, per_decade, start)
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


# -----------------------------------------------------------------------------
# h1 and DLEV DAC levels at the summer output
# -----------------------------------------------------------------------------
DAC_CODES      = 64
DAC_INPUT      = ("XRSP pos inp 0 rppd w=4u l=2.062u b=0",      # 150 ohm, the CTLE's load
                  "XRSN cm inn 0 rppd w=4u l=2.062u b=0")
DLEV_INPUTS    = (-0.02, 0.18, 0.38, 0.58)    # V at the summer input
# The DLEV sweep stops at whole codes only. At a fractional code a half-on
# switch sits in series with its saturated unit, and the node between the two
# is so steep that a third of those points needed gmin stepping at ff_cold.
PATH_STEP      = 1          # of a code, in the DLEV sweep
H1_STEP        = 0.1        # of a code, in the h1 sweep
PATH_MOVE      = 4          # path units for each move of the input
SETTLE_HOLD    = 24e-9      # each step of the settling run
SETTLE_DLEV    = (16, 48)
SETTLE_EDGE    = 20e-12
OFFSET_NETS    = [f"{bus}{bit}" for bus in ("ofse", "ofso", "ofsr") for bit in range(7)]
CORE_NETS      = (["inp", "inn", "ck8p", "ck8n"] + [f"h1{bit}" for bit in range(6)]
                  + [f"dl{bit}" for bit in range(6)] + OFFSET_NETS
                  + ["dep", "den", "dop", "don", "ep", "en", "ib", "vcc", "vcmos", "0"])
HBT_CELL       = "npn13g2"
THERMAL_NODE   = "t"        # self-heating node inside the kit's npn13G2, rise above ambient


def dac_path():
    """Breakpoints (parameter, h1, DLEV, input) of the DLEV sweep's path, h1 held at 0.

    ngspice starts every op afresh and often needs gmin stepping here, so one
    DC sweep walks a continuous path instead: DLEV up and down through every
    code, at one input after another.
    """
    top = DAC_CODES - 1
    points = [(0.0, 0, 0, DLEV_INPUTS[0])]
    for index, level in enumerate(DLEV_INPUTS):
        if index:
            points.append((points[-1][0] + PATH_MOVE, 0, points[-1][2], level))
        points.append((points[-1][0] + top, 0, 0 if index % 2 else top, level))
    return points


def path_sources(points, vdd_cmos):
    """The swept parameter, the input and the code pins, each a function of the parameter.

    A code between two integers moves each of its pins linearly between their
    two levels, so that the sweep changes nothing abruptly.
    """
    def table(column):
        pairs = ", ".join(f"{point[0]:g}, {point[column]:g}" for point in points)
        return f"pwl(v(path), {pairs})"

    lines = ["VPATH path 0 dc 0", f"BIN pos cm V = {table(3)}", "VHC hcode 0 dc 0",
             f"BLC lcode 0 V = {table(2)}"]
    for net, prefix in (("hcode", "h1"), ("lcode", "dl")):
        whole, part = f"floor(v({net}) + 0.001)", f"(v({net}) - floor(v({net}) + 0.001))"
        for bit in range(6):
            def level(code):
                return f"(floor(({code}) / {2 ** bit}) - 2 * floor(({code}) / {2 ** (bit + 1)}))"
            lines.append(f"B{prefix.upper()}{bit} {prefix}{bit} 0 V = {vdd_cmos} * "
                         f"((1 - {part}) * {level(whole)} + {part} * {level(whole + ' + 1')})")
    return lines


def thermal_nodesets(subcircuits, instances):
    """The self-heating node of every npn13G2 below the deck's instances held at ambient.

    From 0 V the first Newton steps load the power of junctions that are not
    yet consistent onto each device's thermal node (about 11 K/mW for Nx=1),
    and the node goes to NaN before the junctions settle. Held at 0 through the
    first steps, the node then rises by the device's real dissipation, so the
    operating point is the same one.
    """
    nodes = []
    for instance in instances:
        nets = dict(zip(subcircuits[instance.cell].ports, instance.nets))
        for path, device, _ in netlist.walk(subcircuits, instance.cell, instance.name, nets):
            if device.cell == HBT_CELL:
                nodes.append(f"v({path}.{THERMAL_NODE})=0")
    if not nodes:
        raise SpiceError("no npn13G2 found below the DAC deck's instances")
    return [".nodeset " + " ".join(nodes[index:index + 6]) for index in range(0, len(nodes), 6)]


def core_lines(corner, title, subcircuits):
    """dfe_core without its latches, with both flops' outputs held at a decided 1.

    The summers, DACs, error preamp and the core's bias and wire loads are the
    core's own instances. A still latch is bistable, and ngspice's DC sweeps
    stall on the steered latches within a few code steps, so the flop outputs
    are bench sources at the latch levels (VCC and 0.3 V below, as the steered
    latches hold them). Each summer then subtracts its h1 DAC's whole current.
    The offset DACs and their bias are left out too. Training measures h1 and
    DLEV at offset code 0, where each offset DAC carries only its bleeder
    (about 1% of a step), and their 60 kit MOS made the DAC sweep cost two
    thirds more.
    """
    core = subcircuits["dfe_core"]
    ports = dict(zip(core.ports, CORE_NETS))
    lines = [title, f".include {corner.header}", f".include {corner.netlist}",
             "VCC vcc 0 {vdd}", "VDD vcmos 0 {vdd_cmos}", "IIB vcc ib 100u",
             "VCM cm 0 {vdd-0.5}", *DAC_INPUT]
    lines += [f"VFLOP{side} {net} 0 {{vdd{level}}}"
              for side, (net, level) in enumerate((("dep", ""), ("den", f"-{STEER_LEVEL}"),
                                                   ("dop", ""), ("don", f"-{STEER_LEVEL}")))]
    kept = [instance for instance in core.instances
            if instance.cell not in CLOCKED_CELLS and instance.cell != "cparasitic"
            and not offset_instance(instance)]
    nets = {net for instance in kept for net in instance.nets}
    kept += [instance for instance in core.instances
             if instance.cell == "cparasitic" and instance.nets[0] in nets]
    placed = [netlist.Instance(f"{instance.name}_core", [ports.get(net, f"xdfe.{net}") for net in instance.nets],
                               instance.cell, instance.params) for instance in kept]
    lines += [instance_line(instance) for instance in placed]
    cells = [instance for instance in placed if instance.cell in subcircuits]
    lines += thermal_nodesets(subcircuits, cells)
    lines.append(dlev_bias_nodeset("xdfe"))
    # without a 1 Gohm shunt on every node the first operating point fails at ss_hot
    return lines + [".option rshunt=1e9"]


def dac_deck(corner, subcircuits, out):
    lines = core_lines(corner, f"* lane DAC levels at {corner.name}", subcircuits)
    points = dac_path()
    lines += path_sources(points, corner.vdd_cmos)
    # 200 Newton steps a sweep point: with the default 50 the DLEV path stopped
    # at its second point at ss, -10 C and high supplies
    lines += control_head() + ["option itl2=200"]
    # a stop just past code 63, which the sweep's sum of steps can miss
    lines += [f"dc vhc 0 {DAC_CODES - 1 + H1_STEP / 10:g} {H1_STEP}",
              "let yd = v(xdfe.sep) - v(xdfe.sen)", f"wrdata {out}/h1.txt yd", "destroy all"]
    lines += [f"dc vpath 0 {points[-1][0]:g} {PATH_STEP}",
              "let yd = v(xdfe.sep) - v(xdfe.sen)", "let zd = v(xdfe.zp) - v(xdfe.zn)",
              f"wrdata {out}/dlev.txt yd zd", ".endc", ".end"]
    return lines


def on_path(points, parameter):
    """(h1, dlev, input) at each parameter value, as the deck's tables give them."""
    table = np.array(points, dtype=float)
    return [np.interp(parameter, table[:, 0], table[:, column]) for column in (1, 2, 3)]


def dlev_level(y, z):
    """Summer output at which z crosses zero, and the slope of z there.

    y and z hold one code's points at the inputs of the sweep, y increasing,
    and the crossing is read off a polynomial through all of them (a cubic for
    four inputs), because the preamp bends a little towards its rails.
    """
    y, z = np.asarray(y, dtype=float), np.asarray(z, dtype=float)
    rising = np.nonzero((z[:-1] <= 0) & (z[1:] > 0))[0]
    falling = np.nonzero((z[:-1] > 0) & (z[1:] <= 0))[0]
    if len(rising) != 1 or len(falling) or np.any(np.diff(y) <= 0):
        raise SpiceError(f"the error preamp does not cross once upward over {len(y)} inputs")
    i = rising[0]
    fit = np.polyfit(y, z, min(len(y) - 1, 3))
    roots = [r.real for r in np.roots(fit) if abs(r.imag) < 1e-12 and y[i] <= r.real <= y[i + 1]]
    if len(roots) != 1:
        raise SpiceError(f"no single crossing between {y[i]:.4f} and {y[i + 1]:.4f} V")
    return roots[0], float(np.polyval(np.polyder(fit), roots[0]))


def dac_levels(h1_sweep, h1_y, parameter, y, z, points):
    """h1 and DLEV levels in mV at every code, and the error preamp's median gain at its crossings."""
    h1_mv = np.zeros(DAC_CODES)
    for code in range(DAC_CODES):
        at = np.nonzero(np.abs(h1_sweep - code) < 1e-4)[0]
        if len(at) != 1:
            raise SpiceError(f"the h1 sweep holds {len(at)} points at code {code}")
        h1_mv[code] = h1_y[at[0]]
    h1_mv = 1e3 * (h1_mv[0] - h1_mv)

    _, dlev, inputs = on_path(points, parameter)
    dlev_mv, gains = np.zeros(DAC_CODES), np.zeros(DAC_CODES)
    for code in range(DAC_CODES):
        at = [np.nonzero((np.abs(dlev - code) < 1e-4) & (np.abs(inputs - level) < 1e-9))[0]
              for level in DLEV_INPUTS]
        if any(len(index) != 1 for index in at):
            raise SpiceError(f"the DLEV sweep misses code {code} at an input")
        at = np.array([index[0] for index in at])
        at = at[np.argsort(y[at])]
        try:
            level, gains[code] = dlev_level(y[at], z[at])
        except SpiceError as error:
            raise SpiceError(f"DLEV code {code}: {error}") from error
        dlev_mv[code] = 1e3 * level
    return h1_mv, dlev_mv, float(np.median(gains))


# -----------------------------------------------------------------------------
# DAC settling after a code change
# -----------------------------------------------------------------------------
def settle_steps(dlev_mv):
    """Code steps of training: a DLEV jump of 32 codes up and back, as the CTLE search's
    bisection makes them, with the input at the new code's crossing (summer gain taken
    as 1), then the h1 DAC's major carry both ways, as an LMS step can make it.

    Returns (h1, dlev, input) before the first step and after each step.
    """
    low, high = SETTLE_DLEV
    carry = DAC_CODES // 2
    return [(carry, low, dlev_mv[low] / 1e3), (carry, high, dlev_mv[high] / 1e3),
            (carry, low, dlev_mv[low] / 1e3), (carry - 1, low, 0.0), (carry, low, 0.0)]


def settle_deck(corner, subcircuits, steps, out):
    lines = core_lines(corner, f"* lane DAC settling at {corner.name}", subcircuits)

    def source(column):
        points, level = [(0.0, steps[0][column])], steps[0][column]
        for index, step in enumerate(steps[1:]):
            at = (index + 1) * SETTLE_HOLD
            points += [(at, level), (at + SETTLE_EDGE, step[column])]
            level = step[column]
        return "PWL(" + " ".join(f"{t:.5e} {v:.6g}" for t, v in points) + ")"

    lines += [f"VIN pos cm {source(2)}", f"VHC hcode 0 {source(0)}", f"VLC lcode 0 {source(1)}"]
    for net, prefix in (("hcode", "h1"), ("lcode", "dl")):
        for bit in range(6):
            lines.append(f"B{prefix.upper()}{bit} {prefix}{bit} 0 V = {corner.vdd_cmos} * "
                         f"(floor(v({net}) / {2 ** bit} + 0.001) - 2 * floor(v({net}) / {2 ** (bit + 1)} + 0.001))")
    stop = len(steps) * SETTLE_HOLD
    lines += control_head() + [f"tran 1p {stop:.4e} 0 50p",
                               "let yd = v(xdfe.sep) - v(xdfe.sen)", "let zd = v(xdfe.zp) - v(xdfe.zn)",
                               f"wrdata {out}/settle.txt yd zd", ".endc", ".end"]
    return lines


def settling_time(t, v, start, stop, tolerance):
    """Time from start until v stays within tolerance of its level at stop."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t[-1] < stop:
        raise SpiceError(f"the settling run ends at {t[-1] * 1e9:.2f} ns, before {stop * 1e9:.2f} ns")
    inside = (t >= start) & (t <= stop)
    final = np.interp(stop, t, v)
    outside = np.nonzero(inside & (np.abs(v - final) > tolerance))[0]
    return float(t[outside[-1]] - start) if len(outside) else 0.0


def dac_settling(t, y, z, steps, h1_mv, dlev_mv, preamp_gain):
    """Slowest settling of the steps to half a code, DLEV read at the preamp and h1 at the summer."""
    top = DAC_CODES - 1
    half_h1 = abs(h1_mv[top] - h1_mv[0]) / 1e3 / top / 2
    half_dlev = abs(dlev_mv[top] - dlev_mv[0]) / 1e3 / top / 2 * preamp_gain
    slowest = 0.0
    for index, (h1, dlev, _) in enumerate(steps[1:]):
        start = (index + 1) * SETTLE_HOLD
        trace, tolerance = (z, half_dlev) if index < 2 else (y, half_h1)
        stop = start + SETTLE_HOLD - 2 * SETTLE_EDGE
        time = settling_time(t, trace, start, stop, tolerance)
        if time > 0.75 * SETTLE_HOLD:
            raise SpiceError(f"settling step {index} (h1 {h1}, DLEV {dlev}) is still outside half a code "
                             f"{time * 1e9:.1f} ns after it, too near the end of its {SETTLE_HOLD * 1e9:.0f} ns")
        slowest = max(slowest, time)
    return slowest


# -----------------------------------------------------------------------------
# DAC measurement
# -----------------------------------------------------------------------------
def measure_dacs(corner):
    """h1 and DLEV levels (mV at the summer output) at every code, and the slowest code settling (s)."""
    subcircuits = netlist.read_circuits()
    out = corner.folder / "dac"
    log = spice.run(finish(dac_deck(corner, subcircuits, out)), out, "dac")
    check_operating_point(log, "DAC")
    try:
        h1 = waveform.read_wrdata(out / "h1.txt", ["yd"])
        data = waveform.read_wrdata(out / "dlev.txt", ["yd", "zd"])
    except waveform.WaveformError as error:
        raise SpiceError(f"the DAC run left no sweep: {error}") from error
    h1_mv, dlev_mv, gain = dac_levels(h1[next(iter(h1))], h1["yd"], data[next(iter(data))],
                                      data["yd"], data["zd"], dac_path())
    if not gain > 0:
        raise SpiceError(f"the error preamp's gain at its crossings is {gain:.3g}, not positive")

    steps = settle_steps(dlev_mv)
    spice.run(finish(settle_deck(corner, subcircuits, steps, out)), out, "settle")
    try:
        wave = waveform.read_wrdata(out / "settle.txt", ["yd", "zd"])
    except waveform.WaveformError as error:
        raise SpiceError(f"the DAC settling run left no waveform: {error}") from error
    settle = dac_settling(wave["time"], wave["yd"], wave["zd"], steps, h1_mv, dlev_mv, gain)
    return {"h1_mv": h1_mv, "dlev_mv": dlev_mv, "settle_s": settle, "preamp_gain": gain}
