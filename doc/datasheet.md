# Bias generator macro for a duty-cycled transmitter

The bias generator is a hard macro on SKY130 for a sub-6 GHz transmitter at 1.8 V that bursts on and off between packets. It gives eight 10 uA sink outputs for DAC cells and dividers, and a class-AB gate line that sets the PA driver's quiescent current to 50 times that of a 1:50 replica. A constant-gm reference sets every current, so each output and the PA current follow the process in the same way, and a 6-bit trim code set at production test takes out the process and resistor spread. EN powers the whole macro down between bursts, and a test mode copies any one branch to a tester pad under a small sequencer.

Every figure below names its source and its run. Extracted means that the reference core (bias_core) and the mirror array (bias_mirror) were simulated from their extracted layouts and the other blocks from their schematics with estimated wire loads. Schematic means that every block was simulated from its schematic. Model means the Verilog-A model model/bias_gen.va. The sign-off run 2026-12-20-trim is kept in runs/2026-12-20-trim-signoff.md; every figure below comes from it unless a row names another source. Every figure is at trim code 32 unless it says otherwise. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 125 C, low) and ff_hot (1.98 V, 125 C, low).

## Pins

The subcircuit is `bias_macro VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TEST_EN STROBE OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 GATE PAD` in cells/bias_macro.spice.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | the macro's one supply |
| EN | input | 1.8 V CMOS | high: on; low: power-down |
| TRIM5 to TRIM0 | input | 1.8 V CMOS, static | trim code 0 to 63, TRIM0 the least significant; 32 gives the untrimmed current |
| TEST_EN | input | 1.8 V CMOS | high: test mode, sequencer powered; low: sequencer off and reset, pad open |
| STROBE | input | 1.8 V CMOS | each rising edge steps the next branch onto PAD |
| OUT0 to OUT7 | output | 0.35 to 1.5 V | 10 uA sinks at typical |
| GATE | output | 0.6 to 0.8 V | gate line, to the PA gate through 5 kOhm |
| PAD | analog | tester | the selected branch, 20 pF of tester load allowed |

The pins have these rules:

- The PA's drain supply must be the macro's VDD, from 100 mV below to 50 mV above it (see PA bias).
- Hold TRIM5 to TRIM0 static, tied to VDD or VSS or driven from a register on VDD. Their buffers draw only leakage at any code.
- TEST_EN must stay low until VDD has reached 1.62 V. A low pulse on TEST_EN of at least 100 ns resets the sequencer to NONE. After TEST_EN rises, wait at least 5 us before the first strobe, because the reset is released about 0.1 us after TEST_EN and the test path must settle.
- STROBE must stay high for at least 100 ns, and must be driven with edges of 1 ns or faster through at most 1 kOhm, as the testmode bench drives it. A slower edge can step the sequencer more than once on one strobe. Every select is low while STROBE is high, and the next one rises on the falling edge, so no two branches meet on PAD.
- Keep TEST_EN low in normal operation. The sequencer's supply is then off and its selects are clamped low.

## Normal operation

With EN high each output sinks its current into a pin held between 0.35 V and 1.5 V, and GATE holds the PA at 50 times the replica's current. At code 32 the outputs are 10.02 uA at tt and range from 7.24 uA (ss_cold) to 15.14 uA (ff_hot), because the constant-gm law sets them by the resistor and the mobility. The PA current is 1.021 mA at tt and ranges from 0.737 mA to 1.548 mA. The trim (below) takes out the process and resistor part of this spread.

When EN rises, every output and the PA current are within 1% of their final values after at most 1.58 us. The currents start after a dead time while the reference core starts, then rise. The burst charge of an output is its static current times the burst length, less the static current times about 0.42 to 0.79 us (the block deficit of the model bench, below). When EN falls every current stops within a few ns, and GATE is pulled to VSS.

