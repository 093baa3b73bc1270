# =============================================================================
# reset_test.py    Icarus reset test of rx_logic
# =============================================================================
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "reset_tb.sv"
RTL = tuple(ROOT / "rtl" / f"{name}.sv" for name in (
    "word_retime", "prbs_gen", "prbs_check", "trim_engine",
    "ctle_search", "lms_engine", "offset_engine", "regs", "rx_logic"))

# The bench ends by itself in under 1 us of simulated time. The limit only
# catches a hung simulator.
TOOL_LIMIT_S = 600

COUNT_LINE = re.compile(r"^unknown_outputs = (\d+)$")


class ResetTestError(RuntimeError):
    pass


def unknown_count(log):
    """The count of the bench's one `unknown_outputs = N` line."""
    counts = []
    for line in log.splitlines():
        if line.startswith("unknown_outputs"):
            match = COUNT_LINE.match(line.strip())
            if not match:
                raise ResetTestError(f"garbled count line: {line!r}")
            counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise ResetTestError(f"expected one unknown_outputs line, found {len(counts)}")
    return counts[0]


def run_tool(command, folder, log_name):
    if shutil.which(command[0]) is None:
        raise ResetTestError(f"{command[0]} not found")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=TOOL_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise ResetTestError(f"{command[0]} did not finish in {TOOL_LIMIT_S} s") from error
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetTestError(f"{command[0]} exited with {result.returncode}:\n"
                             f"{result.stdout}{result.stderr}")
    return result.stdout


def run(sources, bench, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for path in (bench, *sources):
        if not path.is_file():
            raise ResetTestError(f"missing source {path}")

    image = folder / "reset_tb.vvp"
    run_tool(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image),
              str(bench), *map(str, sources)], folder, "iverilog.log")
    log = run_tool(["vvp", "-n", str(image)], folder, "vvp.log")

    count = unknown_count(log)
    for line in log.splitlines():
        if line.startswith("unknown:"):
            print(line)
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description="rx_logic outputs known after reset, Icarus")
    parser.add_argument("--rtl", nargs="+", type=Path, default=list(RTL),
                        help="RTL sources holding rx_logic")
    parser.add_argument("--bench", type=Path, default=BENCH)
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")))
    args = parser.parse_args(argv)

    try:
        count = run([path.resolve() for path in args.rtl], args.bench.resolve(),
                    args.folder.resolve())
    except (ResetTestError, OSError) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
