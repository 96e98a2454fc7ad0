"""Tests of the model fit, the burst charge measurement and the model's test-mode readout."""

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import long_record  # noqa: E402
import model_bench  # noqa: E402
import model_fit as fit  # noqa: E402
from command_bench import SimulationError, run, subcircuit  # noqa: E402
from wrdata import MeasureError, read_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 1e-9
VDD = 1.8
GAINS = {0: 0.68, 32: 1.0, 63: 1.31}
GATES = {0: 0.66, 32: 0.69, 63: 0.71}


def state(moment, edges, t_dead, tau_on, tau_off):
    """First-order enable state after a dead time, falling with tau_off, for (on, off) edges."""
    return timed_state(moment, [(on, off, (t_dead, tau_on, tau_off)) for on, off in edges])


def timed_state(moment, edges):
    """The enable state for (on, off, (t_dead, tau_on, tau_off)) edges, each with its own timing."""
    level = 0.0
    for on, off, (t_dead, tau_on, tau_off) in edges:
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


def pa_rise_share():
    """Rise time of pa_law from a tenth to nine tenths, in units of its gate state's tau."""
    levels = [0.6 + 0.4 * math.sqrt(share) for share in (0.1, 0.9)]
    return math.log((1 - levels[0]) / (1 - levels[1]))


def step_at(moment):
    """The code-32 step in force at moment, a few ns after each step as the deck's edges: (output voltage, probe on)."""
    found = (fit.REFERENCE_V, False)
    for start, voltage, loaded in fit.block_steps():
        if moment > start + 5e-9:
            found = (voltage, loaded)
    return found


def block_code_at(moment):
    """The code on the pins at moment, changed halfway through the gap before each enable as the deck does."""
    enables = fit.block_enables()
    code = fit.MIDDLE_CODE
    for earlier, later in zip(enables, enables[1:]):
        if moment > (earlier[1] + later[0]) / 2:
            code = later[2]
    return code


def trim_columns(codes):
    return {f"v(trim{bit})": [VDD * ((code >> bit) & 1) for code in codes] for bit in range(fit.TRIM_BITS)}


KNOWN = {"t_dead": 0.3e-6, "tau_on": 0.1e-6, "t_gate": 0.6e-6, "tau_gate": 0.05e-6, "tau_off": 3e-9}


def block_table(timing=None, currents=None, slope=0.02, vg=None, rg=5e3, pa=1e-3, gains=None):
    """Waveforms of a block run with known parameters, sinks negative as the decks write them.

    timing gives the five timing parameters at each code, those of KNOWN unless given.
    The outputs follow one state, and the gate line and the PA another.
    """
    currents = currents or [10e-6 + number * 0.1e-6 for number in range(8)]
    gains, gates = gains or GAINS, vg or GATES
    timing = timing or {code: KNOWN for code in fit.CODES}
    moments = [index * STEP for index in range(int(round(fit.BLOCK_STOP / STEP)) + 1)]
    enables = fit.block_enables()
    codes_on = [(*fit.FIRST_ENABLE, fit.MIDDLE_CODE)] + [(on, off, code) for on, off, code, _ in enables]
    edges = [(on, off, (timing[code]["t_dead"], timing[code]["tau_on"], timing[code]["tau_off"])) for on, off, code in codes_on]
    gate_edges = [(on, off, (timing[code]["t_gate"], timing[code]["tau_gate"], timing[code]["tau_off"]))
                  for on, off, code in codes_on]
    table = {"time": moments, "v(en)": [enable(moment, [edge[:2] for edge in edges]) for moment in moments]}
    levels = [timed_state(moment, edges) for moment in moments]
    drives = [timed_state(moment, gate_edges) for moment in moments]
    steps = [step_at(moment) for moment in moments]
    codes = [block_code_at(moment) for moment in moments]
    table.update(trim_columns(codes))
    for number, current in enumerate(currents):
        table[f"i(vl{number})"] = [-current * gains[code] * (1 + slope * (pin - 0.9)) * level
                                   for (pin, _), code, level in zip(steps, codes, levels)]
        table[f"v(outi{number})"] = [pin for pin, _ in steps]

    # the gate line behind rg, loaded through the probe only while it is on
    ohm, level_v = fit.BLOCK_PROBE["ohm"], fit.BLOCK_PROBE["level"]
    gate, probe = [], []
    for level, (_, loaded), code in zip(drives, steps, codes):
        source = gates[code] * level
        voltage = (source * ohm + level_v * rg) / (ohm + rg) if loaded else source
        gate.append(voltage)
        probe.append((voltage - level_v) / ohm if loaded else 0.0)
    table["v(gate)"], table["i(vprobe)"] = gate, probe
    table["i(vipa)"] = [pa * pa_law(level) * gains[code] for level, code in zip(drives, codes)]
    return table


