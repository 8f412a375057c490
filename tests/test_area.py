# =============================================================================
# test_area.py  leaf areas from their sign-off reports
# =============================================================================
import json

import pytest

from tools import area


def report(folder, leaf, figures):
    (folder / leaf).mkdir(parents=True)
    (folder / leaf / "report.json").write_text(json.dumps({"verdict": "SIGNOFF PASS", "figures": figures}))


def test_areas_and_their_total(tmp_path, capsys):
    report(tmp_path, "ota", {"ota.area_um2": 7995.2})
    report(tmp_path, "bias", {"bias.area_um2": 3742.0, "bias.other": 1})
    assert area.main(["ota", "bias", "--signoff-dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.split("\n")
    assert lines[1].split() == ["ota", "7995"]
    assert lines[2].split() == ["bias", "3742"]
    assert lines[3].split() == ["total", "11737"]


def test_missing_or_garbled_report_says_what_to_run(tmp_path, capsys):
    report(tmp_path, "ota", {"ota.drc": 0})
    (tmp_path / "bias").mkdir()
    (tmp_path / "bias" / "report.json").write_text("{not json")
    assert area.main(["ota", "bias", "clkgen", "--signoff-dir", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "no ota.area_um2" in error and "bias" in error and "clkgen: no sign-off run" in error
    assert "signoff run signoff/LEAF.toml" in error
    with pytest.raises(area.AreaError, match="no sign-off run"):
        area.measured("sc_int", tmp_path)
