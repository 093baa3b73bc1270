# =============================================================================
# termination.py    termination legs, return loss and trim decisions
# =============================================================================
import math
import re

import numpy as np

from lairrx import blocks, linktable, netlist, spice, waveform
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
# Comparator decisions
# -----------------------------------------------------------------------------
# The trip code is found first by bisection on the sign of the latch input at
# the operating point, with TRIMEN high. One transient then steps the codes
# of a window around it as the trim engine does, one code at a time: TRIMEN
# rises with the window's first code applied, and each window code is applied
# at code_start(step), where the previous CMPCLK pulse also ends, with CMPCLK
# rising CLOCK_WAIT later.
WINDOW_BELOW   = 3          # codes below the located trip code
WINDOW_CODES   = 7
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
PATTERNS       = {"locate":   re.compile(r"^locate (\d+) (\S+)\s*$"),
                  "window":   re.compile(r"^window (\d+)\s*$"),
                  "leg":      re.compile(r"^leg (\d+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$"),
                  "decision": re.compile(r"^decision (\d+) (\S+) (\S+) (\S+) (\S+)\s*$")}
LINE_START     = re.compile(r"^(locate|window|leg|decision)\b")


# -----------------------------------------------------------------------------
# Timeline
# -----------------------------------------------------------------------------
def code_start(step):
    return ENABLE_AT + ENABLE_WAIT + step * CODE_PERIOD


def clock_edge(step):
    return code_start(step) + CLOCK_WAIT


def sample_time(step):
    return clock_edge(step) + RESOLVE


def stop_time():
    return code_start(WINDOW_CODES)


