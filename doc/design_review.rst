Design review
=============

The plan of the bias generator was reviewed twice before and during the first
circuit, and the first circuit was reviewed once more before its core and
mirror array were drawn. The completed specification and the plan of the
stages after it were reviewed last, and their findings U1 to U7 and V1 to V5
close this page with their own runs. The first review found R1 to R8 and the plan was
changed before any design work. The second review found three more cases, S1
to S3, which were checked by simulation in the first circuit. The review of
the first circuit found T1 to T6. Each row below gives the failing case, its
severity, the fix and the test or run that covers it. A figure in the first
two tables comes from the sign-off run of 2026-12-19, except in rows R1, R6,
R7 and S3, which were built later and whose figures come from the sign-off run
of 2026-12-20. A figure in the third table comes from the sign-off run of
2026-12-20. Both runs are kept in runs/, and a row that names another run says
so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Four sequencer flip-flops, their decode and port buffers leak about
       0.3 uA at ff_hot when they sit on VDD, over the whole 200 nA
       power-down limit, and a power-down bench on the analog top alone never
       sees them.
     - high
     - The sequencer gets its own supply behind a long-channel
       pfet_01v8_hvt header that only TEST_EN turns on, and the power-down
       bench moves onto the macro with the sequencer. The analog side keeps
       its logic long-channel, and the test multiplexer passes a select only
       while EN is high.
     - powerdown bench on bias_macro with TEST_EN low: 11.1 nA at ff_hot
       (extracted), 0.6 nA more than the analog top alone. The selects are
       clamped low by long-channel nfets while TEST_EN is low.
   * - R2
     - At ss_cold every bias current is about half its nominal value and the
       core's positive feedback slows its own settling, so the enable chain
       adds up to more than 2 us where the plan had budgeted it at tt.
     - high
     - K = 8, IARR of 20 uA into a 2-unit diode, a fast start with no static
       current that is released by the core's own current, and an enable
       budget worked at ss_cold.
     - enable bench at every corner, after 10 us of power-down and after a
       0.2 us gap: 1.39 to 1.57 us, worst at tt. The core alone takes 1.4 us
       in its block bench against its 0.7 us share, so the budget is missed
       while the row is met.
   * - R3
     - The output mismatch budget left out the core's pfet mirror, whose ratio
       error reaches the master current two to three times over, so a true
       1.3% would often read over 1.5% on one of eight 30-sample rows.
     - high
     - A 1.1% budget with the pfet pair's own share, legs copying the pfet
       diode on the R branch, and gate areas sized for it.
     - mismatch rows, 30 samples at tt: 0.79% to 0.95%.
   * - R4
     - Constant gm makes every overdrive largest when hot, and no corner joined
       1.62 V with 125 C, so the core stack and an amplifier cascode sharing
       the array's bias would leave saturation unseen.
     - high
     - The ss_hot corner, an amplifier with its own bias, and a saturation
       margin of 100 mV on every stack at ss_hot and ff_hot.
     - every row runs at ss_hot. The dc bench prints the least margin of the
       core and legs, the array cascodes and the amplifier's output branch,
       held by project rows at ss_hot and ff_hot: 114, 218 and 130 mV.
   * - R5
     - A large sense drop sits far from the PA's drain voltage at ff_hot and
       moves the ratio, while the offset and the R_REF to R_S match move
       replica and PA together.
     - medium
     - R_S sized against the ratio error. S1 later raised the drop from about
       8 mV to 35 mV at tt, since the drain term turned out to be only
       0.047% per mV at tt.
     - pa_ratio row at every corner: -2.2% to +8.2%. The kit scales its
       corner shifts with total width, which alone puts the 4 um replica
       7.1% off the 200 um PA at ss_cold, so the 3% budget is missed at
       ss_cold and ss_hot while the 10% limit holds. Over 30 samples at tt
       the ratio has a sigma of 15%, from the replica's own mismatch.
   * - R6
     - A burst train on the model carried 10 to 25% more charge than on
       transistors, because the model kept GATE biased between bursts and had
       no dead time.
     - medium
     - GATE clamped by the model's enable state, with dead time, tau_on and
       tau_off fitted from block simulations, and the burst charge printed.
     - model bench at every corner: project row model_burst, at most 5%,
       worst 0.88% at tt; model_agreement 0.14% at ss_cold. The planted fault
       gate_readout_crossed fails model_burst while model_agreement holds.
   * - R7
     - In test mode with PAD at 0.9 V, the GATE strobe drags the gate line
       toward 0.9 V and the PA runs at several mA until the pad drains.
     - medium
     - The procedure forces PAD to the expected gate voltage before the GATE
       strobe and reads it at zero current.
     - testmode bench at every corner: the tester forces PAD to the
       normal-mode GATE voltage before the GATE strobe and lets go 0.6 us
       after it. GATE read at the pad is within 0.0002% of its normal value,
       and every branch within 0.015% (project row testmode_pad).
   * - R8
     - A 1 ms supply ramp at a fixed 1 ns step needs about a million points,
       past the time of a CI run.
     - medium
     - The startup deck scales its largest step with the ramp (tramp/500, at
       most 0.2 us).
     - startup row at four ramps and four corners; the whole sign-off run
       takes under three minutes on eight cores.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The loop set 20 uA as an 8 mV drop on R_S, and only the systematic
       offset was budgeted. An input pair of 50 um² per device has about
       0.67 mV of random offset, 8% of the replica and PA current at tt and
       more at ss_cold, and no row saw it.
     - high
     - R_S is 1.75 kOhm (35 mV at tt, 20 mV at ss_cold), the input devices
       are 72 um² each, and a project row holds the replica current's
       30-sample sigma to 3%.
     - replica_mismatch row, 30 samples at tt: 2.87%. The case held: the dc
       bench with R_S cut to about 450 Ohm (9 mV at tt) in a copy of this
       circuit gave 9.1% over the same 30 samples.
   * - S2
     - With GATE at 0 V at enable, the input difference never exceeds the
       sense drop, so the gate line slews on gm times about 5 mV at ss_cold
       and takes over a microsecond, against its 0.4 us share.
     - high
     - The larger drop of S1, and a start kick in the amplifier that pulls its
       pfet bias lines low for a few tens of ns after EN rises, with a diode
       copy of the replica that catches GATE just below its final value while
       the mirror is overdriven. Neither draws static current.
     - enable bench at every corner (1.39 to 1.57 us in all). Block bench of
       the amplifier at ss_cold: PA current within 1% in 0.33 us with ideal
       bias currents. The case was not run on an amplifier without the kick.
       With it, the enable bench at ss_cold in a copy with R_S at about
       450 Ohm gave 1.56 us, the same as at 35 mV, because the catch sets
       GATE and not the slew.
   * - S3
     - A sequencer reset taken from TEST_EN through an RC lags a 1 ms supply
       ramp by millivolts and never asserts, and a short low pulse on TEST_EN
       does not restart the sequence.
     - medium
     - The reset is asserted directly while TEST_EN is low and only its
       release is delayed. TEST_EN must stay low until VDD is up, and the pin
       table gives its least low time.
     - seqreset bench at every corner: a 1 ms ramp with TEST_EN low, and a
       100 ns TEST_EN low pulse, each restart the sequence in NONE (project
       row sequencer_reset, 0 wrong selects). A 20 ns pulse also restarted
       it at ss_cold and a 5 ns pulse did not (signoff sim on 2026-12-20),
       so the datasheet states 100 ns.