| Corner | Settling to 1% | Output peak / final | PA peak / final | GATE peak |
|---|---|---|---|---|
| tt | 1.05 us | 1.12 | 1.03 | 0.690 V |
| ss_cold | 1.58 us | 1.31 | 1.21 | 0.764 V |
| ss_hot | 1.34 us | 1.00 | 1.00 | 0.708 V |
| ff_hot | 1.30 us | 1.00 | 1.00 | 0.627 V |

These come from the enable bench of the sign-off run 2026-12-20-trim (extracted, code 32), which enables after 10 us of power-down and again after a 0.2 us gap. A peak is the highest value within 2 us of either rising edge over the final value. When cold the outputs and the PA overshoot as EN rises, by up to 31% and 21% at ss_cold, and settle within 1.58 us. Over the whole supply and temperature range the worst overshoot is 1.44 times final on the outputs (ss, 1.98 V, -40 C, res high) and 1.33 on the PA (ss, 1.62 V, -40 C, res low), and the slowest settling 1.73 us (fs, 1.62 V, 125 C, res high), by the crossed configuration of the same run (see Range). A user of the PA bias must allow for 1.33 times the PA's quiescent current for a few hundred ns after enable when cold.

![Enable settling of OUT0 and of the PA at each corner](enable.png)

The output current stays within 0.18% of its 0.9 V value from 0.35 V to 1.5 V at ss_cold (extracted, compliance bench of the sign-off run 2026-12-20-trim; the grey band is the 2% limit).

![Compliance at ss_cold](compliance.png)

## Power-down

With EN low, every VDD-to-VSS path of the analog blocks is open and every gate is clamped. With TEST_EN low too, the sequencer sits behind a high-threshold header that is off. The macro then draws 13.9 nA at ff_hot (extracted, powerdown bench of the sign-off run 2026-12-20-trim, after 20 us of power-down). The bench runs at code 32, which leaks most: over the eight settings of TRIM5 to TRIM3 at ff_hot the current ran from 14.25 to 14.54 nA on the schematic, highest at code 32, and TRIM2 to TRIM0 moved it by less than 1 pA (scratch `signoff sim` runs of the powerdown bench with `--at code=N` during design, not kept in runs/).

## Range

The four corners above are those of the sign-off. Over the whole range (1.62 to 1.98 V, -40 to 125 C, every process corner) the enable, overstress and dc benches were run at fourteen crossings of it, and the three worst are kept in signoff/crossed.toml. At those three the sign-off run 2026-12-20-trim gives:

| Crossing | Settling to 1% | Output peak / final | PA peak / final | Excursion past the rails | PA ratio |
|---|---|---|---|---|---|
| ss, 1.98 V, -40 C, res and cap high | 1.33 us | 1.44 | 1.19 | 85.7 mV | +1.63% |
| ss, 1.62 V, -40 C, res and cap low | 1.60 us | 1.26 | 1.33 | 89.8 mV | +1.76% |
| fs, 1.62 V, 125 C, res and cap high | 1.73 us | 1.00 | 1.00 | 56.9 mV | +2.22% |

doc/design_review.rst lists all fourteen crossings.

## Trim

TRIM5 to TRIM0 scale the master current, and with it every output, the replica's reference and so the PA current. Code 32 gives the untrimmed current, code 0 about 0.68 and code 63 about 1.31 of it, and one code is 1.0% of it at tt. Bits 0 to 2 are binary and bits 3 to 5 switch seven equal segments, so every step is positive. The code is static: set it once at production test at 1.8 V and 27 C. It then holds at every supply and temperature, so it takes out the process and resistor spread and the mismatch, not the constant-gm current's drift with temperature.

![OUT0 against the trim code at each process and resistor corner](trim.png)

