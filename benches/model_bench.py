#!/usr/bin/env python3
"""Model bench: the Verilog-A model fitted from block runs, beside the whole circuit."""

import json
import os
import subprocess
import sys
import time
from pathlib import Path

import model_fit as fit
from wrdata import MeasureError, read_table

OSDI = Path("build/model/bias_gen.osdi")
TOP = Path("cells/bias_top.spice")
LOADS = Path("benches/loads")
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
STEP = "tran 2n {stop} 0 4n"
OUT_PINS = " ".join(f"out{number}" for number in range(8))
ARRAY_PINS = " ".join(f"outi{number}" for number in range(8))
TRIM_PINS = " ".join(f"trim{number}" for number in range(6))
SINKS = " ".join(fit.OUTPUTS)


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


def block_subcircuit(top):
    """bias_top without its test multiplexer, with the array outputs as pins."""
    body = [line for line in top[1:-1]
            if not (line.lower().startswith("x") and line.split()[-1].lower() == "bias_testmux")]
    if len(body) != len(top) - 3:
        raise MeasureError("bias_top must hold exactly one bias_testmux")
    for line in body:
        words = line.split(";")[0].lower().split()
        if any(word in ("pad", "sel0", "out0") for word in words[1:]):
            raise MeasureError(f"bias_top reaches the pins outside the test multiplexer: {line}")
    return [f".subckt model_block VDD VSS EN {TRIM_PINS.upper()} {ARRAY_PINS} GATE", *body, ".ends model_block"]


def enable_source(edges):
    """PWL enable with 1 ns edges, low outside the listed (on, off) pairs, four points a line."""
    points = ["0 0"]
    for on, off in edges:
        points += [f"{on:.12g} 0", f"{on + 1e-9:.12g} {{vdd}}", f"{off:.12g} {{vdd}}", f"{off + 1e-9:.12g} 0"]
    lines = [" ".join(points[index:index + 4]) for index in range(0, len(points), 4)]
    return "ven en_drive 0 pwl(" + "\n+ ".join(lines) + ")\nren en_drive en 1k"


def model_card(parameters):
    order = [f"i{number}" for number in range(8)] + ["lambda", "vg", "rg", "t_dead", "tau_on", "tau_off"]
    return ".model bias_gen_fit bias_gen " + " ".join(f"{name}={parameters[name]:.9g}" for name in order)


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


def block_deck(settings_found, device, title):
    """Deck of the block runs, with the blocks or the model as device."""
    # each hold starts where the window before it ends, and the last returns to the first
    levels = [voltage for voltage, _, _ in fit.BLOCK_HOLDS]
    holds = [f"0 {levels[0]}"]
    for (previous, _, step), level in zip(fit.BLOCK_HOLDS, levels[1:] + levels[:1]):
        holds += [f"{step:.9g} {previous}", f"{step + 10e-9:.9g} {level}"]
    probe = fit.BLOCK_PROBE
    loads = "\n".join(f"vl{number} h{number} hold 0\nrl{number} h{number} outi{number} 1k\ncl{number} outi{number} 0 1p"
                      for number in range(8))
    saved = f"v(en) {SINKS} " + " ".join(fit.PINS) + " i(vipa) v(gate) v(probe)"
    return f"""* {title}
.include {settings_found['header']}
{device['include']}
.include {Path.cwd() / LOADS / 'pa_drive.spice'}
.include {Path.cwd() / LOADS / 'pa.spice'}
.include {Path.cwd() / LOADS / 'trim.spice'}
.option method=gear

vdd vdd 0 {{vdd}}
{enable_source([(fit.BLOCK_ENABLE, fit.BLOCK_DISABLE)])}

* hold the array outputs at 0.9 V, 0.5 V and 1.4 V through 1 kOhm
vhold hold 0 pwl({' '.join(holds)})
{loads}

* draw a small current from the gate line once the static values are taken
vprobe probe 0 pwl(0 {probe['low']} {probe['step']:.9g} {probe['low']} {probe['step'] + 10e-9:.9g} {probe['high']})
rprobe probe gate {probe['ohm']:g}

{device['instance'].format(pins=ARRAY_PINS)}

{control(device, saved, fit.BLOCK_STOP)}"""