def burst_table(t_dead=0.3e-6, tau_on=0.1e-6, tau_off=3e-9, gains=None, step=2e-9):
    """Waveforms of a burst run: 10 uA sinks and a 1 mA PA at code 32, scaled by the gain at each code."""
    gains = gains or GAINS
    moments = [index * step for index in range(int(fit.BURST_STOP / step) + 1)]
    edges = [fit.FIRST_ENABLE] + [(on, off) for on, off, _, _ in fit.BURSTS]
    changes = fit.code_changes()
    codes = [max((change for change in changes if change[0] <= moment), default=changes[0])[1] for moment in moments]
    levels = [state(moment, edges, t_dead, tau_on, tau_off) for moment in moments]
    table = {"time": moments, "v(en)": [enable(moment, edges) for moment in moments], **trim_columns(codes)}
    for number in range(8):
        table[f"i(vl{number})"] = [-10e-6 * gains[code] * level for code, level in zip(codes, levels)]
    table["i(vipa)"] = [1e-3 * gains[code] * level for code, level in zip(codes, levels)]
    return table


def test_deficit_of_a_first_order_rise():
    print("checking that a 0.3 us dead time and a 0.1 us tau lack 0.4 us of charge")
    moments = [index * STEP for index in range(4001)]
    values = [state(moment, [(0.5e-6, 1)], 0.3e-6, 0.1e-6, 1e-9) * 7e-6 for moment in moments]
    assert fit.deficit(moments, values, 0.5e-6, 7e-6) == pytest.approx(0.4e-6, rel=0.01)


def test_solver_gives_back_a_known_timing():
    print("checking that the fit finds a different known timing at each code from its first guess")
    known = {32: KNOWN,
             0: {"t_dead": 0.35e-6, "tau_on": 0.15e-6, "t_gate": 0.8e-6, "tau_gate": 0.08e-6, "tau_off": 4e-9},
             63: {"t_dead": 0.25e-6, "tau_on": 0.08e-6, "t_gate": 0.5e-6, "tau_gate": 0.04e-6, "tau_off": 3.5e-9}}
    names = ("out", "out_rise", "pa", "pa_rise", "fall")

    def respond(parameters):
        figures = fit.block_figures(block_table(timing=parameters))
        return {code: {name: values[name] for name in names} for code, values in figures["codes"].items()}

    target = respond(known)
    start = {code: fit.first_timing(values) for code, values in target.items()}
    found, _ = fit.solve_enable(target, respond, start)
    for code, values in known.items():
        for name, value in values.items():
            assert found[code][name] == pytest.approx(value, rel=0.02), (code, name)


def test_rise_time_of_a_first_order_rise():
    print("checking that a first-order rise of tau 0.1 us takes 0.22 us from a tenth to nine tenths, and a flat one fails")
    moments = [index * STEP for index in range(3001)]
    values = [state(moment, [(0.5e-6, 1)], 0.3e-6, 0.1e-6, 1e-9) * 7e-6 for moment in moments]
    assert fit.rise_time(moments, values, 0.5e-6, 7e-6) == pytest.approx(0.1e-6 * math.log(9), rel=0.01)
    with pytest.raises(MeasureError):
        fit.rise_time(moments, [0.0] * len(moments), 0.5e-6, 7e-6)


