#!/usr/bin/env python3
"""Trim bench: the production trim search, and the code it finds held at the corner."""

import math
import os
import sys
import time
from pathlib import Path

import settle
from command_bench import (SPICEINIT, SimulationError, average, column, control, finish, run, sample, settings, sink, start,
                           subcircuit)
from wrdata import MeasureError

TOP = Path("cells/bias_top.spice")
LOADS = Path("benches/loads")
TARGET = 10e-6
BITS = 6
CODES = 1 << BITS
TRIM_PINS = " ".join(f"trim{bit}" for bit in range(BITS))
SELECT_PINS = " ".join(f"sel{number}" for number in range(9))
OUT_PINS = " ".join(f"out{number}" for number in range(8))
OUTPUTS = [f"i(vl{number})" for number in range(8)]
REPLICA = "i(vreplica)"

# production test: 1.8 V and 27 C at every process and resistor corner
PRODUCTION_VDD = 1.8
PRODUCTION_TEMP = 27.0
SWEEP_ENABLE = 1e-6
SWEEP_START = 5.5e-6
CODE_WINDOW = 0.5e-6
READ_WINDOW = 0.1e-6
SWEEP_STOP = SWEEP_START + CODES * CODE_WINDOW
SWEEP_STEP = "tran 2n {stop} 0 50n"
SETTLE_SHARE = 0.1

# held code: enable, then the static currents over the last microsecond
HELD_ENABLE = 1e-6
HELD_STOP = 11e-6
HELD_STATIC = (10e-6, 11e-6)
HELD_STEP = "tran 2n {stop} 0 4n"
PA_RATIO = 50

# held code at ss_cold: the compliance steps of benches/compliance.sp
COMPLIANCE_HOLD = 0.9
COMPLIANCE_HELD = (19.5e-6, 20e-6)
COMPLIANCE_FIRST = 20e-6
COMPLIANCE_LEVELS = [round(0.35 + 0.05 * number, 2) for number in range(24)]
COMPLIANCE_DWELL = 2e-6
COMPLIANCE_READ = 0.5e-6
COMPLIANCE_RAMP = 20e-9
COMPLIANCE_STOP = COMPLIANCE_FIRST + len(COMPLIANCE_LEVELS) * COMPLIANCE_DWELL
COMPLIANCE_STEP = "tran 10n {stop} 0 50n"


