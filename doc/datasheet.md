# Bias generator macro for a duty-cycled transmitter

The bias generator is a hard macro on SKY130 for a sub-6 GHz transmitter at 1.8 V that bursts on and off between packets. It gives eight 10 uA sink outputs for DAC cells and dividers, and a class-AB gate line that sets the PA driver's quiescent current to 50 times that of a 1:50 replica. A constant-gm reference sets every current, so each output and the PA current follow the process in the same way, and a 6-bit trim code set at production test takes out the process and resistor spread. EN powers the whole macro down between bursts, and a test mode copies any one branch to a tester pad under a small sequencer.

Every figure below names its source and its run. Extracted means that the reference core (bias_core) and the mirror array (bias_mirror) were simulated from their extracted layouts and the other blocks from their schematics with estimated wire loads. Schematic means that every block was simulated from its schematic. Model means the Verilog-A model model/bias_gen.va. The sign-off run of 2026-12-20 is kept in runs/2026-12-20-signoff.md and the schematic run of the same day in runs/2026-12-20-schematic.md. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 125 C, low) and ff_hot (1.98 V, 125 C, low).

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

- The PA's drain supply must be the macro's VDD, within @@WINDOW@@ of it (see PA bias).
- Hold TRIM5 to TRIM0 static, tied to VDD or VSS or driven from a register on VDD. Their buffers draw only leakage at any code, and the code takes effect within 0.1 us of a change.
- TEST_EN must stay low until VDD has reached 1.62 V. A low pulse on TEST_EN of at least 100 ns resets the sequencer to NONE. After TEST_EN rises, wait at least 5 us before the first strobe, because the reset is released about 0.1 us after TEST_EN and the test path must settle.
- STROBE must stay high for at least 100 ns. Every select is low while STROBE is high, and the next one rises on the falling edge, so no two branches meet on PAD.
- Keep TEST_EN low in normal operation. The sequencer's supply is then off and its selects are clamped low.

## Normal operation

With EN high each output sinks its current into a pin held between 0.35 V and 1.5 V, and GATE holds the PA at 50 times the replica's current. The outputs are 10.04 uA at tt and range from 6.82 uA (ss_cold) to 15.95 uA (ff_hot), because the constant-gm law sets them by the resistor and the mobility. The PA current is 1.024 mA at tt and ranges from 0.741 mA to 1.693 mA.

When EN rises, every output and the PA current are within 1% of their final values after at most 1.78 us. The currents start after a dead time while the reference core starts, then rise. The burst charge of an output is its static current times the burst length, less the static current times about 0.36 to 0.79 us (the block deficit of the model bench, below). When EN falls every current stops within a few ns, and GATE is pulled to VSS.

| Corner | Settling to 1% | Output peak / final | PA peak / final | GATE peak |
|---|---|---|---|---|
| tt | 0.91 us | 1.07 | 1.04 | 0.690 V |
| ss_cold | 1.61 us | 1.39 | 1.45 | 0.766 V |
| ss_hot | 1.78 us | 1.00 | 1.00 | 0.710 V |
| ff_hot | 1.45 us | 1.00 | 1.00 | 0.635 V |

These come from the enable bench of the sign-off run (extracted), which enables after 10 us of power-down and again after a 0.2 us gap. A peak is the highest value within 2 us of either rising edge over the final value. At ss_cold the outputs and the PA overshoot when EN rises, by up to 39% and 45%, and settle within 1.61 us. A user of the PA bias must allow for 1.45 times the PA's quiescent current for a few hundred ns after enable at the cold slow corner.

![Enable settling of OUT0 and of the PA at each corner](enable.png)

The output current stays within 0.19% of its 0.9 V value from 0.35 V to 1.5 V at ss_cold (extracted, compliance bench; the grey band is the 2% limit).

![Compliance at ss_cold](compliance.png)

## Power-down

With EN low, every VDD-to-VSS path of the analog blocks is open and every gate is clamped. With TEST_EN low too, the sequencer sits behind a high-threshold header that is off. The macro then draws 11.1 nA at ff_hot (extracted, powerdown bench on bias_macro, after 20 us of power-down).

## PA bias

The amplifier holds the replica's drain a few tens of mV below VDD and sets GATE so that the replica carries 20 uA. GATE reaches the PA through 5 kOhm, and the PA carries 50 times the replica's current when its drain sits at the replica's drain voltage.

The replica's drain follows the macro's VDD, so the PA's drain supply must be the macro's VDD. A difference moves the ratio by 0.039 to 0.057% per mV. The PA current against 50 times the replica current, by the drain bench of the sign-off run (extracted):

| Corner | PA supply 100 mV below VDD | 50 mV below | at VDD | 20 mV above | 50 mV above | Slope |
|---|---|---|---|---|---|---|
| tt | -2.77% | -0.44% | +1.89% | +2.82% | +4.23% | 0.047%/mV |
| ss_cold | +2.83% | +5.70% | +8.57% | +9.72% | +11.44% | 0.057%/mV |
| ss_hot | +2.25% | +4.32% | +6.38% | +7.21% | +8.44% | 0.041%/mV |
| ff_hot | -5.62% | -3.65% | -1.68% | -0.89% | +0.29% | 0.039%/mV |