def burst_deck(settings_found, device, title):
    """Deck of the burst train into the standard loads, with the whole circuit or the model as device."""
    saved = f"v(en) {SINKS} i(vipa)"
    return f"""* {title}
.include {settings_found['header']}
{device['include']}
.include {Path.cwd() / LOADS / 'outputs.spice'}
.include {Path.cwd() / LOADS / 'pa_drive.spice'}
.include {Path.cwd() / LOADS / 'pa.spice'}
.include {Path.cwd() / LOADS / 'trim.spice'}
{device['extra']}
.option method=gear

vdd vdd 0 {{vdd}}
{enable_source(fit.BURST_ON)}

{device['instance'].format(pins=OUT_PINS)}

{control(device, saved, fit.BURST_STOP)}"""


def run(folder, name, deck, table, stop):
    """Run one deck with ngspice in folder and read its waveform table."""
    (folder / f"{name}.sp").write_text(deck)
    (folder / table).unlink(missing_ok=True)
    began = time.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    print(f"ran {name}.sp in {time.monotonic() - began:.1f} s")
    if result.returncode != 0:
        raise SimulationError(f"ngspice stopped with code {result.returncode} on {name}.sp, see {name}.log")
    errors = [line.strip() for line in (folder / f"{name}.log").read_text().splitlines() if "error" in line.lower()]
    if errors:
        raise SimulationError(f"{name}.sp: {errors[0]}")
    try:
        waveforms = read_table(folder / table)
    except MeasureError as problem:
        raise SimulationError(f"{name}.sp: {problem}") from None
    last = waveforms[next(iter(waveforms))][-1]
    if last < stop * (1 - 1e-9):
        raise SimulationError(f"{name}.sp stopped at {last:g} s of {stop:g} s, see {name}.log")
    return waveforms


def fit_model(folder, settings_found, block):
    """Model parameters from the block figures, timing solved on the model's own runs."""
    parameters = {f"i{number}": current for number, current in enumerate(block["currents"])}
    parameters.update({"lambda": block["lambda"], "vg": block["vg"], "rg": block["rg"]})
    start = {"tau_on": max(20e-9, (block["pa"] - block["out"]) / 2), "tau_off": max(fit.TAU_OFF_LEAST, block["fall"])}
    start["t_dead"] = max(0.0, block["out"] - start["tau_on"])
    model_device = {
        "include": "",
        "instance": "nmodel vdd 0 en {pins} gate bias_gen_fit",
        "control": f"pre_osdi {(Path.cwd() / OSDI)}",
        "table": "fit.txt",
    }

    def respond(timing):
        trial = {**parameters, **timing}
        device = dict(model_device, instance=model_device["instance"] + "\n" + model_card(trial))
        figures = fit.block_figures(run(folder, "fit", block_deck(settings_found, device, "Bias generator model in the block runs"),
                                        "fit.txt", fit.BLOCK_STOP))
        return {name: figures[name] for name in ("out", "pa", "fall")}

    target = {name: block[name] for name in ("out", "pa", "fall")}
    timing, model = fit.solve_enable(target, respond, start)
    return {**parameters, **timing}, model


