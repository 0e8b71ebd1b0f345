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


def level_run(root, name, assert_uapp, deassert_uapp, hysteresis_db):
    folder = root / "spec" / "los_levels" / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(
        f"assert step 1: 3.1 uApp, above\nassert_uapp = {assert_uapp}\ndeassert_uapp = {deassert_uapp}\n"
        f"hysteresis_db = {hysteresis_db}\n")


PLACES = (("tt", "tt", None, None), ("fast hot", "ff_cold", 100.0, 1.71))


def test_level_spread_from_the_samples_of_each_place(tmp_path):
    level_run(tmp_path, "tt", 3.0, 6.0, 6.02)
    for index, (low, high) in enumerate(((2.0, 5.0), (4.0, 7.0), (3.0, 9.0)), start=1):
        level_run(tmp_path, f"tt_sample_{index}", low, high, 1.0)
    level_run(tmp_path, "ff_cold_temp_100_vdd_1.71", 4.0, 8.0, 6.02)
    # a place at another supply must not join the crossing's samples
    level_run(tmp_path, "ff_cold_temp_100_vdd_1.89_sample_1", 40.0, 80.0, 6.02)
    levels = datasheet.los_levels(tmp_path, PLACES)
    nominal, spread = levels["tt"]
    assert nominal["assert_uapp"] == 3.0
    assert spread["assert_uapp"] == (pytest.approx(3.0), pytest.approx(1.0), 3)
    assert spread["deassert_uapp"][0] == pytest.approx(7.0)
    assert spread["deassert_uapp"][1] == pytest.approx(2.0)
    assert levels["fast hot"] == ({"assert_uapp": 4.0, "deassert_uapp": 8.0, "hysteresis_db": 6.02}, {})
    table = "\n".join(datasheet.los_levels_table(levels))
    # A less three sigma is 0, D plus three sigma 13
    assert "     - 0\n     - 13.00\n" in table


def test_level_spread_from_a_bench_of_one_level(tmp_path):
    level_run(tmp_path, "tt", 3.0, 6.0, 6.02)
    level_run(tmp_path, "ff_cold_temp_100_vdd_1.71", 4.0, 8.0, 6.02)
    for index, high in enumerate((7.0, 9.0), start=1):
        folder = tmp_path / "spec" / "los_deassert" / f"ff_cold_temp_100_vdd_1.71_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"deassert_uapp = {high}\n")
    nominal, spread = datasheet.los_levels(tmp_path, PLACES)["fast hot"]
    assert nominal["deassert_uapp"] == 8.0
    assert list(spread) == ["deassert_uapp"]
    assert spread["deassert_uapp"] == (pytest.approx(8.0), pytest.approx(2 ** 0.5), 2)
    row = "\n".join(datasheet.los_levels_table({"fast hot": (nominal, spread)}))
    # D plus three sigma is 8 + 3 x 1.414; the other spread cells stay empty
    assert f"     - {8 + 3 * 2 ** 0.5:.2f}\n" in row
    assert "     - 2\n" in row


def test_level_table_needs_every_place_and_readable_logs(tmp_path):
    level_run(tmp_path, "tt", 3.0, 6.0, 6.02)
    with pytest.raises(datasheet.DatasheetError, match="fast hot"):
        datasheet.los_levels(tmp_path, PLACES)
    level_run(tmp_path, "ff_cold_temp_100_vdd_1.71", 4.0, 8.0, 6.02)
    level_run(tmp_path, "tt_sample_1", 2.0, 5.0, 1.0)
    with pytest.raises(datasheet.DatasheetError, match="one sample"):
        datasheet.los_levels(tmp_path, PLACES)
    (tmp_path / "spec" / "los_levels" / "tt_sample_1" / "command.log").write_text("assert_uapp = x\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.los_levels(tmp_path, PLACES)
