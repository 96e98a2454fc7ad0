#!/usr/bin/env python3
"""Model bench: the Verilog-A model fitted from block runs, beside the whole circuit."""

import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_fit as fit  # noqa: E402
from command_bench import SPICEINIT, SimulationError, control, finish, run, settings, start, subcircuit  # noqa: E402
from wrdata import MeasureError  # noqa: E402

OSDI = Path("build/model/bias_gen.osdi")
TOP = Path("cells/bias_top.spice")
LOADS = Path("benches/loads")
OUT_PINS = " ".join(f"out{number}" for number in range(8))
ARRAY_PINS = " ".join(f"outi{number}" for number in range(8))
TRIM_PINS = " ".join(f"trim{number}" for number in range(6))
SELECT_PINS = " ".join(f"sel{number}" for number in range(9))
SINKS = " ".join(fit.OUTPUTS)
ANALOG_PINS = ("VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8"
               " OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 GATE PAD GATE_REPLICA VSS_REPLICA").split()
MODEL_ORDER = ([f"i{number}" for number in range(8)] + ["lambda", "gain_low", "gain_high", "rg"]
               + [fit.code_name(name, code) for name in ("vg", *fit.TIMING) for code in fit.CODES])
MODEL_PINS = f"vdd 0 en {TRIM_PINS} test_en strobe {{pins}} gate pad"


def block_subcircuit(analog):
    """bias_analog without its test multiplexer, with the array outputs as pins."""
    header = analog[0].split()
    if [word.upper() for word in header[2:]] != ANALOG_PINS:
        raise MeasureError(f"bias_analog's pins are not {' '.join(ANALOG_PINS)}")
    body = [line for line in analog[1:-1]
            if not (line.lower().startswith("x") and line.split()[-1].lower() == "bias_testmux")]
    if len(body) != len(analog) - 3:
        raise MeasureError("bias_analog must hold exactly one bias_testmux")
    for line in body:
        words = line.split(";")[0].lower().split()
        if any(word in ("pad", "sel0", "out0") for word in words[1:]):
            raise MeasureError(f"bias_analog reaches the pins outside the test multiplexer: {line}")
    return [f".subckt model_block VDD VSS EN {TRIM_PINS.upper()} {ARRAY_PINS} GATE GATE_REPLICA VSS_REPLICA",
            *body, ".ends model_block"]


def enable_source(edges, name="en"):
    """PWL input through 1 kOhm with 1 ns edges, low outside the listed (on, off) pairs, four points a line."""
    points = ["0 0"]
    for on, off in edges:
        points += [f"{on:.12g} 0", f"{on + 1e-9:.12g} {{vdd}}", f"{off:.12g} {{vdd}}", f"{off + 1e-9:.12g} 0"]
    lines = [" ".join(points[index:index + 4]) for index in range(0, len(points), 4)]
    return f"v{name} {name}_drive 0 pwl(" + "\n+ ".join(lines) + f")\nr{name} {name}_drive {name} 1k"


def trim_sources(changes):
    """The trim pins through 1 kOhm, taking each (moment, code) in a 1 ns edge."""
    sources = []
    for bit in range(fit.TRIM_BITS):
        levels = [(moment, (code >> bit) & 1) for moment, code in changes]
        points = [f"0 {{vdd*{levels[0][1]}}}"]
        for (_, before), (moment, after) in zip(levels, levels[1:]):
            if after != before:
                points += [f"{moment:.12g} {{vdd*{before}}}", f"{moment + 1e-9:.12g} {{vdd*{after}}}"]
        sources.append(f"vtrim{bit} trim{bit}_drive 0 pwl({' '.join(points)})\nrtrim{bit} trim{bit}_drive trim{bit} 1k")
    return "\n".join(sources)


def trim_ties(code):
    """The trim pins tied to a static code through 1 kOhm."""
    if not 0 <= code < 1 << fit.TRIM_BITS:
        raise MeasureError(f"code {code} lies outside 0 to 63")
    return "\n".join(f"rtrim{bit} trim{bit} {'vdd' if (code >> bit) & 1 else '0'} 1k" for bit in range(fit.TRIM_BITS))


def model_card(parameters):
    return ".model bias_gen_fit bias_gen " + " ".join(f"{name}={parameters[name]:.9g}" for name in MODEL_ORDER)