| Corner, at 1.8 V and 27 C | OUT0 at code 32 | Code found | OUT0 at that code | Gain at code 0 and 63 | OUT0 at the corner's own condition |
|---|---|---|---|---|---|
| tt | 10.018 uA | 32 | 10.018 uA | 0.682, 1.308 | 10.019 uA (1.8 V, 27 C) |
| ss, res and cap high (ss_cold) | 8.375 uA | 51 | 9.966 uA | 0.680, 1.310 | 8.756 uA (1.62 V, -40 C) |
| ss, res and cap low (ss_hot) | 12.503 uA | 11 | 10.020 uA | 0.697, 1.293 | 12.172 uA (1.62 V, 125 C) |
| ff, res and cap low (ff_hot) | 12.584 uA | 11 | 9.996 uA | 0.687, 1.304 | 12.284 uA (1.98 V, 125 C) |

These come from the trim bench of the sign-off run 2026-12-20-trim (extracted). Every one of the 63 steps lies between 0.69% and 1.25% of OUT0 at the code found, over these corners and 30 mismatch samples at tt. Over those samples the search found codes 30 to 34, with OUT0 within 0.50% of 10 uA. The last column shows the constant-gm law's drift: a part trimmed to 10 uA at 27 C carries about 12% less at -40 C and 1.62 V, and 21 to 23% more at 125 C, so size your loads for the trimmed current over temperature, not for 10 uA alone.

## PA bias

The amplifier holds the replica's drain a few tens of mV below VDD and sets GATE so that the replica carries 20 uA. GATE reaches the PA through 5 kOhm, and the PA carries 50 times the replica's current when its drain sits at the replica's drain voltage.

The replica is two fingers of 2 um by 0.15 um, each drawn as its own device between dummy fingers. Draw your PA from the same finger, 100 fingers of 2 um by 0.15 um with a dummy finger at each end, in the same orientation. The kit's corner models shift a device by the width of each drawn device, not by its total width, so a PA drawn with other fingers would carry a different ratio at the skewed corners (one 200 um device reads +12% at fs, 1.8 V, 27 C against the replica).

The replica's drain follows the macro's VDD, so the PA's drain supply must be the macro's VDD. A difference moves the ratio by 0.040 to 0.054% per mV. The PA current against 50 times the replica current, by the drain bench of the sign-off run 2026-12-20-trim (extracted):

| Corner | PA supply 100 mV below VDD | 50 mV below | at VDD | 20 mV above | 50 mV above | Slope |
|---|---|---|---|---|---|---|
| tt | -2.78% | -0.45% | +1.88% | +2.81% | +4.22% | 0.047%/mV |
| ss_cold | -3.66% | -0.97% | +1.72% | +2.80% | +4.42% | 0.054%/mV |
| ss_hot | -1.93% | +0.08% | +2.09% | +2.90% | +4.10% | 0.040%/mV |
| ff_hot | -1.80% | +0.25% | +2.30% | +3.12% | +4.35% | 0.041%/mV |

With the PA drawn as above the ratio is +1.7 to +2.3% with no difference, so the PA's supply may lie from 100 mV below to 50 mV above VDD at every corner. A row of the sign-off holds this window (pa_drain_window, worst 4.42% at ss_cold, 50 mV above VDD).

The replica is a fiftieth of the PA, so its own threshold mismatch sets the spread of the ratio from die to die. Over the 30 mismatch samples of the sign-off run at tt (extracted, dc bench, every PA finger with its own mismatch), the PA current has a mean of 1.031 mA and a sigma of 0.129 mA, and the ratio error Ipa / (50 Irep) - 1 has a mean of +2.86% and a sigma of 13.1%, from -22.8% to +35.9%. The ±10% row of the specification holds the systematic ratio at each corner and not this spread. If your PA needs a tighter quiescent current, trim it at test.

![Output mismatch and PA ratio over 30 samples](mismatch.png)

## Electrical characteristics

Each row gives the worst value over the four corners and where it occurs. Mismatch rows use 30 fixed-seed samples at tt.

