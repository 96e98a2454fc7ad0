#!/usr/bin/env python3
"""Enable settling time from the waveforms that benches/enable.sp writes."""

import os
import sys
from pathlib import Path

from wrdata import MeasureError, read_table

BAND = 0.01
WINDOW = 2e-6
OUTPUTS = [f"i(vl{number})" for number in range(8)]


def crossings(time, values, level):
    """Rising and falling times at which values cross level, linearly interpolated."""
    rising, falling = [], []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            (rising if after >= 0 else falling).append(moment)
    return rising, falling


def settle_time(time, values, start, stop):
    """Time from start to the last moment before stop at which values lie outside the band around their value at stop."""
    window = [index for index, moment in enumerate(time) if start <= moment <= stop]
    if len(window) < 2:
        raise MeasureError(f"no samples between {start:g} s and {stop:g} s")
    final = values[window[-1]]
    if final == 0:
        raise MeasureError(f"the current is zero at {time[window[-1]]:g} s, so it has no band to settle into")
    limit = BAND * abs(final)
    outside = [index for index in window if abs(values[index] - final) > limit]
    if not outside:
        return 0.0
    last = outside[-1]
    nearer = last + 1
    error_out, error_in = abs(values[last] - final), abs(values[nearer] - final)
    share = (error_out - limit) / (error_out - error_in)
    moment = time[last] + share * (time[nearer] - time[last])
    return max(0.0, moment - start)


def enable_periods(table, enable):
    """Each rising edge of the enable column with the last sample before the enable falls again, or the end."""
    if enable not in table:
        raise MeasureError(f"no column {enable}")
    time = table[next(iter(table))]
    level = max(table[enable]) / 2
    rising, falling = crossings(time, table[enable], level)
    if not rising:
        raise MeasureError("the enable never rises")
    periods = []
    for edge in rising:
        later = [moment for moment in falling if moment > edge]
        stop = max(moment for moment in time if moment < later[0]) if later else time[-1]
        periods.append((edge, stop))
    return periods


def enable_settling(table, enable="v(en)"):
    """Worst settling time of every current column after each rising edge of the enable column, one value an edge."""
    periods = enable_periods(table, enable)
    time = table[next(iter(table))]
    currents = [name for name in table if name.startswith("i(")]
    if not currents:
        raise MeasureError("no current columns")
    return [max(settle_time(time, table[name], edge, stop) for name in currents) for edge, stop in periods]


def peak_ratio(time, values, start, stop):
    """Largest value between start and start + WINDOW over the value at stop, signed so that a sink's peak counts."""
    final = values[max(index for index, moment in enumerate(time) if moment <= stop)]
    if final == 0:
        raise MeasureError(f"the current is zero at {stop:g} s, so it has no ratio")
    window = [values[index] for index, moment in enumerate(time) if start <= moment <= min(start + WINDOW, stop)]
    if not window:
        raise MeasureError(f"no samples within {WINDOW:g} s of {start:g} s")
    return max(value / final for value in window)


def enable_peaks(table, outputs=OUTPUTS, pa="i(vipa)", gate="v(gate)", enable="v(en)"):
    """Peaks after each rising edge: worst output ratio and its name, PA ratio and gate voltage, one dictionary an edge."""
    for name in [*outputs, pa, gate]:
        if name not in table:
            raise MeasureError(f"no column {name}")
    time = table[next(iter(table))]
    edges = []
    for edge, stop in enable_periods(table, enable):
        ratios = {name: peak_ratio(time, table[name], edge, stop) for name in outputs}
        worst = max(ratios, key=ratios.get)
        gate_window = [value for moment, value in zip(time, table[gate]) if edge <= moment <= min(edge + WINDOW, stop)]
        edges.append({
            "out_ratio": ratios[worst],
            "out_name": worst,
            "pa_ratio": peak_ratio(time, table[pa], edge, stop),
            "gate_v": max(gate_window),
        })
    return edges


def main(arguments):
    options = [word for word in arguments[1:] if word.startswith("--")]
    paths = [word for word in arguments[1:] if not word.startswith("--")]
    if set(options) - {"--peaks"}:
        print(f"settle.py failed: unknown option in {' '.join(options)}")
        return 1
    path = paths[0] if paths else Path(os.environ.get("SIGNOFF_DIR", "."), "enable.txt")
    print(f"reading {path}")
    try:
        table = read_table(path)
        edges = enable_settling(table)
        peaks = enable_peaks(table) if "--peaks" in options else None
    except MeasureError as problem:
        print(f"settle.py failed: {problem}")
        return 1
    if len(edges) != 2:
        print(f"settle.py failed: the enable rose {len(edges)} times, where the bench raises it twice")
        return 1

    # print the settling time of each edge
    for number, seconds in enumerate(edges, start=1):
        print(f"settle_edge{number}_us = {seconds * 1e6:.4f}")
    print(f"settle_us = {max(edges) * 1e6:.4f}")
    if peaks is None:
        return 0

    # print the peaks after each edge and the worst of both
    for number, peak in enumerate(peaks, start=1):
        print(f"edge {number}: highest output ratio on {peak['out_name']}")
        print(f"peak_out_edge{number}_ratio = {peak['out_ratio']:.4f}")
        print(f"peak_pa_edge{number}_ratio = {peak['pa_ratio']:.4f}")
        print(f"peak_gate_edge{number}_v = {peak['gate_v']:.4f}")
    print(f"peak_out_ratio = {max(peak['out_ratio'] for peak in peaks):.4f}")
    print(f"peak_pa_ratio = {max(peak['pa_ratio'] for peak in peaks):.4f}")
    print(f"peak_gate_v = {max(peak['gate_v'] for peak in peaks):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
