# =============================================================================
# termination.py    termination legs, return loss and trim decisions
# =============================================================================
import math
import re

import numpy as np

from lairrx import blocks, netlist, spice, waveform
from lairrx.decks import finish, top_nets
from lairrx.spice import SpiceError

CODES          = 64
TRIM_BITS      = 6
FRONT_CELLS    = ("bias", "rx_pad", "term", "ctle")
SOURCE_OHMS    = 50.0       # logic outputs driving TRIM, TRIMEN and CMPCLK
LOGIC_EDGE     = 100e-12
GHF_CODE       = 8          # register reset values, held through trim
GLF_CODE       = 4

# -----------------------------------------------------------------------------
# Comparator sweep
# -----------------------------------------------------------------------------
# TRIMEN rises at START_CODE, as the trim engine leaves reset. Each code k is
# then applied at code_start(k), where the previous CMPCLK pulse also ends,
# and CMPCLK rises CLOCK_WAIT later.
START_CODE     = 32
ENABLE_AT      = 1e-9
ENABLE_WAIT    = 250e-9
CLOCK_WAIT     = 7e-9
CLOCK_HIGH     = 4.5e-9
RESOLVE        = 4e-9       # CMP read this long after the rising CMPCLK
CODE_PERIOD    = CLOCK_WAIT + CLOCK_HIGH
TRAN_STEP      = 50e-12
TRAN_MAX_STEP  = 1e-9
TRAN_RELTOL    = 3e-4

MARGIN         = 1.5        # each wait at least this many times the time found
STEP_FRACTION  = 0.1        # settled within this part of one code step
SPAN_FRACTION  = 0.5        # or within this part of the code's own level
STEP_CODES     = 3          # code steps each side of the trim point
RAIL_FRACTION  = 0.1        # CMP this close to a rail
LATCH_SPLIT    = 0.5        # OUTA and OUTB apart by this part of VDD
READ_SLACK     = 5e-12      # rounding of the printed read instant

# -----------------------------------------------------------------------------
# Legs and return loss
# -----------------------------------------------------------------------------
# The AC sweep starts a whole number of points below 8 GHz, so 8 GHz is one
# of its points, and its lowest point (1.007 MHz) gives the legs.
RL_POINTS      = 20
RL_TOP         = 8e9
RL_START       = RL_TOP / 10 ** (math.floor(RL_POINTS * math.log10(RL_TOP / 1e6)) / RL_POINTS)
RL_LOW         = 50e6
Z_DIFF         = 100.0

WAVE_VECTORS   = ("v(xterm.f1)", "v(xterm.f2)", "v(xterm.outa)", "v(xterm.outb)", "v(cmp)")
LEG_LINE       = re.compile(r"^leg (\d+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")
DECISION_LINE  = re.compile(r"^decision (\d+) (\S+) (\S+) (\S+) (\S+)\s*$")
LINE_START     = re.compile(r"^(leg|decision)\b")


# -----------------------------------------------------------------------------
# Timeline
# -----------------------------------------------------------------------------
def code_start(code):
    return ENABLE_AT + ENABLE_WAIT + code * CODE_PERIOD


def clock_edge(code):
    return code_start(code) + CLOCK_WAIT


def sample_time(code):
    return clock_edge(code) + RESOLVE


def stop_time():
    return code_start(CODES)


def trim_levels(code, high):
    return [high if (code >> bit) & 1 else 0.0 for bit in range(TRIM_BITS)]


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def stepped(levels, times):
    """PWL points of a logic pin that takes levels[i + 1] at times[i]."""
    points = [(0.0, levels[0])]
    for before, after, at in zip(levels, levels[1:], times):
        if after != before:
            points += [(at, before), (at + LOGIC_EDGE, after)]
    return points


