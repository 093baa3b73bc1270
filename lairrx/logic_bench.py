# =============================================================================
# logic_bench.py    self-checking logic bench on the Verilator harness
# =============================================================================
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from lairrx import linktable

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "build" / "logic" / "harness"
CASES = ROOT / "tests" / "cases"
BUILD = ("make", "-s", "-f", "harness/harness.mk", "harness")

CANDIDATES = linktable.SEARCH_GHF
GLF_SEARCH = 7
TRAINING_WORD_CLOCKS = 100_000        # the specification's training time
OFFSET_WORD_CLOCKS = 6_000            # offset calibration's share of it
HARNESS_LIMIT = 400_000
NO_RETURN_EXIT = 3                    # harness exit status past --limit
PRBS_BITS = 128 * 2048                # firmware's PRBS_LENGTH, 128 bits a cycle
CODE_WINDOW = 3                       # LMS dither and pattern bias, codes
NOISE_SIGMAS = 4.0                    # lowest noise sample in a bisection step
REGS_LEAST_CHECKS = 100

FW_TRIM_TIMEOUT = 1
FW_PRBS_ERRORS = 6
FW_OFS_TIMEOUT = 8

TRIM_DONE = 1 << 0
TRIM_TIMEOUT = 1 << 1
CTLE_DONE = 1 << 2
LMS_DONE = 1 << 4
PRBS_DONE = 1 << 6
TIMEOUTS = (1 << 1) | (1 << 3) | (1 << 5) | (1 << 7)
PRBS_LOCK = 1 << 12
CTLE_CLOSED = 1 << 13
OFS_DONE = 1 << 14
OFS_TIMEOUT = 1 << 15
OFS_BUSY = 1 << 16
TIMEOUTS |= OFS_TIMEOUT
ALL_CALIBRATED = 0b111                # OFS_RESULT, even, odd and error
OFS_CODE_TOP = 63

REPORT_LINE = re.compile(r"^([a-z_][a-z0-9_]*) = ([0-9]+)$")
REPORT_NAMES = ("word_clocks", "trim", "trimen", "ghf", "glf", "h1", "dlev", "ofse", "ofso", "ofsr",
                "ofs_word_clocks", "ofs_result", "status", "ctle_result", "ctle_edge0", "ctle_edge1",
                "ctle_edge2", "ctle_edge3", "prbs_errors", "prbs_bits", "injected", "cycles")
OFS_NAMES = ("ofse", "ofso", "ofsr")


class BenchError(RuntimeError):
    """A case that cannot run."""


class NoReturn(RuntimeError):
    """The firmware ran past the harness's limit, a failed check."""


@dataclass
class Report:
    values: dict
    mismatches: list = field(default_factory=list)

    def __getitem__(self, name):
        return self.values[name]


# -----------------------------------------------------------------------------
# Harness runs
# -----------------------------------------------------------------------------

def parse_report(text, run="train"):
    values, mismatches = {}, []
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("mismatch: "):
            mismatches.append(line[len("mismatch: "):])
            continue
        match = REPORT_LINE.match(line)
        if not match:
            raise BenchError(f"unreadable harness line {line!r}")
        if match[1] in values:
            raise BenchError(f"harness printed {match[1]} twice")
        values[match[1]] = int(match[2])

    wanted = REPORT_NAMES + (("regs_checked", "regs_errors") if run == "regs" else ("fw_status",))
    missing = [name for name in wanted if name not in values]
    if missing:
        raise BenchError(f"harness printed no {', '.join(missing)}")
    if run == "regs" and values["regs_errors"] != len(mismatches):
        raise BenchError(f"harness counted {values['regs_errors']} mismatches and listed {len(mismatches)}")
    return Report(values, mismatches)


