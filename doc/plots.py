#!/usr/bin/env python3
"""Datasheet plots from a sign-off run."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from wrdata import MeasureError, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
OUTPUTS = [f"i(vl{number})" for number in range(8)]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# enable bench: first edge and its final value
EDGE = 2e-6
FINAL = 12e-6
SPAN = 3e-6

# compliance bench: steps of 2 us from 20 us, read over their last 0.5 us
STEP_START = 20e-6
STEP = 2e-6
STEPS = 24
READ = 0.5e-6


def read_figures(path):
    """Every 'name = number' line of an ngspice log, the last value of each name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no log {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {match.group(1)} is not finite")
        figures[match.group(1)] = value
    return figures


def window_mean(time, values, start, stop):
    """Time average of a sampled waveform between start and stop, by the trapezoid rule."""
    points = [(moment, value) for moment, value in zip(time, values) if start <= moment <= stop]
    if len(points) < 2:
        raise MeasureError(f"fewer than two samples between {start:g} s and {stop:g} s")
    area = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def normalised_edge(table, name, edge=EDGE, final=FINAL, span=SPAN):
    """Time from the edge in us and the waveform over its value just before final."""
    time = table["time"]
    values = table[name]
    reference = window_mean(time, values, final - 0.2e-6, final - 0.01e-6)
    if reference == 0:
        raise MeasureError(f"{name} is zero before {final:g} s")
    points = [(1e6 * (moment - edge), value / reference)
              for moment, value in zip(time, values) if edge - 0.2e-6 <= moment <= edge + span]
    if len(points) < 2:
        raise MeasureError(f"{name} has no samples after the edge at {edge:g} s")
    return [point[0] for point in points], [point[1] for point in points]


def compliance_steps(table):
    """Output voltage of each step and each output's deviation in % from its value at 0.9 V."""
    time = table["time"]
    held = {name: window_mean(time, table[name], STEP_START - READ, STEP_START) for name in table if name.startswith("i(vm")}
    if len(held) != 8:
        raise MeasureError(f"expected eight output currents, found {len(held)}")
    voltages, deviations = [], {name: [] for name in held}
    for step in range(STEPS):
        stop = STEP_START + STEP * (step + 1)
        voltages.append(window_mean(time, table["v(sweep)"], stop - READ, stop))
        for name in held:
            level = window_mean(time, table[name], stop - READ, stop)
            deviations[name].append(100 * (level / held[name] - 1))
    return voltages, deviations


def sample_figures(folder, names):
    """The named figures of every mismatch sample of the dc bench."""
    samples = sorted(folder.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise MeasureError(f"no mismatch samples in {folder}")
    table = {name: [] for name in names}
    for sample in samples:
        figures = read_figures(sample / "run.log")
        for name in names:
            if name not in figures:
                raise MeasureError(f"{sample}/run.log has no {name}")
            table[name].append(figures[name])
    return table


def spread(values):
    """Mean and sample standard deviation (n - 1)."""
    if len(values) < 2:
        raise MeasureError(f"a spread needs two values or more, got {len(values)}")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def trim_readings(path):
    """OUT0 in uA at each of the 64 trim codes, from the trim.csv that the trim bench writes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no trim readings {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != "code,iout0_ua":
        raise MeasureError(f"{path} does not begin with the line code,iout0_ua")
    readings = {}
    for line in lines[1:]:
        words = line.split(",")
        try:
            code, value = int(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}: not a code and a current: {line}") from None
        if len(words) != 2 or not math.isfinite(value) or code in readings:
            raise MeasureError(f"{path}: bad or repeated line {line}")
        readings[code] = value
    if sorted(readings) != list(range(64)):
        raise MeasureError(f"{path} holds {len(readings)} codes, not 0 to 63 once each")
    return [readings[code] for code in range(64)]


def plot_enable(spec, run, pyplot):
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for corner in CORNERS:
        table = read_table(spec / "enable" / corner / "enable.txt")
        for axis, name in zip(axes, ["i(vl0)", "i(vipa)"]):
            time, values = normalised_edge(table, name)
            axis.plot(time, values, label=corner)
    for axis, title in zip(axes, ["OUT0", "PA drain current"]):
        axis.set_title(title)
        axis.set_xlabel("time from EN rising (us)")
        axis.axhspan(0.99, 1.01, color="0.85")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("current / final")
    axes[1].legend(fontsize=8)
    figure.suptitle(f"Enable, extracted core and array, sign-off run of {run}", fontsize=9)
    figure.tight_layout()
    return figure


def plot_compliance(spec, run, pyplot):
    table = read_table(spec / "compliance" / "ss_cold" / "compliance.txt")
    voltages, deviations = compliance_steps(table)
    figure, axis = pyplot.subplots(figsize=(5, 3.4))
    for number, name in enumerate(sorted(deviations)):
        axis.plot(voltages, deviations[name], marker=".", label=f"OUT{number}")
    axis.axhspan(-2, 2, color="0.9")
    axis.set_xlabel("output voltage (V)")
    axis.set_ylabel("deviation from 0.9 V value (%)")
    axis.set_title(f"Compliance at ss_cold, extracted, sign-off run of {run}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    return figure


def plot_mismatch(spec, run, pyplot):
    names = [f"iout{number}_ua" for number in range(8)] + ["ipa_ma", "irep_ua"]
    table = sample_figures(spec / "dc", names)
    currents = []
    for number in range(8):
        values = table[f"iout{number}_ua"]
        mean = sum(values) / len(values)
        currents += [100 * (value / mean - 1) for value in values]
    ratios = [100 * (pa / (50 * 1e-3 * replica) - 1) for pa, replica in zip(table["ipa_ma"], table["irep_ua"])]
    pa_mean, pa_sigma = spread(table["ipa_ma"])
    ratio_mean, ratio_sigma = spread(ratios)
    print(f"PA current over {len(ratios)} samples: mean {pa_mean:.4f} mA, sigma {pa_sigma:.4f} mA")
    print(f"PA ratio error over {len(ratios)} samples: mean {ratio_mean:.2f}%, sigma {ratio_sigma:.2f}%, "
          f"from {min(ratios):.2f}% to {max(ratios):.2f}%")
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.4))
    axes[0].hist(currents, bins=20)
    axes[0].set_xlabel("output current against its own mean (%)")
    axes[0].set_title(f"OUT0 to OUT7, {len(table['ipa_ma'])} samples at tt")
    axes[1].hist(ratios, bins=12)
    axes[1].set_xlabel("PA current against 50 times the replica (%)")
    axes[1].set_title(f"PA ratio, {len(ratios)} samples at tt")
    for axis in axes:
        axis.set_ylabel("count")
    figure.suptitle(f"Mismatch, extracted core and array, sign-off run of {run}", fontsize=9)
    figure.tight_layout()
    return figure


def plot_trim(spec, run, pyplot):
    figure, axis = pyplot.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        readings = trim_readings(spec / "trim" / corner / "trim.csv")
        figures = read_figures(spec / "trim" / corner / "command.log")
        if "code" not in figures:
            raise MeasureError(f"the trim run at {corner} printed no code")
        code = int(figures["code"])
        line, = axis.plot(range(64), readings, label=f"{corner} process and resistors")
        axis.plot([code], [readings[code]], marker="o", color=line.get_color())
        print(f"{corner}: code {code}, {readings[code]:.3f} uA, {readings[0]:.3f} to {readings[63]:.3f} uA")
    axis.axhline(10, color="0.5", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("OUT0 at 1.8 V and 27 C (uA)")
    axis.set_title(f"Trim, extracted core and array, sign-off run of {run}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    return figure


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default=str(ROOT / "build" / "signoff" / "bias" / "spec"), help="spec folder of a signoff run")
    parser.add_argument("--run", required=True, help="date of the run, as in its record under runs/")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    spec, out = Path(arguments.spec), Path(arguments.out)
    for name, plot in [("enable", plot_enable), ("compliance", plot_compliance), ("mismatch", plot_mismatch),
                       ("trim", plot_trim)]:
        print(f"plotting {name} from {spec}")
        figure = plot(spec, arguments.run, pyplot)
        figure.savefig(out / f"{name}.png", dpi=110)
        pyplot.close(figure)
        print(f"wrote {out / (name + '.png')}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"plots: {error}")
