Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that
is in the circuit now, or a plain statement that it is still open. Block
benches named here were run at the corners given, before the blocks were
joined in the whole circuit.

Reference core
--------------

Core headroom at ss_hot
   The pfet threshold of this kit is near 1.06 V, so with pfets of W/L 6 the
   gate line VBP fell to 0.37 V at ss_hot, too low for the nfet cascode, M2
   and R beneath it. The core pfets are W/L 36 and M1 is W/L 2.4, which holds
   VBP at 0.62 V.

Start-up deadlock
   The cascode biases come from copies of the core current, so a start-up
   that injected from VBP into VBN left the nfet cascodes off. The start-up
   now pulls VBP down and lifts VCN instead.

Series switch acting as a follower
   An nfet series switch in the M1 branch limited VBN at ss_hot, so the fast
   start never released. The M1 branch now has a transmission gate.

Early release of the fast start
   Three causes were found in turn. The fast start's copy of the core had a
   resistor sized for an earlier R. The kick devices coupled the latch node
   down when they switched on, so their EN switches were moved to the drain
   side. A floating node in the copy was pumped above VDD by the VBN edge, so
   the copy's supply is now switched and that node precharged.

Starved state missed on a slow ramp
   On a 1 ms ramp at ss_cold the core settled at 45 nA, with VBN at 0.61 V,
   and a detector on VBN did not see it. The start-up now senses the pfet
   current.

Simulator failure with very long devices
   nfets at L = 20 made the ss_cold ramp fail at its first time point. The
   weak pull-down is now eight devices of L = 10 in series.

ICAS leg out of saturation at ss_hot
   In the whole circuit the mirror's cascode bias sat near 1.2 V at ss_hot,
   and the cascoded ICAS leg kept only 30 mV of saturation margin. The ICAS
   leg has no cascode now, and the least margin of the core and its legs is
   114 mV at ss_hot.

Fast-start latch above VDD
   The fast start's followers took their gate from the latch node fs, which
   floats high once EN rises, so the rising VBN and VCN bootstrapped it to
   2.2 V at tt and 2.4 V at ff_hot, and fg followed through the mirror. The
   followers are gone. Every kick and lift is now one device driven by a
   static gate (start, slew or start_b), and fs only feeds an inverter.

Channel charge of long devices
   With the followers gone, fs and fg still rose above VDD as VBN rose. The
   L = 7 replica draws its channel charge from its drain (the kit's models
   give the drain 40% of it in saturation), and that drain had no path to
   take it. The replica devices are now L = 2 and fs holds a MOS capacitor.
   The same charge pulled the drains between the core pfets and their
   cascodes to -2 V when VBP fell fast, and the pfet cascodes of the core
   and its legs were removed for it. The main pfets keep about 1.1 V across
   them, and the nfet cascodes stay.

Outputs and PA at many times final after enable
   The amplifier's kick and catch acted before the core's IAMP leg carried
   anything, and the fast start pushed 65 uA into IARR while ICAS was at 0 V.
   The amplifier now waits for RUN, which bias_core raises once its fast
   start has let go. IAMP is released with EN so that the amplifier's bias is
   ready at RUN. The fast start lifts ICAS with the core and no longer drives
   IARR. A follower from a diode holds IARR and IAMP at VSS while the legs
   draw their channel charge.

VBP undershoot at the end of the slew
   A strong kick slewed VBP at about 12 V/us, and the L = 5 pfets only
   conduct in the last 0.1 V, so the release came too late and the outputs
   overshot two to three times. A short copy of the core pfet (ks) now ends
   the strong slew where the legs begin to conduct, a weak kick of a few uA
   carries VBP on to the release, and a copy of the core current lifts VBN.

