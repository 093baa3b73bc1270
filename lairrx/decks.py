# =============================================================================
# decks.py    deck writers of the lane bench: sources, start and lane
# =============================================================================
from dataclasses import dataclass, field

import numpy as np

from lairrx import netlist
from lairrx.spice import ROOT, SpiceError

BIT_RATE = 16e9
UI = 1.0 / BIT_RATE

# -----------------------------------------------------------------------------
# Bench sources
# -----------------------------------------------------------------------------
DRIVER_SWING     = 0.8        # V peak-to-peak differential into a matched load
DRIVER_EDGE      = 25e-12
DRIVER_IMPEDANCE = 50.0
CLOCK_EDGE       = 20e-12
CLOCK_SWING      = 0.6        # V single-ended behind 50 ohm, half of it at the pins
CLOCK_OFFSET     = 0.4        # V below VCC
# A raised-cosine edge as long as this times a linear ramp has the ramp's 10 to
# 90% rise time and, within 0.3%, its content at 8 GHz.
EDGE_STRETCH     = 0.8 * np.pi / (np.arccos(-0.8) - np.arccos(0.8))

# -----------------------------------------------------------------------------
# Start of a transient from zero
# -----------------------------------------------------------------------------
SUPPLY_RAMP      = 2e-9
KICK_START       = 0.5e-9
KICK_STOP        = 4.5e-9
HOLD_RELEASE     = 4.5e-9
HOLD_OPEN        = 5.5e-9
CLOCK_START      = 5.5e-9
PATTERN_START    = 11.5e-9    # at the driver; the channel adds about 3.6 ns
SETTLED          = 7.0e-9     # lane settled, data not yet at the pads
HOLD_GATE        = 1.3        # V above VCC on the hold switches' gates
HOLD_WIDTH       = 50.0       # um, the widest hold switch
HOLD_MIN_WIDTH   = 1.0        # um
HOLD_AREA        = 30.0       # um2 of MOS gate on a held net for each um of switch
HOLD_MIM_AREA    = 120.0      # um2 of MIM, the same charge
MOS_CELLS        = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
# Integration method, largest step and bench source form of the lane transient,
# tried in turn. Gear takes the PWL and PULSE sources alone, because without
# their breakpoints its 5 ps steps damp the summer output's main cursor by 1.3%.
LANE_RUNS        = (("trap", 5e-12, "smooth"), ("gear", 5e-12, "pwl"), ("trap", 4e-12, "pwl"))
MIM_CELLS        = ("cap_cmim",)

# Current drawn from one output of each latch while the clock is still, so that
# no bistable node starts balanced
KICKS         = {"cml_latch": 0.2e-3, "dfe_sampler": 1.0e-3, "dfe_latch": 1.0e-3}
COUNTER_KICK  = 20e-6
COUNTER_NODES = ["m0", "m1", "m2", "m3", "q0", "q1", "q2", "q3"]

CODE_BITS = {"TRIM": 6, "GHF": 4, "GLF": 3, "H1": 6, "DLEV": 6, "OFSE": 7, "OFSO": 7, "OFSR": 7}
OFFSET_TOP = 63             # largest offset magnitude; bit 6 is the sign
PARENTS = ("dfe_core", "cml_div2", "demux_1to4", "demux_err", "lane")


@dataclass
class Codes:
    trim: int = 32
    ghf: int = 15
    glf: int = 7
    h1: int = 0
    dlev: int = 32
    ofse: int = 0             # signed offset codes, -63 to +63
    ofso: int = 0
    ofsr: int = 0
    phase_s: float = 0.0
    source: dict = field(default_factory=dict)


# -----------------------------------------------------------------------------
# Deck pieces
# -----------------------------------------------------------------------------
def deck_head(corner, title, channel=False, ramp=False, iref=True):
    """Title, models, cells and the bench supplies (ramped over SUPPLY_RAMP for a start from zero).

    Decks that feed every IB pin from its own source leave IREF out (iref=False).
    """
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'circuits' / (name + '.spice')}" for name in PARENTS]
    if channel:
        lines.append(f".include {ROOT / 'channel' / 'channel.spice'}")
    if ramp:
        lines += [f"VCC vcc 0 PWL(0 0 {SUPPLY_RAMP:.3e} {{vdd}})",
                  f"VDD vcmos 0 PWL(0 0 {SUPPLY_RAMP:.3e} {{vdd_cmos}})",
                  f"IREF vcc iref PWL(0 0 {SUPPLY_RAMP:.3e} 100u)"]
    else:
        lines += ["VCC vcc 0 {vdd}", "VDD vcmos 0 {vdd_cmos}", "IREF vcc iref 100u"]
    if not iref:
        lines = [line for line in lines if not line.startswith("IREF ")]
    return lines + ["RREF rref vcc 50.0"]