def logic_sources(vdd_cmos):
    """TRIM, TRIMEN and CMPCLK as the trim engine drives them, and the CTLE codes."""
    codes = [START_CODE] + list(range(CODES))
    times = [code_start(code) for code in range(CODES)]
    pins = {f"trim{bit}": stepped([trim_levels(code, vdd_cmos)[bit] for code in codes], times)
            for bit in range(TRIM_BITS)}
    pins["trimen"] = stepped([0.0, vdd_cmos], [ENABLE_AT])
    clock = [(0.0, 0.0)]
    for code in range(CODES):
        rise, fall = clock_edge(code), code_start(code + 1)
        clock += [(rise, 0.0), (rise + LOGIC_EDGE, vdd_cmos), (fall, vdd_cmos), (fall + LOGIC_EDGE, 0.0)]
    pins["cmpclk"] = clock

    lines = []
    for net, points in pins.items():
        lines += [f"V{net.upper()} {net}s 0 dc {points[0][1]:.6g} {pwl(points)}",
                  f"R{net.upper()} {net}s {net} {SOURCE_OHMS}"]
    for bus, code, width in (("ghf", GHF_CODE, 4), ("glf", GLF_CODE, 3)):
        for bit in range(width):
            level = "{vdd_cmos}" if (code >> bit) & 1 else "0"
            lines.append(f"V{bus.upper()}{bit} {bus}{bit} 0 {level}")
    return lines


def instance_line(instance, nets):
    params = " ".join(f"{key}={value}" for key, value in instance.params.items())
    return f"{instance.name} {' '.join(nets)} {instance.cell} {params}".rstrip()


def front_lines(subcircuits):
    """Bias, pads, term and CTLE as wired and loaded in the lane.

    The CTLE outputs carry the lane's wiring but not the DFE summers, which
    move the return loss by less than 0.001 dB. Every other bias output feeds
    its block's input diode.
    """
    lane = subcircuits["lane"]
    kept = [instance for instance in lane.instances if instance.cell in FRONT_CELLS]
    nets = {net for instance in kept for net in instance.nets}
    wires = [instance for instance in lane.instances
             if instance.cell == "cparasitic" and instance.nets[0] in nets]
    lines = [instance_line(instance, top_nets(instance.nets)) for instance in kept + wires]

    bias = next(instance for instance in kept if instance.cell == "bias")
    count = 0
    for net in bias.nets[1:-2]:
        for block, device in netlist.diode_loads(subcircuits, "lane", net):
            if block in FRONT_CELLS:
                continue
            nodes = [net if node == device.nets[0] else "0" for node in device.nets]
            params = " ".join(f"{key}={value}" for key, value in device.params.items())
            lines.append(f"XDIODE{count} {' '.join(nodes)} {device.cell} {params}")
            count += 1
    return lines


def set_code(code_vector, high):
    """Control lines that set the TRIM sources' DC levels to the code held in code_vector."""
    return ["let rest = " + code_vector, "let bit = 0", "while bit < 6",
            f"  let level = {high}*(rest - 2*floor(rest/2))",
            "  let rest = floor(rest/2)",
            "  alter vtrim$&bit dc = $&level",
            "  let bit = bit + 1", "end"]