| Parameter | Limit | Worst | Corner | Source | Run |
|---|---|---|---|---|---|
| Enable to every output and the PA within 1% | at most 2 us | 1.58 us | ss_cold | extracted | sign-off 2026-12-20-trim |
| Enable settling, stretch goal | at most 0.5 us | 1.58 us (missed) | ss_cold | extracted | sign-off 2026-12-20-trim |
| Output error after a supply ramp of 1 us to 1 ms | at most 1% | 0.0011% | ss_cold, 1 us | extracted | sign-off 2026-12-20-trim |
| PA current against 50 times the replica | within ±10% | +2.30% | ff_hot | extracted | sign-off 2026-12-20-trim |
| Output mismatch sigma over mean, OUT0 to OUT7 | at most 1.5% | 0.89% (OUT3) | tt | extracted | sign-off 2026-12-20-trim |
| Each output from 0.35 to 1.5 V against its 0.9 V value | at most 2% | 0.18% | ss_cold | extracted | sign-off 2026-12-20-trim |
| Power-down supply current, TEST_EN low | at most 200 nA | 13.9 nA | ff_hot | extracted | sign-off 2026-12-20-trim |
| Supply current, outputs and PA excluded | at most 150 uA | 110.0 uA | tt | extracted | sign-off 2026-12-20-trim |
| Each output at typical | 9.5 to 10.5 uA | 10.02 uA | tt | extracted | sign-off 2026-12-20-trim |
| Each output over corners | 4 to 25 uA | 7.24 to 15.14 uA | ss_cold, ff_hot | extracted | sign-off 2026-12-20-trim |
| PA current at typical | 0.9 to 1.1 mA | 1.021 mA | tt | extracted | sign-off 2026-12-20-trim |
| PA current over corners | 0.4 to 2.5 mA | 0.737 to 1.548 mA | ss_cold, ff_hot | extracted | sign-off 2026-12-20-trim |
| Replica loop phase margin | at least 45 deg | 53.9 deg | ss_hot | extracted | sign-off 2026-12-20-trim |
| Model against transistors, static output and PA current | at most 3% | 0.14% | ss_cold | model and extracted | sign-off 2026-12-20-trim |
| Model against transistors, burst charge of OUT0 and the PA | at most 5% | 1.35% | ss_cold | model and extracted | sign-off 2026-12-20-trim |
| Replica current sigma over mean | at most 3% | 1.81% | tt | extracted | sign-off 2026-12-20-trim |
| Output peak within 2 us of enable, over final | at most 1.5 | 1.31 | ss_cold | extracted | sign-off 2026-12-20-trim |
| PA peak within 2 us of enable, over final | at most 1.5 | 1.21 | ss_cold | extracted | sign-off 2026-12-20-trim |
| Excursion of a bias_core net beyond the rails | at most 100 mV | 90.5 mV | ss_cold | extracted | sign-off 2026-12-20-trim |
| PA ratio with its supply 100 mV below or 50 mV above VDD | within ±10% | 4.42% | ss_cold | extracted | sign-off 2026-12-20-trim |
| Test-mode reading against normal mode, each branch | at most 1% | 0.014% | ss_cold | extracted | sign-off 2026-12-20-trim |
| Current left on a selected output's pin | at most 1% | 0.0003% | ss_hot | extracted | sign-off 2026-12-20-trim |
| Sequencer selects after a 1 ms ramp and a 100 ns TEST_EN pulse | 0 wrong | 0 | every corner | schematic (bias_ctrl and the routed cells) | sign-off 2026-12-20-trim |
| Output ripple, 100 mV pp on VDD at 1 and 20 MHz, pp over mean | at most 2% (not met) | 8.46% | ss_cold, 20 MHz | extracted | sign-off 2026-12-20-trim |
| Trimmed OUT0 against 10 uA at 1.8 V and 27 C | at most 1% | 0.34% (corners), 0.50% (30 samples) | ss_cold | extracted | sign-off 2026-12-20-trim |
| Smallest and largest trim step, over OUT0 at the code found | above 0, at most 1.6% | 0.69% and 1.24% | samples, ff_hot | extracted | sign-off 2026-12-20-trim |
| Enable settling at the trimmed code, corner's own condition | at most 2 us | 1.57 us | ss_cold | extracted | sign-off 2026-12-20-trim |
| PA ratio at the trimmed code | within ±10% | +2.05% | ss_cold | extracted | sign-off 2026-12-20-trim |
| Compliance at the trimmed code | at most 2% | 0.17% | ss_cold | extracted | sign-off 2026-12-20-trim |
| Saturation margin of the core and its legs | at least 100 mV | 133.5 mV | ss_hot | schematic | sign-off 2026-12-20-trim |
| Saturation margin of the array cascodes | at least 100 mV | 231.2 mV | ff_hot | schematic | sign-off 2026-12-20-trim |
| Saturation margin of the amplifier's output branch | at least 100 mV | 130.3 mV | ss_hot | schematic | sign-off 2026-12-20-trim |
| Sequencer bench and reset test, failed checks and unknown outputs | 0 and 0 | 0 and 0 | RTL and routed netlist | logic | sign-off 2026-12-20-trim |
| Sequencer slack at slow and fast corners with 5% derate | at least 0 ns | 0.172 ns | fast, hold | routed | sign-off 2026-12-20-trim |
| Sequencer routing and DRC violations | 0 | 0 |  | routed | sign-off 2026-12-20-trim |