Floating stack nodes at tens of volts
   The eight L = 10 nfets of the starved-core check had EN on their gates,
   and NAND stacks in the start logic had nodes between two off devices. In
   the trapezoidal integrator these nodes rang to 14 to 16 V at the enable
   edge. The chains now have VDD on their gates and an EN switch at the top,
   the start logic has no stacks, and the benches integrate with Gear's
   method. With the switch at the bottom of the chain, the nodes still rose
   to 15 V under Gear, so it stays at the top.

Power-down entry below VSS
   Fast clamps on VBN and VCN dumped the channel charge of M2 and xma into R
   and xrb, and the pfet clamp on VBP dumped that of the main pfets into
   their drains, by 150 to 330 mV. The VBN and VCN clamps are now weak,
   p1c, p2c, n1d and n2d are tied to their rails in power-down, and
   capacitors on sn0, sz, ks and RUN take the charge of their neighbours.

Core starved after a fast supply ramp
   With EN tied to VDD the fast start is never set, and the check on sz,
   whose copy pfet had been shortened to L = 1, let the core sit at about
   1 uA for 8 us after a 1 us ramp at ss_hot on the extracted core (error
   1.6%). sz low now sets fs again, so a starved core gets the whole fast
   start on a ramp as at an enable.

Replica offset after the amplifier change
   With IAMP released at EN, the replica current's sigma over 30 samples
   rose to 3.29% on the extracted core, over its 3% row. The amplifier's
   mirror went from 8 to 12.5 um² (2.40% on the schematic), at a cost of
   about 2 degrees of phase margin at 125 C.

Trim fingers at L = 3.5 um
   The first trim finger was 2.52/3.5, a fifth of the 18/5 unit in W/L. The
   kit's narrow-width bins gave it 0.34 of a unit at tt, so code 32 put the
   outputs at 12.38 uA (dc bench on the schematic). At L = 3.5 no finger falls
   below about 0.21 of a unit (0.6/3.5 gives 0.213), and one that small has too
   little gate for monotonic steps. The fingers are now 1.5/4.5, which is 0.200
   of a unit at tt and 0.189 to 0.212 over process at 27 C (a finger against a
   unit at the same VBP, on the schematic), still shorter than the legs.

Binary top bit against the bits below
   A finger of 1.5/4.5 has a current sigma of about 3.4% (the kit's 5.86 mV um
   over its 6.75 um² of gate, at a gm/I of 15 per volt at tt). A binary array
   would compare the top bit's 32 fingers with the 31 below it at code 32, a
   step sigma of about 0.27 of a step, and the 1.6% row on the largest step
   leaves only 0.6 of a step at tt. This was worked out from the kit's
   coefficients and not simulated. Bits 3 to 5 now drive seven equal segments of
   eight fingers, so no step sets more than 8 fingers against 7 (about 0.13 of a
   step), and bits 0 to 2 stay binary.

Enable overshoot when cold at 1.98 V
   The weak kick was a fixed device on VDD, strongest when cold at 1.98 V while
   the core current is smallest there, and the release replica of L = 2 let go
   between 12 mV (ss_cold) and 126 mV (ff_hot) below the core's working point
   of VBN. Outputs peaked at 1.84 times final at ss, 1.98 V, -40 C on the
   extraction. These steps were tried on the schematic at that corner, tt,
   ss_hot and fs, 1.62 V, 125 C (enable bench, scratch runs):

   - a weak kick made only of a copy of the core's nfet current on VBN: no
     overshoot, but settling of 2.37 us at the fs corner and 2.22 us at ss_hot,
     because the copy is off until VBN rises;
   - a release replica of L = 7: it tracked the core within 17 mV, but its
     channel charge pumped fg to 2.34 V at tt;
   - a quarter-scale replica of L = 4 with half the fixed kick and a copy of
     the core current beside it: a peak of 1.33, and 1.60 with the wiring
     capacitance of the old extraction added to fs, fg, VBN and VBP, because
     the release is late by as long as the replica takes to pull fs down.

   The replica is now half scale at L = 4 (a quarter-scale pair at L = 4 let
   go within 35 mV of the core's working point over six corners, against
   126 mV at L = 2) with twice the current to pull fs down, and the weak kick
   is a fixed device of L = 10 beside a copy of the core current. On the
   extraction the outputs now peak at 1.44 times final at ss, 1.98 V, -40 C
   (sign-off run 2026-12-20-trim, signoff/crossed.toml).