def bit_levels(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


def code_edge(code):
    """Moment at which code (1 to 63) goes onto the pins; code 0 is there from the start."""
    return SWEEP_START + code * CODE_WINDOW


def read_span(code):
    end = SWEEP_START + (code + 1) * CODE_WINDOW
    return end - READ_WINDOW, end


def pwl_source(name, node, levels, edge=1e-9):
    """PWL source through 1 kOhm that starts at levels[0][1] and moves to each later (moment, level) in one edge."""
    points = [f"0 {levels[0][1]}"]
    for (_, before), (moment, after) in zip(levels, levels[1:]):
        if after != before:
            points += [f"{moment:.12g} {before}", f"{moment + edge:.12g} {after}"]
    lines = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
    return f"v{name} {name}_drive 0 pwl(" + "\n+ ".join(lines) + f")\nr{name} {name}_drive {node} 1k"


def trim_sweep_sources():
    """The six trim pins stepping from code 0 to 63, one code a window."""
    sources = []
    for bit in range(BITS):
        levels = [(0.0, 0)] + [(code_edge(code), (code >> bit) & 1) for code in range(1, CODES)]
        levels = [(moment, "{vdd}" if high else "0") for moment, high in levels]
        sources.append(pwl_source(f"trim{bit}", f"trim{bit}", levels))
    return "\n".join(sources)


def trim_held_ties(code):
    """The trim pins tied to a static code through 1 kOhm."""
    return "\n".join(f"rtrim{bit} trim{bit} {'vdd' if high else '0'} 1k" for bit, high in enumerate(bit_levels(code)))


def deck(found, folder, title, stimulus, saved, stop, step, table, loads=("outputs", "pa_drive", "pa", "pad", "selects"),
         conditions=""):
    includes = "\n".join(f".include {Path.cwd() / LOADS / f'{load}.spice'}" for load in loads)
    return f"""* {title}
.include {found['header']}
.include {found['netlist']}
.include {folder / 'bias_top.spice'}
{includes}
{conditions}
.option method=gear

vdd vdd 0 {{vdd}}
{stimulus}

* the analog top with the replica's source on a meter
xdut vdd 0 en {TRIM_PINS} {SELECT_PINS}
+ {OUT_PINS} gate pad gate replica_source bias_analog
vreplica replica_source 0 0

{control({'control': '', 'table': table}, saved, stop, step)}"""


def sweep_deck(found, folder):
    # Override the corner's supply and temperature after its header, so the
    # process and resistor models stay the corner's own.
    conditions = f".temp {PRODUCTION_TEMP:g}\n.param vdd={PRODUCTION_VDD:g}"
    stimulus = "\n".join([
        pwl_source("en", "en", [(0.0, "0"), (SWEEP_ENABLE, "{vdd}")]),
        "",
        "* step the trim code once a window",
        trim_sweep_sources(),
    ])
    saved = "v(vdd) v(en) i(vl0) " + " ".join(f"v(trim{bit})" for bit in range(BITS))
    # Mismatch samples run this deck, so every PA finger takes its own draw.
    loads = ("outputs", "pa_drive", "pa_fingers", "pad", "selects")
    return deck(found, folder, "Bias generator trim sweep at the production condition", stimulus, saved,
                SWEEP_STOP, SWEEP_STEP, "sweep.txt", loads=loads, conditions=conditions)


def held_deck(found, folder, code):
    stimulus = "\n".join([
        pwl_source("en", "en", [(0.0, "0"), (HELD_ENABLE, "{vdd}")]),
        "",
        f"* hold trim code {code}",
        trim_held_ties(code),
    ])
    saved = "v(en) " + " ".join(OUTPUTS) + f" i(vipa) v(gate) {REPLICA}"
    return deck(found, folder, f"Bias generator enable and operating point at trim code {code}", stimulus, saved,
                HELD_STOP, HELD_STEP, "held.txt")


def top_subcircuits(path):
    """bias_top and the bias_analog that it wraps, which the decks instantiate, from .subckt to .ends."""
    return subcircuit(path, "bias_top") + [""] + subcircuit(path, "bias_analog")


def compliance_sweep():
    """PWL of the output pins: held at 0.9 V, then stepped from 0.35 V to 1.5 V."""
    points = [f"0 {COMPLIANCE_HOLD}"]
    previous = COMPLIANCE_HOLD
    for number, level in enumerate(COMPLIANCE_LEVELS):
        moment = COMPLIANCE_FIRST + number * COMPLIANCE_DWELL
        points += [f"{moment:.9g} {previous}", f"{moment + COMPLIANCE_RAMP:.9g} {level}"]
        previous = level
    lines = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
    return "vsweep sweep 0 pwl(" + "\n+ ".join(lines) + ")"


def compliance_deck(found, folder, code):
    meters = "\n".join(f"vm{number} sweep out{number} 0" for number in range(8))
    stimulus = "\n".join([
        pwl_source("en", "en", [(0.0, "0"), (1e-6, "{vdd}")]),
        "",
        f"* hold trim code {code}",
        trim_held_ties(code),
        "",
        "* drive the outputs straight from the sweep and read them at the end of each step",
        compliance_sweep(),
        meters,
    ])
    saved = "v(sweep) " + " ".join(f"i(vm{number})" for number in range(8))
    return deck(found, folder, f"Bias generator output compliance at trim code {code}", stimulus, saved,
                COMPLIANCE_STOP, COMPLIANCE_STEP, "compliance.txt", loads=("pa_drive", "pa", "pad", "selects"))


def code_readings(table, vdd=PRODUCTION_VDD):
    """OUT0's pin current in amperes at each code, averaged over the end of its window.

    The code on the pins is read back in each window, so a deck that steps the bits in
    another order fails here rather than giving a wrong curve.
    """
    time_column = table[next(iter(table))]
    current = sink(table, "i(vl0)")
    pins = [column(table, f"v(trim{bit})") for bit in range(BITS)]
    readings = []
    for code in range(CODES):
        start, stop = read_span(code)
        levels = [sample(time_column, pin, (start + stop) / 2) for pin in pins]
        on_pins = sum(1 << bit for bit, level in enumerate(levels) if level > vdd / 2)
        if on_pins != code:
            raise MeasureError(f"the pins carry code {on_pins} in the window of code {code}")
        readings.append(average(time_column, current, start, stop))
    return readings


def check_readings(readings):
    if len(readings) != CODES:
        raise MeasureError(f"{len(readings)} readings, where the sweep has {CODES} codes")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in readings):
        raise MeasureError("a reading is not a finite number")
    if min(readings) <= 0:
        raise MeasureError(f"OUT0 carries {min(readings):g} A at one code, so the core is not running")