def model_device(parameters, table):
    """The fitted model as a device of the decks, with TEST_EN and STROBE held low."""
    return {"include": "",
            "extra": f".include {Path.cwd() / LOADS / 'pad.spice'}\nvtest_low test_low 0 0\n"
                     "rtest test_low test_en 1k\nrstrobe test_low strobe 1k",
            "instance": f"nmodel {MODEL_PINS} bias_gen_fit\n{model_card(parameters)}",
            "control": f"pre_osdi {Path.cwd() / OSDI}", "table": table}


def block_deck(settings_found, device, title):
    """Deck of the block runs, with the blocks or the model as device."""
    steps, enables = fit.block_steps(), fit.block_enables()
    holds, relay = [f"0 {fit.REFERENCE_V}"], ["0 0"]
    for (moment, voltage, loaded), before in zip(steps, [(0, fit.REFERENCE_V, False), *steps]):
        holds += [f"{moment:.9g} {before[1]}", f"{moment + 10e-9:.9g} {voltage}"]
        relay += [f"{moment:.9g} {int(before[2])}", f"{moment + 10e-9:.9g} {int(loaded)}"]
    codes = [(0.0, fit.MIDDLE_CODE)] + [((earlier[1] + later[0]) / 2, later[2]) for earlier, later in zip(enables, enables[1:])]
    loads = "\n".join(f"vl{number} h{number} hold 0\nrl{number} h{number} outi{number} 1k\ncl{number} outi{number} 0 1p"
                      for number in range(8))
    saved = (f"v(en) {SINKS} " + " ".join(fit.PINS) + " i(vipa) v(gate) i(vprobe) "
             + " ".join(f"v(trim{bit})" for bit in range(fit.TRIM_BITS)))
    return f"""* {title}
.include {settings_found['header']}
{device['include']}
.include {Path.cwd() / LOADS / 'pa_drive.spice'}
.include {Path.cwd() / LOADS / 'pa.spice'}
{device['extra']}
.option method=gear

vdd vdd 0 {{vdd}}
{enable_source([fit.FIRST_ENABLE] + [(on, off) for on, off, _, _ in enables])}
{trim_sources(codes)}

* hold the array outputs at 0.9 V, 0.5 V and 1.4 V through 1 kOhm
vhold hold 0 pwl({' '.join(holds)})
{loads}

* load the gate line through the probe while the outputs are at 0.5 V, and leave it unloaded otherwise
vprobe probe 0 {fit.BLOCK_PROBE['level']}
rprobe probe probe_pin {fit.BLOCK_PROBE['ohm']:g}
sprobe probe_pin gate relay_probe 0 relay
vrelay_probe relay_probe 0 pwl({' '.join(relay)})
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

{device['instance'].format(pins=ARRAY_PINS)}

{control(device, saved, fit.BLOCK_STOP)}"""


def burst_deck(settings_found, device, title):
    """Deck of the bursts at each code into the standard loads, with the whole circuit or the model as device."""
    saved = f"v(en) {SINKS} i(vipa) " + " ".join(f"v(trim{bit})" for bit in range(fit.TRIM_BITS))
    edges = [fit.FIRST_ENABLE] + [(on, off) for on, off, _, _ in fit.BURSTS]
    return f"""* {title}
.include {settings_found['header']}
{device['include']}
.include {Path.cwd() / LOADS / 'outputs.spice'}
.include {Path.cwd() / LOADS / 'pa_drive.spice'}
.include {Path.cwd() / LOADS / 'pa.spice'}
{device['extra']}
.option method=gear

vdd vdd 0 {{vdd}}
{enable_source(edges)}
{trim_sources(fit.code_changes())}

{device['instance'].format(pins=OUT_PINS)}

{control(device, saved, fit.BURST_STOP)}"""


def test_deck(settings_found, device, title):
    """Deck of the model's test mode, with a tester on PAD as in the testmode bench."""
    strobes = [(moment, moment + fit.TEST_STROBE_HIGH) for moment in fit.TEST_STROBES]
    release, restore = fit.TEST_RELEASE
    saved = f"{SINKS} i(vmeter) v(gate) v(pad)"
    return f"""* {title}
.include {settings_found['header']}
.include {Path.cwd() / LOADS / 'outputs.spice'}
.include {Path.cwd() / LOADS / 'pa_drive.spice'}
.include {Path.cwd() / LOADS / 'pa.spice'}
.include {Path.cwd() / LOADS / 'pad.spice'}
.option method=gear

vdd vdd 0 {{vdd}}
{enable_source([(fit.TEST_ENABLE, fit.TEST_STOP)])}
{enable_source([(fit.TEST_RAISE, fit.TEST_LOW[0]), (fit.TEST_LOW[1], fit.TEST_STOP)], name='test_en')}
{enable_source(strobes, name='strobe')}
{trim_ties(fit.MIDDLE_CODE)}

* tester: holds PAD at 0.9 V through 1 kOhm, and lets go while GATE is on PAD
vhold hold_level 0 0.9
rhold hold_level hold_pin 1k
vmeter hold_pin hold_meter 0
shold hold_meter pad relay_hold 0 relay
vrelay_hold relay_hold 0 pwl(0 1 {release:.9g} 1 {release + 10e-9:.9g} 0 {restore:.9g} 0 {restore + 10e-9:.9g} 1)
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

{device['instance'].format(pins=OUT_PINS)}

{control(device, saved, fit.TEST_STOP, step="tran 2n {stop} 0 10n")}"""


