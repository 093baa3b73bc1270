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


def test_bad_element_fails(tmp_path):
    with pytest.raises(SpiceError):
        spice.run(DIVIDER.replace("R2 out 0 1k", "D2 out 0 nomodel"), tmp_path, "divider")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.run(DIVIDER.format(extra=""), tmp_path, "divider")