def run_harness(harness, workdir, table, seed, *options):
    harness = Path(harness)
    if not harness.is_file():
        raise BenchError(f"no harness at {harness}")
    command = [str(harness), "--table", str(table), "--seed", str(seed),
               "--limit", str(HARNESS_LIMIT), *map(str, options)]
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    if result.returncode == NO_RETURN_EXIT:
        raise NoReturn(f"firmware did not return within {HARNESS_LIMIT} word clocks")
    if result.returncode != 0:
        reason = result.stderr.strip().splitlines()
        raise BenchError(f"harness exited with {result.returncode}: {reason[-1] if reason else 'no message'}")
    run = options[options.index("--run") + 1] if "--run" in options else "train"
    return parse_report(result.stdout, run)


# -----------------------------------------------------------------------------
# Expected codes from the table's cursors
# -----------------------------------------------------------------------------

def cursors(table, ghf):
    if ghf not in table.cursors:
        raise BenchError(f"the table has no cursors for GHF {ghf}")
    return table.cursors[ghf]


def ideal_h1_code(table, ghf):
    """H1 code whose settled part cancels the h1 cursor."""
    c = cursors(table, ghf)
    h1 = c.values[c.main + 1] if c.main + 1 < len(c.values) else 0.0
    f = table.settled_frac
    return min(range(len(table.h1_mv)), key=lambda code: abs(f * table.h1_mv[code] - h1))


def ideal_dlev_code(table, ghf):
    main = cursors(table, ghf).main_mv
    return min(range(len(table.dlev_mv)), key=lambda code: abs(table.dlev_mv[code] - main))


def inner_bottom(table, ghf, h1_code):
    """Lowest noiseless summer output of a 1, every pattern of the cursors sent."""
    c = cursors(table, ghf)
    residual = {j - c.main: v for j, v in enumerate(c.values) if j != c.main}
    h1 = table.h1_mv[h1_code]
    f = table.settled_frac
    residual[1] = residual.get(1, 0.0) - f * h1
    residual[3] = residual.get(3, 0.0) - (1.0 - f) * h1
    return c.main_mv - sum(abs(v) for v in residual.values())


def edge_code(table, level_mv):
    """Highest DLEV code below which no 1 at level_mv falls."""
    below = [code for code, mv in enumerate(table.dlev_mv) if mv < level_mv]
    return max(below) if below else 0


def known_edge(table, ghf):
    return edge_code(table, inner_bottom(table, ghf, ideal_h1_code(table, ghf)))


def edge_range(table, ghf):
    """Edges a search can report with LMS one code off and the noise's low tail."""
    h1 = ideal_h1_code(table, ghf)
    near = [code for code in (h1 - 1, h1 + 1) if 0 <= code < len(table.h1_mv)]
    low = min(inner_bottom(table, ghf, code) for code in near) - NOISE_SIGMAS * table.noise_mv
    return edge_code(table, low) - 1, known_edge(table, ghf) + 1


def widest_candidate(table):
    """Candidate with the highest known edge; a table must single one out by two codes."""
    edges = sorted(((known_edge(table, ghf), ghf) for ghf in CANDIDATES), reverse=True)
    if edges[0][0] - edges[1][0] < 2:
        raise BenchError(f"GHF {edges[0][1]} and {edges[1][1]} have edges within a code")
    return edges[0][1]


def first_zero(table):
    if 0 not in table.cmp:
        raise BenchError("the comparator never reads 0, so no trimmed code is known")
    return table.cmp.index(0)


def signed_code(sign_magnitude):
    """An offset code as an integer; bit 6 is the sign."""
    try:
        return linktable.offset_code(sign_magnitude)
    except linktable.LinkTableError as error:
        raise BenchError(str(error)) from None


def offset_middles(table, even_code):
    """Code of each decision that puts its threshold at zero, as a real number.

    The error stage samples the even summer output, so its middle moves with
    the even code that calibration left.
    """
    even = table.offset_mv[0] / table.ofs_step_mv[0]
    odd = table.offset_mv[1] / table.ofs_step_mv[1]
    error = (table.offset_mv[2] - even_code * table.ofs_step_mv[0]) / table.ofs_step_mv[2]
    return even, odd, error


