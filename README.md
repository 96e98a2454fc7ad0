# savestartbias: bias generator for a duty-cycled transmitter

A bias generator hard macro on SKY130 at 1.8 V for a sub-6 GHz transmitter that bursts on and off between packets. A constant-gm beta multiplier sets a 10 uA master current, cascoded pfet legs copy it into a wide-swing nfet mirror array with eight 10 uA sink outputs, and a replica loop sets the class-AB gate line so that the PA driver carries 50 times the 20 uA of its 1:50 replica. EN low puts every block in power-down, and a transmission-gate multiplexer copies any one branch to a tester pad.

Every block is a hand-written SPICE subcircuit on the kit's devices (sky130_fd_pr), simulated with ngspice. The core and the mirror array are drawn as hard macros (see Layout), and the whole circuit is signed off with their extracted netlists in place of their schematics. The other blocks are simulated from their schematics with estimated wire loads.

## Block diagram

```
 EN ──> bias_ctrl ──> EN, EN_B to every block but the amplifier
                                     OUTI0..7                     OUT0..7
 bias_core ──IARR 20 uA──> bias_mirror ──────────> bias_testmux ───────────> loads
  beta multiplier, K = 8    ─ICAS 5 uA─>  2-unit diode,      │   ^              PAD ──> tester
  res_high_po R, start-up                 8 outputs, ISNK    │   │ SEL0..8
  and fast start                              │ ISNK          │
       ├──IAMP 5 uA──> bias_amp <─SENSE, REFN─┴─ bias_replica │
       └──RUN, RUN_B──┘   │ GATE                  ^ R_S, R_REF, 1:50 replica
                          └───────────────────────┴───────────┴──> GATE ──5 kOhm──> PA
```

| Cell | File | Contents |
|---|---|---|
| bias_ctrl | cells/bias_ctrl.spice | long-channel EN buffer driving EN and EN_B |
| bias_core | cells/bias_core.spice | beta multiplier with K = 8 and a res_high_po R, nfet cascodes and their bias, fast start released by the core's own current, which also restarts a starved core, power-down switches and clamps, pfet legs IARR, ICAS and IAMP, and RUN, RUN_B once the fast start has let go |
| bias_mirror | cells/bias_mirror.spice | wide-swing cascoded nfet array: 2-unit reference diode, eight output units, the reference sink ISNK, cascode bias and clamps |
| bias_replica | cells/bias_replica.spice | 1:50 replica of the PA finger (2 fingers, W = 4 um, L = 0.15 um), R_S of 2.2 kOhm and R_REF of two R_S units |
| bias_amp | cells/bias_amp.spice | NMOS-input folded cascode with its own bias from IAMP, compensation, start kick and gate-line clamp, enabled by RUN |
| bias_testmux | cells/bias_testmux.spice | steering transmission gates per output, GATE to PAD, long-channel select gates gated by EN |
| bias_top | cells/bias_top.spice | the analog top, `bias_top VDD VSS EN SEL0..SEL8 OUT0..OUT7 GATE PAD` |

bias_core's ports are `VDD VSS EN EN_B IARR ICAS IAMP RUN RUN_B`. At enable, a strong kick slews VBP until a short copy of the core pfet conducts, a weak kick carries it on, and a copy of the core current lifts VBN, while ICAS and VCN are lifted with them. The fast start lets go when VBN passes the constant-gm point of a quarter-scale replica, and only then does RUN enable the amplifier, so neither the outputs nor the PA start before the core runs.

## Results

The extracted column comes from the sign-off run of 2026-12-20 (`make record`, tables in runs/2026-12-20-signoff.md), with bias_core and bias_mirror simulated from their extracted layouts. The schematic column comes from the run of the same day with every block as its schematic (`make record-schematic`, runs/2026-12-20-schematic.md). Both integrate with Gear's method. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high), ss_hot (1.62 V, 125 C, res and cap low) and ff_hot (1.98 V, 125 C, res and cap low). Mismatch rows use 30 fixed-seed samples at tt. The extraction renumbers the devices, so its mismatch draws fall on other devices than the schematic's, and the two columns are different sets of 30 samples.