Cases of the review of the first circuit
----------------------------------------

The failing cases were measured on the first circuit with the standard loads.
The figures in the last column come from the sign-off run of 2026-12-20, with
bias_core and bias_mirror simulated from their extracted layouts and the other
blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The amplifier took its bias from the IAMP leg, which carried nothing
       until the fast start let go, so its kick and catch acted with the nfet
       cascodes off. GATE rose to 1.79 V at tt and the PA carried 79 to 91
       times its final current for about 0.4 us at every corner.
     - high
     - bias_core gives RUN once its fast start has let go, and the amplifier
       stays in power-down until then. IAMP is released with EN, so the
       amplifier's bias is ready when RUN rises.
     - project row enable_peak_pa, at most 1.5 at every corner: 1.45 at
       ss_cold, 1.04 at tt. GATE peaks at 0.77 V (ss_cold).
   * - T2
     - The fast start pushed about 65 uA into IARR while ICAS was at 0 V, so
       every output was dead and then peaked at 6 to 10 times final.
     - high
     - The fast start lifts ICAS and VCN with the core and no longer drives
       IARR. A short pfet copy ends the strong slew of VBP where the legs
       begin to conduct, and a weak kick carries VBP on to the release.
     - project row enable_peak_outputs, at most 1.5 at every corner: 1.39 at
       ss_cold, 1.07 at tt. The model's enable is fitted on the charge of
       block runs that include the core's start, and the model bench judges
       burst charge (project row model_burst, see R6).
   * - T3
     - The dc deck read Vds and Vdsat of 32 devices in bias_core and
       bias_mirror, which the flat, renumbered extraction does not have.
     - high
     - dc reads node voltages and branch currents only. The saturation
       margins moved to signoff/schematic.toml, which never takes layouts.
     - every dc run on the extraction; saturation rows at ss_hot and ff_hot:
       core 133.5 mV, array cascodes 223.4 mV, amplifier 130.2 mV.
   * - T4
     - The fast-start latch node reached 2.2 V at tt and 2.4 V at ff_hot,
       above VDD on 1.8 V gates.
     - high
     - No device takes its gate from the latch node but an inverter. Every
       kick and lift is one device driven by a static gate, the replica has
       L = 2, inner nodes are tied in power-down, and the core pfet cascodes
       were removed (doc/failures.rst). No timer and no static current.
     - project row overstress, every bias_core net within 100 mV of the rails
       over two enables and power-downs: 78.6 mV at ss_cold (RUN), 62.1 to
       71.7 mV elsewhere.
   * - T5
     - The loop deck's operating point at ss_cold came only from ngspice's
       transient fallback.
     - medium
     - Nodesets from the dc bench's node voltages and a Newton limit of 500
       iterations. The deck prints the PA current at its operating point.
     - loop bench: no fallback at any corner. op_ipa_ma equals dc's ipa_ma
       to 0.01% at every corner (1.024, 0.741, 1.693 and 1.567 mA at tt,
       ss_cold, ss_hot and ff_hot).
   * - T6
     - With the PA drain on its own 1.8 V and the macro at 1.62 or 1.98 V,
       the PA current is 10.6% over or 6.3% under 50 times the replica's.
     - medium
     - The PA's drain supply must be the macro's VDD, and the datasheet gives
       the sensitivity.
     - drain bench at every corner: 0.039 to 0.057% per mV. The datasheet
       allows the PA's supply from 100 mV below to 20 mV above VDD, which
       project row pa_drain_window holds (9.72% at ss_cold).