def check_offset_codes(check, table, report):
    """Each code within one code of its decision's middle, never -0."""
    codes = [signed_code(report[name]) for name in OFS_NAMES]
    for name, got, middle in zip(OFS_NAMES, codes, offset_middles(table, codes[0])):
        check.within(f"{name.upper()} against its middle {middle:.2f}", got, middle - 1.0, middle + 1.0)
        check.true(f"{name.upper()} written as -0", report[name] != 0x40)
    return codes


def candidate_edges(report):
    return [report[f"ctle_edge{n}"] for n in range(4)]


def result_fields(report):
    result = report["ctle_result"]
    return result & 0xF, (result >> 4) & 0x3F, bool(result & (1 << 10))


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

class Checks:
    def __init__(self, case):
        self.case = case
        self.failed = []

    def equal(self, what, got, wanted):
        if got != wanted:
            self.failed.append(f"{self.case}: {what} is {got}, expected {wanted}")

    def within(self, what, got, low, high):
        if not low <= got <= high:
            self.failed.append(f"{self.case}: {what} is {got}, outside {low} to {high}")

    def true(self, what, condition):
        if not condition:
            self.failed.append(f"{self.case}: {what}")


def case_normal(harness, workdir):
    path = CASES / "logic_normal.table"
    table = linktable.read(path)
    report = run_harness(harness, workdir, path, 1, "--trace", "normal_trace.csv")
    check = Checks("normal")
    ghf = widest_candidate(table)
    h1 = ideal_h1_code(table, ghf)
    dlev = ideal_dlev_code(table, ghf)

    check.equal("firmware status", report["fw_status"], 0)
    check.within("training time in word clocks", report["word_clocks"], 1, TRAINING_WORD_CLOCKS)
    check.equal("TRIM", report["trim"], first_zero(table))
    check.equal("TRIMEN", report["trimen"], 0)
    check.equal("GHF", report["ghf"], ghf)
    check.equal("GLF", report["glf"], GLF_SEARCH)
    check.within("H1", report["h1"], h1 - CODE_WINDOW, h1 + CODE_WINDOW)
    check.within("DLEV", report["dlev"], dlev - CODE_WINDOW, dlev + CODE_WINDOW)

    best, edge, closed = result_fields(report)
    check.equal("CTLE_RESULT GHF", best, ghf)
    check.within("CTLE_RESULT edge", edge, *edge_range(table, ghf))
    check.true("CTLE_RESULT reports a closed eye", not closed)
    for n, (candidate, got) in enumerate(zip(CANDIDATES, candidate_edges(report))):
        check.within(f"edge of candidate {n} (GHF {candidate})", got, *edge_range(table, candidate))

    codes = check_offset_codes(check, table, report)
    check.within("offset calibration in word clocks", report["ofs_word_clocks"], 1, OFFSET_WORD_CLOCKS)

    status = report["status"]
    done = OFS_DONE | TRIM_DONE | CTLE_DONE | LMS_DONE | PRBS_DONE | PRBS_LOCK
    check.equal("STATUS done and lock bits", status & done, done)
    check.equal("STATUS time-out bits", status & TIMEOUTS, 0)
    check.equal("STATUS CTLE_CLOSED", status & CTLE_CLOSED, 0)
    check.equal("PRBS7 errors", report["prbs_errors"], 0)
    check.equal("PRBS7 bits checked", report["prbs_bits"], PRBS_BITS)
    info = (f"normal: trained in {report['word_clocks']} word clocks, offsets in {report['ofs_word_clocks']}, "
            f"OFSE {codes[0]}, OFSO {codes[1]}, OFSR {codes[2]}, TRIM {report['trim']}, "
            f"GHF {report['ghf']}, H1 {report['h1']}, DLEV {report['dlev']}, edges {candidate_edges(report)}")
    return check.failed, [info], report["word_clocks"], report["ofs_word_clocks"]


