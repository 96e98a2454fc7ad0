#!/usr/bin/env python3
"""Rail excursion of the bias_core nets from the waveforms that benches/overstress.sp writes."""

import math
import os
import sys
from pathlib import Path

from wrdata import MeasureError, read_table

SUPPLY = "vdd"
TOP = "xdut.xanalog."
CORE = TOP + "xcore."
PORTS = [TOP + net for net in ["en_on", "en_off", "iarr", "icas", "iamp", "run", "run_b"]]


def net_name(name):
    """Node name without the v() that an explicit wrdata list adds."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def core_nets(table):
    """The bias_core nets among the columns: its own nodes and the nets on its ports.

    Magic names unlabelled nets such as a_1200_340#, so only branch currents are
    left out by their # suffix. Device-internal nodes start with m. and never match.
    """
    nets = {net_name(name): name for name in table}
    missing = [net for net in [SUPPLY, *PORTS] if net not in nets]
    if missing:
        raise MeasureError(f"no column for {', '.join(missing)}")
    inner = [net for net in nets if net.startswith(CORE) and not net.endswith("#branch")]
    if not inner:
        raise MeasureError(f"no {CORE}* node among the columns, so bias_core was not saved")
    return {net: nets[net] for net in [*PORTS, *sorted(inner)]}


def worst_excursion(table):
    """Largest height above the supply or depth below 0 V of any core net, in volts, with its net and time."""
    time = table[next(iter(table))]
    supply = table[next(name for name in table if net_name(name) == SUPPLY)]
    worst = (-math.inf, None, None)
    for net, name in core_nets(table).items():
        for moment, level, voltage in zip(time, supply, table[name]):
            excursion = max(voltage - level, -voltage)
            if excursion > worst[0]:
                worst = (excursion, net, moment)
    return worst


def main(arguments):
    path = arguments[1] if len(arguments) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."), "overstress.txt")
    print(f"reading {path}")
    try:
        table = read_table(path)
        print(f"checking {len(core_nets(table))} bias_core nets against 0 V and {SUPPLY}")
        volts, net, moment = worst_excursion(table)
    except MeasureError as problem:
        print(f"excursion.py failed: {problem}")
        return 1
    print(f"excursion_mv = {volts * 1e3:.2f}")
    print(f"worst net: {net}")
    print(f"excursion_time_us = {moment * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
