import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "studies" / "precharge_history.py"
spec = importlib.util.spec_from_file_location("precharge_history", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def test_missing_netlist_fails_and_writes_no_report(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(study, "NETLIST", tmp_path / "missing.spice")
    monkeypatch.setattr(study, "REPORT", tmp_path / "report.txt")
    assert study.main() == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "report.txt").exists()