The thin margins of the first circuit moved as follows. Enable settling is
0.91 us at tt (was 1.57 us) but 1.78 us at ss_hot (was 1.40 us), where the
fast start ends early and the core's own loop finishes the last tens of mV
on VBP. The phase margin is 51.6 deg at ss_hot (was 48.9), after the
compensation capacitor went from 90 fF to about 0.45 pF. The PA ratio is
+8.57% at ss_cold (was +8.2%), because R_S went from 1.75 to 2.2 kOhm to
bring the replica current's 30-sample sigma from 3.29% to 2.53%. The output
mismatch reads 0.88% to 1.10% over the eight rows. The extraction renumbers
the devices, so its fixed-seed draws fall on other devices than the
schematic's: the same bench on the schematic, also run on 2026-12-20
(`signoff sim signoff/bias.toml dc --samples 30 --schematic`), gives 0.67% to
0.96% and a replica sigma of 1.88%. The stretch row (0.5 us) is missed at every corner.

Crossed corners of the first circuit
------------------------------------

Each block's shortest bench was run once outside CI at corners that cross the
specification's ranges: slow and cold at the high supply, fast and hot at the
low supply, and the passives against the transistors. These runs used
scratch copies of the benches with the extracted core and mirror and Gear
integration, on the circuit of the sign-off run of 2026-12-20. The enable
bench and the loop bench ran at every crossing below, and the saturation
bench on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Crossing
     - Output peak
     - PA peak
     - Settling
     - Excursion
   * - ss, 1.98 V, -40 C, res and cap high
     - 1.84
     - 1.69
     - 1.50 us
     - 93 mV
   * - ss, 1.62 V, -40 C, res and cap low
     - 1.22
     - 2.15
     - 1.45 us
     - 106 mV
   * - ff, 1.62 V, 125 C, res and cap low
     - 1.00
     - 1.00
     - 1.76 us
     - 57 mV
   * - ff, 1.62 V, 125 C, res and cap high
     - 1.00
     - 0.99
     - 1.85 us
     - 56 mV
   * - ff, 1.62 V, -40 C, res and cap high
     - 1.32
     - 1.34
     - 1.47 us
     - 88 mV
   * - ss, 1.98 V, 125 C, res and cap high
     - 1.00
     - 1.00
     - 1.36 us
     - 70 mV
   * - sf, 1.8 V, 27 C
     - 1.08
     - 1.04
     - 1.00 us
     - 72 mV
   * - fs, 1.8 V, 27 C
     - 1.06
     - 1.03
     - 0.97 us
     - 68 mV
   * - tt, 1.62 V, -40 C, res and cap high
     - 1.34
     - 1.37
     - 1.52 us
     - 82 mV
   * - ff, 1.98 V, -40 C, res and cap low
     - 1.50
     - 1.52
     - 1.18 us
     - 93 mV
   * - sf, 1.62 V, 125 C, res and cap high
     - 1.00
     - 1.00
     - 1.83 us
     - 64 mV
   * - fs, 1.98 V, -40 C, res and cap low
     - 1.46
     - 1.45
     - 1.18 us
     - 84 mV