Over the whole supply and temperature range the worst figures are those of the three crossings under Range, all within the same limits.

## Production test

Test at 1.8 V and 27 C with the standard loads: each OUT pin held at 0.9 V and GATE on the PA through 5 kOhm, or on a load of the same gate capacitance.

1. With VDD up, TEST_EN low and TRIM5 to TRIM0 at code 32, raise EN and wait 5 us.
2. Read each OUTk's current at its pin and GATE's voltage in normal mode.
3. Raise TEST_EN and wait 5 us. Hold PAD at 0.9 V through the tester's source (the bench uses 1 kOhm).
4. Strobe. OUT0 is now on PAD and its pin is open. Wait 1 us, then read the current into PAD at code 32.
5. Search the code with OUT0 on PAD. From TRIM5 down to TRIM0, set the bit, wait 1 us and read PAD, and keep the bit while the current is at most 10 uA. This gives the largest code at or below 10 uA. Read the next code up as well and keep whichever of the two is nearer to 10 uA.
6. Program that code into the trim storage that drives TRIM5 to TRIM0, and read PAD again. It must be within 1% of 10 uA.
7. Read GATE's voltage in normal mode again through its pin, since it moves with the code.
8. Strobe for each of OUT1 to OUT7 in turn and read each the same way as OUT0.
9. Before the next strobe, force PAD to the GATE voltage read in step 7. Strobe (GATE is now on PAD), then release PAD to zero current within 1 us of the strobe.
10. Wait 3 us and read PAD's voltage. The next strobe returns to OUT0.
11. Drop TEST_EN to end test mode.

The trim bench replays the search of step 5 on a sweep of every code (see Trim). The force in step 9 matters. If PAD still held 0.9 V when GATE is selected, the 20 pF would drag the gate line up, and the PA would carry several mA until the amplifier had drained the pad.

| Branch | Read | Expected at tt | Test limits |
|---|---|---|---|
| OUT0 at code 32 | current into PAD at 0.9 V | 10.02 uA | none: the search takes any code from 0 to 63 |
| OUT0 at the programmed code | current into PAD at 0.9 V | 10.0 uA | 9.9 to 10.1 uA |
| OUT1 to OUT7 at the programmed code | current into PAD at 0.9 V | 10.0 uA | 9.5 to 10.5 uA |
| GATE at the programmed code | PAD voltage at zero current | 0.688 V | 0.62 to 0.76 V |