def timing_parameters(timing):
    """The model's timing parameters from the timing at each code."""
    return {fit.code_name(name, code): values[name] for code, values in timing.items() for name in fit.TIMING}


def fit_model(folder, settings_found, block):
    """Model parameters from the block figures, timing solved on the model's own runs."""
    parameters = {f"i{number}": current for number, current in enumerate(block["currents"])}
    parameters.update({"lambda": block["lambda"], "rg": block["rg"], "gain_low": block["codes"][fit.END_CODES[0]]["gain"],
                       "gain_high": block["codes"][fit.END_CODES[1]]["gain"]})
    parameters.update({fit.code_name("vg", code): figures["vg"] for code, figures in block["codes"].items()})
    names = ("out", "out_rise", "pa", "pa_rise", "fall")
    target = {code: {name: figures[name] for name in names} for code, figures in block["codes"].items()}
    start = {code: fit.first_timing(figures) for code, figures in target.items()}

    def respond(timing):
        device = model_device({**parameters, **timing_parameters(timing)}, "fit.txt")
        figures = fit.block_figures(run(folder, "fit", block_deck(settings_found, device, "Bias generator model in the block runs"),
                                        "fit.txt", fit.BLOCK_STOP))
        return {code: {name: values[name] for name in names} for code, values in figures["codes"].items()}

    timing, model = fit.solve_enable(target, respond, start)
    misses = [abs(model[code][name] - target[code][name]) for code in target for name in target[code]]
    return {**parameters, **timing_parameters(timing)}, max(misses)


def compare(behaviour, transistors):
    """Print the static currents and burst charges of the model against the transistors at each code, and the worst."""
    static_errors, burst_errors = {}, {}
    for code in fit.CODES:
        model, reference = behaviour[code], transistors[code]
        static = {f"out{number}": (model["currents"][number], reference["currents"][number]) for number in range(8)}
        static["pa"] = (model["pa_static"], reference["pa_static"])
        print(f"iout0_tr_ua_code{code} = {reference['currents'][0] * 1e6:.5f}")
        print(f"iout0_model_ua_code{code} = {model['currents'][0] * 1e6:.5f}")
        print(f"ipa_tr_ma_code{code} = {reference['pa_static'] * 1e3:.6f}")
        print(f"ipa_model_ma_code{code} = {model['pa_static'] * 1e3:.6f}")
        static_errors[code], name = fit.worst_error(static)
        print(f"worst static difference at code {code} on {name}")
        print(f"iout_err_pct_code{code} = {static_errors[code]:.4f}")

        charges = {}
        for burst in fit.BURST_LENGTHS:
            for signal, scale, unit in (("out0", 1e12, "pc"), ("pa", 1e9, "nc")):
                key = f"q_{signal}_{burst}"
                charges[key] = (model[key], reference[key])
                print(f"{key}_tr_{unit}_code{code} = {reference[key] * scale:.5f}")
                print(f"{key}_model_{unit}_code{code} = {model[key] * scale:.5f}")
        burst_errors[code], name = fit.worst_error(charges)
        print(f"worst burst charge difference at code {code} on {name}")
        print(f"burst_err_pct_code{code} = {burst_errors[code]:.4f}")

    worst, code = fit.worst_code(static_errors)
    print(f"worst static difference at code {code}")
    print(f"iout_err_pct = {worst:.4f}")
    worst, code = fit.worst_code(burst_errors)
    print(f"worst burst charge difference at code {code}")
    print(f"burst_err_pct = {worst:.4f}")


