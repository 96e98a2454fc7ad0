#!/usr/bin/env python3
"""Fit of the bias generator's Verilog-A model and the burst charges that judge it."""

from bisect import bisect_left, bisect_right

from settle import crossings
from wrdata import MeasureError

REFERENCE_V = 0.9
RISE_WINDOW = 2e-6
FALL_WINDOW = 1e-6
TAU_ON_LEAST = 5e-9
TAU_OFF_LEAST = 0.5e-9
OUTPUTS = [f"i(vl{number})" for number in range(8)]
PINS = [f"v(outi{number})" for number in range(8)]

# block runs: enable after 10 us of power-down, hold the outputs at three voltages,
# then load the gate line through the probe resistor, and power down
BLOCK_ENABLE = 10e-6
BLOCK_HOLDS = [(0.9, 18e-6, 20e-6), (0.5, 22e-6, 23e-6), (1.4, 25e-6, 26e-6)]
BLOCK_PROBE = {"ohm": 1e6, "low": 0.7, "high": 1.7, "step": 27e-6, "window": (29e-6, 30e-6)}
BLOCK_DISABLE = 30e-6
BLOCK_STOP = 31.5e-6

# burst runs: static values 19 us after enable, then a 2 us and a 5 us burst after 10 us of power-down each
BURST_ON = [(1e-6, 20e-6), (30e-6, 32e-6), (42e-6, 47e-6)]
BURST_STATIC = (19e-6, 20e-6)
BURST_NAMES = {1: "2us", 2: "5us"}
BURST_TAIL = 0.2e-6
BURST_STOP = 48e-6


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


