import csv
from pathlib import Path

import pytest

from alfrin.gmid import COLUMNS, TableError, load_table, width

CASES = Path(__file__).parent / "cases" / "gmid"

# square law: id = k/2 (W/L) Vov^2, so gm/ID = 2/Vov
K_PRIME = 200e-6
VT = 0.4


def square_law_table(path, length):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for step in range(1, 200):
            vov = 0.005 * step
            id_a = 0.5 * K_PRIME * 10.0 / length * vov**2
            writer.writerow([length, 0.6, VT + vov, id_a, K_PRIME * 10.0 / length * vov, 1e-6, 1e-14, 10.0])
    return path


@pytest.mark.parametrize("gm_id, drain_current, length", [(10, 100e-6, 1.0), (5, 1e-3, 0.5), (16, 20e-6, 2.0)])
def test_square_law_width(tmp_path, gm_id, drain_current, length):
    curves = load_table(square_law_table(tmp_path / "sq.csv", length))
    vov = 2 / gm_id
    expected = drain_current * length / (0.5 * K_PRIME * vov**2)
    assert width(curves, gm_id, drain_current, length) == pytest.approx(expected, rel=0.10)


def test_width_scales_with_current(tmp_path):
    curves = load_table(square_law_table(tmp_path / "sq.csv", 1.0))
    assert width(curves, 10, 200e-6, 1.0) == pytest.approx(2 * width(curves, 10, 100e-6, 1.0), rel=1e-6)


def test_higher_gm_id_needs_wider_device(tmp_path):
    curves = load_table(square_law_table(tmp_path / "sq.csv", 1.0))
    assert width(curves, 15, 100e-6, 1.0) > 2 * width(curves, 8, 100e-6, 1.0)


@pytest.mark.parametrize("case, message", [
    ("nan.csv", "not finite"),
    ("non_monotonic.csv", "does not fall"),
    ("missing_column.csv", "missing column"),
    ("empty.csv", "empty"),
    ("unreadable.csv", "unreadable"),
])
def test_garbled_tables_fail(case, message):
    with pytest.raises(TableError, match=message):
        load_table(CASES / case)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        load_table(tmp_path / "absent.csv")


def test_out_of_range_requests_fail(tmp_path):
    curves = load_table(square_law_table(tmp_path / "sq.csv", 1.0))
    with pytest.raises(TableError, match="outside"):
        width(curves, 500, 1e-6, 1.0)
    with pytest.raises(TableError, match="no curve"):
        width(curves, 10, 1e-6, 0.15)
    with pytest.raises(TableError, match="no curve"):
        width(curves, 10, 1e-6, 1.0, vds=0.3)
    with pytest.raises(TableError, match="positive"):
        width(curves, 10, -1e-6, 1.0)