def main():
    began = time.monotonic()
    whole_run = None
    try:
        found = settings()
        folder = found["folder"]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        if not OSDI.is_file():
            raise MeasureError(f"no compiled model {OSDI}; run make model first")
        print(f"model bench at {found['corner']} in {folder}")

        # copy bias_top, bias_analog and the block without the test multiplexer into the run folder
        top, analog = subcircuit(TOP, "bias_top"), subcircuit(TOP, "bias_analog")
        (folder / "bias_top.spice").write_text("\n".join(top + analog) + "\n")
        (folder / "model_block.spice").write_text("\n".join(block_subcircuit(analog)) + "\n")
        netlist = f".include {found['netlist']}"

        # Start the whole circuit through the bursts at each code, which needs no fit,
        # so that it runs beside the block runs and the fit.
        whole = {"include": f"{netlist}\n.include {folder / 'bias_top.spice'}",
                 "extra": "\n".join(f".include {Path.cwd() / LOADS / load}" for load in ("selects.spice", "pad.spice")),
                 "instance": f"xdut vdd 0 en {TRIM_PINS} {SELECT_PINS} {{pins}} gate pad bias_top",
                 "control": "", "table": "whole.txt"}
        whole_run = start(folder, "whole", burst_deck(found, whole, "Bias generator bursts on transistors"), "whole.txt")

        # fit the model from the block runs
        blocks = {"include": f"{netlist}\n.include {folder / 'model_block.spice'}", "extra": "",
                  "instance": f"xblock vdd 0 en {TRIM_PINS} {{pins}} gate gate 0 model_block", "control": "",
                  "table": "block.txt"}
        block = fit.block_figures(run(folder, "block", block_deck(found, blocks, "Bias generator blocks for the model fit"),
                                      "block.txt", fit.BLOCK_STOP))
        for code, figures in block["codes"].items():
            print(f"block_deficit_out_us_code{code} = {figures['out'] * 1e6:.5f}")
            print(f"block_rise_out_us_code{code} = {figures['out_rise'] * 1e6:.5f}")
            print(f"block_deficit_pa_us_code{code} = {figures['pa'] * 1e6:.5f}")
            print(f"block_rise_pa_us_code{code} = {figures['pa_rise'] * 1e6:.5f}")
            print(f"block_fall_ns_code{code} = {figures['fall'] * 1e9:.4f}")
        parameters, miss = fit_model(folder, found, block)
        print(f"fit_miss_ns = {miss * 1e9:.4f}")

        # print the fitted parameters
        for number in range(8):
            print(f"i{number}_ua = {parameters[f'i{number}'] * 1e6:.5f}")
        print(f"lambda_pct_per_v = {parameters['lambda'] * 100:.5f}")
        print(f"gain_low = {parameters['gain_low']:.5f}")
        print(f"gain_high = {parameters['gain_high']:.5f}")
        print(f"rg_kohm = {parameters['rg'] * 1e-3:.4f}")
        for code in fit.CODES:
            print(f"vg_v_code{code} = {parameters[fit.code_name('vg', code)]:.5f}")
            for name in fit.TIMING[:-1]:
                print(f"{name}_us_code{code} = {parameters[fit.code_name(name, code)] * 1e6:.5f}")
            print(f"tau_off_ns_code{code} = {parameters[fit.code_name('tau_off', code)] * 1e9:.4f}")
        (folder / "fit.json").write_text(json.dumps({"corner": found["corner"], "header": str(found["header"]),
                                                     "parameters": parameters}, indent=2) + "\n")

        # run the model through the same bursts, and take the whole circuit's
        model = model_device(parameters, "model.txt")
        behaviour = fit.burst_figures(run(folder, "model", burst_deck(found, model, "Bias generator bursts on the model"),
                                          "model.txt", fit.BURST_STOP))

        # step the model's test mode
        table = run(folder, "test", test_deck(found, model_device(parameters, "test.txt"), "Bias generator model in test mode"),
                    "test.txt", fit.TEST_STOP)
        test_worst, test_wrong, reads = fit.testmode_reads(table, fit.test_reads())
        transistors = fit.burst_figures(finish(whole_run, fit.BURST_STOP))
    except (MeasureError, SimulationError, OSError) as problem:
        print(f"model_bench.py failed: {problem}")
        return 1
    finally:
        if whole_run and whole_run["process"].poll() is None:
            whole_run["process"].kill()

    compare(behaviour, transistors)
    for number, (branch, name, error) in enumerate(reads, start=1):
        print(f"test read {number}: {branch} on PAD, worst {name} {error:.4f}%")
    print(f"testmode_err_pct = {test_worst:.4f}")
    print(f"testmode_wrong = {test_wrong}")
    print(f"run_s = {time.monotonic() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
