"""Tests of the datasheet plots' measurements."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402
from wrdata import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def ramp_table(step=10e-9, stop=70e-6):
    count = int(stop / step) + 1
    return [index * step for index in range(count)]


def test_window_mean_of_a_ramp():
    print("checking the mean of a ramp against its midpoint")
    time = ramp_table(stop=1e-6)
    values = [2e6 * moment for moment in time]
    assert plots.window_mean(time, values, 0.2e-6, 0.6e-6) == pytest.approx(0.8, rel=1e-6)


def test_window_mean_needs_samples():
    print("checking that an empty window fails")
    with pytest.raises(MeasureError):
        plots.window_mean([0.0, 1.0], [1.0, 1.0], 0.3, 0.4)


def test_edge_is_normalised_to_final_and_shifted():
    print("checking a sink that doubles after the edge")
    time = ramp_table(stop=21e-6)
    values = [-5e-6 if moment < plots.EDGE + 1e-6 else -10e-6 for moment in time]
    moments, ratios = plots.normalised_edge({"time": time, "i(vl0)": values}, "i(vl0)")
    assert moments[0] == pytest.approx(-0.2, abs=0.011)
    before = [ratio for moment, ratio in zip(moments, ratios) if moment < 0.99]
    after = [ratio for moment, ratio in zip(moments, ratios) if moment > 1.01]
    assert before and after
    assert all(ratio == pytest.approx(0.5) for ratio in before)
    assert all(ratio == pytest.approx(1.0) for ratio in after)


def compliance_table(gain):
    """Outputs that follow 1 + gain (V - 0.9) through the steps of the compliance bench."""
    time = ramp_table()
    sweep = []
    for moment in time:
        if moment <= plots.STEP_START + 20e-9:
            sweep.append(0.9)
        else:
            step = min(int((moment - plots.STEP_START - 20e-9) / plots.STEP), plots.STEPS - 1)
            sweep.append(0.35 + 0.05 * step)
    table = {"time": time, "v(sweep)": sweep}
    for number in range(8):
        table[f"i(vm{number})"] = [10e-6 * (1 + gain[number] * (volts - 0.9)) for volts in sweep]
    return table


def test_compliance_steps_known_slope():
    print("checking that a 1%/V output reads 0.6% at 1.5 V and -0.55% at 0.35 V")
    gain = [0.01] * 7 + [-0.02]
    voltages, deviations = plots.compliance_steps(compliance_table(gain))
    assert voltages[0] == pytest.approx(0.35)
    assert voltages[-1] == pytest.approx(1.5)
    assert deviations["i(vm0)"][0] == pytest.approx(-0.55, rel=1e-3)
    assert deviations["i(vm0)"][-1] == pytest.approx(0.6, rel=1e-3)
    assert deviations["i(vm7)"][-1] == pytest.approx(-1.2, rel=1e-3)


def test_compliance_needs_eight_outputs():
    print("checking that a table with a missing output fails")
    table = compliance_table([0.0] * 8)
    del table["i(vm3)"]
    with pytest.raises(MeasureError):
        plots.compliance_steps(table)


def test_read_figures_takes_the_last_value(tmp_path):
    print("checking figures of an ngspice log")
    log = tmp_path / "run.log"
    log.write_text("iout0_ua = 1.0e+01\nnoise line\nipa_ma = 1.2\nipa_ma = 1.0\n")
    assert plots.read_figures(log) == {"iout0_ua": 10.0, "ipa_ma": 1.0}


def test_read_figures_refuses_garbled(tmp_path):
    print("checking that a figure that is not a number fails")
    log = tmp_path / "run.log"
    log.write_text("iout0_ua = 1.0e+0x\n")
    with pytest.raises(MeasureError):
        plots.read_figures(log)
    with pytest.raises(MeasureError):
        plots.read_figures(tmp_path / "missing.log")


def test_sample_figures_in_sample_order(tmp_path):
    print("checking that samples are read in their own order and a missing figure fails")
    for number, value in [(10, 3.0), (2, 2.0), (1, 1.0)]:
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        (folder / "run.log").write_text(f"ipa_ma = {value}\n")
    assert plots.sample_figures(tmp_path, ["ipa_ma"]) == {"ipa_ma": [1.0, 2.0, 3.0]}
    with pytest.raises(MeasureError):
        plots.sample_figures(tmp_path, ["irep_ua"])
    with pytest.raises(MeasureError):
        plots.sample_figures(tmp_path / "none", ["ipa_ma"])


def test_spread_known_answer():
    print("checking mean and sample sigma of 2, 4, 4, 4, 5, 5, 7, 9")
    mean, sigma = plots.spread([2, 4, 4, 4, 5, 5, 7, 9])
    assert mean == pytest.approx(5.0)
    assert sigma == pytest.approx(2.138089935, rel=1e-6)
    with pytest.raises(MeasureError):
        plots.spread([1.0])


def test_trim_readings_in_code_order(tmp_path):
    print("checking that trim readings come back by code whatever the line order")
    path = tmp_path / "trim.csv"
    lines = ["code,iout0_ua"] + [f"{code},{7.0 + 0.1 * code:.3f}" for code in reversed(range(64))]
    path.write_text("\n".join(lines) + "\n")
    readings = plots.trim_readings(path)
    assert readings[0] == pytest.approx(7.0)
    assert readings[32] == pytest.approx(10.2)
    assert readings[63] == pytest.approx(13.3)


def test_trim_readings_refuse_bad_files(tmp_path):
    print("checking that a missing, short, repeated or garbled trim file fails")
    good = ["code,iout0_ua"] + [f"{code},10.0" for code in range(64)]
    cases = {
        "short": good[:-1],
        "repeated": good[:-1] + ["62,10.0"],
        "garbled": good[:-1] + ["63,ten"],
        "headless": good[1:],
    }
    for name, lines in cases.items():
        path = tmp_path / f"{name}.csv"
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(MeasureError):
            plots.trim_readings(path)
    with pytest.raises(MeasureError):
        plots.trim_readings(tmp_path / "missing.csv")
