# =============================================================================
# test_channel.py    channel model and ladder check
# =============================================================================

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "channel" / "channel.py"
NETLIST = ROOT / "channel" / "channel.spice"

_spec = importlib.util.spec_from_file_location("channel_model", SCRIPT)
channel = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(channel)


def _db(x):
    return 20 * np.log10(np.abs(x))


def _rewrite(text, pattern, change):
    return re.sub(pattern, change, text, flags=re.M | re.I)


def _scaled(match, factor):
    return f"{match.group(1)}{float(match.group(2)) * factor:.6e}"


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

def test_loss_at_8ghz():
    assert abs(_db(channel.s21(8e9)) - (-16.0)) < 0.1


def test_loss_rises_with_frequency():
    loss = -_db(channel.s21(np.array([0.1, 0.5, 1, 2, 4, 8, 12, 16]) * 1e9))
    assert np.all(np.diff(loss) > 0)
    assert loss[-1] - loss[5] > 6


def test_delay_positive_and_plausible():
    freq = np.linspace(1e9, 2e9, 201)
    phase = np.unwrap(np.angle(channel.s21(freq)))
    delay = -np.polyfit(2 * np.pi * freq, phase, 1)[0]
    flight = sum(s.length_m * np.sqrt(s.dk) / channel.C0 for s in channel.sections())
    assert delay > 0
    assert 0.95 * flight < delay < 1.1 * flight


def test_coupling_capacitors_block_dc():
    assert channel.s21(0.0) == 0
    assert _db(channel.s21(1e3)) < -20
    assert _db(channel.s21(1e6)) > -1


def test_network_and_grid(tmp_path):
    freq = np.array([1e9, 8e9])
    network = channel.build_channel(freq)
    assert network.nports == 2
    assert np.allclose(network.z0, channel.Z_REF)
    assert np.allclose(network.s[:, 1, 0], channel.s21(freq))

    path = tmp_path / "s21.npz"
    channel.write_s21(path)
    data = np.load(path)
    assert data["freq_hz"][0] == 0 and np.iscomplexobj(data["s21"])
    at_8ghz = np.interp(8e9, data["freq_hz"], np.abs(data["s21"]))
    assert abs(_db(at_8ghz) + 16.0) < 0.1


# -----------------------------------------------------------------------------
# Ladder check in ngspice
# -----------------------------------------------------------------------------

def _check_text(text, tmp_path):
    path = tmp_path / "channel.spice"
    path.write_text(text)
    return channel.check(path, tmp_path / "run")


def test_committed_ladder_passes(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--check", "--run-dir", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"^(\w+)\s*=\s*(-?[\d.]+)", done.stdout, re.M))
    assert float(figures["sdd21_8ghz_db"]) == pytest.approx(-16.0, abs=0.1)
    for name, _, _, bound in channel.AC_BANDS:
        assert float(figures[name]) <= bound
    assert float(figures["pulse_error_pct"]) <= channel.PULSE_BOUND_PCT


def test_doubled_series_resistance_is_caught(tmp_path):
    text = _rewrite(NETLIST.read_text(), r"^(RS\S+\s+\S+\s+\S+\s+)(\S+)",
                    lambda m: _scaled(m, 2.0))
    with pytest.raises(channel.CheckError, match="does not match.*ac_error_db"):
        _check_text(text, tmp_path)


def test_missing_coupling_capacitors_are_caught(tmp_path):
    text = NETLIST.read_text()
    assert len(re.findall(r"^CCOUP", text, re.M)) == 2
    text = _rewrite(text, r"^CCOUP(\S+\s+\S+\s+\S+\s+)\S+", r"RCOUP\g<1>1e-3")
    with pytest.raises(channel.CheckError, match="ac_error_low_db"):
        _check_text(text, tmp_path)


def test_wrong_delay_is_caught(tmp_path):
    text = _rewrite(NETLIST.read_text(), r"^(Thost.*td=)(\S+)", lambda m: _scaled(m, 1.01))
    with pytest.raises(channel.CheckError, match="pulse_error_pct"):
        _check_text(text, tmp_path)


def test_truncated_netlist_fails(tmp_path):
    lines = NETLIST.read_text().splitlines()
    with pytest.raises(channel.CheckError, match="truncated"):
        _check_text("\n".join(lines[:len(lines) // 2]) + "\n", tmp_path)


def test_missing_ngspice_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    done = subprocess.run([sys.executable, str(SCRIPT), "--check", "--run-dir", str(tmp_path)],
                          capture_output=True, text=True, env=env)
    assert done.returncode != 0
    assert "ngspice is not on PATH" in done.stderr
    assert "passed" not in done.stdout
