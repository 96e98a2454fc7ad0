#!/usr/bin/env python3
"""Fit of the bias generator's Verilog-A model and the burst charges that judge it."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from command_bench import average, column, integral, sample, sink  # noqa: E402
from settle import crossings  # noqa: E402
from wrdata import MeasureError  # noqa: E402

REFERENCE_V = 0.9
RISE_WINDOW = 2e-6
FALL_WINDOW = 1e-6
TAU_LEAST = 5e-9
TAU_OFF_LEAST = 0.5e-9
RISE_SPAN = (0.1, 0.9)
TIMING = ("t_dead", "tau_on", "t_gate", "tau_gate", "tau_off")
OUTPUTS = [f"i(vl{number})" for number in range(8)]
PINS = [f"v(outi{number})" for number in range(8)]
TRIM_BITS = 6
MIDDLE_CODE = 32
END_CODES = (0, 63)
CODES = (MIDDLE_CODE, *END_CODES)

# Power-down before every enable that is measured. The transistors keep a little
# state through a power-down, so every measured enable follows the same gap after
# an earlier enable, and the run starts with a short enable for that reason.
GAP = 5e-6
FIRST_ENABLE = (1e-6, 2e-6)

# Block runs: enable at code 32, hold the outputs at 0.9 V, 0.5 V (with the probe
# on the gate line) and 1.4 V, and power down; then enable once at code 0 and
# once at code 63. Each enable gives the timing at its own code.
BLOCK_ENABLE = FIRST_ENABLE[1] + GAP
BLOCK_STATIC = (BLOCK_ENABLE + 3e-6, BLOCK_ENABLE + 3.5e-6)
BLOCK_SETTLE = 1.5e-6
BLOCK_READ = 0.5e-6
BLOCK_PROBE = {"ohm": 1e6, "level": 1.7}


def block_steps():
    """(moment, output voltage, probe on) of each step of the code-32 enable, from the end of its static window."""
    settings = [(0.5, True), (1.4, False), (REFERENCE_V, False)]
    return [(BLOCK_STATIC[1] + number * (BLOCK_SETTLE + BLOCK_READ), *setting) for number, setting in enumerate(settings)]


def block_window(step):
    """Read window at the end of a block step."""
    return step[0] + BLOCK_SETTLE, step[0] + BLOCK_SETTLE + BLOCK_READ


def block_enables():
    """(on, off, code, static window) of each measured enable of the block run."""
    off = block_window(block_steps()[-1])[1]
    enables = [(BLOCK_ENABLE, off, MIDDLE_CODE, BLOCK_STATIC)]
    for code in END_CODES:
        on = off + GAP
        static = (on + BLOCK_STATIC[0] - BLOCK_ENABLE, on + BLOCK_STATIC[1] - BLOCK_ENABLE)
        off = static[1]
        enables.append((on, off, code, static))
    return enables


BLOCK_STOP = block_enables()[-1][1] + FALL_WINDOW + 0.1e-6


# Burst runs: at each code, a 2 us and a 5 us burst after the gap each. The static
# values are the last microsecond of the 5 us burst, and the code changes halfway through a gap.
BURST_LENGTHS = {"2us": 2e-6, "5us": 5e-6}
BURST_TAIL = 0.2e-6
STATIC_SPAN = 1e-6


def burst_schedule(codes=CODES):
    """(on, off, code, name) of each burst, after the first enable."""
    moment, bursts = FIRST_ENABLE[1], []
    for code in codes:
        for name, length in BURST_LENGTHS.items():
            moment += GAP
            bursts.append((moment, moment + length, code, name))
            moment += length
    return bursts


BURSTS = burst_schedule()
BURST_STOP = BURSTS[-1][1] + BURST_TAIL + 0.1e-6


def code_changes(bursts=BURSTS):
    """(moment, code) at which the pins take each code, halfway through the gap before its first burst."""
    changes = [(0.0, bursts[0][2])]
    for earlier, later in zip(bursts, bursts[1:]):
        if later[2] != earlier[2]:
            changes.append(((earlier[1] + later[0]) / 2, later[2]))
    return changes


def enable_edges(table, enable="v(en)"):
    """Rising and falling moments of the enable column at half its highest value."""
    values = column(table, enable)
    rising, falling = crossings(table[next(iter(table))], values, max(values) / 2)
    if not rising:
        raise MeasureError("the enable never rises")
    return rising, falling


def pin_code(table, moment, threshold):
    """Trim code on the pins at moment, each pin against threshold."""
    time = table[next(iter(table))]
    levels = [sample(time, column(table, f"v(trim{bit})"), moment) for bit in range(TRIM_BITS)]
    return sum(1 << bit for bit, level in enumerate(levels) if level > threshold)


def check_code(table, window, code):
    """Fail unless the pins carry code at the start and the middle of the window."""
    threshold = max(column(table, "v(en)")) / 2
    for moment in (window[0], (window[0] + window[1]) / 2):
        found = pin_code(table, moment, threshold)
        if found != code:
            raise MeasureError(f"the pins carry code {found} at {moment:g} s, where the run sets {code}")


def deficit(time, values, start, final, window=RISE_WINDOW):
    """Time that the current lacks against its final value over the window after start."""
    if final == 0:
        raise MeasureError("the final value is zero, so the deficit has no scale")
    return window - integral(time, values, start, start + window) / final


def rise_time(time, values, start, final, span=RISE_SPAN):
    """Time from the first rising crossing of span[0] of the final value after start to the first of span[1]."""
    if final <= 0:
        raise MeasureError("the final value is not positive, so the rise has no scale")
    moments = []
    for share in span:
        rising, _ = crossings(time, values, share * final)
        later = [moment for moment in rising if moment > start]
        if not later:
            raise MeasureError(f"the current never rises through {share:.0%} of its final value")
        moments.append(later[0])
    if moments[1] <= moments[0]:
        raise MeasureError("the current passes its upper level before its lower one")
    return moments[1] - moments[0]


def fall_charge(time, values, start, level, window=FALL_WINDOW):
    """Time that the current carries on at its level after it is switched off at start."""
    if level == 0:
        raise MeasureError("the level before the fall is zero, so the fall has no scale")
    return integral(time, values, start, start + window) / level


def line_fit(voltages, currents, reference=REFERENCE_V):
    """Current at the reference voltage and its relative slope per volt, by least squares."""
    if len(voltages) != len(currents) or len(voltages) < 2:
        raise MeasureError("a line needs two or more voltage and current pairs")
    mean_v = sum(voltages) / len(voltages)
    mean_i = sum(currents) / len(currents)
    spread = sum((voltage - mean_v) ** 2 for voltage in voltages)
    if spread == 0:
        raise MeasureError("every current was taken at the same voltage")
    slope = sum((voltage - mean_v) * (current - mean_i) for voltage, current in zip(voltages, currents)) / spread
    at_reference = mean_i + slope * (reference - mean_v)
    if at_reference == 0:
        raise MeasureError("the current at the reference voltage is zero")
    return at_reference, slope / at_reference


def gate_source(unloaded, loaded):
    """Open-circuit voltage and source resistance of the gate line from two (volts, amperes drawn) points."""
    (voltage_a, drawn_a), (voltage_b, drawn_b) = unloaded, loaded
    if drawn_a == drawn_b:
        raise MeasureError("both gate points draw the same current")
    resistance = (voltage_a - voltage_b) / (drawn_b - drawn_a)
    if resistance <= 0:
        raise MeasureError(f"the gate line rose as it was loaded ({resistance:g} Ohm)")
    return voltage_a + resistance * drawn_a, resistance


def trim_gain(currents, middle):
    """Mean ratio of the outputs at a code to the same outputs at code 32."""
    if len(currents) != len(middle) or not currents:
        raise MeasureError("the gain needs the same outputs at both codes")
    if any(value <= 0 for value in middle):
        raise MeasureError("an output at code 32 is not a positive current")
    return sum(current / reference for current, reference in zip(currents, middle)) / len(currents)


def gain_at(code, gain_low, gain_high):
    """The model's trim gain: linear in the code on each side of 32, as the DAC's fingers add."""
    if not 0 <= code <= 63:
        raise MeasureError(f"code {code} lies outside 0 to 63")
    if code <= MIDDLE_CODE:
        return 1 + (gain_low - 1) * (MIDDLE_CODE - code) / MIDDLE_CODE
    return 1 + (gain_high - 1) * (code - MIDDLE_CODE) / (63 - MIDDLE_CODE)


def code_name(name, code):
    """The model's parameter of that name at one of the fitted codes: vg, vg_low or vg_high."""
    suffixes = {MIDDLE_CODE: "", END_CODES[0]: "_low", END_CODES[1]: "_high"}
    if code not in suffixes:
        raise MeasureError(f"the model is fitted at codes {', '.join(map(str, CODES))}, not {code}")
    return name + suffixes[code]


