"""Tests of the trim search and the trim bench's measurements."""

import math
import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim_bench as bench  # noqa: E402
from wrdata import MeasureError, read_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
STEP = 2e-9


def linear(first, step):
    return [first + step * code for code in range(bench.CODES)]


def largest_below_then_nearer(readings, target=bench.TARGET):
    """The search's answer on a rising curve, by looking at every code."""
    below = [code for code, value in enumerate(readings) if value <= target]
    code = max(below) if below else 0
    if code < bench.CODES - 1 and abs(readings[code + 1] - target) < abs(readings[code] - target):
        code += 1
    return code


def code_at(moment):
    if moment < bench.code_edge(1):
        return 0
    return min(bench.CODES - 1, int((moment - bench.SWEEP_START) / bench.CODE_WINDOW))


def sweep_table(readings, taus=None, pins=None):
    """Sweep waveforms with OUT0 settling to each reading with its own time constant, sinks negative."""
    taus = taus or [20e-9] * bench.CODES
    pins = pins or list(range(bench.CODES))
    moments = [index * STEP for index in range(int(round(bench.SWEEP_STOP / STEP)) + 1)]
    current, levels = [], [[] for _ in range(bench.BITS)]
    for moment in moments:
        code = code_at(moment)
        if code == 0:
            value = readings[0]
        else:
            edge = bench.code_edge(code)
            value = readings[code] + (readings[code - 1] - readings[code]) * math.exp(-(moment - edge) / taus[code])
        current.append(-value)
        for bit in range(bench.BITS):
            levels[bit].append(VDD if (pins[code] >> bit) & 1 else 0.0)
    table = {"time": moments, "v(vdd)": [VDD] * len(moments), "i(vl0)": current}
    table.update({f"v(trim{bit})": levels[bit] for bit in range(bench.BITS)})
    return table


# production search

def test_search_keeps_the_next_code_when_it_is_nearer():
    print("checking 7.0 uA + 0.095 uA a code: code 31 reads 9.945 uA, code 32 10.04 uA")
    figures = bench.trim_figures(linear(7.0e-6, 0.095e-6))
    assert figures["code"] == 32
    assert figures["trimmed_signed_pct"] == pytest.approx(0.4, abs=1e-6)
    assert figures["trimmed_err_pct"] == pytest.approx(0.4, abs=1e-6)


def test_search_keeps_its_code_when_the_next_is_farther():
    print("checking 7.02 uA + 0.095 uA a code: code 31 reads 9.965 uA, code 32 10.06 uA")
    figures = bench.trim_figures(linear(7.02e-6, 0.095e-6))
    assert figures["code"] == 31
    assert figures["trimmed_signed_pct"] == pytest.approx(-0.35, abs=1e-6)
    assert figures["trimmed_err_pct"] == pytest.approx(0.35, abs=1e-6)


def test_search_matches_every_code_on_rising_curves():
    print("checking the bit search against a look at every code on 200 seeded rising curves")
    draw = random.Random(5)
    for _ in range(200):
        readings = [draw.uniform(6.0e-6, 10.5e-6)]
        for _ in range(bench.CODES - 1):
            readings.append(readings[-1] + draw.uniform(0.01e-6, 0.2e-6))
        assert bench.successive_approximation(readings) == largest_below_then_nearer(readings)


def test_search_follows_the_bits_on_a_falling_step():
    print("checking that a high reading at code 32 sends the search below 32 though codes 33 to 37 read lower")
    readings = linear(7.0e-6, 0.08e-6)
    readings[32] = 10.2e-6
    assert bench.successive_approximation(readings) == 32
    assert largest_below_then_nearer(readings) != 32


def test_search_stays_in_range():
    print("checking a part above 10 uA at every code and one below it at every code")
    assert bench.successive_approximation(linear(10.5e-6, 0.1e-6)) == 0
    assert bench.successive_approximation(linear(4.0e-6, 0.05e-6)) == bench.CODES - 1


# steps and gains

