# =============================================================================
# test_waveform.py    wrdata and printed-value readers
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from lairrx.waveform import WaveformError, read_ngspice_values, read_wrdata

CASES = Path(__file__).parent / "cases"
TAU = 1e3 * 10e-15
RAMP = 1e-12


def rc_step(t):
    """1 kohm, 10 fF low-pass driven by a 1 ps ramp to 1 V."""
    def ramp_response(x):
        x = np.maximum(x, 0.0)
        return x - TAU * (1.0 - np.exp(-x / TAU))
    return (ramp_response(t) - ramp_response(t - RAMP)) / RAMP


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


HEADER = " time            v(a)            v(b)           \n"
ROWS = (
    " 0.00000000e+00  0.00000000e+00  1.00000000e+00 \n"
    " 1.00000000e-12  5.00000000e-01  7.50000000e-01 \n"
    " 2.00000000e-12  1.00000000e+00  5.00000000e-01 \n"
)


# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------

def test_transient_from_ngspice():
    wave = read_wrdata(CASES / "rc_tran.txt", ["v(in)", "v(out)", "I(V1)"])
    assert set(wave) == {"time", "v(in)", "v(out)", "I(V1)"}
    assert wave["time"].size == 63
    assert np.allclose(wave["v(out)"], rc_step(wave["time"]), atol=5e-3)

    # source current flows into the + node, so a charging cap draws it negative
    assert wave["I(V1)"][5] < 0
    assert wave["I(V1)"][5] == pytest.approx(-(wave["v(in)"][5] - wave["v(out)"][5]) / 1e3, rel=1e-3)


def test_ac_from_ngspice_is_complex():
    wave = read_wrdata(CASES / "rc_ac.txt", ["v(out)"])
    expected = 1.0 / (1.0 + 2j * np.pi * wave["frequency"] * TAU)
    assert np.iscomplexobj(wave["v(out)"])
    assert np.allclose(wave["v(out)"], expected, rtol=1e-6)


def test_values_from_ngspice_log():
    values = read_ngspice_values((CASES / "rc_probe.log").read_text())
    assert values["tcross"] == pytest.approx(TAU * np.log(2) + RAMP / 2, rel=0.01)
    assert values["vavg"] == pytest.approx(0.9987201)
    assert values["v(out)[1]"] == pytest.approx(complex(0.7577048, -0.428472))
    assert "TEMP" not in values


def test_columns_keep_their_names(tmp_path):
    wave = read_wrdata(write(tmp_path, HEADER + ROWS), ["v(b)", "v(a)"])
    assert np.array_equal(wave["v(a)"], [0.0, 0.5, 1.0])
    assert np.array_equal(wave["v(b)"], [1.0, 0.75, 0.5])
    assert np.array_equal(wave["time"], [0.0, 1e-12, 2e-12])


# -----------------------------------------------------------------------------
# garbled input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file"),
        ("\n\n", "empty file"),
        (HEADER, "no data rows"),
        (ROWS, "no header"),
        (HEADER + ROWS[:-20] + "\n", "line 4 has 2 values"),
        (HEADER + ROWS.replace("7.50000000e-01", "7.5000x000e-01"), "line 3 does not parse"),
        (HEADER + ROWS.replace("7.50000000e-01", "nan"), "NaN"),
        (HEADER + ROWS.replace("2.00000000e-12", "1.00000000e-12"), "does not increase at line 4"),
    ],
)
def test_garbled_file_fails(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(WaveformError, match=message) as error:
        read_wrdata(path, ["v(a)"])
    assert str(path) in str(error.value)


def test_missing_vector_fails(tmp_path):
    path = write(tmp_path, HEADER + ROWS)
    with pytest.raises(WaveformError, match=r"no vector 'v\(c\)'"):
        read_wrdata(path, ["v(a)", "v(c)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file") as error:
        read_wrdata(tmp_path / "absent.txt", ["v(a)"])
    assert "absent.txt" in str(error.value)


@pytest.mark.parametrize("line", ["vb_max = failed", "tcross = nan", "x =", "v(a) = 1.0e-3 junk"])
def test_garbled_value_fails(line):
    with pytest.raises(WaveformError, match="does not parse"):
        read_ngspice_values(f"ok = 1\n{line}\n")


def test_value_lines_with_trailing_fields():
    text = "tr                  =  1.443954e-11 targ=  2.150367e-11 trig=  7.064128e-12\nflag = 3\n"
    assert read_ngspice_values(text) == {"tr": 1.443954e-11, "flag": 3.0}