def test_block_figures_of_known_waveforms():
    print("checking currents, slope, gate source, deficits, trim gains and gate voltages read from a synthetic block run")
    currents = [10e-6 + number * 0.1e-6 for number in range(8)]
    timing = {32: KNOWN, 0: {**KNOWN, "t_dead": 0.4e-6, "tau_on": 0.2e-6, "tau_off": 4.5e-9},
              63: {**KNOWN, "t_dead": 0.2e-6, "tau_off": 3.5e-9}}
    figures = fit.block_figures(block_table(timing=timing, currents=currents, slope=0.02, rg=5e3))
    assert figures["currents"] == pytest.approx(currents, rel=1e-4)
    assert figures["lambda"] == pytest.approx(0.02, rel=1e-3)
    assert figures["vg"] == pytest.approx(0.69, rel=1e-4)
    assert figures["rg"] == pytest.approx(5e3, rel=1e-3)
    assert figures["pa_static"] == pytest.approx(1e-3, rel=1e-6)
    for code, values in timing.items():
        found = figures["codes"][code]
        assert found["gain"] == pytest.approx(GAINS[code], rel=1e-4), code
        assert found["vg"] == pytest.approx(GATES[code], rel=1e-4), code
        assert found["out"] == pytest.approx(values["t_dead"] + values["tau_on"], rel=0.01), code
        assert found["out_rise"] == pytest.approx(values["tau_on"] * math.log(9), rel=0.01), code
        assert found["fall"] == pytest.approx(values["tau_off"], rel=0.02), code
        assert found["pa"] > values["t_gate"] + values["tau_gate"], code
        assert found["pa_rise"] == pytest.approx(values["tau_gate"] * pa_rise_share(), rel=0.02), code


def test_block_gains_follow_the_run_not_the_order():
    print("checking that a DAC whose ends are swapped gives swapped gains")
    swapped = {0: 1.31, 32: 1.0, 63: 0.68}
    figures = fit.block_figures(block_table(gains=swapped))
    assert figures["codes"][0]["gain"] == pytest.approx(1.31, rel=1e-4)
    assert figures["codes"][63]["gain"] == pytest.approx(0.68, rel=1e-4)


def test_block_refuses_a_wrong_code_on_the_pins():
    print("checking that a block run whose pins do not carry code 0 in its window fails")
    table = block_table()
    window = fit.block_enables()[1][3]
    time = table["time"]
    for index, moment in enumerate(time):
        if window[0] - 0.1e-6 <= moment <= window[1] + 0.1e-6:
            table["v(trim5)"][index] = VDD
    with pytest.raises(MeasureError):
        fit.block_figures(table)


def test_trim_gain_of_known_currents():
    print("checking a gain of 0.68 over eight outputs, and the refusals")
    middle = [10e-6 + number * 0.2e-6 for number in range(8)]
    assert fit.trim_gain([0.68 * value for value in middle], middle) == pytest.approx(0.68, rel=1e-12)
    assert fit.trim_gain([2 * value for value in middle], middle) == pytest.approx(2.0, rel=1e-12)
    with pytest.raises(MeasureError):
        fit.trim_gain(middle[:7], middle)
    with pytest.raises(MeasureError):
        fit.trim_gain(middle, [0.0] * 8)


def test_gain_law_through_the_fitted_codes():
    print("checking the model's gain law at codes 0, 16, 32, 48 and 63, and a code outside the DAC")
    assert fit.gain_at(0, 0.68, 1.31) == pytest.approx(0.68)
    assert fit.gain_at(16, 0.68, 1.31) == pytest.approx(0.84)
    assert fit.gain_at(32, 0.68, 1.31) == pytest.approx(1.0)
    assert fit.gain_at(48, 0.68, 1.31) == pytest.approx(1 + 0.31 * 16 / 31)
    assert fit.gain_at(63, 0.68, 1.31) == pytest.approx(1.31)
    with pytest.raises(MeasureError):
        fit.gain_at(64, 0.68, 1.31)