def window_start(trip):
    """First code of the window around a located trip code, kept inside 0 to 63."""
    return min(max(trip - WINDOW_BELOW, 0), CODES - WINDOW_CODES)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def logic_sources(vdd_cmos):
    """TRIM, TRIMEN and CMPCLK as the trim engine drives them, and the CTLE codes.

    The TRIM pins step through the window that starts at the parameter
    trim_start, which the bisection sets before the transient.
    """
    lines = [".param trim_start=0",
             f".func trim_bit(code, bit) {{{vdd_cmos:g}*(floor(code/2**bit) - 2*floor(code/2**(bit+1)))}}"]
    for bit in range(TRIM_BITS):
        points = [f"0 {{trim_bit(trim_start, {bit})}}"]
        for step in range(1, WINDOW_CODES):
            before = f"trim_start+{step - 1}"
            at = code_start(step)
            points += [f"{at:.6e} {{trim_bit({before}, {bit})}}",
                       f"{at + LOGIC_EDGE:.6e} {{trim_bit(trim_start+{step}, {bit})}}"]
        lines += [f"VTRIM{bit} trim{bit}s 0 dc 0 PWL(" + " ".join(points) + ")",
                  f"RTRIM{bit} trim{bit}s trim{bit} {SOURCE_OHMS}"]

    enable = [(0.0, 0.0), (ENABLE_AT, 0.0), (ENABLE_AT + LOGIC_EDGE, vdd_cmos)]
    clock = [(0.0, 0.0)]
    for step in range(WINDOW_CODES):
        rise, fall = clock_edge(step), code_start(step + 1)
        clock += [(rise, 0.0), (rise + LOGIC_EDGE, vdd_cmos), (fall, vdd_cmos), (fall + LOGIC_EDGE, 0.0)]
    for net, points in (("trimen", enable), ("cmpclk", clock)):
        lines += [f"V{net.upper()} {net}s 0 dc 0 {pwl(points)}",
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

    # trip code located at the operating point, TRIMEN high
    # The latch input is positive below the trip code, where CMP decides 1.
    lines += ["alter vtrimen dc = " + f"{corner.vdd_cmos:g}", "let below = -1", f"let above = {CODES}",
              "while above - below > 1", "  let code = floor((below + above)/2)"]
    lines += ["  " + line for line in set_code("code", corner.vdd_cmos)]
    lines += ["  op", "  let d = v(xterm.f1) - v(xterm.f2)", "  echo \"locate $&code $&d\"",
              "  if d > 0", "    let below = code", "  else", "    let above = code", "  end",
              "  set run = $curplot", "  setplot const", "  destroy $run", "end",
              f"let start = above - {WINDOW_BELOW}",
              "if start < 0", "  let start = 0", "end",
              f"if start > {CODES - WINDOW_CODES}", f"  let start = {CODES - WINDOW_CODES}", "end",
              "echo \"window $&start\"", "alter vtrimen dc = 0"]

    # legs and return loss at the window's codes, TRIMEN low
    # With TRIMEN low the replica, its diodes and the preamp tail are off and
    # float on leakage, so the matrix is close to singular. KLU called it
    # singular and gmin stepping then lost one code in three of eight tt
    # mismatch samples, so the AC runs on Sparse 1.3 and the transient on KLU.
    lines += ["let code = start", f"while code < start + {WINDOW_CODES}"]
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

    # comparator decisions over the window, TRIMEN rising
    # At the default reltol gear took a code whose latch input was 18 mV past
    # the trip point the wrong way. At TRAN_RELTOL the decisions match those
    # found at 1e-4. The reset keeps the sample's mismatch.
    lines += ["alterparam trim_start = $&start", "reset",
              "option klu", f"option reltol={TRAN_RELTOL:g}",
              f"tran {TRAN_STEP:.3e} {stop_time():.6e} 0 {TRAN_MAX_STEP:.3e}",
              f"wrdata {wave_file} " + " ".join(WAVE_VECTORS)]
    for step in range(WINDOW_CODES):
        lines += [f"let at = length(time) - floor(mean(time ge {sample_time(step):.6e})*length(time) + 0.5)",
                  "let c = v(cmp)[at]", "let a = v(xterm.outa)[at]", "let b = v(xterm.outb)[at]",
                  "let ts = time[at]*1e9", f"let code = start + {step}",
                  "echo \"decision $&code $&c $&a $&b $&ts\""]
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
    """Located trip code, window start, and the leg and decision rows of the window's codes.

    Returns (trip, start, legs, decisions), the rows as lists in code order.
    """
    found = {"locate": {}, "leg": {}, "decision": {}}
    starts = []
    for line in log.splitlines():
        head = LINE_START.match(line)
        if not head:
            continue
        kind = head.group(1)
        match = PATTERNS[kind].match(line)
        if not match:
            raise SpiceError(f"the termination run printed a garbled line: {line.strip()}")
        if kind == "window":
            starts.append(int(match.group(1)))
            continue
        code = int(match.group(1))
        if code >= CODES or code in found[kind]:
            raise SpiceError(f"the termination run printed {kind} code {code} out of turn")
        found[kind][code] = [number(text, line) for text in match.groups()[1:]]
    if len(starts) != 1:
        raise SpiceError(f"the termination run printed {len(starts)} window lines, not one")

    trip = located_trip(found["locate"])
    start = starts[0]
    if start != window_start(trip):
        raise SpiceError(f"the termination run's window starts at TRIM {start}, "
                         f"not at {window_start(trip)} for the trip code {trip} it located")
    codes = range(start, start + WINDOW_CODES)
    for kind in ("leg", "decision"):
        missing = [code for code in codes if code not in found[kind]]
        extra = sorted(set(found[kind]) - set(codes))
        if missing or extra:
            raise SpiceError(f"the termination run printed {kind} lines for TRIM "
                             + ", ".join(str(code) for code in sorted(found[kind]))
                             + f", not for {start} to {start + WINDOW_CODES - 1}")
    return (trip, start, [found["leg"][code] for code in codes],
            [found["decision"][code] for code in codes])


def located_trip(points):
    """Lowest code whose latch input is not positive, from the bisection's operating points.

    The bisection must have ended on two neighbouring codes (or an end of the
    range), each on its own side.
    """
    if not points:
        raise SpiceError("the termination run printed no locate line")
    below = max((code for code, (d,) in points.items() if d > 0), default=-1)
    above = min((code for code, (d,) in points.items() if d <= 0), default=CODES)
    if above - below != 1:
        raise SpiceError(f"the bisection ended between TRIM {below} and {above}, "
                         "which are not neighbours, or its signs are not monotonic")
    return above


def legs(rows, start):
    """Leg resistances and minimum return loss by code, with their sweep checked."""
    result = {"term_p_ohm": {}, "term_n_ohm": {}, "rl_min_db": {}}
    for code, (term_p, term_n, rl_min, low, top) in enumerate(rows, start):
        if not RL_LOW <= low < RL_LOW * 10 ** (1 / RL_POINTS):
            raise SpiceError(f"the return loss at TRIM {code} starts at {low:.4g} Hz, not at {RL_LOW:.4g} Hz")
        if abs(top / RL_TOP - 1) > 1e-3:
            raise SpiceError(f"the return loss at TRIM {code} ends at {top:.4g} Hz, not at {RL_TOP:.4g} Hz")
        result["term_p_ohm"][code] = term_p
        result["term_n_ohm"][code] = term_n
        result["rl_min_db"][code] = rl_min
    return result


def resolved(cmp, outa, outb, vdd_cmos):
    """The decision that CMP and the latch outputs agree on, or None while either is between levels."""
    near = RAIL_FRACTION * vdd_cmos
    if near < cmp < vdd_cmos - near or abs(outa - outb) < LATCH_SPLIT * vdd_cmos:
        return None
    decided = int(cmp > vdd_cmos / 2)
    return decided if decided == int(outa < outb) else None


def decisions(rows, start, vdd_cmos):
    """0/1 decisions over the window, each read at its sample instant.

    A latch left unresolved is taken as metastable (EITHER) only at the trip,
    between a 1 below and a 0 above; anywhere else it fails the run.
    """
    result = []
    for step, (cmp, outa, outb, at_ns) in enumerate(rows):
        at = at_ns * 1e-9
        if not sample_time(step) - READ_SLACK <= at <= code_start(step + 1) + READ_SLACK:
            raise SpiceError(f"the decision at TRIM {start + step} was read at {at_ns:.3f} ns, "
                             f"outside {sample_time(step) * 1e9:.3f} to {code_start(step + 1) * 1e9:.3f} ns")
        result.append(resolved(cmp, outa, outb, vdd_cmos))
    for step, decided in enumerate(result):
        if decided is not None:
            continue
        lower = result[step - 1] if step > 0 else 1 if start + step > 0 else None
        upper = result[step + 1] if step + 1 < len(result) else 0 if start + step < CODES - 1 else None
        if (lower, upper) != (1, 0):
            cmp, outa, outb, _ = rows[step]
            raise SpiceError(f"the comparator has not resolved at TRIM {start + step}, which is not its "
                             f"trip code: CMP {cmp:.3f} V, OUTA {outa:.3f} V, OUTB {outb:.3f} V")
        result[step] = linktable.EITHER
    return result


def decision_table(start, window):
    """Decisions at every code: 1 below the window and 0 above it, as the bisection found.

    The window must hold the change from 1 to 0, unless it sits at an end of
    the range with every decision on the bisection's side.
    """
    table = [1] * start + list(window) + [0] * (CODES - start - len(window))
    ones = [code for code, value in enumerate(table) if value == 1]
    zeros = [code for code, value in enumerate(table) if value == 0]
    if ones and zeros and max(ones) > min(zeros):
        raise SpiceError(f"the comparator decides 1 at TRIM {max(ones)} above a 0 at TRIM {min(zeros)}, "
                         f"over the window {start} to {start + len(window) - 1} and the bisection")
    if window[0] == 0 and start > 0 or window[-1] == 1 and start + len(window) < CODES:
        raise SpiceError(f"the comparator's trip lies outside the window {start} to "
                         f"{start + len(window) - 1} that the bisection located")
    return table


def resolve_time(t, cmp, outa, outb, step, vdd_cmos):
    """Time from the rising CMPCLK until the decision holds through its sample instant."""
    edge = clock_edge(step) + LOGIC_EDGE / 2
    window = np.nonzero((t >= edge) & (t <= sample_time(step)))[0]
    if len(window) < 2:
        raise SpiceError(f"the waveform holds no points after the clock edge of window step {step}")
    final = resolved(cmp[window[-1]], outa[window[-1]], outb[window[-1]], vdd_cmos)
    if final is None:
        raise SpiceError(f"the comparator has not resolved at window step {step}")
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


def code_step(levels):
    """Median change of the latch input a code over the window."""
    step = float(np.median(np.abs(np.diff(levels))))
    if step <= 0:
        raise SpiceError("the latch input does not change with TRIM")
    return step


def quiet(t, x, start, stop, final, tolerance):
    """True when x stays within tolerance of final over the last third of start to stop."""
    tail = (t >= stop - (stop - start) / 3) & (t < stop)
    return bool(np.all(np.abs(x[tail] - final) <= tolerance))


def settling(t, d, start):
    """Settling of the latch input after TRIMEN rises and after each window code, in s.

    TRIMEN moves the trip point of every code, so it must settle within a
    small part of a code step. After a code change the decision is sound once
    the input is within half its own level, or within that small part of a
    step near the trip point. Each wait must also end quiet, within half the
    tolerance over its last third, because a slow tail would otherwise pass
    as settled against its own end value.
    """
    before = [float(np.interp(clock_edge(step) - LOGIC_EDGE, t, d)) for step in range(WINDOW_CODES)]
    tolerance = STEP_FRACTION * code_step(np.array(before))

    final = float(np.interp(code_start(0), t, d))
    enable = settle_time(t, d, ENABLE_AT, code_start(0), final, tolerance)
    if enable * MARGIN > ENABLE_WAIT or not quiet(t, d, ENABLE_AT, code_start(0), final, tolerance / 2):
        raise SpiceError(f"the comparator input has not settled {ENABLE_WAIT / MARGIN * 1e9:.1f} ns "
                         f"after TRIMEN ({enable * 1e9:.1f} ns found)")

    codes = []
    for step in range(WINDOW_CODES):
        begin, stop = code_start(step), clock_edge(step) - LOGIC_EDGE
        band = max(tolerance, SPAN_FRACTION * abs(before[step]))
        codes.append(settle_time(t, d, begin, stop, before[step], band))
        if codes[-1] * MARGIN > CLOCK_WAIT or not quiet(t, d, begin, stop, before[step], band / 2):
            raise SpiceError(f"the comparator input has not settled {CLOCK_WAIT / MARGIN * 1e9:.2f} ns "
                             f"after TRIM {start + step} is applied ({codes[-1] * 1e9:.2f} ns found)")
    return enable, codes


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------
def measure_termination(corner):
    """Trip code, window decisions, legs and return loss, from one ngspice run.

    One run holds one mismatch draw, so the decisions and the legs they trim
    come from the same sample. The legs are measured at the window's codes,
    where the trim engine ends.
    """
    folder = corner.folder / "termination"
    wave = folder / "termination.txt"
    lines = termination_deck(corner, netlist.read_circuits(), wave.name)
    begin = spice.cpu_seconds()
    log = spice.run(finish(lines), folder, "termination")
    cpu = spice.cpu_seconds() - begin
    blocks.check_operating_point(log, "termination")

    trip, start, leg_rows, decision_rows = parse_lines(log)
    window = decisions(decision_rows, start, corner.vdd_cmos)
    cmp = decision_table(start, window)
    try:
        data = waveform.read_wrdata(wave, list(WAVE_VECTORS))
    except waveform.WaveformError as error:
        raise SpiceError(f"the termination run left no comparator waveform: {error}") from error
    t = data["time"]
    enable, codes = settling(t, data["v(xterm.f1)"] - data["v(xterm.f2)"], start)
    resolve = {step: resolve_time(t, data["v(cmp)"], data["v(xterm.outa)"], data["v(xterm.outb)"], step,
                                  corner.vdd_cmos)
               for step in range(WINDOW_CODES) if window[step] != linktable.EITHER}
    worst = max(resolve, key=resolve.get)
    if resolve[worst] * MARGIN > RESOLVE:
        raise SpiceError(f"the comparator needs {resolve[worst] * 1e9:.2f} ns to decide at TRIM "
                         f"{start + worst}, more than {RESOLVE / MARGIN * 1e9:.2f} ns")
    measured = {"cmp": cmp, "located_trip": trip, "window_start": start,
                "metastable": [start + step for step, value in enumerate(window) if value == linktable.EITHER],
                "settle_ns": max(enable, max(codes)) * 1e9,
                "enable_settle_ns": enable * 1e9, "code_settle_ns": max(codes) * 1e9,
                "resolve_ns": resolve[worst] * 1e9, "cpu_s": cpu}
    measured.update(legs(leg_rows, start))
    return measured