@pytest.mark.parametrize("small, large", [(5, 40), (40, 5)])
def test_step_range_in_both_orders(small, large):
    print(f"checking a 0.05 uA step from code {small} and a 0.15 uA step from code {large}")
    steps = [0.1e-6] * (bench.CODES - 1)
    steps[small], steps[large] = 0.05e-6, 0.15e-6
    readings = [7.0e-6]
    for step in steps:
        readings.append(readings[-1] + step)
    figures = bench.trim_figures(readings)
    at_code = readings[figures["code"]]
    assert figures["least_code"] == small
    assert figures["most_code"] == large
    assert figures["step_min_pct"] == pytest.approx(100 * 0.05e-6 / at_code, rel=1e-6)
    assert figures["step_max_pct"] == pytest.approx(100 * 0.15e-6 / at_code, rel=1e-6)


def test_falling_step_is_the_smallest():
    print("checking that a step of -0.02 uA is taken as the smallest, with its sign")
    readings = linear(7.0e-6, 0.1e-6)
    readings[20] = readings[19] - 0.02e-6
    (least, code), _ = bench.step_range(readings)
    assert code == 19
    assert least == pytest.approx(-0.02e-6, rel=1e-6)


def test_gains_against_code_32():
    print("checking I(0)/I(32) and I(63)/I(32) on a known curve")
    figures = bench.trim_figures(linear(6.8e-6, 0.1e-6))
    assert figures["gain_low"] == pytest.approx(6.8 / 10.0, rel=1e-9)
    assert figures["gain_high"] == pytest.approx(13.1 / 10.0, rel=1e-9)
    assert figures["iout_code32_ua"] == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("readings, reason", [
    (linear(7e-6, 0.1e-6)[:-1], "63 readings"),
    (linear(7e-6, 0.1e-6)[:31] + [float("nan")] + linear(7e-6, 0.1e-6)[32:], "a reading that is not a number"),
    ([0.0] + linear(7e-6, 0.1e-6)[1:], "a core that carries no current at code 0"),
])
def test_bad_readings_fail(readings, reason):
    print(f"checking that {reason} fails")
    with pytest.raises(MeasureError):
        bench.trim_figures(readings)


# readings from the sweep waveforms

def test_readings_from_settling_waveforms():
    print("checking the readings of a sweep that settles with 20 ns in each window")
    readings = linear(6.9e-6, 0.1e-6)
    measured = bench.code_readings(sweep_table(readings))
    assert measured == pytest.approx(readings, rel=1e-6)