def finish(lines):
    """The deck's text, refused when a net is named after a parameter."""
    return "\n".join(netlist.check_net_names(lines)) + "\n"


def top_nets(nets):
    """Lane port nets as the top of a deck names them: VSS is ground, VDD is vcmos."""
    return [{"vss": "0", "vdd": "vcmos"}.get(net, net) for net in nets]


def offset_register(value):
    """Sign-magnitude register of a signed offset code; zero is written as +0."""
    value = int(value)
    if abs(value) > OFFSET_TOP:
        raise SpiceError(f"offset code {value} is beyond +-{OFFSET_TOP}")
    return 64 - value if value < 0 else value


def code_sources(codes):
    """Static codes, with TRIMEN and CMPCLK held low outside trim."""
    values = {"TRIM": codes.trim, "GHF": codes.ghf, "GLF": codes.glf,
              "H1": codes.h1, "DLEV": codes.dlev, "OFSE": offset_register(codes.ofse),
              "OFSO": offset_register(codes.ofso), "OFSR": offset_register(codes.ofsr)}
    lines = []
    for bus, width in CODE_BITS.items():
        for bit in range(width):
            level = "{vdd_cmos}" if (values[bus] >> bit) & 1 else "0"
            lines.append(f"V{bus}{bit} {bus.lower()}{bit} 0 {level}")
    return lines + ["VTRIMEN trimen 0 0", "VCMPCLK cmpclk 0 0"]


def code_nets(bus):
    return " ".join(f"{bus.lower()}{bit}" for bit in range(CODE_BITS[bus]))


def lane_instance():
    return "Xlane " + " ".join(lane_top_nets()) + " lane"


def lane_top_nets():
    """Deck nets on the lane's ports, in port order."""
    codes = [net for bus in CODE_BITS for net in code_nets(bus).split()]
    return (["padp", "padn", "ckinp", "ckinn", "iref", "rref"] + codes + ["trimen", "cmpclk", "cmp"]
            + [f"data{i}" for i in range(64)] + [f"err{i}" for i in range(8)] + ["ph0", "vcc", "vcmos", "0"])


def clock_source(delay_s, ramp=False):
    """8 GHz CML clock through 50 ohm a side, from delay_s, its common level ramped with VCC."""
    period = 2 * UI
    high = period / 2 - CLOCK_EDGE
    swing = CLOCK_SWING / 2
    if ramp:
        common = f"VCKCM ckcm 0 PWL(0 0 {SUPPLY_RAMP:.3e} {{vdd-{CLOCK_OFFSET}}})"
    else:
        common = f"VCKCM ckcm 0 {{vdd-{CLOCK_OFFSET}}}"
    lines = [common]
    for side, sign in (("p", 1), ("n", -1)):
        lines.append(f"VCK{side} cks{side} ckcm PULSE({-sign * swing} {sign * swing} {delay_s:.4e} "
                     f"{CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.4e} {period:.4e})")
        lines.append(f"RCK{side} cks{side} ckin{side} 50")
    return lines


def driver_sources(bits, common, start=PATTERN_START):
    """Differential PWL driver at its mid level until start; its common level ramps with VCC."""
    amplitude = DRIVER_SWING / 2          # open-circuit, each side
    points = [(0.0, 0.0, 0.0), (SUPPLY_RAMP, common, 0.0)]
    level = 0.0
    for k, bit in enumerate(bits):
        target = amplitude if bit else -amplitude
        begin = start + k * UI
        if target != level:
            points.append((begin, common, level))
            points.append((begin + DRIVER_EDGE, common, target))
            level = target
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        pairs = " ".join(f"{t:.5e} {c + sign * v:.5f}" for t, c, v in points)
        lines.append(f"VDRV{side} drvs{side} 0 PWL({pairs})")
        lines += driver_output(side)
    lines.append("VBENCH vbench 0 {vdd}")
    return lines


def driver_output(side):
    """The driver's 50 ohm and its own pad cell behind one side's source node."""
    return [f"RDRV{side} drvs{side} drv{side} {DRIVER_IMPEDANCE}",
            f"XDRVPAD{side} drv{side} vbench 0 rx_pad"]