def first_timing(target):
    """Timing to start the fit from: a first-order rise of a tenth to nine tenths in 2.2 tau."""
    timing = {}
    for rise, delay, dead, tau in (("out_rise", "out", "t_dead", "tau_on"), ("pa_rise", "pa", "t_gate", "tau_gate")):
        timing[tau] = max(TAU_LEAST, target[rise] / 2.2)
        timing[dead] = max(0.0, target[delay] - timing[tau])
    timing["tau_off"] = max(TAU_OFF_LEAST, target["fall"])
    return timing


def through(gain, gain_low, gain_high, at_low, at_middle, at_high):
    """The model's value at a gain: the quadratic in the gain through the values at codes 0, 32 and 63."""
    if not gain_low < 1 < gain_high:
        raise MeasureError(f"the gains at codes 0 and 63 ({gain_low:g}, {gain_high:g}) do not enclose 1")
    return (at_low * (gain - 1) * (gain - gain_high) / ((gain_low - 1) * (gain_low - gain_high))
            + at_middle * (gain - gain_low) * (gain - gain_high) / ((1 - gain_low) * (1 - gain_high))
            + at_high * (gain - gain_low) * (gain - 1) / ((gain_high - gain_low) * (gain_high - 1)))


def at_code(parameters, name, code):
    """A parameter fitted at the three codes, as the model takes it at another code."""
    gains = parameters["gain_low"], parameters["gain_high"]
    values = [parameters[code_name(name, fitted)] for fitted in (END_CODES[0], MIDDLE_CODE, END_CODES[1])]
    return through(gain_at(code, *gains), *gains, *values)