Enable settling stays within 2 us at every crossing. The peak rows fail when
cold at 1.98 V (1.84 for the outputs with slow transistors, 1.52 for the PA
with fast ones), because the fast start's weak kick is a fixed device whose
current grows with the supply and at -40 C while the core current falls. The
PA peaks at 2.15 times final when cold with low resistors, and RUN leaves the
rails by 106 mV there. Review finding U1 below takes these cases up. The phase margin is 50.8 deg or more at every
crossing, but the loop deck's operating point needed ngspice's fallback at ss
with low resistors and cold, and at fs, 1.8 V, 27 C. The saturation margins
at the hot crossings are 118 mV or more (core, array cascodes and amplifier);
the rows hold them at 125 C only. The locked corners were not changed.


Review of the completed specification
-------------------------------------

With every locked row met on the extracted core and array, the landed macro
was run outside the locked corners and in its application: at twelve
crossings of the specification's range, with ripple on the supply that it
shares with the PA, and with misused pins and odd enables. The failing cases
were measured on that macro with the standard loads. The last column gives the
runs of the repaired circuit: the sign-off run 2026-12-20-trim (runs/2026-12-20-trim-signoff.md),
whose configuration signoff/crossed.toml holds the three worst crossings, and
the scratch sweep named in the crossings table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - At ss, 1.98 V, -40 C, res high the outputs peaked at 1.84 and the PA
       at 1.69 times final after enable; at ss, 1.62 V, -40 C, res low the PA
       peaked at 2.15 and RUN fell 106 mV below VSS; ff and sf at 1.98 V,
       -40 C reached 1.50 to 1.52.
     - high
     - The weak kick is mostly a copy of the core's nfet current, and the
       release replica is half scale at L = 4, which tracks the core's
       working point over temperature where the L = 2 replica let go 12 to
       126 mV early (doc/failures.rst). The
       amplifier's catch holds GATE for its whole RC and no longer waits for
       an overdriven mirror. RUN_B falls more slowly and RUN holds a larger
       capacitor. No timer and no static current were added.
     - signoff/crossed.toml, project rows at its three corners: output peaks at most 1.44 (ss, 1.98 V,
       -40 C, res high), PA peaks at most 1.33 and excursion at most 89.8 mV
       (ss, 1.62 V, -40 C, res low), settling at most 1.73 us; at the locked
       corners 1.31 and 1.21 (ss_cold)
   * - U2
     - At fs, 1.62 V, 125 C, res high the enable settled in 1.88 us, 6%
       inside 2 us, with the trim still to be added to VBP.
     - medium
     - VBP's gate area stays below the untrimmed core's (4510 um² against
       4766 um²), and the release replica now lets go near the working point
       when hot, so the core's own loop has less left to settle.
     - crossed_settle at fs, 1.62 V, 125 C: 1.73 us
   * - U3
     - The PA ratio was +10.6% at fs, 1.62 V, 125 C, +12.8% at fs, 1.8 V,
       27 C and -9.7% at sf, 1.98 V, -40 C. The kit shifts a device at a corner
       by its instance width, and the bench's PA was one instance of w =
       200 um against a replica of w = 4 um.
     - high
     - The bench's PA is a hundred instances of 2 um fingers and the replica
       two, as they extract when drawn, and the PA's drain supply follows
       VDD in every bench. The datasheet tells you to draw the PA so.
     - pa_ratio at the locked corners and crossed_pa_ratio at the crossings:
       +1.72 to +2.30% at the locked corners, +1.63 to +2.22% at the three crossings,
       +1.63 to +2.50% over all fourteen crossings (table below). The drain
       window is now 100 mV below to 50 mV above VDD (pa_drain_window, worst
       4.42% at ss_cold)
   * - U4
     - With 100 mV pp on VDD and the PA supply, OUT0 rippled 2.9% pp at
       1 MHz and 6.6% at 20 MHz at tt, and 4.6% at 1 MHz at ss_cold. GATE
       rippled 10.3 mV pp at 20 MHz.
     - high
     - The test multiplexer's select logic and pfet wells run from a 0.2 us
       res_high_po and MIM filter. Making the core's outputs follow VDD did
       not fit the enable time: see runs/attempts/supply_ripple_outputs.md.
       GATE's ripple belongs to the amplifier and is left to its drawing.
     - ripple bench at the locked corners, project row
       supply_ripple_outputs: 2.74% pp at 1 MHz and 5.18% at 20 MHz at tt, 4.41% and 8.46% at
       ss_cold (extracted), open in signoff/pending with its three
       attempts; gate_ripple_mv is printed and listed in signoff/pending.
   * - U5
     - In a fresh clone `make` failed at its first bench, because it built the
       model but not the layout that the benches simulate.
     - medium
     - The sim target builds the layout and the model first and runs every
       bench without mismatch.
     - `make` in a fresh clone with an empty HOME on 2026-12-20: it drew
       the layout, compiled the model and ran dc to drain with every row met
       at tt, then stopped at ripple's missed row. The loop now runs every
       bench and names the misses at the end. Run again in that clone, it
       went on past ripple (named, its row stands in signoff/pending), and
       after the trim bench's last change trim, model and saturation ran to
       the end with every row met. One uninterrupted `make` of the final
       tree was not run.
   * - U6
     - The model's pins are bias_top's without TEST_EN, STROBE, PAD and the
       trim pins, so it cannot replace bias_macro in a user's netlist.
     - medium
     - Left to the stage that draws the replica loop.
     - not covered yet
   * - U7
     - The datasheet said a trim code change settles within 0.1 us, which a
       large change misses, and bounded no STROBE edge; slow ones step the
       sequencer more than once.
     - low
     - Pin rules and Trim section mended.
     - no bench

