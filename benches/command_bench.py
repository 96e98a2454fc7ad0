#!/usr/bin/env python3
"""Shared pieces of the command benches."""

import os
import subprocess
import time
from bisect import bisect_left, bisect_right
from pathlib import Path

from wrdata import MeasureError, read_table

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
STEP = "tran 2n {stop} 0 4n"


class SimulationError(Exception):
    pass


def settings():
    """Run folder, corner header and cell netlist that signoff hands to the command."""
    names = {"folder": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST"}
    found = {}
    for key, variable in names.items():
        value = os.environ.get(variable)
        if not value:
            raise MeasureError(f"{variable} is not set; run this bench through signoff")
        found[key] = Path(value).resolve()
    for key in ("header", "netlist"):
        if not found[key].is_file():
            raise MeasureError(f"no {key} file {found[key]}")
    found["corner"] = os.environ.get("SIGNOFF_CORNER", "unnamed")
    return found


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuit(path, name):
    """The lines of one subcircuit, from .subckt to .ends, without the file's .include lines."""
    if not Path(path).is_file():
        raise MeasureError(f"no file {path}")
    lines = logical_lines(Path(path).read_text())
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise MeasureError(f"{path} defines {name} {len(starts)} times")
    ends = [index for index in range(starts[0], len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise MeasureError(f"{path}: {name} has no .ends")
    return lines[starts[0]:ends[0] + 1]


def control(device, saved, stop, step=STEP):
    """Control section that runs the transient and writes the saved vectors to the device's table."""
    return f""".control
{device['control']}
save {saved}
{step.format(stop=f'{stop:.12g}')}
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata {device['table']} {saved}
.endc
"""


def start(folder, name, deck, table):
    """Start one deck with ngspice in folder, in the background."""
    (folder / f"{name}.sp").write_text(deck)
    (folder / table).unlink(missing_ok=True)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return {"process": process, "log": log, "folder": folder, "name": name, "table": table, "began": time.monotonic()}


def finish(started, stop):
    """Wait for a started deck and read its waveform table."""
    folder, name = started["folder"], started["name"]
    code = started["process"].wait()
    started["log"].close()
    print(f"ran {name}.sp in {time.monotonic() - started['began']:.1f} s")
    if code != 0:
        raise SimulationError(f"ngspice stopped with code {code} on {name}.sp, see {name}.log")
    errors = [line.strip() for line in (folder / f"{name}.log").read_text().splitlines() if "error" in line.lower()]
    if errors:
        raise SimulationError(f"{name}.sp: {errors[0]}")
    try:
        waveforms = read_table(folder / started["table"])
    except MeasureError as problem:
        raise SimulationError(f"{name}.sp: {problem}") from None
    last = waveforms[next(iter(waveforms))][-1]
    if last < stop * (1 - 1e-9):
        raise SimulationError(f"{name}.sp stopped at {last:g} s of {stop:g} s, see {name}.log")
    return waveforms


def run(folder, name, deck, table, stop):
    """Run one deck with ngspice in folder and read its waveform table."""
    return finish(start(folder, name, deck, table), stop)


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


def sink(table, name):
    return [-value for value in column(table, name)]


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