def termination_deck(corner, subcircuits, wave_file):
    lines = [f"* termination legs, return loss and trim decisions at {corner.name}",
             f".include {corner.header}", f".include {corner.netlist}",
             "VCC vcc 0 {vdd}", "VDD vcmos 0 {vdd_cmos}", "IREF vcc iref 100u",
             "RREF rref vcc 50.0"]
    lines += front_lines(subcircuits)
    lines += logic_sources(corner.vdd_cmos)
    lines += ["XMCN cmpl cmp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u",
              "XMCP cmpl cmp vcmos vcmos sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
              "ID padn padp dc 0 ac 1"]
    # Gmin steps of a third and a 1 Tohm shunt on every node found the codes
    # that KLU lost at ss_cold and ss_hot. Trap stopped with too small a step
    # just after a CMPCLK edge next to the trip point at ss_hot, and gear did
    # so in a tt mismatch sample. Trap with xmu 0.4, a little damped, ran
    # through both.
    lines += [".option sparse gminfactor=3 gshunt=1e-12 xmu=0.4", ".control", blocks.OP_FALLBACK,
              "save v(padp) v(padn) v(xterm.vterm) " + " ".join(WAVE_VECTORS),
              "set wr_singlescale", "set wr_vecnames", "option numdgt=8"]

    # legs and return loss at every code, TRIMEN low
    # With TRIMEN low the replica, its diodes and the preamp tail are off and
    # float on leakage, so the matrix is close to singular. KLU called it
    # singular and gmin stepping then lost one code in three of eight tt
    # mismatch samples, so the loop runs on Sparse 1.3 and the transient on KLU.
    lines += ["let code = 0", "while code < 64"]
    lines += ["  " + line for line in set_code("code", corner.vdd_cmos)]
    lines += [f"  ac dec {RL_POINTS} {RL_START:.6e} {RL_TOP * 1.0001:.6e}",
              "  let rp = real(v(padp)[0] - v(xterm.vterm)[0])",
              "  let rn = real(v(xterm.vterm)[0] - v(padn)[0])",
              "  let zdiff = v(padp) - v(padn)",
              f"  let rl = -db((zdiff - {Z_DIFF})/(zdiff + {Z_DIFF}))",
              "  let hz = real(frequency)",
              f"  let low = length(hz) - floor(mean(hz ge {RL_LOW})*length(hz) + 0.5)",
              "  let rlmin = vecmin(rl[low,length(rl)-1])",
              "  let flow = hz[low]",
              "  let ftop = hz[length(hz)-1]",
              "  echo \"leg $&code $&rp $&rn $&rlmin $&flow $&ftop\"",
              "  set run = $curplot", "  setplot const", "  destroy $run",
              "  let code = code + 1", "end"]

    # comparator decisions, codes stepped up from 0 with TRIMEN high
    # At the default reltol gear took a code whose latch input was 18 mV past
    # the trip point the wrong way. At TRAN_RELTOL the decisions match those
    # found at 1e-4.
    lines += [f"let start = {START_CODE}"] + set_code("start", corner.vdd_cmos)
    lines += ["option klu", f"option reltol={TRAN_RELTOL:g}",
              f"tran {TRAN_STEP:.3e} {stop_time():.6e} 0 {TRAN_MAX_STEP:.3e}",
              f"wrdata {wave_file} " + " ".join(WAVE_VECTORS)]
    for code in range(CODES):
        lines += [f"let at = length(time) - floor(mean(time ge {sample_time(code):.6e})*length(time) + 0.5)",
                  "let c = v(cmp)[at]", "let a = v(xterm.outa)[at]", "let b = v(xterm.outb)[at]",
                  "let ts = time[at]*1e9",
                  f"echo \"decision {code} $&c $&a $&b $&ts\""]
    return lines + [".endc", ".end"]


# -----------------------------------------------------------------------------
# Printed results
# -----------------------------------------------------------------------------
def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"the termination run printed a garbled line: {line.strip()}") from None
    if not math.isfinite(value):
        raise SpiceError(f"the termination run printed a value that is not finite: {line.strip()}")
    return value


def parse_lines(log):
    """leg and decision lines of the run, each a list of 64 rows by code."""
    found = {"leg": {}, "decision": {}}
    patterns = {"leg": LEG_LINE, "decision": DECISION_LINE}
    for line in log.splitlines():
        start = LINE_START.match(line)
        if not start:
            continue
        kind = start.group(1)
        match = patterns[kind].match(line)
        if not match:
            raise SpiceError(f"the termination run printed a garbled line: {line.strip()}")
        code = int(match.group(1))
        if code >= CODES or code in found[kind]:
            raise SpiceError(f"the termination run printed {kind} code {code} out of turn")
        found[kind][code] = [number(text, line) for text in match.groups()[1:]]
    for kind, rows in found.items():
        missing = [code for code in range(CODES) if code not in rows]
        if missing:
            raise SpiceError(f"the termination run printed no {kind} line for TRIM "
                             + ", ".join(str(code) for code in missing))
    return [found["leg"][code] for code in range(CODES)], [found["decision"][code] for code in range(CODES)]