def solve_enable(target, respond, start, iterations=8, tolerance=0.5e-9):
    """Timing at each code that gives the model the block's deficits, rise times and fall charge.

    target and the result of respond(parameters) hold, for each code, the outputs'
    deficit and rise time ("out", "out_rise"), the PA's ("pa", "pa_rise") and the
    outputs' fall charge ("fall"), in seconds. Each rise time scales with its tau
    and each deficit moves one to one with its dead time. The model meets each
    code's parameters exactly at that code, so the codes are solved side by side.
    """
    pairs = (("out", "out_rise", "t_dead", "tau_on"), ("pa", "pa_rise", "t_gate", "tau_gate"))
    names = [name for pair in pairs for name in pair[:2]] + ["fall"]
    parameters = {code: dict(values) for code, values in start.items()}
    for step in range(1, iterations + 1):
        model = respond(parameters)
        misses = {code: max(abs(model[code][name] - target[code][name]) for name in names) for code in parameters}
        for code, values in parameters.items():
            print(f"fit step {step}, code {code}: " + ", ".join(f"{name} {values[name] * 1e9:.2f} ns" for name in TIMING)
                  + f", miss {misses[code] * 1e9:.3f} ns")
        if max(misses.values()) < tolerance:
            return parameters, model

        # scale each tau by its rise, then move each dead time by what its deficit still lacks
        changed = False
        for code, values in parameters.items():
            found, wanted = model[code], target[code]
            update = {}
            for delay, rise, dead, tau in pairs:
                if found[rise] <= 0:
                    raise MeasureError(f"the model's {rise} at code {code} is not positive")
                update[tau] = max(TAU_LEAST, values[tau] * wanted[rise] / found[rise])
                update[dead] = max(0.0, values[dead] + wanted[delay] - found[delay] - (update[tau] - values[tau]))
            update["tau_off"] = max(TAU_OFF_LEAST, values["tau_off"] + wanted["fall"] - found["fall"])
            changed = changed or update != values
            values.update(update)
        if not changed:
            print("fit stopped at a bound; the miss stands")
            return parameters, model
    model = respond(parameters)
    return parameters, model