Release node above VDD
   The larger replica's channel charge lifted fs 106 mV above VDD at ss,
   1.62 V, -40 C, res low (overstress bench on the extraction). Its MOS
   capacitor went from 2/2 to 3/2.

RUN below VSS when cold
   At the same corner RUN fell 108 mV below VSS as RUN_B's fast falling edge
   pulled it through the gates of its inverter before the inverter switched
   (overstress bench on the extraction). RUN_B's nfet is now L = 1, and RUN's
   MOS capacitor went from 2/2 to 4/2; the worst excursion there is 89.8 mV.

Cascode bias node below VSS at power-down
   At ff and sf, 1.98 V, -40 C, res low the weak clamp on VCN dumped xma's
   channel charge into nb, 97 mV below VSS, 3 mV inside the row. The clamp is
   now L = 3 instead of 1, and the worst excursion of any core net there is
   85 mV (ff) and 90 mV (sf) in the scratch sweep of the crossings.

Mirror array and test multiplexer
---------------------------------

Output gate dead zone
   At 1.62 V an output held at 0.9 V sits between the thresholds of the
   nfet and the pfet of its transmission gate. With 4/0.5 devices the gate
   dropped 0.15 V at 20 uA at ss_hot, and the output cascode margin fell to
   91 mV. The output gates are now 12/0.5, which gives 159 mV.

Slow array line at ss_cold
   With 78 um² units the array line settled in 0.345 us at ss_cold against
   its 0.3 us share of the enable budget, limited by gate charge and C/gm.
   For equal mismatch the settling time scales with gm/I times the area, so
   the unit was cut to 63 um² (0.278 us). A kick capacitor on EN saved only
   10% and was dropped.

SEL passing in power-down
   SPICE names are not case-sensitive, so internal nodes named sel0 to sel8
   were the SEL0 to SEL8 pins. The pins drove the transmission gates past the
   EN gating, and SEL passed with EN low. The internal nodes are now test and
   test_b.

Slow EN edges
   Drivers of 20/8 at L = 0.5 gave an 11 ns EN edge at ss_cold. Drivers of
   40/16 at L = 0.35 give 3.3 ns.

Supply ripple at the outputs
   With 100 mV pp on VDD the outputs rippled 6.6% pp at 20 MHz, most of it
   coupled onto the pins by the test multiplexer's on gates, whose select logic
   and wells sat on VDD. They now sit behind a 0.2 us filter, which brings tt
   to 2.69% and ss_cold to 4.73% at 20 MHz on the schematic. The rest comes
   through the core: at 1 MHz VBP lags VDD by about 1%, and at 20 MHz the legs'
   drains couple VDD into IARR. More capacitance on IARR or on VBP, tried next,
   slows the enable past 2 us before ss_cold meets 2% (runs/attempts/
   supply_ripple_outputs.md), so the row is still open.

Replica loop
------------

Amplifier inputs swapped
   The amplifier was first specified with SENSE on its inverting input. GATE
   up raises the replica current and pulls SENSE down, so that closes a
   positive loop. SENSE now drives the side that makes GATE fall with it.

Fold latch at first bias
   The fold sources gave 5.1 uA, half the tail, so the fold nodes and the
   tail collapsed. The kit bins its models by finger width, and ratioed
   devices of different widths fell in different bins. Every ratioed mirror
   now uses fingers of one width.

Slow amplifier bias at enable
   A 1.25 uA branch had to pull 1.3 pF of fold-source gates down from VDD,
   and an L = 10 IAMP mirror put 0.5 pF on IAMP, so the loop took 1.6 to
   2.9 us to settle. The pfet bias lines now get a short kick after EN rises,
   the vbp branch carries more current, and the IAMP mirror is L = 5 with
   narrow fingers.