def successive_approximation(readings, target=TARGET):
    """Code that production test keeps.

    Each bit from the MSB stays set while OUT0 is at or below target, and the code
    found is then compared with the next code up, keeping the nearer of the two.
    """
    check_readings(readings)
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if readings[trial] <= target:
            code = trial
    if code < CODES - 1 and abs(readings[code + 1] - target) < abs(readings[code] - target):
        code += 1
    return code


def step_range(readings):
    """Smallest and largest of the steps I(k+1) - I(k), each with the code it starts from."""
    check_readings(readings)
    steps = [(later - earlier, code) for code, (earlier, later) in enumerate(zip(readings, readings[1:]))]
    return min(steps), max(steps)


def trim_figures(readings, target=TARGET):
    """The found code and the figures of the sweep, steps as % of OUT0 at the found code."""
    code = successive_approximation(readings, target)
    (least, least_code), (most, most_code) = step_range(readings)
    signed = 100.0 * (readings[code] / target - 1)
    return {
        "code": code,
        "iout_trimmed_ua": readings[code] * 1e6,
        "trimmed_signed_pct": signed,
        "trimmed_err_pct": abs(signed),
        "step_min_pct": 100.0 * least / readings[code],
        "step_max_pct": 100.0 * most / readings[code],
        "least_code": least_code,
        "most_code": most_code,
        "gain_low": readings[0] / readings[CODES // 2],
        "gain_high": readings[CODES - 1] / readings[CODES // 2],
        "iout_code32_ua": readings[CODES // 2] * 1e6,
    }


def code_settling(table, readings, share=SETTLE_SHARE):
    """Longest time after a code edge until OUT0 stays within share of a mean step of its reading, with the code.

    The reading comes from the end of the same window, so a tail much slower than the
    window is not seen here; a run with longer windows shows it.
    """
    check_readings(readings)
    band = share * abs(readings[-1] - readings[0]) / (CODES - 1)
    if band == 0:
        raise MeasureError("code 0 and code 63 read the same, so a step has no size")
    time_column = table[next(iter(table))]
    current = sink(table, "i(vl0)")
    worst = (0.0, 1)
    for code in range(1, CODES):
        edge, stop = code_edge(code), read_span(code)[1]
        window = [index for index, moment in enumerate(time_column) if edge <= moment <= stop]
        if len(window) < 2:
            raise MeasureError(f"no samples in the window of code {code}")
        outside = [index for index in window if abs(current[index] - readings[code]) > band]
        settled = 0.0
        if outside and outside[-1] != window[-1]:
            last = outside[-1]
            error_out = abs(current[last] - readings[code])
            error_in = abs(current[last + 1] - readings[code])
            share_in = (error_out - band) / (error_out - error_in)
            settled = time_column[last] + share_in * (time_column[last + 1] - time_column[last]) - edge
        elif outside:
            settled = stop - edge
        worst = max(worst, (settled, code))
    return worst


def ratio_error_pct(pa, replica):
    """PA current against PA_RATIO times the replica current, in %."""
    if replica <= 0:
        raise MeasureError(f"the replica carries {replica:g} A")
    return 100.0 * (pa / (PA_RATIO * replica) - 1)


def held_static(table):
    """OUT0, PA and replica currents averaged over the static window of the held run."""
    time_column = table[next(iter(table))]
    pa = average(time_column, column(table, "i(vipa)"), *HELD_STATIC)
    replica = average(time_column, column(table, REPLICA), *HELD_STATIC)
    out0 = average(time_column, sink(table, "i(vl0)"), *HELD_STATIC)
    return {"pa": pa, "replica": replica, "out0": out0}


def compliance_deviation(table):
    """Largest deviation in % of any output over the steps from its own value at 0.9 V, with the output and level."""
    time_column = table[next(iter(table))]
    worst = None
    for number in range(8):
        current = column(table, f"i(vm{number})")
        held = average(time_column, current, *COMPLIANCE_HELD)
        if held == 0:
            raise MeasureError(f"OUT{number} carries no current at {COMPLIANCE_HOLD} V")
        for step, level in enumerate(COMPLIANCE_LEVELS):
            stop = COMPLIANCE_FIRST + (step + 1) * COMPLIANCE_DWELL
            deviation = 100.0 * abs(average(time_column, current, stop - COMPLIANCE_READ, stop) / held - 1)
            if worst is None or deviation > worst[0]:
                worst = (deviation, number, level)
    return worst


def header_mismatch(path):
    """Whether the header switches mismatch on, from its MC_MM_SWITCH line."""
    values = [line.split("=", 1)[1].strip() for line in Path(path).read_text().splitlines()
              if line.replace(" ", "").lower().startswith(".parammc_mm_switch=")]
    if len(values) != 1 or values[0] not in ("0", "1"):
        raise MeasureError(f"{path} does not set MC_MM_SWITCH to 0 or 1 exactly once")
    return values[0] == "1"


def is_sample(environment, header):
    """A mismatch sample has a seed from signoff and mismatch switched on in its header, a corner run neither."""
    seeded = bool(environment.get("SIGNOFF_SEED", "").strip())
    if seeded != header_mismatch(header):
        raise MeasureError("SIGNOFF_SEED and the header's MC_MM_SWITCH disagree on whether this run is a sample")
    return seeded


def corner_conditions(environment):
    conditions = {"process": environment.get("SIGNOFF_PROCESS", "")}
    for key in ("vdd", "temp"):
        value = environment.get(f"SIGNOFF_{key.upper()}", "")
        try:
            conditions[key] = float(value)
        except ValueError:
            raise MeasureError(f"SIGNOFF_{key.upper()} is {value!r}, not a number") from None
    return conditions


def check_production(folder, table):
    """Fail unless the sweep ran at the production supply and temperature."""
    supply = column(table, "v(vdd)")
    if max(abs(value - PRODUCTION_VDD) for value in supply) > 1e-6:
        raise MeasureError(f"the sweep's supply ran at {supply[0]:g} V, not {PRODUCTION_VDD:g} V")
    temperatures = {float(line.split("=")[1].split()[0]) for line in (folder / "sweep.log").read_text().splitlines()
                    if line.startswith("Doing analysis at TEMP")}
    if temperatures != {PRODUCTION_TEMP}:
        raise MeasureError(f"the sweep ran at {sorted(temperatures)} C, not {PRODUCTION_TEMP:g} C")


def production(found, folder):
    began = time.monotonic()
    table = run(folder, "sweep", sweep_deck(found, folder), "sweep.txt", SWEEP_STOP)
    check_production(folder, table)
    readings = code_readings(table)

    # keep the readings for the datasheet
    lines = ["code,iout0_ua"] + [f"{code},{value * 1e6:.6f}" for code, value in enumerate(readings)]
    (folder / "trim.csv").write_text("\n".join(lines) + "\n")
    print("OUT0 at each code, uA:")
    for first in range(0, CODES, 8):
        print(f"  {first:2d}-{first + 7:2d}  " + " ".join(f"{value * 1e6:8.4f}" for value in readings[first:first + 8]))

    # replay the production search
    figures = trim_figures(readings)
    settled, settled_code = code_settling(table, readings)
    print(f"smallest step from code {figures['least_code']}, largest from code {figures['most_code']}")
    print(f"slowest step into code {settled_code}")
    print(f"code = {figures['code']}")
    print(f"iout_trimmed_ua = {figures['iout_trimmed_ua']:.5f}")
    print(f"trimmed_signed_pct = {figures['trimmed_signed_pct']:.4f}")
    print(f"trimmed_err_pct = {figures['trimmed_err_pct']:.4f}")
    print(f"step_min_pct = {figures['step_min_pct']:.4f}")
    print(f"step_max_pct = {figures['step_max_pct']:.4f}")
    print(f"gain_low = {figures['gain_low']:.5f}")
    print(f"gain_high = {figures['gain_high']:.5f}")
    print(f"iout_code32_ua = {figures['iout_code32_ua']:.5f}")
    print(f"code_settle_us = {settled * 1e6:.4f}")
    print(f"production sweep and search took {time.monotonic() - began:.1f} s")
    return figures["code"]


def held(found, folder, code):
    # The compliance steps need nothing from the held run, so they run beside it.
    began = time.monotonic()
    stepped = start(folder, "compliance", compliance_deck(found, folder, code), "compliance.txt")
    try:
        held_figures(found, folder, code, began)

        # read the output steps, which the compliance row reads at ss_cold
        table = finish(stepped, COMPLIANCE_STOP)
        deviation, number, level = compliance_deviation(table)
        print(f"largest deviation on OUT{number} at {level:g} V")
        print(f"held_dev_pct = {deviation:.4f}")
        print(f"held runs took {time.monotonic() - began:.1f} s")
    finally:
        if stepped["process"].poll() is None:
            stepped["process"].kill()


def held_figures(found, folder, code, began):
    table = run(folder, "held", held_deck(found, folder, code), "held.txt", HELD_STOP)

    # settle the outputs and the PA, as the enable bench does, without the replica's meter
    edges = settle.enable_settling({name: values for name, values in table.items() if name != REPLICA})
    peaks = settle.enable_peaks(table)
    if len(edges) != 1 or len(peaks) != 1:
        raise MeasureError(f"the enable rose {len(edges)} times, where the held run raises it once")
    static = held_static(table)
    print(f"highest output peak on {peaks[0]['out_name']}")
    print(f"held_iout0_ua = {static['out0'] * 1e6:.5f}")
    print(f"held_ipa_ma = {static['pa'] * 1e3:.6f}")
    print(f"held_irep_ua = {static['replica'] * 1e6:.5f}")
    print(f"held_settle_us = {edges[0] * 1e6:.4f}")
    print(f"held_peak_out_ratio = {peaks[0]['out_ratio']:.4f}")
    print(f"held_peak_pa_ratio = {peaks[0]['pa_ratio']:.4f}")
    print(f"held_ratio_err_pct = {ratio_error_pct(static['pa'], static['replica']):.4f}")
    print(f"held enable and operating point took {time.monotonic() - began:.1f} s")


def main():
    began = time.monotonic()
    try:
        found = settings()
        folder = found["folder"]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        sample_run = is_sample(os.environ, found["header"])
        conditions = corner_conditions(os.environ)
        kind = f"sample {os.environ['SIGNOFF_SEED']}" if sample_run else "corner"
        print(f"trim bench at {found['corner']} ({kind}, {conditions['vdd']:g} V, {conditions['temp']:g} C) in {folder}")

        # copy bias_top and bias_analog without their .include lines into the run folder
        (folder / "bias_top.spice").write_text("\n".join(top_subcircuits(TOP)) + "\n")

        # find the code at the production condition
        code = production(found, folder)

        # hold it at the corner's own condition
        if sample_run:
            print("mismatch sample: the held-code runs are left to the corners")
        else:
            held(found, folder, code)
    except (MeasureError, SimulationError, OSError) as problem:
        print(f"trim_bench.py failed: {problem}")
        return 1
    print(f"trim bench took {time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
