"""Tests of the model fit and the burst charge measurement."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import long_record  # noqa: E402
import model_bench  # noqa: E402
import model_fit as fit  # noqa: E402
from wrdata import MeasureError, read_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 1e-9
VDD = 1.8


def state(moment, edges, t_dead, tau_on, tau_off):
    """First-order enable state after a dead time, falling with tau_off, for (on, off) edges."""
    level = 0.0
    for on, off in edges:
        if moment < on:
            break
        end = min(moment, off)
        if end - on > t_dead:
            level = 1 - math.exp(-(end - on - t_dead) / tau_on)
        else:
            level = 0.0
        if moment >= off:
            level *= math.exp(-(moment - off) / tau_off)
    return level


def enable(moment, edges):
    """Enable with 1 ns edges that cross half the supply exactly at each listed moment."""
    for on, off in edges:
        if on - 1e-9 < moment < off + 1e-9:
            return VDD * min(1.0, (moment - on) / 1e-9 + 0.5, (off - moment) / 1e-9 + 0.5)
    return 0.0


def pa_law(level):
    """A PA current that stays off until the gate passes 60% of its final value."""
    return max(0.0, level - 0.6) ** 2 / 0.16


def block_table(t_dead=0.3e-6, tau_on=0.1e-6, tau_off=3e-9, currents=None, slope=0.02, vg=0.7, rg=5e3, pa=1e-3):
    """Waveforms of a block run with known parameters, sinks negative as the decks write them."""
    currents = currents or [10e-6 + number * 0.1e-6 for number in range(8)]
    moments = [index * STEP for index in range(int(round(fit.BLOCK_STOP / STEP)) + 1)]
    edges = [(fit.BLOCK_ENABLE, fit.BLOCK_DISABLE)]
    table = {"time": moments, "v(en)": [enable(moment, edges) for moment in moments]}
    levels = [state(moment, edges, t_dead, tau_on, tau_off) for moment in moments]

    # hold voltages of the outputs and the probe
    def hold(moment):
        voltage = fit.BLOCK_HOLDS[0][0]
        for (_, _, step), (level, _, _) in zip(fit.BLOCK_HOLDS, fit.BLOCK_HOLDS[1:] + fit.BLOCK_HOLDS[:1]):
            if moment >= step:
                voltage = level
        return voltage

    pins = [hold(moment) for moment in moments]
    probe = fit.BLOCK_PROBE
    table["v(probe)"] = [probe["high"] if moment >= probe["step"] else probe["low"] for moment in moments]
    for number, current in enumerate(currents):
        table[f"i(vl{number})"] = [-current * (1 + slope * (pin - 0.9)) * level for pin, level in zip(pins, levels)]
        table[f"v(outi{number})"] = pins

    # the gate line behind rg, loaded by the probe resistor
    gate = []
    for level, probe_v in zip(levels, table["v(probe)"]):
        source = vg * level
        gate.append((source * probe["ohm"] + probe_v * rg) / (probe["ohm"] + rg))
    table["v(gate)"] = gate
    table["i(vipa)"] = [pa * pa_law(level) for level in levels]
    return table


def test_deficit_of_a_first_order_rise():
    print("checking that a 0.3 us dead time and a 0.1 us tau lack 0.4 us of charge")
    moments = [index * STEP for index in range(4001)]
    values = [state(moment, [(0.5e-6, 1)], 0.3e-6, 0.1e-6, 1e-9) * 7e-6 for moment in moments]
    assert fit.deficit(moments, values, 0.5e-6, 7e-6) == pytest.approx(0.4e-6, rel=0.01)


def test_solver_gives_back_a_known_dead_time_and_tau():
    print("checking that the fit finds 0.3 us, 0.1 us and 3 ns from a start at 0.15 us, 0.25 us and 8 ns")
    known = {"t_dead": 0.3e-6, "tau_on": 0.1e-6, "tau_off": 3e-9}

    def respond(parameters):
        figures = fit.block_figures(block_table(**parameters))
        return {name: figures[name] for name in ("out", "pa", "fall")}

    target = respond(known)
    found, _ = fit.solve_enable(target, respond, {"t_dead": 0.15e-6, "tau_on": 0.25e-6, "tau_off": 8e-9})
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=0.01), name


def test_block_figures_of_known_waveforms():
    print("checking currents, slope, gate source and deficits read from a synthetic block run")
    currents = [10e-6 + number * 0.1e-6 for number in range(8)]
    figures = fit.block_figures(block_table(currents=currents, slope=0.02, vg=0.7, rg=5e3))
    assert figures["currents"] == pytest.approx(currents, rel=1e-4)
    assert figures["lambda"] == pytest.approx(0.02, rel=1e-3)
    assert figures["vg"] == pytest.approx(0.7, rel=1e-4)
    assert figures["rg"] == pytest.approx(5e3, rel=1e-3)
    assert figures["out"] == pytest.approx(0.4e-6, rel=0.01)
    assert figures["fall"] == pytest.approx(3e-9, rel=0.02)
    assert figures["pa"] > figures["out"] + 0.05e-6
    assert figures["pa_static"] == pytest.approx(1e-3, rel=1e-6)


def test_line_fit_of_both_slopes():
    print("checking the current at 0.9 V and the slope, rising and falling")
    voltages = [0.5, 0.9, 1.4]
    for slope in (0.03, -0.03):
        currents = [12e-6 * (1 + slope * (voltage - 0.9)) for voltage in voltages]
        at_reference, found = fit.line_fit(voltages, currents)
        assert at_reference == pytest.approx(12e-6, rel=1e-9)
        assert found == pytest.approx(slope, rel=1e-9)


def test_gate_source_and_its_sign():
    print("checking 0.7 V behind 8 kOhm, and a gate that rises as it is loaded")
    unloaded = (0.7 - 8e3 * -10e-9, -10e-9)
    loaded = (0.7 - 8e3 * 1e-6, 1e-6)
    assert fit.gate_source(unloaded, loaded) == pytest.approx((0.7, 8e3), rel=1e-9)
    with pytest.raises(MeasureError):
        fit.gate_source(loaded, unloaded[:1] + (2e-6,))


def test_worst_error_in_both_orders():
    print("checking that the largest relative difference wins wherever it stands")
    small, large = (10.1, 10.0), (0.95, 1.0)
    assert fit.worst_error({"a": small, "b": large}) == (pytest.approx(5.0), "b")
    assert fit.worst_error({"a": large, "b": small}) == (pytest.approx(5.0), "a")


def test_burst_charges_of_known_waveforms():
    print("checking the 2 us and 5 us burst charges of a 10 uA sink with a 0.4 us deficit")
    moments = [index * 2e-9 for index in range(int(fit.BURST_STOP / 2e-9) + 1)]
    levels = [state(moment, fit.BURST_ON, 0.3e-6, 0.1e-6, 3e-9) for moment in moments]
    table = {"time": moments,
             "v(en)": [enable(moment, fit.BURST_ON) for moment in moments]}
    for number in range(8):
        table[f"i(vl{number})"] = [-10e-6 * level for level in levels]
    table["i(vipa)"] = [1e-3 * level for level in levels]
    figures = fit.burst_figures(table)
    assert figures["currents"][0] == pytest.approx(10e-6, rel=1e-4)
    assert figures["q_out0_2us"] == pytest.approx(10e-6 * (2e-6 - 0.4e-6 + 3e-9), rel=0.005)
    assert figures["q_out0_5us"] == pytest.approx(10e-6 * (5e-6 - 0.4e-6 + 3e-9), rel=0.005)
    assert figures["q_pa_5us"] == pytest.approx(1e-3 * (5e-6 - 0.4e-6 + 3e-9), rel=0.005)


def test_missing_burst_fails():
    print("checking that a run with one burst too few fails")
    moments = [index * 10e-9 for index in range(int(fit.BURST_STOP / 10e-9) + 1)]
    table = {"time": moments, "v(en)": [VDD if 1e-6 <= moment < 20e-6 else 0.0 for moment in moments]}
    for name in [*fit.OUTPUTS, "i(vipa)"]:
        table[name] = [0.0] * len(moments)
    with pytest.raises(MeasureError):
        fit.burst_figures(table)


def test_missing_column_fails():
    print("checking that a block run without the probe column fails")
    table = block_table()
    del table["v(probe)"]
    with pytest.raises(MeasureError):
        fit.block_figures(table)


def test_garbled_and_missing_tables_fail(tmp_path):
    print("checking that a garbled waveform and a missing one both fail")
    with pytest.raises(MeasureError):
        fit.block_figures(read_table(CASES / "model_garbled.txt"))
    with pytest.raises(MeasureError):
        read_table(tmp_path / "block.txt")


def test_solver_refuses_a_pa_that_does_not_lag():
    print("checking that a model whose PA deficit does not grow with tau_on stops the fit")

    def respond(parameters):
        return {"out": parameters["t_dead"] + parameters["tau_on"], "pa": parameters["t_dead"], "fall": 3e-9}

    with pytest.raises(MeasureError):
        fit.solve_enable({"out": 0.4e-6, "pa": 0.5e-6, "fall": 3e-9}, respond,
                         {"t_dead": 0.2e-6, "tau_on": 0.1e-6, "tau_off": 1e-9})


def test_block_drops_the_test_multiplexer():
    print("checking that the block is bias_top without bias_testmux, with the array outputs as pins")
    top = model_bench.subcircuit(Path(__file__).resolve().parents[1] / "cells" / "bias_top.spice", "bias_top")
    block = model_bench.block_subcircuit(top)
    assert block[0].split()[:4] == [".subckt", "model_block", "VDD", "VSS"]
    assert "outi7" in block[0].split()
    assert not any(line.split()[-1].lower() == "bias_testmux" for line in block[1:-1] if line.strip())
    assert len(block) == len(top) - 1
    assert not any(line.lower().startswith(".include") for line in top)


def test_block_refuses_a_top_without_its_multiplexer():
    print("checking that a bias_top whose outputs bypass the multiplexer fails")
    top = model_bench.subcircuit(CASES / "model_top_no_mux.spice", "bias_top")
    with pytest.raises(MeasureError):
        model_bench.block_subcircuit(top)


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    print("checking that the bench exits non-zero without the signoff settings")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().out


def test_long_record_schedule():
    print("checking the seeded schedule: fixed, within its ranges, and changed by another seed")
    bursts = long_record.schedule()
    assert bursts == long_record.schedule()
    assert len(bursts) == 1000
    lengths = [off - on for on, off in bursts]
    gaps = [later[0] - earlier[1] for earlier, later in zip(bursts, bursts[1:])]
    assert 1e-6 - 1e-12 <= min(lengths) and max(lengths) <= 20e-6 + 1e-12
    assert 0.2e-6 - 1e-12 <= min(gaps) and max(gaps) <= 50e-6 + 1e-12
    assert long_record.schedule(seed=1) != bursts


def test_long_record_deviation_sign():
    print("checking that a burst short of its static charge deviates negatively")
    assert long_record.deviations_pct([8e-12, 12e-12], [1e-6, 1e-6], 10e-6) == pytest.approx([-20.0, 20.0])


def test_bench_fails_without_the_compiled_model(monkeypatch, capsys, tmp_path):
    print("checking that the bench exits non-zero when build/model/bias_gen.osdi is missing")
    for name, text in (("header.spice", "* header\n"), ("cells.spice", "* cells\n")):
        (tmp_path / name).write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.chdir(tmp_path)
    assert model_bench.main() == 1
    assert "no compiled model" in capsys.readouterr().out


def test_failed_simulation_raises(tmp_path):
    print("checking that an ngspice error and a missing waveform stop the bench")
    deck = "* broken deck\nv1 a 0 1\nr1 a 0 1k\nx1 a 0 no_such_cell\n.control\ntran 1n 10n\nwrdata out.txt v(a)\n.endc\n"
    with pytest.raises(model_bench.SimulationError):
        model_bench.run(tmp_path, "broken", deck, "out.txt", 10e-9)