# -----------------------------------------------------------------------------
# Smooth bench sources
# -----------------------------------------------------------------------------
# A PULSE or PWL corner is a breakpoint, after which ngspice restarts at first
# order with a tenth of the step, about 23 time points a bit on the lane. These
# B sources of time set no breakpoint. Each edge is a raised cosine centred on
# the midpoint of the ramp it replaces, EDGE_STRETCH times as long.
def raised_edge(begin, width, variable="time"):
    """B-source expression rising from 0 to 1 as variable goes from begin over width (s)."""
    return f"(0.5-0.5*cos({np.pi:.12f}*min(max(({variable}-{begin:.6e})/{width:.6e},0),1)))"


def smooth_clock_source(delay_s, ramp=False):
    """clock_source with raised-cosine edges: the same levels, crossings and period."""
    period = 2 * UI
    width = CLOCK_EDGE * EDGE_STRETCH
    swing = CLOCK_SWING / 2
    lines = clock_source(delay_s, ramp)[:1]

    # one period from the middle of the low level before each rising crossing;
    # floor() wraps it where the wave is flat
    start = delay_s + CLOCK_EDGE / 2 - period / 4
    shifted = f"max(time-{start:.6e},0)"
    phase = f"({shifted}-{period:.6e}*floor({shifted}/{period:.6e}))"
    rising = raised_edge(period / 4 - width / 2, width, phase)
    falling = raised_edge(3 * period / 4 - width / 2, width, phase)
    wave = f"(2*{rising}-2*{falling}-1)"
    for side, sign in (("p", 1), ("n", -1)):
        lines.append(f"BCK{side} cks{side} ckcm V={sign * swing:g}*{wave}")
        lines.append(f"RCK{side} cks{side} ckin{side} 50")
    return lines


def smooth_driver_sources(bits, common, start=PATTERN_START):
    """driver_sources with raised-cosine edges, its common level a source of its own."""
    amplitude = DRIVER_SWING / 2
    width = DRIVER_EDGE * EDGE_STRETCH
    terms = []
    level = 0
    for k, bit in enumerate(bits):
        target = 1 if bit else -1
        if target != level:
            begin = start + k * UI + DRIVER_EDGE / 2 - width / 2
            terms.append(f"{target - level:+d}*{raised_edge(begin, width)}")
            level = target
    wave = "\n+ ".join(terms) if terms else "0"
    lines = [f"VDRVCM drvcm 0 PWL(0 0 {SUPPLY_RAMP:.5e} {common:.5f})"]
    for side, sign in (("p", 1), ("n", -1)):
        lines.append(f"BDRV{side} drvs{side} drvcm V={sign * amplitude:g}*(\n+ {wave})")
        lines += driver_output(side)
    lines.append("VBENCH vbench 0 {vdd}")
    return lines


# -----------------------------------------------------------------------------
# Start aids
# -----------------------------------------------------------------------------
# A cold start needs about 130 ns, because 100 uA charges the bias block's
# mirror gates. The lane starts from zero with these bench elements instead,
# and every one of them is off before data reaches the pads:
#   - the bias nodes and the DFE core's DAC bias nets held through kit NMOS
#     switches that open between HOLD_RELEASE and HOLD_OPEN, at levels that
#     leave each net at its operating point once they are open,
#   - a current kick on one side of every latch while the clock is still,
#   - the clock from CLOCK_START and the pattern from PATTERN_START.
# The pattern starts 8 ns (two words) later than the lane itself needs,
# because the pads' common mode settles slowly. While VTERM ramps with VCC, the
# pads launch a wave into the empty channel, and the lossy cells of its host
# section reflect it with a tail of about 2 ns. No start aid that is off before
# data reaches the pads can cancel that tail, and the channel cannot start
# charged, because the pads must start at 0 V with VCC.
def bias_operating_point_deck(corner, subcircuits, loads=True, ramp=False):
    """The bias block with the lane's term block and the other blocks' IB input diodes.

    With loads=False the diodes and the analysis are left for the caller.
    """
    lane = subcircuits["lane"]
    bias = next(i for i in lane.instances if i.cell == "bias")
    term = next(i for i in lane.instances if i.cell == "term")
    lines = deck_head(corner, f"* bias operating point at {corner.name}", ramp=ramp)
    lines.append(f"Xbias {' '.join(top_nets(bias.nets))} bias")
    lines.append(f"Xterm {' '.join(top_nets(term.nets))} term")
    lines += [f"V{net} {net} 0 0" for net in term.nets if net.startswith("trim") or net == "cmpclk"]
    held = held_nets(bias)
    if not loads:
        return lines, held
    count = 0
    for net in bias.nets[1:-2]:
        for block, device in netlist.diode_loads(subcircuits, "lane", net):
            if block in ("term", "bias"):
                continue
            nodes = [net if node == device.nets[0] else "0" for node in device.nets]
            params = " ".join(f"{key}={value}" for key, value in device.params.items())
            lines.append(f"XD{count} {' '.join(nodes)} {device.cell} {params}")
            count += 1
    lines += [".control", "op"] + [f"print v({net})" for net in held.values()]
    lines += ["print v(xterm.vterm)", ".endc", ".end"]
    return lines, held