The twelve crossings of the review, the U2 crossing and sf, 1.98 V, -40 C,
res low were run again on the repaired circuit with the enable, overstress and
dc benches (scratch `signoff sim` runs of each bench at each crossing on
2026-12-20, extracted core and array, at the commit that added the slower
cascode bias clamp, and not in CI; the overstress run at fs, 1.8 V, 27 C was
repeated once its table was written with nine digits). The three worst went
into signoff/crossed.toml: the highest output peak, the highest PA peak and
the slowest settling. The worst excursion,
90 mV, is at the locked ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - Crossing
     - Output peak
     - PA peak
     - Settling
     - Excursion
     - PA ratio
   * - ss, 1.98 V, -40 C, res and cap high
     - 1.44
     - 1.19
     - 1.33 us
     - 86 mV
     - +1.63%
   * - ss, 1.62 V, -40 C, res and cap low
     - 1.26
     - 1.33
     - 1.60 us
     - 90 mV
     - +1.76%
   * - ff, 1.62 V, 125 C, res and cap low
     - 1.00
     - 1.00
     - 1.63 us
     - 69 mV
     - +2.50%
   * - ff, 1.62 V, 125 C, res and cap high
     - 1.00
     - 1.00
     - 1.72 us
     - 62 mV
     - +2.35%
   * - ff, 1.62 V, -40 C, res and cap high
     - 1.15
     - 1.08
     - 1.17 us
     - 88 mV
     - +1.87%
   * - ss, 1.98 V, 125 C, res and cap high
     - 1.10
     - 1.00
     - 0.99 us
     - 70 mV
     - +1.88%
   * - sf, 1.8 V, 27 C
     - 1.15
     - 1.04
     - 1.15 us
     - 82 mV
     - +1.84%
   * - fs, 1.8 V, 27 C
     - 1.09
     - 1.04
     - 0.89 us
     - 68 mV
     - +1.92%
   * - tt, 1.62 V, -40 C, res and cap high
     - 1.22
     - 1.14
     - 1.40 us
     - 89 mV
     - +1.80%
   * - ff, 1.98 V, -40 C, res and cap low
     - 1.23
     - 1.12
     - 0.96 us
     - 85 mV
     - +1.81%
   * - sf, 1.62 V, 125 C, res and cap high
     - 1.00
     - 1.00
     - 1.56 us
     - 72 mV
     - +2.15%
   * - fs, 1.98 V, -40 C, res and cap low
     - 1.24
     - 1.18
     - 1.01 us
     - 84 mV
     - +1.79%
   * - fs, 1.62 V, 125 C, res and cap high
     - 1.00
     - 1.00
     - 1.73 us
     - 57 mV
     - +2.22%
   * - sf, 1.98 V, -40 C, res and cap low
     - 1.30
     - 1.15
     - 1.10 us
     - 90 mV
     - +1.70%

