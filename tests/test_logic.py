"""Tests of the sequencer bench's result reading."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_known_counts():
    print("reading the counts of a sequence bench log")
    counts = logic.read_counts((CASES / "seq_bench_known.txt").read_text(), ["checks", "overlaps", "failures"])
    assert counts == {"checks": 118, "overlaps": 2, "failures": 7}


def test_garbled_count_fails():
    print("checking that a count that is not a number fails")
    with pytest.raises(logic.BenchError):
        logic.read_counts((CASES / "seq_bench_garbled.txt").read_text(), ["failures"])


def test_missing_count_fails():
    print("checking that a bench that stopped early fails")
    text = (CASES / "seq_bench_known.txt").read_text()
    with pytest.raises(logic.BenchError):
        logic.read_counts(text, ["unknown_outputs"])
    with pytest.raises(logic.BenchError):
        logic.read_counts("", ["failures"])


def test_repeated_count_fails():
    print("checking that a count printed twice fails")
    with pytest.raises(logic.BenchError):
        logic.read_counts("failures = 0\nfailures = 3\n", ["failures"])


def test_icarus_version():
    print("reading the Icarus version")
    assert logic.icarus_major("Icarus Verilog version 13.0 (stable) (v13_0)\n") == 13
    assert logic.icarus_major("Icarus Verilog version 11.0 (stable) ()\n") == 11
    with pytest.raises(logic.BenchError):
        logic.icarus_major("iverilog: command not found")


def test_missing_netlist_fails(tmp_path):
    print("checking that the bench fails without its netlist")
    assert logic.main(["--work", str(tmp_path), "--netlist", str(tmp_path / "none.v")]) != 0