Gate line overshoot at enable
   The kick overdrove the fold sources, the nfet cascodes let the mirror
   saturate, and GATE rose to 1.1 V, a PA current spike of 30 times at tt. A
   diode copy of the replica now catches GATE just below its final value while
   the mirror is overdriven. An overshoot of 1.43 times remains at tt.

Slow restart from clamped fold nodes
   Clamping the fold nodes to VSS in power-down dragged the tail to 0 V, and
   recharging the input pair cost about 100 ns. The fold nodes now clamp to
   VDD.

Phase margin near 30 degrees at 125 C
   The fold, mirror and SENSE poles sat at 30 to 100 MHz against a 28 MHz
   crossover. The input pair went from 80 to 48 um wide, the mirror was made
   smaller and a MIM capacitor was put on GATE.

Ratio error from the kit's width scaling
   The kit scales each corner's threshold shift and drain resistance with the
   total width, not the finger width, so the 4 um replica and the 200 um PA
   differ by +7.1% at ss_cold, +3.5% at ss_hot and -4.2% at ff_hot with no
   drain voltage difference at all. No choice of sense drop removes it. The
   ratio stays inside its limit, and the budget of +-3% is missed at ss_cold
   and ss_hot.

Gate line overshoot when cold
   At ss, 1.62 V, -40 C, res low the PA peaked at 2.19 times final after
   enable, with GATE 50 mV above final (enable bench on the extracted core).
   The catch only acted while mir was overdriven, but there GATE slews on the
   input step alone with mir below an nfet threshold, and the hold RC had run
   out before GATE arrived. The catch now depends on the hold RC alone, whose
   capacitor is four times larger, and the PA peaks at 1.32 there.

PA ratio at the skewed corners
   The bench's PA was one instance of w = 200 um and the replica one of w =
   4 um, and the kit shifts a device at a corner by its instance width. The
   ratio read +12.8% at fs, 1.8 V, 27 C and -9.7% at sf, 1.98 V, -40 C. Both are
   now instanced per finger, as a drawn device extracts, and the ratio is
   +1.6 to +2.3% at every corner and crossing run.

Gate line ripple at 20 MHz
   With 100 mV pp on VDD and the PA supply at 20 MHz, GATE rippled 10.0 to
   12.3 mV pp at the four corners. A small-signal run that put the ripple on
   one block's supply at a time gave, at tt, 8.1 mV from the PA's own
   drain-gate capacitance, 6.5 mV from the replica's sense resistors, 4.3 mV
   from the core and 2.0 mV from the amplifier's own supply (the test
   multiplexer gave 0.01 mV). All of these are currents into GATE, whose
   impedance was 13 kOhm from 1 to 20 MHz, where the loop no longer rejects
   them. Nine times the compensation (45 x 45 um of MIM) held GATE to 2.2 mV
   but left the amplifier's 3.5 uA to slew 4.5 pF at ss_cold after the kick,
   and the enable took 1.92 us there. The fix is below.

Held gate line after a longer kick
   With 35 x 35 um of compensation, lengthening both the kick and the hold by
   3.7 times kept the catch diode on for about 0.5 us. It pins GATE where the
   diode takes the amplifier's output current, 0.58 V at tt against 0.69 V
   final, so the enable took 1.52 us at tt and 2.28 us at fs, 1.62 V, 125 C.
   Only the kick is now longer (xcdelay 19 x 19 um, about 70 ns), and a
   0.2 pF capacitor on SENSE gives R_S about R_REF's time constant. GATE ripples
   at most 2.04 mV pp at the four corners (ff_hot, 1 MHz), the phase margin is
   76.7 deg or more, and the enable takes at most 1.62 us at the locked corners
   and 1.78 us at the crossings (scratch runs on the schematic amplifier with
   the core and array extracted).