| Row | Limit | Extracted, worst | Schematic, worst | Status |
|---|---|---|---|---|
| enable settling to 1% | at most 2 us | 1.78 us (ss_hot) | 1.84 us (ss_hot) | met |
| enable settling, stretch | at most 0.5 us | 1.78 us (ss_hot) | 1.84 us (ss_hot) | missed (stretch, gates nothing) |
| start-up error after a supply ramp of 1 us to 1 ms | at most 1% | 0.0010% (ss_cold, 1 us) | 0.0012% (ss_cold, 1 us) | met |
| PA current against 50 times the replica current | within +-10% | +8.57% (ss_cold) | +8.57% (ss_cold) | met |
| output mismatch sigma/mean, OUT0 to OUT7 | at most 1.5% | 1.10% (OUT2) | 0.96% (OUT6) | met |
| compliance from 0.35 V to 1.5 V | at most 2% | 0.19% (ss_cold) | 0.19% (ss_cold) | met |
| power-down supply current | at most 200 nA | 10.5 nA (ff_hot) | 10.9 nA (ff_hot) | met |
| supply current, outputs and PA excluded | at most 150 uA | 102.8 uA (tt) | 102.8 uA (tt) | met |
| each output at typical | 9.5 to 10.5 uA | 10.04 uA | 10.05 uA | met |
| each output over corners | 4 to 25 uA | 6.82 to 15.95 uA | 6.82 to 15.95 uA | met |
| PA current at typical | 0.9 to 1.1 mA | 1.024 mA | 1.024 mA | met |
| PA current over corners | 0.4 to 2.5 mA | 0.74 to 1.69 mA | 0.74 to 1.69 mA | met |
| replica loop phase margin | at least 45 deg | 51.6 deg (ss_hot) | 51.5 deg (ss_hot) | met |
| model against transistors, static output and PA current | at most 3% | 0.14% (ss_cold) | | met (signoff sim of the model bench, see Model) |
| sequencer bench and reset test | 0 failures, 0 unknowns | | | not built (pending) |
| sequencer flow slack and violations | at least 0 ns, 0 | | | not built (pending) |
| replica current sigma/mean (project row) | at most 3% | 2.53% | 1.88% | met |
| output peak within 2 us of enable (project row) | at most 1.5 times final | 1.39 (ss_cold) | 1.10 (ss_cold) | met |
| PA peak within 2 us of enable (project row) | at most 1.5 times final | 1.45 (ss_cold) | 1.12 (ss_cold) | met |
| model against transistors, burst charge of OUT0 and the PA (project row) | at most 5% | 0.88% (tt) | | met (signoff sim of the model bench, see Model) |
| excursion of any bias_core net past the rails (project row) | at most 100 mV | 78.6 mV (ss_cold, RUN) | 87.4 mV (ss_cold) | met |
| saturation margin of core and legs (project row, schematic only) | at least 100 mV | | 133.5 mV (ss_hot) | met |
| saturation margin of array cascodes (project row, schematic only) | at least 100 mV | | 223.4 mV (ff_hot) | met |
| saturation margin of amplifier output branch (project row, schematic only) | at least 100 mV | | 130.2 mV (ss_hot) | met |

The enable settling is 0.91 us at tt, 1.45 us at ff_hot and 1.61 us at ss_cold on the extraction. At ss_hot the fast start lets go with VBP a few tens of mV above its working level, and the core's own loop takes the rest. Outside the locked corners, cold at 1.98 V, the enable peaks exceed 1.5 times final (doc/design_review.rst, crossed corners), and that case stands in signoff/pending.

Over the same 30 samples on the extraction the PA current averages 1.008 mA with a sigma of 0.118 mA, and the ratio error Ipa/(50 Irep) - 1 has a sigma of 11%. The replica's own threshold mismatch causes this, because its gate area is fixed at a fiftieth of the PA's.

Everything that is not met or not built yet is listed in signoff/pending, which CI prints.