def relative_error_pct(model, reference):
    if reference == 0:
        raise MeasureError("the reference value is zero")
    return 100.0 * abs(model - reference) / abs(reference)


def worst_error(pairs):
    """Largest relative difference in % over a dictionary of name: (model, reference), with its name."""
    if not pairs:
        raise MeasureError("nothing to compare")
    errors = {name: relative_error_pct(model, reference) for name, (model, reference) in pairs.items()}
    name = max(errors, key=errors.get)
    return errors[name], name


def worst_code(errors, codes=CODES):
    """Largest of the per-code errors, with its code; every code must be there."""
    missing = [code for code in codes if code not in errors]
    if missing:
        raise MeasureError(f"no figure at code {missing[0]}")
    code = max(codes, key=lambda code: errors[code])
    return errors[code], code


def block_figures(table):
    """Output currents, slope, trim gains, gate source and enable timing from a block run (or the model's run of it).

    figures["codes"] holds, for each code, the gain against code 32, the unloaded
    gate voltage, the outputs' deficit and rise time ("out", "out_rise"), the PA's
    ("pa", "pa_rise") and the outputs' fall charge ("fall").
    """
    time = table[next(iter(table))]
    enables = block_enables()
    rising, falling = enable_edges(table)
    if len(rising) != len(enables) + 1 or len(falling) != len(enables) + 1:
        raise MeasureError(f"the enable rose {len(rising)} and fell {len(falling)} times,"
                           f" where the block run has a first enable and {len(enables)} more")
    pa, gate, probe = column(table, "i(vipa)"), column(table, "v(gate)"), column(table, "i(vprobe)")
    outputs = [sink(table, name) for name in OUTPUTS]

    def gate_point(window):
        return average(time, gate, *window), average(time, probe, *window)

    # fit each output's line over the holds at code 32
    holds = [BLOCK_STATIC] + [block_window(step) for step in block_steps()[:2]]
    for window in holds:
        check_code(table, window, MIDDLE_CODE)
    figures = {"currents": [], "slopes": [], "codes": {}}
    for current, pin_name in zip(outputs, PINS):
        pin = column(table, pin_name)
        voltages = [average(time, pin, *window) for window in holds]
        currents = [average(time, current, *window) for window in holds]
        at_reference, slope = line_fit(voltages, currents)
        figures["currents"].append(at_reference)
        figures["slopes"].append(slope)
    figures["lambda"] = sum(figures["slopes"]) / len(figures["slopes"])
    figures["pa_static"] = average(time, pa, *BLOCK_STATIC)

    # the gate line before and after the probe draws current from it
    figures["vg"], figures["rg"] = gate_source(gate_point(BLOCK_STATIC), gate_point(holds[1]))

    # each enable's gain, gate voltage, rise and fall
    middle = [average(time, current, *BLOCK_STATIC) for current in outputs]
    for (_, _, code, static), edge, off in zip(enables, rising[1:], falling[1:]):
        check_code(table, static, code)
        finals = [average(time, current, *static) for current in outputs]
        voltage, drawn = gate_point(static)
        deficits = [deficit(time, current, edge, final) for current, final in zip(outputs, finals)]
        rises = [rise_time(time, current, edge, final) for current, final in zip(outputs, finals)]
        falls = [fall_charge(time, current, off, average(time, current, off - BLOCK_READ, off)) for current in outputs]
        pa_final = average(time, pa, *static)
        figures["codes"][code] = {
            "gain": trim_gain(finals, middle), "vg": voltage + figures["rg"] * drawn,
            "out": sum(deficits) / len(deficits), "out_rise": sum(rises) / len(rises), "fall": sum(falls) / len(falls),
            "pa": deficit(time, pa, edge, pa_final), "pa_rise": rise_time(time, pa, edge, pa_final)}
    return figures