def release_deck(corner, subcircuits, levels, stop_s, wave_file, rest=0.4, tied=()):
    """The lane's start and release with the bias block, term and every held net's input network.

    levels maps each held lane net to its hold level. The input network is
    every kit device of the other blocks with a terminal on a held net, and
    each of its terminals that is not a held net or a supply sits on the
    bench node vrest, or on ground where tied names it. Returns the deck
    lines and each held net's deck name.
    """
    lines, names = bias_operating_point_deck(corner, subcircuits, loads=False, ramp=True)
    names = {**names, **{net: net.removeprefix("xlane.").replace(".", "_")
                         for net in levels if net not in names}}
    missing = set(levels) - set(names)
    if missing:
        raise SpiceError(f"no deck net for the held nets {sorted(missing)}")
    inputs = [net for net in levels if not net.startswith("xlane.xbias.") and net != "iref"]
    top = dict(zip(subcircuits["lane"].ports, lane_top_nets()))
    count = 0
    for path, device, nets, params in netlist.kit_devices(subcircuits, "lane", "xlane", top):
        if path.startswith(("xlane.xbias.", "xlane.xterm.")) or not set(nets) & set(inputs):
            continue
        nodes = [names[net] if net in inputs else net if net in ("0", "vcc", "vcmos")
                 else "0" if net in tied else "vrest" for net in nets]
        values = " ".join(f"{key}={value}" for key, value in params.items())
        lines.append(f"XIN{count} {' '.join(nodes)} {device.cell} {values}")
        count += 1
    lines.append(f"VREST vrest 0 PWL(0 0 {SUPPLY_RAMP:.3e} {rest})")
    widths = hold_widths(subcircuits, list(levels))
    lines += hold_sources({names[net]: volts for net, volts in levels.items()},
                          {names[net]: width for net, width in widths.items()})
    vectors = [f"v({names[net]})" for net in levels]
    lines += [".option klu", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              f"tran 1p {stop_s:.4e} 0 5p uic", f"wrdata {wave_file} " + " ".join(vectors),
              ".endc", ".end"]
    return lines, {net: f"v({names[net]})" for net in levels}


def held_nets(bias):
    """Lane nets held through the start, keyed by their name in the bias deck."""
    held = {f"xlane.{net}": net for net in bias.nets[:-2]}
    held["xlane.xbias.pg"] = "xbias.pg"
    held["xlane.xbias.pc"] = "xbias.pc"
    held["iref"] = held.pop("xlane.iref")
    return held


def hold_sources(levels, widths=None):
    """Each lane net behind a kit NMOS switch to its hold level, opened by HOLD_OPEN.

    Each gate falls only to its own net's level, so that little of its swing
    couples into the net after the switch is off. widths gives each switch's
    width in um (HOLD_WIDTH where not given), in fingers of at most 10 um.
    """
    widths = widths or {}
    lines = []
    for index, (net, volts) in enumerate(levels.items()):
        width = widths.get(net, HOLD_WIDTH)
        fingers = max(1, int(np.ceil(width / 10.0)))
        lines.append(f"VHOLD{index} hold{index} 0 PWL(0 0 {SUPPLY_RAMP:.3e} {volts:.6f})")
        lines.append(f"VHOLDG{index} holdg{index} 0 PWL(0 0 {SUPPLY_RAMP:.3e} {{vdd+{HOLD_GATE}}} "
                     f"{HOLD_RELEASE:.3e} {{vdd+{HOLD_GATE}}} {HOLD_OPEN:.3e} {volts:.6f})")
        lines.append(f"XSW{index} {net} holdg{index} hold{index} 0 sg13_hv_nmos "
                     f"w={width:.2f}u l=0.45u ng={fingers}")
    return lines