Implant spacing in the drawn replica
   The replica's fingers and its two dummies stood on three diffusions whose
   n+ implants were 0.05 um apart, which KLayout's deck flags (nsdm.1). One
   implant now covers the whole row.

Replica current read on its source
   The first sense-drop figure of the replica's block bench read 0.054% at
   tt, exactly the PA ratio's error there. The fingers' substrate current,
   5.4 nA each, leaves through the substrate and not through SOURCE, while
   the bench's PA meter sees it. The bench now takes R_S's current from the
   supply less ISNK.

Latch-up spacing in the drawn amplifier
   Magic's full rules (LU.2 and LU.3) flagged diffusion in the tall device
   rows more than 15 um from a tap. A tap strip now runs under every row.

Kick resistor chain
   The kick resistors are four 25 um segments each, and the first drawing
   joined the segments from the wrong end, which put EN_B into the middle of
   the chain. LVS caught it, and the joins were mended.

MIM top plate under a full metal 4 plate
   With metal 4 over the whole top plate, Magic gave GATE about 124 fF to
   VSS, about 84 aF per um2 of metal 4 over the plate. A metal 4 comb gives
   79 fF. The top plate lies between metal 4 and the VSS bottom plate, so the
   difference is read as an artefact of the extraction and not a design
   change.

Fold nodes coupled in the amplifier's channels
   The fold1 and fold2 risers and tracks ran side by side, and extraction
   gave 12.8 fF between them, which cost phase margin. The risers now stand
   apart with a quiet track between the two in each channel, and the
   coupling is 3.1 fF.

Loop operating point at 1.98 V and -40 C
   With gmin and source stepping off, Newton from the loop bench's nodesets
   failed at ss, 1.98 V, -40 C, res high, even with the core's nodesets set
   to that crossing's own values. The bench now lets gmin and source
   stepping follow the nodesets, keeps the transient op off, and prints no
   phase margin unless the PA conducts and SENSE sits within 1 mV of REFN.
   The four locked corners converge by Newton alone, and that crossing by
   gmin stepping.

Benches
-------

Compliance read on a ramp
   The first compliance deck ramped the outputs and read the current on the
   way. Trapezoidal integration rang on the pins driven straight from a
   source, and the output gates' pfets drew their channel charge through the
   pin as they turned on near 1.25 V, which read as a 2.3% error at ss_cold.
   Neither is a static error. The deck now steps the outputs in 50 mV steps
   of 2 us and averages the end of each step, which gives 0.17%.

Planted fault in a drawn cell
   The first planted circuit fault drew one output unit of bias_mirror short.
   Once bias_mirror was simulated from its extraction, the patched schematic
   no longer reached any bench and the fault went uncaught. The circuit fault
   now shortens R_S in bias_replica, which stays a schematic, and the short
   unit became the layout fault, which LVS catches.

Planted fault in the drawn replica
   The same happened again when bias_replica was drawn: the short R_S in its
   schematic left the typical PA current at 1.021 mA in a copy. The fault now
   draws R_S at half its length in layout/bias_replica.py, which LVS passes
   (it does not compare resistor bodies) and which takes the PA current to
   1.944 mA at tt.


Compliance steps missing from the record
   The compliance deck began to write its steps for the datasheet's plot
   without saving the swept voltage, so ngspice stopped at the write and the
   row went unmeasured in a sign-off run. The deck now saves v(sweep).