def test_quadratic_through_the_fitted_codes():
    print("checking that the model's values meet the fitted ones at codes 0, 32 and 63, and a law that bends between")
    parameters = {"gain_low": 0.68, "gain_high": 1.31, "vg_low": 0.66, "vg": 0.69, "vg_high": 0.71}
    for code, value in ((0, 0.66), (32, 0.69), (63, 0.71)):
        assert fit.at_code(parameters, "vg", code) == pytest.approx(value, rel=1e-12), code
    assert fit.through(0.84, 0.68, 1.31, 0.68, 1.0, 1.31) == pytest.approx(0.84, rel=1e-12)
    assert fit.through(0.84, 0.68, 1.31, 0.68 ** 2, 1.0, 1.31 ** 2) == pytest.approx(0.84 ** 2, rel=1e-12)
    with pytest.raises(MeasureError):
        fit.through(0.84, 1.2, 1.31, 0.66, 0.69, 0.71)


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


def test_worst_code_in_both_orders():
    print("checking that the worst of the three codes wins wherever it stands, and that a missing code fails")
    assert fit.worst_code({32: 0.5, 0: 3.1, 63: 1.4}) == (3.1, 0)
    assert fit.worst_code({32: 3.1, 0: 0.5, 63: 1.4}) == (3.1, 32)
    assert fit.worst_code({32: 0.5, 0: 1.4, 63: 3.1}) == (3.1, 63)
    with pytest.raises(MeasureError):
        fit.worst_code({32: 0.5, 63: 3.1})


def test_burst_charges_of_known_waveforms():
    print("checking the statics and the 2 us and 5 us burst charges at each code of a sink with a 0.4 us deficit")
    figures = fit.burst_figures(burst_table())
    assert sorted(figures) == sorted(fit.CODES)
    for code, gain in GAINS.items():
        found = figures[code]
        assert found["currents"][0] == pytest.approx(10e-6 * gain, rel=1e-4), code
        assert found["pa_static"] == pytest.approx(1e-3 * gain, rel=1e-4), code
        assert found["q_out0_2us"] == pytest.approx(10e-6 * gain * (2e-6 - 0.4e-6 + 3e-9), rel=0.005), code
        assert found["q_out0_5us"] == pytest.approx(10e-6 * gain * (5e-6 - 0.4e-6 + 3e-9), rel=0.005), code
        assert found["q_pa_5us"] == pytest.approx(1e-3 * gain * (5e-6 - 0.4e-6 + 3e-9), rel=0.005), code


def test_burst_schedule_and_code_changes():
    print("checking that each code has a 2 us and a 5 us burst after the gap, and changes in a gap")
    bursts = fit.burst_schedule()
    assert [(code, name) for _, _, code, name in bursts] == [(32, "2us"), (32, "5us"), (0, "2us"), (0, "5us"),
                                                              (63, "2us"), (63, "5us")]
    assert bursts[0][0] == pytest.approx(fit.FIRST_ENABLE[1] + fit.GAP)
    for earlier, later in zip(bursts, bursts[1:]):
        assert later[0] - earlier[1] == pytest.approx(fit.GAP)
    for moment, code in fit.code_changes()[1:]:
        assert any(off + fit.BURST_TAIL < moment < on for (_, off, _, _), (on, _, _, _) in zip(bursts, bursts[1:]))


def test_missing_burst_fails():
    print("checking that a run with one burst too few fails")
    table = burst_table(step=10e-9)
    last_on = fit.BURSTS[-1][0]
    table["v(en)"] = [0.0 if moment >= last_on - 2e-9 else value for moment, value in zip(table["time"], table["v(en)"])]
    with pytest.raises(MeasureError):
        fit.burst_figures(table)


def test_burst_at_a_wrong_code_fails():
    print("checking that a burst run whose pins stay at code 32 fails")
    table = burst_table(step=10e-9)
    table.update(trim_columns([32] * len(table["time"])))
    with pytest.raises(MeasureError):
        fit.burst_figures(table)


def test_missing_column_fails():
    print("checking that a block run without the probe column fails")
    table = block_table()
    del table["i(vprobe)"]
    with pytest.raises(MeasureError):
        fit.block_figures(table)


def test_garbled_and_missing_tables_fail(tmp_path):
    print("checking that a garbled waveform and a missing one both fail")
    with pytest.raises(MeasureError):
        fit.block_figures(read_table(CASES / "model_garbled.txt"))
    with pytest.raises(MeasureError):
        read_table(tmp_path / "block.txt")


