import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "studies" / "footer_sizing.py"
spec = importlib.util.spec_from_file_location("footer_sizing", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def test_report_gives_each_width_against_the_first_and_whether_it_is_drawn(monkeypatch):
    monkeypatch.setattr(study, "WIDTHS", {"dor8_1": (1.28, 2.56)})
    results = {("dor8_1", 1.28, "tt"): (158.6, 12.30), ("dor8_1", 2.56, "tt"): (135.4, 17.88)}
    rows = study.report(results, (1.69e-15, 0.95e-15), 4).splitlines()[-2:]
    assert rows[0].split() == ["dor8_1", "1.28", "0.64", "tt", "158.6", "0.0", "12.30", "yes"]
    assert rows[1].split() == ["dor8_1", "2.56", "1.28", "tt", "135.4", "-23.2", "17.88", "no"]

