import json
from pathlib import Path

import pytest

from alfrin import datasheet

CASES = Path(__file__).parent / "cases" / "datasheet"


def test_values_by_corner():
    values = datasheet.read_values(CASES / "values.csv")
    assert datasheet.at_corner(values, "transimpedance", "tt") == pytest.approx(102.6529)
    assert datasheet.at_corner(values, "transimpedance", "ff_cold") == pytest.approx(98.034)
    assert datasheet.at_corner(values, "transimpedance", "ss_hot") is None
    assert datasheet.at_corner(values, "transimpedance_fast_hot", "ff_cold") is None


def test_sampled_row_gives_its_worst_in_either_order():
    values = datasheet.read_values(CASES / "values.csv")
    largest = lambda entries: max(entries, key=abs)
    for _ in range(2):
        assert datasheet.at_corner(values, "offset", "tt", largest) == pytest.approx(-7.2177)
        assert datasheet.at_corner(values, "offset", "tt", max) == pytest.approx(3.5459)
        assert datasheet.at_corner(values, "offset", "tt", min) == pytest.approx(-7.2177)
        values["offset"].reverse()


def test_numbers_keep_four_digits():
    assert datasheet.number(97.996) == "98.00"
    assert datasheet.number(1204.4) == "1204"
    assert datasheet.number(-0.01446) == "-0.01446"
    assert datasheet.number(None) == "–"


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / "garbled.csv")
    (tmp_path / "other.csv").write_text("name,value\nx,1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "other.csv")


def test_model_figures_must_all_be_there(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    lines = [f"{name} = 1.5" for name, _ in datasheet.MODEL_FIGURES]
    (folder / "command.log").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=datasheet.MODEL_FIGURES[-1][0]):
        datasheet.model_figures(tmp_path, "tt")
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    assert datasheet.model_figures(tmp_path, "tt")["fl_error_pct"] == 1.5


def test_run_of_another_tree_is_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    Path("deck.sp").write_text("* deck\n")
    digest = "0" * 64
    Path("run").mkdir()
    Path("run/report.json").write_text(json.dumps({"verdict": "PASS", "inputs": {"deck.sp": digest}}))
    with pytest.raises(datasheet.DatasheetError, match="deck.sp"):
        datasheet.check_inputs("run")
    assert datasheet.verdict("run") == "SIGNOFF PASS"


def test_mode_figures_come_from_their_own_logs(tmp_path):
    for bench, log, name, _, _ in datasheet.MODE_FIGURES:
        folder = tmp_path / "spec" / bench / "ss_hot"
        folder.mkdir(parents=True, exist_ok=True)
        with (folder / log).open("a") as handle:
            handle.write(f"{name} = {len(name)}\n")
    found = datasheet.mode_figures(tmp_path, "ss_hot")
    assert found[("two_lane_data", "power_mw")] == len("power_mw")
    assert found[("wake_up", "acquire_us")] == len("acquire_us")
    (tmp_path / "spec" / "wake_up" / "ss_hot" / "post.log").write_text("errors = 0\n")
    with pytest.raises(datasheet.DatasheetError, match="acquire_us"):
        datasheet.mode_figures(tmp_path, "ss_hot")
