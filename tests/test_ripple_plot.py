"""Tests of the ripple sweep's record table."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import ripple_plot  # noqa: E402
from wrdata import MeasureError  # noqa: E402

HEADER = " frequency     gate_mv       out_pct       pa_pct\n"


def write_sweep(folder, corner, rows, header=HEADER):
    path = folder / "spec" / "ripple_sweep" / corner
    path.mkdir(parents=True)
    (path / "ripple_sweep.txt").write_text(header + "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows))


def test_table_keeps_each_corner_in_its_own_columns(tmp_path):
    write_sweep(tmp_path, "tt", [(1e5, 2.5, 0.7, 0.8), (1e6, 1.5, 2.7, 3.9), (2e7, 1.1, 5.2, 8.5)])
    write_sweep(tmp_path, "ss_cold", [(1e5, 0.9, 1.1, 1.2), (1e6, 1.4, 4.4, 5.7), (2e7, 0.75, 8.4, 9.9)])
    text = ripple_plot.markdown(ripple_plot.read_corners(tmp_path), "2026-12-20", "make ripple-sweep")
    rows = [line for line in text.splitlines() if line.startswith("| ") and "MHz |" in line]
    assert rows[0] == "| 0.1 MHz | 2.5 | 0.7 | 0.8 | 0.9 | 1.1 | 1.2 |"
    assert rows[2] == "| 20 MHz | 1.1 | 5.2 | 8.5 | 0.75 | 8.4 | 9.9 |"
    assert "tt: GATE (mV) | tt: worst output (%) | tt: PA (%) | ss_cold: GATE (mV)" in text


def test_corners_in_the_other_order_swap_their_columns(tmp_path):
    write_sweep(tmp_path, "tt", [(1e6, 1.5, 2.7, 3.9), (2e7, 1.1, 5.2, 8.5)])
    write_sweep(tmp_path, "ss_cold", [(1e6, 1.4, 4.4, 5.7), (2e7, 0.75, 8.4, 9.9)])
    text = ripple_plot.markdown(ripple_plot.read_corners(tmp_path, ["ss_cold", "tt"]), "r", "c")
    assert "| 1 MHz | 1.4 | 4.4 | 5.7 | 1.5 | 2.7 | 3.9 |" in text


def test_different_grids_fail(tmp_path):
    write_sweep(tmp_path, "tt", [(1e6, 1.5, 2.7, 3.9), (2e7, 1.1, 5.2, 8.5)])
    write_sweep(tmp_path, "ss_cold", [(1e6, 1.4, 4.4, 5.7), (1e7, 0.75, 8.4, 9.9)])
    with pytest.raises(MeasureError, match="different frequencies"):
        ripple_plot.read_corners(tmp_path)


def test_missing_corner_fails(tmp_path):
    write_sweep(tmp_path, "tt", [(1e6, 1.5, 2.7, 3.9), (2e7, 1.1, 5.2, 8.5)])
    with pytest.raises(MeasureError, match="no waveform file"):
        ripple_plot.read_corners(tmp_path)


def test_missing_column_fails(tmp_path):
    write_sweep(tmp_path, "tt", [(1e6, 1.5, 2.7), (2e7, 1.1, 5.2)], header=" frequency gate_mv out_pct\n")
    with pytest.raises(MeasureError, match="no column pa_pct"):
        ripple_plot.read_sweep(tmp_path, "tt")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "spec" / "ripple_sweep" / "tt"
    path.mkdir(parents=True)
    (path / "ripple_sweep.txt").write_text(HEADER + " 1e6 1.5 2.7 3.9\n 2e7 1.1 nan 8.5\n")
    with pytest.raises(MeasureError, match="not finite"):
        ripple_plot.read_sweep(tmp_path, "tt")


def test_negative_figure_fails(tmp_path):
    write_sweep(tmp_path, "tt", [(1e6, 1.5, 2.7, 3.9), (2e7, -1.1, 5.2, 8.5)])
    with pytest.raises(MeasureError, match="negative"):
        ripple_plot.read_sweep(tmp_path, "tt")