The limit on OUT0 is the 1% of the trim rows, and those on OUT1 to OUT7 are the specification's row at typical. GATE has no row of its own, because it follows the process to hold the PA current, so its limits are the range of GATE over the four corners at code 32 (0.627 V at ff_hot to 0.754 V at ss_cold), widened to the next hundredth. In the testmode bench of the sign-off run 2026-12-20-trim (extracted), each branch read at the pad differs from its own normal-mode value by at most 0.014% at every corner, so the pad reading stands for the pin.

## Model

model/bias_gen.va is compiled by `make model` (OpenVAF) into build/model/bias_gen.osdi, which ngspice loads with `pre_osdi`. Its pins are those of bias_macro in the same order (see Pins), so you can put an instance of it in the macro's place. In ngspice the instance name must begin with N.

Each output sinks I_k g (1 + lambda (V - 0.9 V)) s, where g is the trim gain and the enable state s rises after t_dead with tau_on. GATE is vg d behind rg, where the gate line's own state d rises after t_gate with tau_gate, since the macro holds GATE low for a while after enable and the PA starts after the outputs. Both states fall with tau_off when EN falls. The gain is 1 at code 32 and linear in the code on each side, reaching gain_low at code 0 and gain_high at code 63. vg and the timing are fitted at codes 0, 32 and 63, and between those codes the model follows the quadratic in g through the three values, so the PA current and the start-up follow the trim as on the macro.

In test mode the model steps its select on each rising edge of STROBE, from NONE through OUT0 ... OUT7 and GATE and back to OUT0, with nothing selected while STROBE is high. The selected output's current leaves its pin for PAD, a selected GATE is joined to PAD through 1 kOhm, and PAD is open while TEST_EN is low or nothing is selected. The model draws no supply current, has no compliance limit other than a stop at VSS, and leaves out the reset of about 0.1 us after TEST_EN rises. It also starts every burst as after a long power-down. On the circuit before the trim (sign-off run of 2026-12-20) the macro started up to 0.15 us sooner after a power-down of a fraction of a microsecond, so the model undercounts such a burst by about that time its static current.

Scratch runs of the model bench on 2026-12-20, with bias_core, bias_mirror, bias_replica and bias_amp extracted, fitted these values. They are not from a sign-off record.

| Corner | I_k | lambda | rg | g at codes 0 and 63 | vg at codes 0, 32 and 63 | t_dead, code 32 | t_gate, code 32 |
|---|---|---|---|---|---|---|---|
| tt | 10.018 uA | 0.18 %/V | 11.08 kOhm | 0.682, 1.308 | 0.666, 0.688, 0.704 V | 0.304 us | 0.707 us |
| ss_cold | 7.238 uA | 0.25 %/V | 14.08 kOhm | 0.647, 1.343 | 0.733, 0.754, 0.769 V | 0.331 us | 1.063 us |

In the same runs, at each of codes 0, 32 and 63, the model and the macro agree within 0.024% on the static output and PA currents and within 2.45% on the charge of OUT0 and of the PA over a 2 us and a 5 us burst (the worst at ss_cold and code 0, on the PA's 2 us burst). The model's test mode read every branch at PAD within 0.004% of its normal value. The long record at code 51 (`make long-record`, runs/2026-12-20-trim-long-record.md) runs the model at ss_cold through 1000 bursts, and its outputs carry 8.757 uA at that code, where the trim bench of the sign-off run 2026-12-20-trim held OUT0 at 8.756 uA on the macro (extracted, 1.62 V, -40 C).

## Layout

bias_core and bias_mirror are drawn and extracted. The other blocks and the sequencer's placement in the macro are not drawn yet.

| Cell | Size | Area |
|---|---|---|
| bias_core | 154.4 x 227.8 um | 35,173 um² |
| bias_mirror | 112.7 x 21.9 um | 2,471 um² |
| bias_seq (routed by the stock flow) | 60 x 60 um die | 3,600 um² |

![bias_core layout](bias_core.png)

![bias_mirror layout](bias_mirror.png)

The plots above are drawn by `make plots RUN=2026-12-20-trim` (doc/plots.py) from the sign-off run's own files, and the layout pictures by `make pictures`.
