#!/usr/bin/env python3
"""Icarus runs of the sequencer's testbenches, on the RTL and on the routed netlist."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "bias_seq.sv"
NETLIST = ROOT / "cells" / "bias_seq.v"
SEQUENCE_BENCH = ROOT / "benches" / "bias_seq_tb.sv"
RESET_BENCH = ROOT / "benches" / "bias_seq_reset_tb.sv"
LEAST_ICARUS = 12
TIMEOUT = 300


class BenchError(Exception):
    pass


def read_counts(text, names):
    """Each name printed exactly once as 'name = integer'."""
    counts = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if len(lines) != 1:
            raise BenchError(f"expected one line of {name}, found {len(lines)}")
        match = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0])
        if not match:
            raise BenchError(f"unreadable line {lines[0]!r}")
        counts[name] = int(match[1])
    return counts


def icarus_major(text):
    match = re.search(r"Icarus Verilog version (\d+)\.", text)
    if not match:
        raise BenchError("cannot read the version of iverilog")
    return int(match[1])


def kit_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    files = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"missing cell model {path}")
    return files


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]} failed: {error}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command[:2]))} ... exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(work, view, sources, defines, bench):
    name = f"{view}_{bench.stem}"
    binary = work / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", str(binary), *map(str, sources), str(bench)],
        work / f"{name}_compile.log")
    return run(["vvp", "-n", str(binary)], work / f"{name}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default="build/logic", help="folder for the compiled benches and logs")
    parser.add_argument("--netlist", default=str(NETLIST), help="routed gate-level netlist")
    args = parser.parse_args(argv)
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        try:
            version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
        except OSError as error:
            raise BenchError(f"cannot run iverilog: {error}") from error
        if icarus_major(version) < LEAST_ICARUS:
            raise BenchError(f"iverilog {icarus_major(version)} is older than {LEAST_ICARUS}")
        netlist = Path(args.netlist)
        if not netlist.is_file():
            raise BenchError(f"missing netlist {netlist}")
        views = [
            ("rtl", [RTL], []),
            ("netlist", [*kit_models(), netlist], ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]),
        ]
        failures = unknown = 0
        checks = set()
        for view, sources, defines in views:
            print(f"== {view}: sequence bench", flush=True)
            counts = read_counts(simulate(work, view, sources, defines, SEQUENCE_BENCH),
                                 ["checks", "overlaps", "failures"])
            if counts["checks"] == 0:
                raise BenchError(f"the sequence bench made no check on the {view}")
            checks.add(counts["checks"])
            print(f"{counts['checks']} checks, {counts['failures']} failed, {counts['overlaps']} overlaps")
            failures += counts["failures"]

            print(f"== {view}: reset test", flush=True)
            counts = read_counts(simulate(work, view, sources, defines, RESET_BENCH), ["samples", "unknown_outputs"])
            if counts["samples"] == 0:
                raise BenchError(f"the reset test sampled nothing on the {view}")
            print(f"{counts['samples']} samples, {counts['unknown_outputs']} unknown select bits")
            unknown += counts["unknown_outputs"]
        if len(checks) != 1:
            raise BenchError("the RTL and the netlist made different numbers of checks")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