def case_offsets(harness, workdir, name, seed):
    """Offset calibration alone with the far end idle."""
    path = CASES / f"logic_{name}.table"
    table = linktable.read(path)
    report = run_harness(harness, workdir, path, seed, "--run", "offsets")
    check = Checks(name)
    check.equal("firmware status", report["fw_status"], 0)
    check.equal("STATUS", report["status"], OFS_DONE)
    check.equal("OFS_RESULT", report["ofs_result"], ALL_CALIBRATED)
    check.equal("H1 during calibration", report["h1"], 0)
    check.equal("DLEV during calibration", report["dlev"], 0)
    check.equal("GHF during calibration", report["ghf"], CANDIDATES[0])
    check.equal("GLF during calibration", report["glf"], GLF_SEARCH)
    codes = check_offset_codes(check, table, report)
    check.within("offset calibration in word clocks", report["ofs_word_clocks"], 1, OFFSET_WORD_CLOCKS)
    middles = ", ".join(f"{middle:.2f}" for middle in offset_middles(table, codes[0]))
    info = (f"{name}: OFSE {codes[0]}, OFSO {codes[1]}, OFSR {codes[2]} against middles {middles}, "
            f"split {table.split_mv} mV, in {report['ofs_word_clocks']} word clocks")
    return check.failed, [info]


def case_offset_range(harness, workdir):
    """An even threshold beyond the DAC's reach ends training in the offset time-out."""
    path = CASES / "logic_offset_range.table"
    table = linktable.read(path)
    report = run_harness(harness, workdir, path, 10)
    check = Checks("offset_range")
    check.true("the table's even threshold lies within the DAC's reach",
               abs(table.offset_mv[0]) > OFS_CODE_TOP * table.ofs_step_mv[0] + table.split_mv[0])
    check.equal("firmware status", report["fw_status"], FW_OFS_TIMEOUT)
    check.equal("STATUS", report["status"], OFS_TIMEOUT)
    check.equal("OFS_RESULT even bit", report["ofs_result"] & 1, 0)
    check.equal("OFSE", signed_code(report["ofse"]), OFS_CODE_TOP)
    check.equal("TRIM, no trim started", report["trim"], 32)
    check.equal("TRIMEN", report["trimen"], 0)
    check.equal("pattern held idle", report["ofs_word_clocks"], 0)
    info = (f"offset_range: firmware status {report['fw_status']} after {report['word_clocks']} word clocks, "
            f"OFSE {signed_code(report['ofse'])}")
    return check.failed, [info]


def case_untrimmable(harness, workdir, name, clamp):
    path = CASES / f"logic_untrim_{name}.table"
    report = run_harness(harness, workdir, path, 2)
    check = Checks(f"untrimmable_{name}")
    check.equal("firmware status", report["fw_status"], FW_TRIM_TIMEOUT)
    check.equal("STATUS", report["status"], OFS_DONE | TRIM_TIMEOUT)
    check.equal("TRIMEN", report["trimen"], 0)
    check.equal("TRIM", report["trim"], clamp)
    timed_out = bool(report["status"] & TRIM_TIMEOUT) and not report["status"] & TRIM_DONE
    info = f"untrimmable_{name}: firmware status {report['fw_status']} after {report['word_clocks']} word clocks"
    return check.failed, [info], timed_out