Review of the plan for the next stages
--------------------------------------

One reviewer who had no part in the plan worked the trim, the crossings and
the ripple through it by hand before any of it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Six binary bits over a gain of 0.6 to 1.55 give a step of 1.5% of the
       untrimmed current, 2.4 to 2.7% of 10 uA at ff_hot, so nearest-code
       quantisation alone fails a 1% trimmed row on a quarter of the hot
       samples.
     - high
     - The range is 0.68 to 1.31 of the untrimmed current at tt, a step of
       1.0% of it.
     - trim bench, trim_error and trim_step_max rows: trimmed OUT0 within 0.34% of 10 uA at every
       corner and 0.50% over 30 samples; largest step 1.24% of OUT0 at the
       code found (ff_hot)
   * - V2
     - A part trimmed at 27 C is at least 14% off at one end of the
       temperature range, while a search run anew at ss_cold and ss_hot would
       have printed 1%.
     - high
     - The search runs at 1.8 V and 27 C at each process and resistor corner
       and sample. The code found is held at the corner's own supply and
       temperature, and the datasheet gives the trimmed current over
       temperature.
     - trim bench: the held-code rows and held_iout0_ua: at ss_cold the held code settles in 1.57 us with a PA ratio of
       +2.05% and a compliance of 0.17%; the trimmed OUT0 is 8.76 uA at
       -40 C and 12.17 to 12.28 uA at 125 C (datasheet, Trim)
   * - V3
     - At 20 MHz each output's on transmission gate coupled about 70 fF from
       VDD into its pin, about 9% pp at tt, which no repair in the core can
       remove.
     - high
     - The select logic and the multiplexer's pfet wells run from VDD through
       a res_high_po and MIM filter of about 0.2 us.
     - ripple bench: 20 MHz at tt from 5.58% to 2.69% pp on the schematic
       (runs/attempts/supply_ripple_outputs.md)
   * - V4
     - A trim search of separate runs at every corner and sample would add
       about 18 minutes to CI, and equal binary units at the corners alone
       never show a mismatch-driven negative step.
     - medium
     - One transient a corner and sample steps all 64 codes at 0.5 us each,
       the search is replayed on its readings, and the smallest and largest
       steps are rows at the corners and at 30 samples.
     - trim bench: one transient of 37.5 us a corner and sample; the smallest step is
       0.82% at the corners (ss_cold) and 0.69% over the samples
   * - V5
     - Letting VBP's gate area grow 15% would take ss_hot from 1.78 to about
       1.94 us and the fs crossing to about 2.04 us.
     - medium
     - Trim fingers of 1.5/4.5, shorter than the legs, keep VBP at 4510 um².
       L = 3.5 um did not give a fifth of a unit in the kit's narrow-width
       bins (doc/failures.rst).
     - settle at the locked corners and crossed_settle: 1.58 us at ss_cold on the locked corners, 1.73 us (fs, 1.62 V, 125 C, res high) at
       the crossings