def test_readings_from_the_known_file():
    print("checking the sweep of trim_sweep_known.txt, 6.98 uA + 0.1 uA a code")
    readings = bench.code_readings(read_table(CASES / "trim_sweep_known.txt"))
    assert readings == pytest.approx(linear(6.98e-6, 0.1e-6), rel=1e-9)
    figures = bench.trim_figures(readings)
    assert figures["code"] == 30
    assert figures["trimmed_signed_pct"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["step_min_pct"] == pytest.approx(100 * 0.1 / 9.98, rel=1e-6)


def test_bits_in_another_order_fail():
    print("checking that pins carrying the code's bits reversed fail")
    reversed_codes = [int(f"{code:06b}"[::-1], 2) for code in range(bench.CODES)]
    with pytest.raises(MeasureError, match="pins carry code"):
        bench.code_readings(sweep_table(linear(7e-6, 0.1e-6), pins=reversed_codes))


def test_short_sweep_fails():
    print("checking that a sweep which stops at 20 us fails")
    with pytest.raises(MeasureError, match="outside the waveform"):
        bench.code_readings(read_table(CASES / "trim_sweep_short.txt"))


def test_garbled_sweep_fails():
    print("checking that a sweep with a garbled current fails")
    with pytest.raises(MeasureError, match="not a number"):
        read_table(CASES / "trim_sweep_garbled.txt")


def test_sweep_without_out0_fails():
    print("checking that a sweep without OUT0's current fails")
    table = sweep_table(linear(7e-6, 0.1e-6))
    del table["i(vl0)"]
    with pytest.raises(MeasureError, match="no column"):
        bench.code_readings(table)


# code step settling

def test_code_settling_is_ln10_tau():
    print("checking that equal steps settling with 40 ns reach a tenth of a step in 92 ns")
    readings = linear(7e-6, 0.1e-6)
    settled, _ = bench.code_settling(sweep_table(readings, taus=[40e-9] * bench.CODES), readings)
    assert settled == pytest.approx(40e-9 * math.log(10), abs=3e-9)


@pytest.mark.parametrize("slow", [3, 50])
def test_slowest_code_step_wins(slow):
    print(f"checking that a 100 ns step into code {slow} sets the time against 20 ns elsewhere")
    taus = [20e-9] * bench.CODES
    taus[slow] = 100e-9
    readings = linear(7e-6, 0.1e-6)
    settled, code = bench.code_settling(sweep_table(readings, taus=taus), readings)
    assert code == slow
    assert settled == pytest.approx(100e-9 * math.log(10), abs=3e-9)


def test_unsettled_window_takes_the_whole_window():
    print("checking that a 3 uA step still moving at the end of its window counts the whole window")
    taus = [20e-9] * bench.CODES
    taus[10] = 2e-6
    readings = linear(7e-6, 0.1e-6)
    readings[10:] = [value + 3e-6 for value in readings[10:]]
    table = sweep_table(readings, taus=taus)
    settled, code = bench.code_settling(table, bench.code_readings(table))
    assert code == 10
    assert settled == pytest.approx(bench.CODE_WINDOW, abs=3e-9)


# held code

def static_table(pa, replica, out0=10e-6):
    moments = [bench.HELD_STATIC[0] - 1e-6 + index * 10e-9 for index in range(201)]
    table = {"time": moments, "i(vipa)": [pa] * len(moments), "i(vl0)": [-out0] * len(moments)}
    if replica is not None:
        table[bench.REPLICA] = [replica] * len(moments)
    return table


def test_held_ratio_from_the_replica_meter():
    print("checking 1.02 mA against 50 times 20 uA on the replica's meter, +2%, and 0.98 mA, -2%")
    static = bench.held_static(static_table(1.02e-3, 20e-6))
    assert static["replica"] == pytest.approx(20e-6, rel=1e-9)
    assert static["out0"] == pytest.approx(10e-6, rel=1e-9)
    assert bench.ratio_error_pct(static["pa"], static["replica"]) == pytest.approx(2.0, abs=1e-6)
    assert bench.ratio_error_pct(0.98e-3, 20e-6) == pytest.approx(-2.0, abs=1e-6)


def test_held_ratio_from_the_known_file():
    print("checking trim_held_known.txt: 1.03 mA against a replica ramp from 19 uA to 21 uA, +3%")
    static = bench.held_static(read_table(CASES / "trim_held_known.txt"))
    assert static["replica"] == pytest.approx(20e-6, rel=1e-9)
    assert static["pa"] == pytest.approx(1.03e-3, rel=1e-9)
    assert static["out0"] == pytest.approx(10e-6, rel=1e-9)
    assert bench.ratio_error_pct(static["pa"], static["replica"]) == pytest.approx(3.0, abs=1e-6)


def test_held_ratio_without_the_replica_meter_fails():
    print("checking that a run without the replica meter's current fails")
    with pytest.raises(MeasureError, match="no column"):
        bench.held_static(static_table(1.02e-3, None))


def test_garbled_held_run_fails():
    print("checking that a held run with a garbled replica current fails")
    with pytest.raises(MeasureError, match="not a number"):
        read_table(CASES / "trim_held_garbled.txt")


def test_reversed_replica_fails():
    print("checking that a replica current of the wrong sign fails")
    static = bench.held_static(static_table(1.02e-3, -20e-6))
    with pytest.raises(MeasureError, match="replica carries"):
        bench.ratio_error_pct(static["pa"], static["replica"])


# analog top

def test_top_and_analog_are_copied():
    print("checking that bias_top and bias_analog are both copied, without the .include lines")
    lines = bench.top_subcircuits(CASES / "trim_top_known.spice")
    assert [line.split()[:2] for line in lines if line.lower().startswith(".subckt")] == \
        [[".subckt", "bias_top"], [".subckt", "bias_analog"]]
    assert sum(line.lower().startswith(".ends") for line in lines) == 2
    assert not any(line.lower().startswith(".include") for line in lines)
    analog = next(line for line in lines if line.lower().startswith(".subckt bias_analog"))
    assert analog.split()[-4:] == ["GATE", "PAD", "GATE_REPLICA", "VSS_REPLICA"]


def test_top_without_analog_fails():
    print("checking that a top file without bias_analog fails")
    with pytest.raises(MeasureError, match="bias_analog 0 times"):
        bench.top_subcircuits(CASES / "trim_top_no_analog.spice")


def compliance_table(deviations):
    """Outputs at -10 uA that move by the given share at the listed (output, step) pairs."""
    moments = [index * 10e-9 for index in range(int(round(bench.COMPLIANCE_STOP / 10e-9)) + 1)]
    table = {"time": moments}
    for number in range(8):
        values = []
        for moment in moments:
            # a step's last sample is the one at its end, where the deck's ramp to the next level starts
            step = math.ceil((moment - bench.COMPLIANCE_FIRST) / bench.COMPLIANCE_DWELL - 1e-9) - 1

            share = deviations.get((number, step), 0.0)
            values.append(-10e-6 * (1 + share))
        table[f"i(vm{number})"] = values
    return table


@pytest.mark.parametrize("larger, smaller", [((3, 5), (6, 20)), ((6, 20), (3, 5))])
def test_compliance_worst_in_both_orders(larger, smaller):
    print(f"checking -1.5% on OUT{larger[0]} against +0.7% on OUT{smaller[0]}")
    deviation, number, level = bench.compliance_deviation(compliance_table({larger: -0.015, smaller: 0.007}))
    assert deviation == pytest.approx(1.5, abs=1e-6)
    assert number == larger[0]
    assert level == pytest.approx(bench.COMPLIANCE_LEVELS[larger[1]])


# run kind and conditions

def test_sample_and_corner_runs():
    print("checking that a seeded run with mismatch on is a sample and an unseeded one with it off a corner")
    assert bench.is_sample({"SIGNOFF_SEED": "7"}, CASES / "trim_header_sample.spice")
    assert not bench.is_sample({"SIGNOFF_SEED": ""}, CASES / "trim_header_corner.spice")
    assert not bench.is_sample({}, CASES / "trim_header_corner.spice")


@pytest.mark.parametrize("environment, header", [
    ({"SIGNOFF_SEED": "3"}, "trim_header_corner.spice"),
    ({"SIGNOFF_SEED": ""}, "trim_header_sample.spice"),
    ({"SIGNOFF_SEED": "3"}, "trim_header_no_switch.spice"),
])
def test_unclear_run_kind_fails(environment, header):
    print(f"checking that seed {environment['SIGNOFF_SEED']!r} with {header} fails")
    with pytest.raises(MeasureError):
        bench.is_sample(environment, CASES / header)


def test_corner_conditions_need_numbers():
    print("checking that the corner's supply and temperature are read as numbers")
    conditions = bench.corner_conditions({"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-40"})
    assert conditions == {"process": "ss", "vdd": 1.62, "temp": -40.0}
    with pytest.raises(MeasureError):
        bench.corner_conditions({"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "", "SIGNOFF_TEMP": "-40"})


# deck

def test_sweep_pins_step_through_every_code():
    print("checking the trim pin sources against each code at the middle of its window")
    sources = bench.trim_sweep_sources()
    levels = []
    for bit in range(bench.BITS):
        text = sources.split(f"vtrim{bit} ")[1].split(")")[0].split("pwl(")[1].replace("+", " ")
        words = text.replace("{vdd}", str(VDD)).split()
        points = [(float(words[index]), float(words[index + 1])) for index in range(0, len(words), 2)]
        levels.append(points)
    for code in range(bench.CODES):
        middle = sum(bench.read_span(code)) / 2
        on_pins = 0
        for bit, points in enumerate(levels):
            value = [level for moment, level in points if moment <= middle][-1]
            on_pins |= (value > VDD / 2) << bit
        assert on_pins == code


# command

def test_failed_simulation_exits_non_zero_without_figures(tmp_path, monkeypatch, capsys):
    print("checking that a failed sweep ends the bench with code 1 and no figure")
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(CASES / "trim_header_corner.spice"),
                        "SIGNOFF_NETLIST": str(CASES / "trim_top_known.spice"), "SIGNOFF_SEED": "",
                        "SIGNOFF_CORNER": "ss_cold", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.62",
                        "SIGNOFF_TEMP": "-40"}.items():
        monkeypatch.setenv(name, value)

    def failed(*arguments):
        raise bench.SimulationError("ngspice stopped with code 1 on sweep.sp")

    monkeypatch.setattr(bench, "run", failed)
    assert bench.main() == 1
    printed = capsys.readouterr().out
    assert "trim_bench.py failed" in printed
    assert " = " not in printed


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    print("checking that the bench without signoff's settings fails")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    assert " = " not in capsys.readouterr().out
