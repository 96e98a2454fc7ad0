"""Tests of the rail excursion measurement."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import excursion  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def printed(capsys, path):
    assert excursion.main(["excursion.py", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    net = next(line.split(": ", 1)[1] for line in lines if line.startswith("worst net: "))
    return figures, net


def test_known_excursion_above_the_supply(capsys):
    print("checking 2.3 V on fs against a supply raised to 1.9 V at 2 us")
    figures, net = printed(capsys, CASES / "excursion_known.txt")

    # the mirror net at 2.6 V and the supply current are not bias_core nets
    assert figures["excursion_mv"] == pytest.approx(400.0, abs=0.1)
    assert net == "xdut.xanalog.xcore.fs"
    assert figures["excursion_time_us"] == pytest.approx(2.0, abs=1e-3)


def test_below_ground_wins_in_the_other_order(capsys):
    print("checking that a port 0.6 V below ground beats an inner node 0.4 V above the supply")
    figures, net = printed(capsys, CASES / "excursion_below.txt")
    assert figures["excursion_mv"] == pytest.approx(600.0, abs=0.1)
    assert net == "xdut.xanalog.run"
    assert figures["excursion_time_us"] == pytest.approx(3.0, abs=1e-3)


def test_nets_inside_the_rails_give_a_negative_figure(capsys):
    print("checking that the least margin is printed when no net leaves the rails")
    figures, net = printed(capsys, CASES / "excursion_inside.txt")
    assert figures["excursion_mv"] == pytest.approx(-20.0, abs=0.1)
    assert net == "xdut.xanalog.en_off"


def test_extracted_net_names_count(capsys):
    print("checking a Magic net name of the core, past a core branch current and a device body node")
    figures, net = printed(capsys, CASES / "excursion_extracted.txt")
    assert figures["excursion_mv"] == pytest.approx(250.0, abs=0.1)
    assert net == "xdut.xanalog.xcore.a_1200_340#"
    assert figures["excursion_time_us"] == pytest.approx(2.0, abs=1e-3)


def test_explicit_vector_names_read_alike():
    print("checking a table written as v(name) columns")
    table = excursion.read_table(CASES / "excursion_known.txt")
    named = {(name if name == "time" or "#" in name else f"v({name})"): column for name, column in table.items()}
    volts, net, moment = excursion.worst_excursion(named)
    assert volts == pytest.approx(0.4, abs=1e-4)
    assert net == "xdut.xanalog.xcore.fs"


def test_repeated_scale_is_dropped():
    table = excursion.read_table(CASES / "excursion_known.txt")
    assert list(table).count("time") == 1
    assert len(table["time"]) == 5


@pytest.mark.parametrize("case", [
    "excursion_no_core.txt",
    "excursion_no_port.txt",
    "excursion_no_names.txt",
    "excursion_garbled.txt",
    "excursion_twice.txt",
    "settle_short_row.txt",
    "settle_empty.txt",
])
def test_bad_file_fails(case):
    print(f"checking that {case} is refused")
    assert excursion.main(["excursion.py", str(CASES / case)]) == 1


def test_missing_file_fails(tmp_path):
    assert excursion.main(["excursion.py", str(tmp_path / "absent.txt")]) == 1