## Using it

You need the SKY130 PDK under PDK_ROOT (sky130A), ngspice, Python 3 and `signoff`, the sign-off command that this project is judged by. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in signoff/pending, the verdict is SIGNOFF OPEN.

    make         # simulate every bench of the whole circuit at tt and print its figures
    make model   # compile model/bias_gen.va with OpenVAF into build/model/bias_gen.osdi
    make test    # what CI runs: the pytest tests and the layout, then signoff run on signoff/bias.toml,
                 # signoff/core.toml and signoff/schematic.toml, then signoff/pending

`make layout` needs PYTHON_EXE, a Python with the klayout module. `make model` needs openvaf, and the model bench needs its output, so `make test` and `make sim` compile it first. `make record` reruns the three sign-offs and keeps their tables in runs/, and `make record-schematic` reruns the whole-circuit rows with every block as its schematic.

## Benches

Each bench is a plain ngspice deck in benches/ that includes cells/bias_top.spice and takes its supply from the corner. Outputs carry 1 pF and a 0.9 V source through 1 kOhm, digital inputs come through 1 kOhm with 1 ns edges, PAD carries 20 pF, and the PA is an nfet_01v8 of 200 um by 0.15 um (100 fingers) on 2 nH and 4.4 Ohm from its own supply, with its gate on GATE through a 5 kOhm res_high_po.

| Bench | What it does | Figures |
|---|---|---|
| dc | enables at 1 us and averages the last microsecond of 20 us | iout0_ua to iout7_ua, iout_ua, ipa_ma, irep_ua, ratio_err_pct, idd_ua, vgate |
| enable | raises EN after 10 us of power-down and again after a 0.2 us gap; benches/settle.py finds the last exit of any sink or the PA current from its 1% band, and the peaks within 2 us of each rising edge | settle_us, peak_out_ratio, peak_pa_ratio, peak_gate_v |
| startup | ramps VDD in {tramp} with EN tied to VDD, against a run started on the core's operating point | error_pct |
| compliance | holds the outputs at 0.9 V, then steps them from 0.35 V to 1.5 V in 50 mV steps | dev_pct |
| powerdown | averages the VDD current over 5 us after 20 us of power-down | idd_na |
| loop | breaks GATE between the amplifier and the replica with a double-injection probe | pm_deg, ugf_mhz |
| overstress | enables after 3 us of power-down, powers down, enables again after a 0.2 us gap and powers down, in 15 us; benches/excursion.py finds the largest swing of any bias_core net above VDD or below 0 V | excursion_mv |
| saturation | the dc bench's operating point, read from Vds and Vdsat of the stack devices | sat_core_mv, sat_array_mv, sat_amp_mv |
| model | fits the Verilog-A model from block runs, then runs it and the whole circuit through a static period and a 2 us and a 5 us burst (benches/model_bench.py) | iout_err_pct, burst_err_pct, the burst charges and the fitted parameters |

The peak figures of the enable bench are ratios to the value just before EN falls, and the gate peak is in volts. A peak ratio of an output is the worst of the eight.

The saturation bench reads device quantities, which the extracted netlists of bias_core and bias_mirror renumber, so it runs on the schematic alone under signoff/schematic.toml. Every other bench reads node voltages by their schematic names and branch currents of sources, and can run on the extracted netlists.

The design review of the plan and what covers each finding is in doc/design_review.rst, and the failures met while designing are in doc/failures.rst.

## Model

model/bias_gen.va is a behavioural model of the macro in Verilog-A, compiled by OpenVAF (`make model`) and loaded into ngspice with `pre_osdi`. It carries records too long for the transistors, such as the long record below. Its pins are those of bias_top without the test multiplexer's.

| Pin | Function |
|---|---|
| VDD, VSS | supply; EN is compared with half of V(VDD, VSS) |
| EN | enable |
| OUT0 to OUT7 | sinks of I_k (1 + lambda (V(OUTk) - 0.9 V)) s |
| GATE | vg s behind rg, so it is held at VSS while s is 0 |