At ss_cold the ratio is +8.57% with no difference at all, so the PA's supply may rise at most 20 mV above VDD before the ±10% limit is passed. It may fall 100 mV below VDD at every corner. This window is held at every corner by a row of the sign-off (pa_drain_window, worst 9.72% at ss_cold).

The replica is a fiftieth of the PA, so its own threshold mismatch sets the spread of the ratio from die to die. Over the 30 mismatch samples of the sign-off run at tt (extracted, dc bench), the PA current has a mean of 1.008 mA and a sigma of 0.118 mA, and the ratio error Ipa / (50 Irep) - 1 has a mean of +0.31% and a sigma of 10.9%, from -31.3% to +19.4%. The ±10% row of the specification holds the systematic ratio at each corner and not this spread. If your PA needs a tighter quiescent current, trim it at test.

![Output mismatch and PA ratio over 30 samples](mismatch.png)

## Electrical characteristics

Each row gives the worst value over the four corners and where it occurs. Mismatch rows use 30 fixed-seed samples at tt.

| Parameter | Limit | Worst | Corner | Source | Run |
|---|---|---|---|---|---|
| Enable to every output and the PA within 1% | at most 2 us | 1.78 us | ss_hot | extracted | sign-off 2026-12-20 |
| Enable settling, stretch goal | at most 0.5 us | 1.78 us (missed) | ss_hot | extracted | sign-off 2026-12-20 |
| Output error after a supply ramp of 1 us to 1 ms | at most 1% | 0.0010% | ss_cold, 1 us | extracted | sign-off 2026-12-20 |
| PA current against 50 times the replica | within ±10% | +8.57% | ss_cold | extracted | sign-off 2026-12-20 |
| Output mismatch sigma over mean, OUT0 to OUT7 | at most 1.5% | 1.10% (OUT2) | tt | extracted | sign-off 2026-12-20 |
| Each output from 0.35 to 1.5 V against its 0.9 V value | at most 2% | 0.19% | ss_cold | extracted | sign-off 2026-12-20 |
| Power-down supply current, TEST_EN low | at most 200 nA | 11.1 nA | ff_hot | extracted | sign-off 2026-12-20 |
| Supply current, outputs and PA excluded | at most 150 uA | 102.8 uA | tt | extracted | sign-off 2026-12-20 |
| Each output at typical | 9.5 to 10.5 uA | 10.04 uA | tt | extracted | sign-off 2026-12-20 |
| Each output over corners | 4 to 25 uA | 6.82 to 15.95 uA | ss_cold, ff_hot | extracted | sign-off 2026-12-20 |
| PA current at typical | 0.9 to 1.1 mA | 1.024 mA | tt | extracted | sign-off 2026-12-20 |
| PA current over corners | 0.4 to 2.5 mA | 0.741 to 1.693 mA | ss_cold, ss_hot | extracted | sign-off 2026-12-20 |
| Replica loop phase margin | at least 45 deg | 51.6 deg | ss_hot | extracted | sign-off 2026-12-20 |
| Model against transistors, static output and PA current | at most 3% | 0.14% | ss_cold | model and extracted | sign-off 2026-12-20 |
| Model against transistors, burst charge of OUT0 and the PA | at most 5% | 0.88% | tt | model and extracted | sign-off 2026-12-20 |
| Replica current sigma over mean | at most 3% | 2.53% | tt | extracted | sign-off 2026-12-20 |
| Output peak within 2 us of enable, over final | at most 1.5 | 1.39 | ss_cold | extracted | sign-off 2026-12-20 |
| PA peak within 2 us of enable, over final | at most 1.5 | 1.45 | ss_cold | extracted | sign-off 2026-12-20 |
| Excursion of a bias_core net beyond the rails | at most 100 mV | 78.6 mV | ss_cold | extracted | sign-off 2026-12-20 |
| PA ratio with its supply 100 mV below or 20 mV above VDD | within ±10% | 9.72% | ss_cold | extracted | sign-off 2026-12-20 |
| Test-mode reading against normal mode, each branch | at most 1% | 0.015% | ss_cold | extracted | sign-off 2026-12-20 |
| Current left on a selected output's pin | at most 1% | 0.0002% | ss_hot | extracted | sign-off 2026-12-20 |
| Sequencer selects after a 1 ms ramp and a 100 ns TEST_EN pulse | 0 wrong | 0 | every corner | schematic (bias_ctrl and the routed cells) | sign-off 2026-12-20 |
| Saturation margin of the core and its legs | at least 100 mV | 133.5 mV | ss_hot | schematic | sign-off 2026-12-20 |
| Saturation margin of the array cascodes | at least 100 mV | 223.4 mV | ff_hot | schematic | sign-off 2026-12-20 |
| Saturation margin of the amplifier's output branch | at least 100 mV | 130.2 mV | ss_hot | schematic | sign-off 2026-12-20 |
| Sequencer bench and reset test, failed checks and unknown outputs | 0 and 0 | 0 and 0 | RTL and routed netlist | logic | sign-off 2026-12-20 |
| Sequencer slack at slow and fast corners with 5% derate | at least 0 ns | 0.172 ns | fast, hold | routed | sign-off 2026-12-20 |
| Sequencer routing and DRC violations | 0 | 0 | | routed | sign-off 2026-12-20 |

