#!/usr/bin/env python3
"""Reader of the ngspice wrdata files that the benches write."""

import math
from pathlib import Path


class MeasureError(Exception):
    pass


def read_table(path):
    """Names and columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    wrdata of all vectors repeats the scale as a later column, which is dropped when it equals the first.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names, rows = lines[0], lines[1:]
    if any(is_number(name) for name in names):
        raise MeasureError(f"{path} has no line of vector names")
    columns = [[] for _ in names]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path} line {number}: {len(row)} values under {len(names)} names")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number in {' '.join(row)}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path} line {number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)

    # drop the repeated scale, refuse any other repeated name
    table = {names[0]: columns[0]}
    for name, column in zip(names[1:], columns[1:]):
        if name == names[0] and column == columns[0]:
            continue
        if name in table:
            raise MeasureError(f"{path}: column {name} appears twice")
        table[name] = column
    time = table[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return table


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True