The enable state s runs from 0 to 1. An internal count of enabled time rises at 1 V per microsecond while EN is high and is cleared with a 1 ns time constant while EN is low. Once the count passes t_dead, a tanh step of 5 ns width releases s, which then rises with tau_on. When EN falls, s falls with tau_off. The model holds no timer or delay, only ddt and tanh, because OpenVAF compiles cross, timer, transition, idtmod and absdelay but gets them wrong.

### Fit

The model bench (benches/model_bench.py, one command bench) takes every parameter from block runs at the corner being judged. The block is bias_top without its test multiplexer, taken from cells/bias_top.spice, with bias_core and bias_mirror from their extracted layouts. Its array outputs are held through 1 kOhm with 1 pF on each pin, and GATE drives the PA through 5 kOhm as in benches/loads/pa.spice. One transient of 31.5 us gives every parameter:

| Step | Time | Gives |
|---|---|---|
| enable after 10 us of power-down | 10 us | t_dead, tau_on (with the model's own runs, below) |
| outputs held at 0.9 V, 0.5 V and 1.4 V | 18 to 26 us | I_k at 0.9 V and lambda, by a least-squares line per output |
| gate line loaded by a 1 MOhm probe stepped from 0.7 V to 1.7 V | 27 to 30 us | vg at zero load and rg |
| power-down | 30 us | tau_off |

The enable timing is fitted on charge. Over the first 2 us after EN rises, each output lacks I (t_dead + tau_on) of charge in the model. The PA lacks more, because GATE must pass the PA's threshold before the PA conducts, and this extra deficit grows with tau_on. The fit therefore runs the model through the same deck, with the same loads and PA, and moves t_dead and tau_on until the model's deficits of the outputs and of the PA both equal the block's within 0.5 ns. tau_off is moved in the same way until the model's fall charge equals the block's. This takes two or three model runs of a fraction of a second each.

### Agreement

The model and the whole circuit (every block on transistors, the selects held low, the standard loads and the PA) then run through the same enable pattern: 19 us enabled, where the static currents are averaged over the last microsecond, then a 2 us burst and a 5 us burst, each after 10 us of power-down. A burst's charge runs from its rising edge to 0.2 us after its falling edge. iout_err_pct is the worst static difference over the eight outputs and the PA current, and burst_err_pct is the worst charge difference over OUT0 and the PA in both bursts, each relative to the transistors.

These figures come from `signoff sim signoff/bias.toml model --corner NAME` at each corner on 2026-12-20, not from the recorded sign-off run.

| Corner | t_dead | tau_on | tau_off | I_k | lambda | vg | rg | iout_err_pct | burst_err_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.300 us | 0.072 us | 2.78 ns | 10.04 uA | 0.18 %/V | 0.688 V | 11.0 kOhm | 0.015% | 0.88% |
| ss_cold | 0.252 us | 0.106 us | 3.23 ns | 6.82 uA | 0.27 %/V | 0.747 V | 14.7 kOhm | 0.14% | 0.82% |
| ss_hot | 0.716 us | 0.067 us | 2.77 ns | 15.90 uA | 0.38 %/V | 0.710 V | 9.4 kOhm | 0.10% | 0.24% |
| ff_hot | 0.359 us | 0.067 us | 2.25 ns | 15.93 uA | 0.36 %/V | 0.635 V | 8.8 kOhm | 0.09% | 0.17% |

| Corner | OUT0, 2 us burst, transistors / model | OUT0, 5 us burst | PA, 2 us burst | PA, 5 us burst |
|---|---|---|---|---|
| tt | 16.47 / 16.36 pC | 46.60 / 46.49 pC | 1.522 / 1.508 nC | 4.594 / 4.581 nC |
| ss_cold | 11.30 / 11.20 pC | 31.76 / 31.66 pC | 1.032 / 1.026 nC | 3.257 / 3.247 nC |
| ss_hot | 19.36 / 19.34 pC | 67.08 / 67.03 pC | 1.851 / 1.846 nC | 6.928 / 6.925 nC |
| ff_hot | 25.06 / 25.06 pC | 72.89 / 72.86 pC | 2.275 / 2.279 nC | 6.976 / 6.982 nC |

One corner of the bench takes about 30 s of one core: 8 s for the block run, 15 to 18 s for the whole circuit and about 1 s for the model.

The model clears its count of enabled time within a few nanoseconds of power-down, so it starts every burst as after a long power-down. The transistors keep some of their state through a short gap. In the enable bench, after the 0.2 us gap, the outputs lack 0.025 to 0.13 us less charge than after 10 us of power-down, and the PA 0.03 to 0.15 us less (least at ff_hot, most at ss_hot). A burst that follows a gap of a fraction of a microsecond therefore carries up to about 0.15 us times its static current more on transistors than on the model.

### Long record

`make long-record` fits the model at tt with the model bench, then runs the model alone through 1000 packet bursts of 1 to 20 us with gaps of 0.2 to 50 us, drawn with a fixed seed (benches/long_record.py). It writes runs/DATE-long-record.md and is not part of CI. The record of 2026-12-20 (runs/2026-12-20-long-record.md) covers 35.7 ms and ran in 15 s with no failure. Each output carried 6.4 to 196.9 pC a burst and the PA 0.51 to 19.9 nC. The worst deviation from the static current times the burst length is -36.7% for the outputs and -50.8% for the PA, both on the shortest burst (1.009 us), because they start after the dead time and tau_on. Every burst's output charge follows the model's equations within 0.11%, so no burst carries state over from the one before.

## Layout

bias_core and bias_mirror are drawn as hard macros by layout/draw.py, straight from the kit's layers with the klayout module of PYTHON_EXE. `make layout` writes build/gds/, and `make pictures` renders doc/bias_core.png and doc/bias_mirror.png from it. `signoff run signoff/core.toml` checks both macros: DRC in the kit's KLayout deck and in Magic's full rules, LVS by Magic and netgen, capacitance extraction, and one block bench for each macro on its extracted netlist.

| Cell | Size | Area |
|---|---|---|
| bias_core | 154.4 x 153.6 um | 23,714 um² |
| bias_mirror | 112.7 x 21.9 um | 2,471 um² |

In bias_core, M1 is the centre of a 3 x 3 common centroid of unit devices with the eight M2 units around it, inside a ring of shorted dummy units. The six segments of R stand side by side between two shorted dummy segments. xp1, xp2 and the legs are unit fingers of 18/5 in two rows with a dummy finger at each row end. Every one of xp1, xp2, xla, xlb and xpb has its centroid at the middle of the rows, and xp1, xp2, xla and xlb each have two fifths of their fingers in the lower row. The cascodes xnc1 and xnc2 sit side by side above the array. The other devices are placed by function in three nfet rows and one pfet row, each with a routing channel of one met2 track per net above it, and met3 risers join the channels. vbp, vbn, vcn and IARR run on metal 1 um wide.

In bias_mirror, the two diode units sit at the centre of one row of equal units with ISNK's unit between them and four outputs on each side, a shorted dummy at each end, and the cascodes in a second row in the same order.

The block bench benches/core_block.sp enables bias_core after 3 us of power-down, feeds IARR and ICAS into bias_mirror with the standard output loads and loads IAMP with a diode-connected nfet. It prints IARR averaged over the last microsecond of 20 us as iarr_ua.

The block bench benches/mirror_block.sp feeds the extracted mirror with 20 uA into IARR and 5 uA into ICAS and prints the worst output against half the IARR current. Both rows come from the sign-off run of 2026-12-20 (runs/2026-12-20-signoff.md).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| IARR, extracted core into the mirror | 8 to 50 uA | 20.08 uA | 13.64 uA | 31.89 uA |
| worst output against half of IARR, extracted mirror | at most 0.08% | 0.026% | 0.021% | 0.038% |

![bias_core layout](doc/bias_core.png)

![bias_mirror layout](doc/bias_mirror.png)
