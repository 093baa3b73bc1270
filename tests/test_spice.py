# =============================================================================
# test_spice.py    ngspice runner error handling
# =============================================================================
import pytest

from lairrx import spice
from lairrx.spice import SpiceError

DIVIDER = """* divider
V1 in 0 1
R1 in out 1k
R2 out 0 1k
.control
op
print v(out)
{extra}
.endc
.end
"""


def test_run_returns_the_log(tmp_path):
    log = spice.run(DIVIDER.format(extra=""), tmp_path, "divider")
    assert "v(out) = 5.0" in log


def test_error_line_fails_the_run(tmp_path):
    with pytest.raises(SpiceError, match="Error: planted"):
        spice.run(DIVIDER.format(extra="echo Error: planted"), tmp_path, "divider")


def test_a_time_step_stop_names_its_instant_ahead_of_the_abort(tmp_path, monkeypatch):
    stderr = ("doAnalyses: TRAN:  Timestep too small; time = 5.6025e-09, timestep = 6.25e-24: trouble\n"
              "tran simulation(s) aborted\n")
    monkeypatch.setattr(spice.shutil, "which", lambda name: name)
    monkeypatch.setattr(spice, "call", lambda command, cwd=None: (0, "", stderr))
    with pytest.raises(SpiceError, match="Timestep too small; time = 5.6025e-09"):
        spice.run(DIVIDER.format(extra=""), tmp_path, "divider")


def test_bad_element_fails(tmp_path):
    with pytest.raises(SpiceError):
        spice.run(DIVIDER.replace("R2 out 0 1k", "D2 out 0 nomodel"), tmp_path, "divider")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.run(DIVIDER.format(extra=""), tmp_path, "divider")


def test_unset_pdk_root_fails_and_names_it(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        spice.spiceinit_text()


def test_pdk_root_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError, match="kit model .* is missing"):
        spice.spiceinit_text()


# -----------------------------------------------------------------------------
# Runs side by side
# -----------------------------------------------------------------------------
BURN = ["python3", "-c", "sum(range(3_000_000))"]


def test_parallel_jobs_return_in_order_and_book_their_cpu_to_the_caller(tmp_path):
    before = spice.cpu_seconds()
    results = spice.in_parallel(lambda: spice.call(BURN)[0], lambda: spice.call(["true"])[0] + 7)
    assert results == [0, 7]
    spent = spice.cpu_seconds() - before
    assert spent > 0.01
    assert spent <= spice.child_cpu_seconds()


def test_a_failed_job_is_raised_after_the_others_end(tmp_path):
    ended = []

    def failing():
        raise SpiceError("planted")

    def slow():
        spice.call(BURN)
        ended.append(True)

    with pytest.raises(SpiceError, match="planted"):
        spice.in_parallel(failing, slow)
    assert ended == [True]


def test_call_keeps_stdout_and_stderr_apart():
    code, out, err = spice.call(["sh", "-c", "echo out; echo err >&2; exit 3"])
    assert (code, out, err) == (3, "out\n", "err\n")