def hold_widths(subcircuits, nets):
    """Width in um of each held net's switch, in proportion to the MOS gate and MIM area on that net.

    The charge that the opening switch leaves on a net grows with its width, so
    a net with a small load gets a small switch. A small switch leaves its net
    a few mV short at HOLD_RELEASE, which the release deck takes into the hold
    level. A decoupled net gets a switch that can charge its MIM by then.
    """
    top = dict(zip(subcircuits["lane"].ports, lane_top_nets()))
    area = dict.fromkeys(nets, 0.0)
    for _, device, names, params in netlist.kit_devices(subcircuits, "lane", "xlane", top):
        size = _microns(params["w"]) * _microns(params["l"]) * float(params.get("m", 1)) \
            if device.cell in MOS_CELLS + MIM_CELLS else 0.0
        if device.cell in MOS_CELLS and names[1] in area:
            area[names[1]] += size / HOLD_AREA
        elif device.cell in MIM_CELLS:
            for net in {names[0], names[1]} & set(area):
                area[net] += size / HOLD_MIM_AREA
    return {net: float(np.clip(round(width, 1), HOLD_MIN_WIDTH, HOLD_WIDTH))
            for net, width in area.items()}


def _microns(value):
    value = value.lower()
    if not value.endswith("u"):
        raise SpiceError(f"size {value} is not in um")
    return float(value[:-1])


def kick_sources(subcircuits):
    """Current kicks on one output of every latch and the phase counter's state nodes."""
    ramp = f"0 0 {KICK_START:.3e} 0 {KICK_START + 0.1e-9:.3e} {{a}} {KICK_STOP - 0.1e-9:.3e} {{a}} {KICK_STOP:.3e} 0"
    targets = []
    for cell, amps in KICKS.items():
        targets += [(net, amps) for net in netlist.pins(subcircuits, "lane", "xlane", {}, {cell}, "qp")]
    counter = next(path for path, instance, _ in netlist.walk(subcircuits, "lane", "xlane", {})
                   if instance.cell == "phase_div8")
    targets += [(f"{counter}.{node}", COUNTER_KICK) for node in COUNTER_NODES]
    return [f"IKICK{index} {net} 0 PWL({ramp.replace('{a}', f'{amps:.3e}')})"
            for index, (net, amps) in enumerate(targets)]


# -----------------------------------------------------------------------------
# Whole lane
# -----------------------------------------------------------------------------
def lane_deck(corner, subcircuits, codes, bits, clock_delay_s, stop_s, levels, common,
              waves, snapshots, run=LANE_RUNS[0]):
    """The corner's whole transistor lane, PRBS7 through the channel, started from zero.

    levels are the level of every held net, common the driver's common level,
    and waves maps each wrdata file to its vectors. A `show` table of every
    npn13G2 is printed at each snapshot instant.
    """
    vectors = [vector for table in waves.values() for vector in table]
    lines = deck_head(corner, f"* Lair-rx lane, PRBS7 at {corner.name}", channel=True, ramp=True)
    if run not in LANE_RUNS:
        raise SpiceError(f"lane integration {run!r} is not one of {LANE_RUNS}")
    method, step, form = run
    lines += code_sources(codes)
    driver, clock = ((smooth_driver_sources, smooth_clock_source) if form == "smooth"
                     else (driver_sources, clock_source))
    lines += driver(bits, common)
    lines.append("XCH drvp drvn padp padn channel")
    lines += clock(clock_delay_s, ramp=True)
    lines.append(lane_instance())
    lines += hold_sources(levels, hold_widths(subcircuits, list(levels)))
    lines += kick_sources(subcircuits)
    lines += [".option klu", f".option method={method}", ".save " + " ".join(vectors), ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]
    # one breakpoint at a time, because a met condition stops every later step
    lines.append(f"stop when time > {snapshots[0]:.4e}")
    lines.append(f"tran 1p {stop_s:.4e} 0 {step * 1e12:g}p uic")
    for index, instant in enumerate(snapshots):
        lines += [f"echo snapshot at {instant:.4e}", "show q : vbe vbc", "delete all"]
        if index + 1 < len(snapshots):
            lines.append(f"stop when time > {snapshots[index + 1]:.4e}")
        lines.append("resume")
    lines += [f"wrdata {path} " + " ".join(table) for path, table in waves.items()]
    lines += [".endc", ".end"]
    return lines