Outside the four corners, cold at 1.98 V, the enable peaks exceed 1.5 times final: the outputs reach 1.84 at ss with resistors high and the PA 1.52 at ff with resistors low (extracted, scratch runs of the enable bench outside CI). This is still open.

## Production test

Test at 1.8 V and 27 C with the standard loads: each OUT pin held at 0.9 V and GATE on the PA through 5 kOhm, or on a load of the same gate capacitance.

1. With VDD up and TEST_EN low, raise EN and wait 10 us.
2. Read each OUTk's current at its pin and GATE's voltage in normal mode.
3. Raise TEST_EN and wait 5 us. Hold PAD at 0.9 V through the tester's source (the bench uses 1 kOhm).
4. Strobe. OUT0 is now on PAD and its pin is open. Wait 1.5 us, then read the current into PAD.
5. Strobe for each of OUT1 to OUT7 in turn and read each the same way.
6. Before the next strobe, force PAD to the GATE voltage read in step 2. Strobe (GATE is now on PAD), then release PAD to zero current within 1 us of the strobe.
7. Wait 8 us and read PAD's voltage. The next strobe returns to OUT0.
8. Drop TEST_EN to end test mode.

The force in step 6 matters. If PAD still held 0.9 V when GATE is selected, the 20 pF would drag the gate line up, and the PA would carry several mA until the amplifier had drained the pad.

| Branch | Read | Expected at tt | Test limits |
|---|---|---|---|
| OUT0 to OUT7 | current into PAD at 0.9 V | 10.04 uA | 9.5 to 10.5 uA |
| GATE | PAD voltage at zero current | 0.688 V | 0.63 to 0.75 V |

The output limits are the specification's row at typical. GATE has no row of its own, because it follows the process to hold the PA current, so its limits are the range of GATE over the four corners (0.635 V at ff_hot to 0.747 V at ss_cold). In the testmode bench of the sign-off run (extracted), each branch read at the pad differs from its own normal-mode value by at most 0.015% at every corner, so the pad reading stands for the pin.

## Model

model/bias_gen.va is compiled by `make model` (OpenVAF) into build/model/bias_gen.osdi, which ngspice loads with `pre_osdi`. Its pins are `VDD VSS EN OUT0 ... OUT7 GATE`, and an ngspice instance name must begin with N. Each output sinks I_k (1 + lambda (V - 0.9 V)) s, and GATE is vg s behind rg, where the enable state s rises after t_dead with tau_on and falls with tau_off. The model bench of the sign-off run fitted these values from block runs (extracted) at each corner:

| Corner | I_k | lambda | vg | rg | t_dead | tau_on | tau_off |
|---|---|---|---|---|---|---|---|
| tt | 10.043 uA | 0.18 %/V | 0.688 V | 11.0 kOhm | 0.300 us | 0.072 us | 2.78 ns |
| ss_cold | 6.821 uA | 0.27 %/V | 0.747 V | 14.7 kOhm | 0.252 us | 0.106 us | 3.23 ns |
| ss_hot | 15.897 uA | 0.38 %/V | 0.710 V | 9.4 kOhm | 0.716 us | 0.067 us | 2.77 ns |
| ff_hot | 15.933 uA | 0.36 %/V | 0.635 V | 8.8 kOhm | 0.359 us | 0.067 us | 2.25 ns |

The model starts every burst as if after a long power-down. After a power-down of a fraction of a microsecond the transistors start up to 0.15 us sooner, so the model undercounts such a burst by up to 0.15 us times its static current. The long record (`make long-record`, runs/2026-12-20-long-record.md) runs the model through 1000 bursts.

## Layout

bias_core and bias_mirror are drawn and extracted. The other blocks and the sequencer's placement in the macro are not drawn yet.

| Cell | Size | Area |
|---|---|---|
| bias_core | 154.4 x 153.6 um | 23,714 um² |
| bias_mirror | 112.7 x 21.9 um | 2,471 um² |
| bias_seq (routed by the stock flow) | 60 x 60 um die | 3,600 um² |

![bias_core layout](bias_core.png)

![bias_mirror layout](bias_mirror.png)

The plots above are drawn by `make plots RUN=2026-12-20` (doc/plots.py) from the sign-off run's own files, and the layout pictures by `make pictures`.