def burst_figures(table, bursts=BURSTS):
    """Static currents and the burst charges of OUT0 and the PA at each code from a burst run."""
    time = table[next(iter(table))]
    rising, falling = enable_edges(table)
    if len(rising) != len(bursts) + 1 or len(falling) != len(bursts) + 1:
        raise MeasureError(f"the enable rose {len(rising)} and fell {len(falling)} times,"
                           f" where the run has a first enable and {len(bursts)} bursts")
    pa, out0 = column(table, "i(vipa)"), sink(table, OUTPUTS[0])
    figures = {}
    for (_, _, code, name), start, stop in zip(bursts, rising[1:], falling[1:]):
        check_code(table, (start, stop), code)
        found = figures.setdefault(code, {})

        # static values over the end of the longest burst
        if name == max(BURST_LENGTHS, key=BURST_LENGTHS.get):
            found["currents"] = [average(time, sink(table, output), stop - STATIC_SPAN, stop) for output in OUTPUTS]
            found["pa_static"] = average(time, pa, stop - STATIC_SPAN, stop)

        # integrate each burst from its rising edge to a little after its falling edge
        found[f"q_out0_{name}"] = integral(time, out0, start, stop + BURST_TAIL)
        found[f"q_pa_{name}"] = integral(time, pa, start, stop + BURST_TAIL)
    return figures


# Test-mode check of the model alone: read the branches in normal mode, raise
# TEST_EN, strobe eleven times, pulse TEST_EN low and strobe once more. The
# tester lets go of PAD from the GATE strobe until the next strobe is high.
TEST_ENABLE = 0.5e-6
TEST_NORMAL = (3.5e-6, 4e-6)
TEST_RAISE = 4e-6
TEST_STROBES = [5e-6 + number * 1e-6 for number in range(9)] + [16e-6, 17e-6, 20e-6]
TEST_STROBE_HIGH = 0.1e-6
TEST_RELEASE = (13e-6, 16.05e-6)
TEST_LOW = (18e-6, 19e-6)
TEST_STOP = 21e-6
TEST_TOLERANCE_PCT = 1.0
SEQUENCE = [f"out{number}" for number in range(8)] + ["gate"]


def test_reads():
    """(window, branch expected on PAD) of the test-mode check."""
    reads = []
    for number, strobe in enumerate(TEST_STROBES[:-1]):
        later = TEST_STROBES[number + 1] if number + 1 < len(TEST_STROBES) - 1 else TEST_LOW[0]
        reads.append(((later - 0.5e-6, later - 0.1e-6), SEQUENCE[number % len(SEQUENCE)]))
    reads.append(((TEST_LOW[1] - 0.5e-6, TEST_LOW[1] - 0.1e-6), "none"))
    reads.append(((TEST_STROBES[-1] - 0.5e-6, TEST_STROBES[-1] - 0.1e-6), "none"))
    reads.append(((TEST_STROBES[-1] + 0.5e-6, TEST_STOP - 0.1e-6), "out0"))
    return reads


def testmode_reads(table, reads):
    """Worst error in % of PAD and the pins against the branch expected on PAD, and the count of wrong reads.

    An output on PAD must bring its normal current there and leave its own pin
    open, GATE on PAD must bring its normal voltage, and every other pin must
    carry its normal current. Nothing on PAD must leave it open.
    """
    time = table[next(iter(table))]
    pins = [sink(table, name) for name in OUTPUTS]
    normal = [average(time, pin, *TEST_NORMAL) for pin in pins]
    normal_gate = average(time, column(table, "v(gate)"), *TEST_NORMAL)
    if min(normal) <= 0 or normal_gate <= 0:
        raise MeasureError("an output or GATE is not on in normal mode")
    pad_current, pad_voltage = column(table, "i(vmeter)"), column(table, "v(pad)")
    worst, wrong, found = 0.0, 0, []
    for window, branch in reads:
        if branch not in SEQUENCE + ["none"]:
            raise MeasureError(f"no branch {branch}")
        errors = {}
        for number, pin in enumerate(pins):
            expected = 0.0 if branch == f"out{number}" else normal[number]
            errors[f"pin{number}"] = 100.0 * abs(average(time, pin, *window) - expected) / normal[number]
        if branch == "gate":
            errors["pad"] = 100.0 * abs(average(time, pad_voltage, *window) / normal_gate - 1)
        else:
            expected = normal[int(branch[3:])] if branch.startswith("out") else 0.0
            scale = expected or sum(normal) / len(normal)
            errors["pad"] = 100.0 * abs(average(time, pad_current, *window) - expected) / scale
        name = max(errors, key=errors.get)
        found.append((branch, name, errors[name]))
        worst = max(worst, errors[name])
        wrong += errors[name] > TEST_TOLERANCE_PCT
    return worst, wrong, found