def main():
    try:
        found = settings()
        folder = found["folder"]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        if not OSDI.is_file():
            raise MeasureError(f"no compiled model {OSDI}; run make model first")
        print(f"model bench at {found['corner']} in {folder}")

        # copy bias_top and its block without the test multiplexer into the run folder
        top = subcircuit(TOP, "bias_top")
        (folder / "bias_top.spice").write_text("\n".join(top) + "\n")
        (folder / "model_block.spice").write_text("\n".join(block_subcircuit(top)) + "\n")
        netlist = f".include {found['netlist']}"

        # fit the model from the block runs
        blocks = {"include": f"{netlist}\n.include {folder / 'model_block.spice'}",
                  "instance": f"xblock vdd 0 en {TRIM_PINS} {{pins}} gate model_block", "control": "", "table": "block.txt"}
        block = fit.block_figures(run(folder, "block", block_deck(found, blocks, "Bias generator blocks for the model fit"),
                                      "block.txt", fit.BLOCK_STOP))
        print(f"block_deficit_out_us = {block['out'] * 1e6:.5f}")
        print(f"block_deficit_pa_us = {block['pa'] * 1e6:.5f}")
        print(f"block_fall_ns = {block['fall'] * 1e9:.4f}")
        parameters, model_timing = fit_model(folder, found, block)
        print(f"fit_miss_ns = {max(abs(model_timing[name] - block[name]) for name in model_timing) * 1e9:.4f}")

        # print the fitted parameters
        for number in range(8):
            print(f"i{number}_ua = {parameters[f'i{number}'] * 1e6:.5f}")
        print(f"lambda_pct_per_v = {parameters['lambda'] * 100:.5f}")
        print(f"vg_v = {parameters['vg']:.5f}")
        print(f"rg_kohm = {parameters['rg'] * 1e-3:.4f}")
        print(f"t_dead_us = {parameters['t_dead'] * 1e6:.5f}")
        print(f"tau_on_us = {parameters['tau_on'] * 1e6:.5f}")
        print(f"tau_off_ns = {parameters['tau_off'] * 1e9:.4f}")

        # run the whole circuit and the model through the same burst train
        whole = {"include": f"{netlist}\n.include {folder / 'bias_top.spice'}",
                 "extra": f".include {Path.cwd() / LOADS / 'selects.spice'}\n.include {Path.cwd() / LOADS / 'pad.spice'}",
                 "instance": f"xdut vdd 0 en {TRIM_PINS} sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 {{pins}} gate pad bias_top",
                 "control": "", "table": "whole.txt"}
        model = {"include": "", "extra": "",
                 "instance": "nmodel vdd 0 en {pins} gate bias_gen_fit\n" + model_card(parameters),
                 "control": f"pre_osdi {(Path.cwd() / OSDI)}", "table": "model.txt"}
        transistors = fit.burst_figures(run(folder, "whole", burst_deck(found, whole, "Bias generator bursts on transistors"),
                                            "whole.txt", fit.BURST_STOP))
        behaviour = fit.burst_figures(run(folder, "model", burst_deck(found, model, "Bias generator bursts on the model"),
                                          "model.txt", fit.BURST_STOP))

        # keep the fit and the model's static currents for the long record
        record = {"corner": found["corner"], "header": str(found["header"]), "parameters": parameters,
                  "static": {"outputs": behaviour["currents"], "pa": behaviour["pa_static"]}}
        (folder / "fit.json").write_text(json.dumps(record, indent=2) + "\n")
    except (MeasureError, SimulationError, OSError) as problem:
        print(f"model_bench.py failed: {problem}")
        return 1

    # compare static currents
    static = {}
    for number in range(8):
        pair = (behaviour["currents"][number], transistors["currents"][number])
        print(f"iout{number}_tr_ua = {pair[1] * 1e6:.5f}")
        print(f"iout{number}_model_ua = {pair[0] * 1e6:.5f}")
        static[f"out{number}"] = pair
    static["pa"] = (behaviour["pa_static"], transistors["pa_static"])
    print(f"ipa_tr_ma = {static['pa'][1] * 1e3:.6f}")
    print(f"ipa_model_ma = {static['pa'][0] * 1e3:.6f}")
    worst, name = fit.worst_error(static)
    print(f"worst static difference on {name}")
    print(f"iout_err_pct = {worst:.4f}")

    # compare burst charges
    charges = {}
    for burst in fit.BURST_NAMES.values():
        for signal, scale, unit in (("out0", 1e12, "pc"), ("pa", 1e9, "nc")):
            key = f"q_{signal}_{burst}"
            charges[key] = (behaviour[key], transistors[key])
            print(f"{key}_tr_{unit} = {transistors[key] * scale:.5f}")
            print(f"{key}_model_{unit} = {behaviour[key] * scale:.5f}")
    worst, name = fit.worst_error(charges)
    print(f"worst burst charge difference on {name}")
    print(f"burst_err_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