def case_ctle(harness, workdir):
    path = CASES / "logic_ctle.table"
    table = linktable.read(path)
    report = run_harness(harness, workdir, path, 3, "--run", "ctle", "--trace", "ctle_trace.csv")
    check = Checks("ctle")
    ghf = widest_candidate(table)
    known = [known_edge(table, candidate) for candidate in CANDIDATES]

    check.equal("firmware status", report["fw_status"], 0)
    check.equal("GHF", report["ghf"], ghf)
    check.equal("GLF", report["glf"], GLF_SEARCH)
    best, edge, closed = result_fields(report)
    check.equal("CTLE_RESULT GHF", best, ghf)
    check.within("CTLE_RESULT edge", edge, known_edge(table, ghf) - 1, known_edge(table, ghf) + 1)
    check.true("CTLE_RESULT reports a closed eye", not closed)
    for n, (candidate, got, wanted) in enumerate(zip(CANDIDATES, candidate_edges(report), known)):
        check.within(f"edge of candidate {n} (GHF {candidate})", got, wanted - 1, wanted + 1)
    info = (f"ctle: latency {table.latency_words} words, GHF {report['ghf']}, "
            f"edges {candidate_edges(report)} against {known}")
    return check.failed, [info]


def case_prbs(harness, workdir, pattern, inject, seed):
    path = CASES / "logic_normal.table"
    report = run_harness(harness, workdir, path, seed, "--run", "prbs", "--pattern", pattern,
                         "--inject", inject)
    check = Checks(f"{pattern}_inject{inject}")
    check.equal("firmware status", report["fw_status"], FW_PRBS_ERRORS if inject else 0)
    check.equal("bit flips injected", report["injected"], inject)
    check.equal("errors counted", report["prbs_errors"], inject)
    check.equal("bits checked", report["prbs_bits"], PRBS_BITS)
    check.true("PRBS_LOCK is clear", report["status"] & PRBS_LOCK)
    info = f"{pattern}: {report['prbs_errors']} errors in {report['prbs_bits']} bits, {inject} injected"
    return check.failed, [info]


def case_registers(harness, workdir):
    report = run_harness(harness, workdir, CASES / "logic_normal.table", 4, "--run", "regs")
    check = Checks("registers")
    for mismatch in report.mismatches:
        check.failed.append(f"registers: {mismatch}")
    check.within("checks made", report["regs_checked"], REGS_LEAST_CHECKS, 10_000)
    return check.failed, [f"registers: {report['regs_checked']} read-back checks"]


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def build():
    result = subprocess.run(BUILD, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"harness build failed ({' '.join(BUILD)} exited with {result.returncode})")


def run_cases(harness, workdir):
    """Returns (failed checks, information lines, untrimmable_timeout, cases that could not run,
    word clock figures of the normal case)."""
    failed, info, broken = [], [], []
    timeouts = []
    figures = {}

    def attempt(name, case, *args):
        try:
            outcome = case(harness, workdir, *args)
        except (BenchError, linktable.LinkTableError) as error:
            broken.append(f"{name}: could not run ({error})")
            return None
        except NoReturn as error:
            failed.append(f"{name}: {error}")
            return None
        failed.extend(outcome[0])
        info.extend(outcome[1])
        return outcome

    outcome = attempt("normal", case_normal)
    if outcome:
        figures = {"offset_word_clocks": outcome[3]}
    for name, clamp in (("high", 63), ("low", 0)):
        outcome = attempt(f"untrimmable_{name}", case_untrimmable, name, clamp)
        timeouts.append(bool(outcome and outcome[2]))
    attempt("ctle", case_ctle)
    attempt("offsets", case_offsets, "offset", 9)
    attempt("deadband", case_offsets, "deadband", 11)
    attempt("offset_range", case_offset_range)
    attempt("prbs7_clean", case_prbs, "prbs7", 0, 5)
    attempt("prbs7_inject", case_prbs, "prbs7", 5, 6)
    attempt("prbs31_clean", case_prbs, "prbs31", 0, 7)
    attempt("prbs31_inject", case_prbs, "prbs31", 7, 8)
    attempt("registers", case_registers)
    return failed, info, int(all(timeouts)), broken, figures


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        build()
    except BenchError as error:
        print(f"logic bench: {error}")
        return 1

    failed, info, untrimmable_timeout, broken, figures = run_cases(HARNESS, workdir)
    for line in info + failed + broken:
        print(line)
    print(f"failures = {len(failed) + len(broken)}")
    print(f"untrimmable_timeout = {untrimmable_timeout}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