def test_solver_refuses_a_model_that_does_not_rise():
    print("checking that a model whose PA never rises stops the fit")

    def respond(parameters):
        return {code: {"out": 0.4e-6, "out_rise": 0.2e-6, "pa": 2e-6, "pa_rise": 0.0, "fall": 3e-9} for code in parameters}

    target = {32: {"out": 0.4e-6, "out_rise": 0.2e-6, "pa": 0.8e-6, "pa_rise": 0.1e-6, "fall": 3e-9}}
    with pytest.raises(MeasureError):
        fit.solve_enable(target, respond, {32: fit.first_timing(target[32])})


def test_block_drops_the_test_multiplexer():
    print("checking that the block is bias_analog without bias_testmux, with the array outputs as pins")
    analog = subcircuit(ROOT / "cells" / "bias_top.spice", "bias_analog")
    block = model_bench.block_subcircuit(analog)
    assert block[0].split()[:4] == [".subckt", "model_block", "VDD", "VSS"]
    assert block[0].split()[-3:] == ["GATE", "GATE_REPLICA", "VSS_REPLICA"]
    assert "outi7" in block[0].split()
    assert not any(line.split()[-1].lower() == "bias_testmux" for line in block[1:-1] if line.strip())
    assert len(block) == len(analog) - 1


def test_block_refuses_a_top_without_its_multiplexer():
    print("checking that a bias_analog whose outputs bypass the multiplexer fails, as does one with other pins")
    analog = subcircuit(CASES / "model_analog_no_mux.spice", "bias_analog")
    with pytest.raises(MeasureError):
        model_bench.block_subcircuit(analog)
    top = subcircuit(ROOT / "cells" / "bias_top.spice", "bias_analog")
    with pytest.raises(MeasureError):
        model_bench.block_subcircuit([top[0].replace(" VSS_REPLICA", ""), *top[1:]])


def test_trim_sources_and_ties():
    print("checking that the trim pins carry code 32, then 0, then 63, and that ties refuse code 64")
    sources = model_bench.trim_sources([(0.0, 32), (1e-6, 0), (2e-6, 63)])
    lines = {line.split()[0]: line for line in sources.splitlines()}
    assert lines["vtrim5"].endswith("pwl(0 {vdd*1} 1e-06 {vdd*1} 1.001e-06 {vdd*0} 2e-06 {vdd*0} 2.001e-06 {vdd*1})")
    assert lines["vtrim0"].endswith("pwl(0 {vdd*0} 2e-06 {vdd*0} 2.001e-06 {vdd*1})")
    ties = model_bench.trim_ties(51)
    assert "rtrim0 trim0 vdd 1k" in ties and "rtrim2 trim2 0 1k" in ties and "rtrim5 trim5 vdd 1k" in ties
    with pytest.raises(MeasureError):
        model_bench.trim_ties(64)


def test_code_names():
    print("checking the names of the parameters at the three fitted codes, and a code that is not fitted")
    assert [fit.code_name("vg", code) for code in (32, 0, 63)] == ["vg", "vg_low", "vg_high"]
    with pytest.raises(MeasureError):
        fit.code_name("vg", 51)


def test_model_card_holds_every_parameter():
    print("checking that the model card names every fitted parameter, and fails without one")
    parameters = {name: 1.0 for name in model_bench.MODEL_ORDER}
    card = model_bench.model_card(parameters)
    for name in ("gain_low", "gain_high", "vg_low", "vg_high", "t_dead", "tau_on_low", "tau_off_high"):
        assert f" {name}=1 " in card + " "
    del parameters["vg_high"]
    with pytest.raises(KeyError):
        model_bench.model_card(parameters)


def readout_table(reads, normal=(10e-6, 0.69), step=10e-9):
    """Waveforms of the model's test-mode check, with the given branch on PAD in each window."""
    moments = [index * step for index in range(int(fit.TEST_STOP / step) + 1)]
    current, gate_v = normal

    def branch_at(moment):
        for (start, stop), branch in reads:
            if start - 0.2e-6 <= moment <= stop + 0.05e-6:
                return branch
        return "none"

    branches = [branch_at(moment) for moment in moments]
    table = {"time": moments}
    for number in range(8):
        table[f"i(vl{number})"] = [0.0 if branch == f"out{number}" else -current * (1 + number / 100)
                                   for branch in branches]
    table["i(vmeter)"] = [current * (1 + int(branch[3:]) / 100) if branch.startswith("out") else 0.0
                          for branch in branches]
    table["v(gate)"] = [gate_v] * len(moments)
    table["v(pad)"] = [gate_v if branch == "gate" else 0.9 for branch in branches]
    return table