def legs(rows):
    """Leg resistances and minimum return loss from the leg rows, with their sweep checked."""
    for code, (_, _, _, low, top) in enumerate(rows):
        if not RL_LOW <= low < RL_LOW * 10 ** (1 / RL_POINTS):
            raise SpiceError(f"the return loss at TRIM {code} starts at {low:.4g} Hz, not at {RL_LOW:.4g} Hz")
        if abs(top / RL_TOP - 1) > 1e-3:
            raise SpiceError(f"the return loss at TRIM {code} ends at {top:.4g} Hz, not at {RL_TOP:.4g} Hz")
    return ([row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows])


def resolved(cmp, outa, outb, vdd_cmos):
    """The decision that CMP and the latch outputs agree on, or None while either is between levels."""
    near = RAIL_FRACTION * vdd_cmos
    if near < cmp < vdd_cmos - near or abs(outa - outb) < LATCH_SPLIT * vdd_cmos:
        return None
    decided = int(cmp > vdd_cmos / 2)
    return decided if decided == int(outa < outb) else None


def decisions(rows, vdd_cmos):
    """0/1 comparator decisions, each checked as a resolved latch at its sample instant."""
    result = []
    for code, (cmp, outa, outb, at_ns) in enumerate(rows):
        at = at_ns * 1e-9
        if not sample_time(code) - READ_SLACK <= at <= code_start(code + 1) + READ_SLACK:
            raise SpiceError(f"the decision at TRIM {code} was read at {at_ns:.3f} ns, "
                             f"outside {sample_time(code) * 1e9:.3f} to {code_start(code + 1) * 1e9:.3f} ns")
        decided = resolved(cmp, outa, outb, vdd_cmos)
        if decided is None:
            raise SpiceError(f"the comparator has not resolved at TRIM {code}: CMP {cmp:.3f} V, "
                             f"OUTA {outa:.3f} V, OUTB {outb:.3f} V")
        result.append(decided)
    return result


def resolve_time(t, cmp, outa, outb, code, vdd_cmos):
    """Time from the rising CMPCLK until the decision holds through its sample instant."""
    edge = clock_edge(code) + LOGIC_EDGE / 2
    window = np.nonzero((t >= edge) & (t <= sample_time(code)))[0]
    if len(window) < 2:
        raise SpiceError(f"the waveform holds no points after the clock edge of TRIM {code}")
    final = resolved(cmp[window[-1]], outa[window[-1]], outb[window[-1]], vdd_cmos)
    if final is None:
        raise SpiceError(f"the comparator has not resolved at TRIM {code}")
    held = [resolved(cmp[i], outa[i], outb[i], vdd_cmos) == final for i in window]
    first = len(held)
    while first > 0 and held[first - 1]:
        first -= 1
    return float(t[window[first]] - edge)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------
