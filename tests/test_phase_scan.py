# =============================================================================
# test_phase_scan.py    lane phase scan outside sign-off
# =============================================================================
import pytest

from lairrx import phase_scan


def lane_log(folder, offset, phase=3729.27, h1=44):
    log = folder / f"tt_{offset:g}" / "spec" / "lane" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(f"lane at tt\nerrors = 0\nbits = 326\nphase_offset_ps = {offset:g}\n"
                   f"sampling_phase_ps = {phase}\ntrim_code = 27\nghf_code = 11\nglf_code = 7\n"
                   f"h1_code = {h1}\ndlev_code = 47\n")


def test_run_folders_and_commands_carry_the_offset(monkeypatch, tmp_path):
    monkeypatch.setattr(phase_scan, "SCAN_FOLDER", phase_scan.ROOT / "build" / "phase_scan")
    assert phase_scan.run_name(-10.0) == "tt_-10" and phase_scan.run_name(5.0) == "tt_5"
    command = phase_scan.lane_command(10.0)
    assert command[:4] == ["signoff", "sim", "signoff/lane.toml", "lane"]
    assert command[-1] == "build/phase_scan/tt_10"


def test_lane_figures_are_read(monkeypatch, tmp_path):
    monkeypatch.setattr(phase_scan, "SCAN_FOLDER", tmp_path)
    lane_log(tmp_path, -10.0)
    figures = phase_scan.lane_figures(-10.0)
    assert figures["errors"] == 0 and figures["bits"] == 326 and figures["phase_offset_ps"] == -10


def test_a_run_at_another_offset_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(phase_scan, "SCAN_FOLDER", tmp_path)
    lane_log(tmp_path, 5.0)
    log = tmp_path / "tt_5" / "spec" / "lane" / "tt" / "command.log"
    log.write_text(log.read_text().replace("phase_offset_ps = 5", "phase_offset_ps = 0"))
    with pytest.raises(phase_scan.ScanError, match="ran at"):
        phase_scan.lane_figures(5.0)


def test_a_missing_run_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(phase_scan, "SCAN_FOLDER", tmp_path)
    with pytest.raises(phase_scan.ScanError, match="no lane run at -5 ps"):
        phase_scan.lane_figures(-5.0)


def test_runs_trained_apart_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(phase_scan, "SCAN_FOLDER", tmp_path)
    lane_log(tmp_path, 0.0)
    lane_log(tmp_path, 10.0, h1=45)
    with pytest.raises(phase_scan.ScanError, match="trained other codes"):
        phase_scan.write_table([0.0, 10.0], tmp_path / "table.txt")