def test_testmode_reads_of_the_sequence():
    print("checking the test-mode reads: OUT0 to OUT7, GATE, the wrap to OUT0, NONE after TEST_EN low, OUT0 again")
    reads = fit.test_reads()
    assert [branch for _, branch in reads] == [*fit.SEQUENCE, "out0", "out1", "none", "none", "out0"]
    worst, wrong, found = fit.testmode_reads(readout_table(reads), reads)
    assert (worst, wrong) == (pytest.approx(0.0, abs=1e-9), 0)
    assert len(found) == len(reads)


def test_testmode_reads_count_a_wrong_branch():
    print("checking that OUT1 on PAD where OUT0 is expected, and a PAD that holds GATE at half its voltage, count as wrong")
    reads = fit.test_reads()
    shifted = [(window, "out1" if branch == "out0" else branch) for window, branch in reads]
    worst, wrong, _ = fit.testmode_reads(readout_table(shifted), reads)
    assert wrong == 3 and worst == pytest.approx(100.0, rel=1e-6)
    table = readout_table(reads)
    table["v(pad)"] = [value / 2 if value < 0.8 else value for value in table["v(pad)"]]
    worst, wrong, _ = fit.testmode_reads(table, reads)
    assert wrong == 1 and worst == pytest.approx(50.0, rel=1e-6)


def test_testmode_reads_refuse_missing_inputs():
    print("checking that a test-mode table without the pad meter, and an unknown branch, both fail")
    reads = fit.test_reads()
    table = readout_table(reads)
    del table["i(vmeter)"]
    with pytest.raises(MeasureError):
        fit.testmode_reads(table, reads)
    with pytest.raises(MeasureError):
        fit.testmode_reads(readout_table(reads), [(reads[0][0], "out8")])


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


def test_long_record_expected_charge():
    print("checking a burst's charge by the model's equations, long and short, and one within the dead time")
    assert long_record.expected_charge(10e-6, 20e-6, 0.3e-6, 0.1e-6, 3e-9) == pytest.approx(10e-6 * (20e-6 - 0.3e-6 - 0.097e-6))
    share = 1 - math.exp(-2)
    assert long_record.expected_charge(10e-6, 0.5e-6, 0.3e-6, 0.1e-6, 3e-9) == pytest.approx(
        10e-6 * (0.2e-6 - 0.097e-6 * share))
    assert long_record.expected_charge(10e-6, 0.2e-6, 0.3e-6, 0.1e-6, 3e-9) == 0.0


def test_long_record_refuses_a_fit_without_a_parameter_or_a_code_outside_the_dac(tmp_path, capsys):
    print("checking that the long record stops on a fit without vg_high, on code 64, and on a garbled fit file")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    parameters = {name: 1.0 for name in model_bench.MODEL_ORDER}
    fitted = tmp_path / "fit.json"
    record = tmp_path / "record.md"
    fitted.write_text(json.dumps({"corner": "tt", "header": str(header), "parameters": parameters}))
    assert long_record.main(["long_record.py", str(fitted), str(tmp_path / "run"), str(record), "64"]) == 1
    del parameters["vg_high"]
    fitted.write_text(json.dumps({"corner": "tt", "header": str(header), "parameters": parameters}))
    assert long_record.main(["long_record.py", str(fitted), str(tmp_path / "run"), str(record), "51"]) == 1
    fitted.write_text("{garbled")
    assert long_record.main(["long_record.py", str(fitted), str(tmp_path / "run"), str(record), "51"]) == 1
    assert capsys.readouterr().out.count("long_record.py failed") == 3
    assert not record.exists()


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
    with pytest.raises(SimulationError):
        run(tmp_path, "broken", deck, "out.txt", 10e-9)