def settle_time(t, x, start, stop, final, tolerance):
    """Time from start until x stays within tolerance of final, up to stop."""
    window = (t >= start) & (t < stop)
    if np.count_nonzero(window) < 2:
        raise SpiceError(f"the waveform holds no points from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    outside = np.nonzero(np.abs(x[window] - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    times = t[window]
    if last + 1 >= len(times):
        return stop - start
    return float(times[last + 1] - start)


def code_step(levels, cmp):
    """Median change of the latch input a code, around the first place the decision flips."""
    flips = [code for code in range(1, CODES) if cmp[code] != cmp[code - 1]]
    centre = flips[0] if flips else int(np.argmin(np.abs(levels)))
    low, high = max(centre - STEP_CODES, 0), min(centre + STEP_CODES, CODES - 1)
    step = float(np.median(np.abs(np.diff(levels[low:high + 1]))))
    if step <= 0:
        raise SpiceError("the latch input does not change with TRIM")
    return step


def quiet(t, x, start, stop, final, tolerance):
    """True when x stays within tolerance of final over the last third of start to stop."""
    tail = (t >= stop - (stop - start) / 3) & (t < stop)
    return bool(np.all(np.abs(x[tail] - final) <= tolerance))


def settling(t, d, cmp):
    """Settling of the latch input after TRIMEN rises and after each code change, in s.

    TRIMEN moves the trip point of every code, so it must settle within a
    small part of a code step. After a code change the decision is sound once
    the input is within half its own level, or within that small part of a
    step near the trip point. Each wait must also end quiet, within half the
    tolerance over its last third, because a slow tail would otherwise pass
    as settled against its own end value.
    """
    before = [float(np.interp(clock_edge(code) - LOGIC_EDGE, t, d)) for code in range(CODES)]
    tolerance = STEP_FRACTION * code_step(np.array(before), cmp)

    final = float(np.interp(code_start(0), t, d))
    enable = settle_time(t, d, ENABLE_AT, code_start(0), final, tolerance)
    if enable * MARGIN > ENABLE_WAIT or not quiet(t, d, ENABLE_AT, code_start(0), final, tolerance / 2):
        raise SpiceError(f"the comparator input has not settled {ENABLE_WAIT / MARGIN * 1e9:.1f} ns "
                         f"after TRIMEN ({enable * 1e9:.1f} ns found)")

    codes = []
    for code in range(CODES):
        start, stop = code_start(code), clock_edge(code) - LOGIC_EDGE
        band = max(tolerance, SPAN_FRACTION * abs(before[code]))
        codes.append(settle_time(t, d, start, stop, before[code], band))
        if codes[-1] * MARGIN > CLOCK_WAIT or not quiet(t, d, start, stop, before[code], band / 2):
            raise SpiceError(f"the comparator input has not settled {CLOCK_WAIT / MARGIN * 1e9:.2f} ns "
                             f"after TRIM {code} is applied ({codes[-1] * 1e9:.2f} ns found)")
    return enable, codes


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------
def measure_termination(corner):
    """Legs, return loss and comparator decisions at every TRIM code, from one ngspice run.

    One run holds one mismatch draw, so the decisions and the legs they trim
    come from the same sample.
    """
    folder = corner.folder / "termination"
    wave = folder / "termination.txt"
    lines = termination_deck(corner, netlist.read_circuits(), wave.name)
    start = spice.child_cpu_seconds()
    log = spice.run(finish(lines), folder, "termination")
    cpu = spice.child_cpu_seconds() - start
    blocks.check_operating_point(log, "termination")

    leg_rows, decision_rows = parse_lines(log)
    term_p, term_n, rl_min = legs(leg_rows)
    cmp = decisions(decision_rows, corner.vdd_cmos)
    try:
        data = waveform.read_wrdata(wave, list(WAVE_VECTORS))
    except waveform.WaveformError as error:
        raise SpiceError(f"the termination run left no comparator waveform: {error}") from error
    t = data["time"]
    enable, codes = settling(t, data["v(xterm.f1)"] - data["v(xterm.f2)"], cmp)
    resolve = [resolve_time(t, data["v(cmp)"], data["v(xterm.outa)"], data["v(xterm.outb)"], code,
                            corner.vdd_cmos) for code in range(CODES)]
    worst = int(np.argmax(resolve))
    if resolve[worst] * MARGIN > RESOLVE:
        raise SpiceError(f"the comparator needs {resolve[worst] * 1e9:.2f} ns to decide at TRIM {worst}, "
                         f"more than {RESOLVE / MARGIN * 1e9:.2f} ns")
    return {"cmp": cmp, "term_p_ohm": term_p, "term_n_ohm": term_n, "rl_min_db": rl_min,
            "settle_ns": max(enable, max(codes)) * 1e9,
            "enable_settle_ns": enable * 1e9, "code_settle_ns": max(codes) * 1e9,
            "resolve_ns": resolve[worst] * 1e9, "cpu_s": cpu}
