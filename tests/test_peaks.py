"""Tests of the enable peak measurement."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import settle  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def figures(capsys, *arguments):
    assert settle.main(["settle.py", *arguments]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name] = float(value)
    return printed


def test_known_peaks_on_each_edge():
    print("checking each edge against the peaks written into peaks_known.txt")
    first, second = settle.enable_peaks(settle.read_table(CASES / "peaks_known.txt"))

    # OUT3 reaches -13 uA against -10 uA, ignoring a +20 uA reverse glitch on OUT5 and a late spike on OUT1.
    # The gate peaks 1.8 us after the edge, and a gate spike 2.5 us after it falls outside the window.
    assert first["out_ratio"] == pytest.approx(1.3, rel=1e-3)
    assert first["out_name"] == "i(vl3)"
    assert first["pa_ratio"] == pytest.approx(1.4, rel=1e-3)
    assert first["gate_v"] == pytest.approx(0.95, rel=1e-3)

    # the second edge settles to its own final values, -8 uA and 1.2 mA
    assert second["out_ratio"] == pytest.approx(1.5, rel=1e-3)
    assert second["out_name"] == "i(vl6)"
    assert second["pa_ratio"] == pytest.approx(1.25, rel=1e-3)
    assert second["gate_v"] == pytest.approx(0.9, rel=1e-3)


def test_worst_edge_in_both_orders(capsys):
    print("checking that the worst edge wins whichever edge it is")
    known = figures(capsys, "--peaks", str(CASES / "peaks_known.txt"))
    assert known["peak_out_edge1_ratio"] == pytest.approx(1.3, rel=1e-3)
    assert known["peak_out_ratio"] == pytest.approx(1.5, rel=1e-3)
    assert known["peak_pa_ratio"] == pytest.approx(1.4, rel=1e-3)
    assert known["peak_gate_v"] == pytest.approx(0.95, rel=1e-3)

    reverse = figures(capsys, "--peaks", str(CASES / "peaks_reversed.txt"))
    assert reverse["peak_out_edge2_ratio"] == pytest.approx(1.2, rel=1e-3)
    assert reverse["peak_out_ratio"] == pytest.approx(1.5, rel=1e-3)
    assert reverse["peak_pa_ratio"] == pytest.approx(1.35, rel=1e-3)
    assert reverse["peak_gate_v"] == pytest.approx(1.05, rel=1e-3)


def test_worst_output_in_both_orders():
    print("checking that the worst output wins wherever it sits among the eight")
    table = settle.read_table(CASES / "peaks_known.txt")
    mirrored = {name: table[name] for name in ("time", "v(en)", "i(vipa)", "v(gate)")}
    for number in range(8):
        mirrored[f"i(vl{number})"] = table[f"i(vl{7 - number})"]
    first, second = settle.enable_peaks(mirrored)
    assert first["out_name"] == "i(vl4)"
    assert first["out_ratio"] == pytest.approx(1.3, rel=1e-3)
    assert second["out_name"] == "i(vl1)"
    assert second["out_ratio"] == pytest.approx(1.5, rel=1e-3)


def test_settling_ignores_the_gate_column():
    print("checking that v(gate) does not enter the settling time")
    table = settle.read_table(CASES / "peaks_known.txt")
    before = settle.enable_settling(table)
    table["v(gate)"] = [value * 3.0 for value in table["v(gate)"]]
    assert settle.enable_settling(table) == before


@pytest.mark.parametrize("column", ["i(vipa)", "v(gate)", "i(vl7)"])
def test_missing_column_fails(column):
    print(f"checking that a table without {column} is refused")
    table = settle.read_table(CASES / "peaks_known.txt")
    del table[column]
    with pytest.raises(settle.MeasureError):
        settle.enable_peaks(table)


def test_zero_final_current_fails():
    print("checking that a PA current of zero at the end has no ratio")
    table = settle.read_table(CASES / "peaks_known.txt")
    table["i(vipa)"][-1] = 0.0
    with pytest.raises(settle.MeasureError):
        settle.enable_peaks(table)


@pytest.mark.parametrize("case", ["peaks_no_gate.txt", "settle_garbled.txt", "settle_short_row.txt", "settle_empty.txt"])
def test_bad_file_fails(case):
    print(f"checking that {case} fails the peak measurement")
    assert settle.main(["settle.py", "--peaks", str(CASES / case)]) == 1


def test_missing_file_fails(tmp_path):
    assert settle.main(["settle.py", "--peaks", str(tmp_path / "absent.txt")]) == 1


def test_unknown_option_fails():
    assert settle.main(["settle.py", "--peak", str(CASES / "peaks_known.txt")]) == 1