def sample(time, values, moment):
    """Value at moment, linearly interpolated between the samples around it."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:g} s lies outside the waveform, {time[0]:g} s to {time[-1]:g} s")
    high = min(max(bisect_left(time, moment), 1), len(time) - 1)
    low = high - 1
    share = (moment - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def integral(time, values, start, stop):
    """Trapezoidal integral of values from start to stop, with both ends interpolated."""
    if stop <= start:
        raise MeasureError(f"empty window from {start:g} s to {stop:g} s")
    first, last = bisect_right(time, start), bisect_left(time, stop)
    points = [(start, sample(time, values, start)), *zip(time[first:last], values[first:last]),
              (stop, sample(time, values, stop))]
    return sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))


def average(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def enable_edges(table, enable="v(en)"):
    """Rising and falling moments of the enable column at half its highest value."""
    values = column(table, enable)
    rising, falling = crossings(table[next(iter(table))], values, max(values) / 2)
    if not rising:
        raise MeasureError("the enable never rises")
    return rising, falling


def deficit(time, values, start, final, window=RISE_WINDOW):
    """Time that the current lacks against its final value over the window after start."""
    if final == 0:
        raise MeasureError("the final value is zero, so the deficit has no scale")
    return window - integral(time, values, start, start + window) / final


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


def solve_enable(target, respond, start, iterations=8, tolerance=0.5e-9):
    """t_dead, tau_on and tau_off that give the model the block's deficits and fall charge.

    target and the result of respond(parameters) hold the outputs' deficit, the PA's
    deficit and the outputs' fall charge, in seconds. The outputs' deficit follows
    t_dead + tau_on one to one. The PA's follows tau_on more steeply, because the gate
    must pass the PA's threshold first, so the gap between the two sets tau_on.
    """
    parameters = dict(start)
    for step in range(1, iterations + 1):
        model = respond(parameters)
        misses = [abs(model[name] - target[name]) for name in ("out", "pa", "fall")]
        print(f"fit step {step}: t_dead {parameters['t_dead'] * 1e6:.4f} us, tau_on {parameters['tau_on'] * 1e6:.4f} us,"
              f" tau_off {parameters['tau_off'] * 1e9:.3f} ns, worst miss {max(misses) * 1e9:.3f} ns")
        if max(misses) < tolerance:
            return parameters, model

        # hold the model's offsets and per-tau gain of the present step
        gain = (model["pa"] - model["out"]) / parameters["tau_on"]
        offset = model["out"] - parameters["t_dead"] - parameters["tau_on"]
        if gain <= 0:
            raise MeasureError("the model's PA deficit does not grow with tau_on")
        tau_on = max(TAU_ON_LEAST, (target["pa"] - target["out"]) / gain)
        t_dead = max(0.0, target["out"] - offset - tau_on)
        tau_off = max(TAU_OFF_LEAST, parameters["tau_off"] + target["fall"] - model["fall"])
        if (tau_on, t_dead, tau_off) == (parameters["tau_on"], parameters["t_dead"], parameters["tau_off"]):
            print("fit stopped at a bound; the miss stands")
            return parameters, model
        parameters.update(t_dead=t_dead, tau_on=tau_on, tau_off=tau_off)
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


def sink(table, name):
    return [-value for value in column(table, name)]


def block_figures(table):
    """Output currents, slope, gate source and enable timing from a block run (or the model's run of the same deck)."""
    time = table[next(iter(table))]
    rising, falling = enable_edges(table)
    edge = rising[0]
    later = [moment for moment in falling if moment > edge]
    if not later:
        raise MeasureError("the enable never falls after it rises")
    off = later[0]
    static = BLOCK_HOLDS[0][1:]
    figures = {"currents": [], "slopes": [], "deficits": [], "falls": []}

    # fit each output's line and measure its rise and fall
    for current_name, pin_name in zip(OUTPUTS, PINS):
        current, pin = sink(table, current_name), column(table, pin_name)
        voltages = [average(time, pin, start, stop) for _, start, stop in BLOCK_HOLDS]
        currents = [average(time, current, start, stop) for _, start, stop in BLOCK_HOLDS]
        at_reference, slope = line_fit(voltages, currents)
        figures["currents"].append(at_reference)
        figures["slopes"].append(slope)
        figures["deficits"].append(deficit(time, current, edge, average(time, current, *static)))
        level = average(time, current, off - 1e-6, off)
        figures["falls"].append(fall_charge(time, current, off, level))
    figures["lambda"] = sum(figures["slopes"]) / len(figures["slopes"])
    figures["out"] = sum(figures["deficits"]) / len(figures["deficits"])
    figures["fall"] = sum(figures["falls"]) / len(figures["falls"])

    # the PA's rise
    pa = column(table, "i(vipa)")
    figures["pa_static"] = average(time, pa, *static)
    figures["pa"] = deficit(time, pa, edge, figures["pa_static"])

    # the gate line before and after the probe draws current from it
    gate, probe = column(table, "v(gate)"), column(table, "v(probe)")
    points = []
    for window in (static, BLOCK_PROBE["window"]):
        voltage = average(time, gate, *window)
        points.append((voltage, (voltage - average(time, probe, *window)) / BLOCK_PROBE["ohm"]))
    figures["vg"], figures["rg"] = gate_source(*points)
    return figures


def burst_figures(table):
    """Static currents and the burst charges of OUT0 and the PA from a burst run."""
    time = table[next(iter(table))]
    rising, falling = enable_edges(table)
    if len(rising) != len(BURST_ON) or len(falling) != len(BURST_ON):
        raise MeasureError(f"the enable rose {len(rising)} and fell {len(falling)} times, where the run has {len(BURST_ON)} bursts")
    figures = {"currents": [average(time, sink(table, name), *BURST_STATIC) for name in OUTPUTS]}
    pa = column(table, "i(vipa)")
    figures["pa_static"] = average(time, pa, *BURST_STATIC)

    # integrate each burst from its rising edge to a little after its falling edge
    out0 = sink(table, OUTPUTS[0])
    for number, name in BURST_NAMES.items():
        start, stop = rising[number], falling[number] + BURST_TAIL
        figures[f"q_out0_{name}"] = integral(time, out0, start, stop)
        figures[f"q_pa_{name}"] = integral(time, pa, start, stop)
    return figures