Test mode at coarse steps
   With time steps of 10 ns at ff_hot, 20 ns at tt or 50 ns at ss_cold, the
   routed sequencer selected the wrong branches, and the pad error read
   99.99%. The testmode deck keeps a 5 ns limit, and its waits were
   shortened instead (1 us after each strobe and 3 us after GATE's, as the
   datasheet's procedure now gives).

Figures that move with the step limit
   A 20 ns step limit moved the enable settling at ss_cold from 1.578 to
   1.509 us and the peaks by 5%, an 8 ns limit moved the overstress excursion
   from 90.45 to 87.76 mV and the trim bench's held settling by 2.5%, and a
   2 ns limit read GATE's and the PA's ripple 2.5% low. Those decks keep
   their limits (4 ns, 4 ns, 1 ns at 20 MHz).

Overstress times written too coarsely
   At fs, 1.8 V, 27 C the overstress deck's table, written with six digits,
   held two equal times, and the excursion script refused it, as it must. The
   deck now writes nine digits.

Model and test mode
-------------------

Gate voltage at the end codes
   A gate probe connected through the whole block run loaded GATE, and a
   correction with code 32's rg left 0.31% of PA error at code 0, where rg is
   about 16 kOhm. The probe now sits on a relay that connects it only during
   its own step.

One enable timing for every code
   Timing fitted at code 32 alone gave a burst error of 39% at ss_cold and
   code 0, since the amplifier's larger compensation slews slower at the low
   codes. The timing is now fitted at each of codes 0, 32 and 63.

One enable state for the outputs and the PA
   The PA starts 0.4 to 0.8 us after the outputs, because the amplifier
   waits for RUN and then slews its compensation, and a shared state gave
   3.97% at ss_cold. The gate line has its own state, fitted on its charge
   deficit and its 10 to 90% rise, and the figure is 2.45%.

State kept through a short power-down
   At tt and code 32, OUT0's 2 us burst charge moved by +0.38% after a 2 us
   gap, +0.13% after 5 us and -0.14% after 20 us against a 10 us gap, and by
   -0.63% from the operating point. Every measured enable in the model bench
   now follows the same 5 us of power-down.

Model with EN high from the start
   The count of enabled time had no operating point when EN was high at time
   zero, and ngspice stopped on a singular matrix. The count now levels off
   at 1 ms.

Enable timing fitted to the waveform
   The first fit took the dead time and tau_on from the output's rise. At
   ss_cold the outputs overshoot by a third, so no time constant follows,
   and at ff_hot the long tail gave a tau of 0.26 us, which made the model's
   PA charge deficit 0.95 us against 0.56 us on transistors. The fit now runs
   the model in the same deck and moves t_dead and tau_on until the charge
   deficits of the outputs and of the PA both match the block's.

Burst times written too coarsely
   With numdgt=9, wrdata wrote the sub-femtosecond steps at a 1 ns edge as
   equal times, and the shared reader refused the table. The model decks
   write with numdgt=15.

Block sources reversed
   The model bench's block deck drove its output holds the other way round
   from the standard loads, so the fitted currents came out negative. OpenVAF's
   range check refused them and the bench stopped. The holds now follow the
   standard loads.

Short TEST_EN pulses
   A TEST_EN low pulse of 5 ns did not reset the sequencer at ss_cold, while
   20 ns did. The delay capacitor is emptied by an nfet within a few ns, but
   the pin's 1 kOhm and the long-channel buffers are slow there. The
   datasheet states a least low time of 100 ns, which the seqreset bench
   checks at every corner.

Sequencer
---------

Reset never reached the flip-flops in the bench
   The testbench declared RST_N as 0, so no falling edge reached the
   asynchronous reset and every select stayed unknown. It now drives RST_N
   from X to 0 after 1 ns.

Delay buffers against Magic's rules
   The flow chose clkdlybuf4s15_1 as a port buffer, and Magic's full DRC
   flagged licon.8a inside that cell's own layout. The clkdlybuf4s cells are
   on the flow's don't-use list, and the final GDS has no Magic error.

Hold margin under the derate
   The first routed block had 0.085 ns of hold slack at the fast corner with
   the 5% derate. A hold repair margin of 0.2 ns in the flow raised it to
   0.172 ns.

Empty layout read as clean
   Magic reports no DRC error when it cannot read the GDS, because it makes
   an empty cell. The flow's figures now require a non-zero instance count
   from the same log.
