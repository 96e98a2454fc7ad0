* Replica loop amplifier
.subckt bias_amp VDD VSS EN EN_B IAMP SENSE REFN GATE

* Fingered devices count 0.29 um strips of finger width, with the drain on the
* inner strips when nf is even. The input pair, the fold sources and the mirror
* are drawn interleaved with a drain strip at each row end, and a strip shared
* by the two devices of a pair counts half to each.

* Switch the supply
xsw vdp EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10 mV drop at 40 uA

* Mirror IAMP into the bias branches
xbias IAMP IAMP VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=5 nf=4 ad=0.435 as=0.6525 pd=4.16 ps=6.24 ; 0.8 V at 5 uA, also sets the nfet cascodes
xtail tail IAMP VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 nf=8 ad=0.87 as=1.0875 pd=8.32 ps=10.4 ; 10 uA tail, 2x IAMP
xsinkp vbp IAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2.25 l=5 nf=3 ad=0.435 as=0.435 pd=4.16 ps=4.16 ; 3.75 uA into the fold source diode
xsinkc vbpc IAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; 1.25 uA into the cascode diode
xdiodep vbp vbp vdp VDD sky130_fd_pr__pfet_01v8 w=10.5 l=5 nf=3 ad=2.03 as=2.03 pd=15.16 ps=15.16 ; half of a fold source
xdiodec vbpc vbpc vdp VDD sky130_fd_pr__pfet_01v8 w=1.5 l=9 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; weak, puts the fold nodes 0.4 V below VDD

* Sense the replica drain
* SENSE drives the side that folds into the mirror diode, so GATE rises with
* SENSE. The replica drain inverts, which closes the loop with negative feedback.
xin1 fold1 SENSE tail VSS sky130_fd_pr__nfet_01v8 w=48 l=1.5 nf=6 ad=9.28 as=6.96 pd=66.32 ps=49.74 ; 72 um2 for offset, weak inversion
xin2 fold2 REFN tail VSS sky130_fd_pr__nfet_01v8 w=48 l=1.5 nf=6 ad=9.28 as=6.96 pd=66.32 ps=49.74 ; matches xin1

* Fold into the gate line
xsrc1 fold1 vbp vdp VDD sky130_fd_pr__pfet_01v8 w=21 l=5 nf=6 ad=4.06 as=3.045 pd=30.32 ps=22.74 ; 7.5 uA, long for low gm and offset
xsrc2 fold2 vbp vdp VDD sky130_fd_pr__pfet_01v8 w=21 l=5 nf=6 ad=4.06 as=3.045 pd=30.32 ps=22.74 ; matches xsrc1
xpcas1 mir vbpc fold1 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide for a high fold pole
xpcas2 GATE vbpc fold2 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xpcas1
xncas1 mir IAMP low1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; low vdsat for GATE swing
xncas2 GATE IAMP low2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.6 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; matches xncas1
xmir1 low1 mir VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=3 nf=2 ad=1.74 as=0.87 pd=13.16 ps=6.58 ; 18 um2 keeps its offset small against the sense drop
xmir2 low2 mir VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=3 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; matches xmir1

* Kick the pfet bias lines after EN rises
* The diode branches alone need microseconds to pull vbp and vbpc down from
* VDD, so both lines are pulled low while delay (RC from EN_B) is high and then
* recover through their diodes. The hold node (a second RC) outlasts the kick.
* Each resistor is drawn as four 25 um segments in series, which LVS merges.
xrdelay EN_B delay VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; about 90 kOhm, kick of about 70 ns with xcdelay
xcdelay delay VSS sky130_fd_pr__cap_mim_m3_1 w=19 l=19 ; about 0.75 pF, a kick long enough to charge the compensation
xrhold delay hold VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; same as xrdelay, so the hold outlasts the kick
xchold hold VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; about 0.8 pF, a longer hold pins GATE below final and slows the enable
xkbp vbp EN kickbp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls vbp down in 10 to 20 ns
xkbpd kickbp delay VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as xkbp
xkbc vbpc EN kickbc VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light line
xkbcd kickbc delay VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as xkbc

* Catch the gate line during the kick
* The overdriven fold sources saturate the mirror and push GATE far above its
* final value. A diode copy of the replica at lower current density takes that
* charge and leaves GATE just below final, which also saves the slew at
* ss_cold. It holds until the hold RC runs out, whatever mir does, because
* when cold GATE also slews on the input step alone with mir below threshold.
xclampd GATE GATE clamp0 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 ; PA fingers, 5x replica width
xhold clamp0 hold VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; only during the kick

* Compensate the gate line
* The PA's drain sits on VDD, so its drain-gate capacitance drives supply
* ripple back into GATE through the 5 kOhm line, and the core's and the
* replica's ripple reach GATE through the amplifier. The loop cannot reject
* them at 20 MHz, so GATE's own capacitance holds its impedance there.
* xcsense gives SENSE about R_REF's time constant, which keeps supply ripple
* common to both inputs; it sits a little above the match, so that the
* replica's remaining share opposes the PA's.
xcomp GATE VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; about 2.5 pF, GATE at 3.3 kOhm at 20 MHz (was 13), phase margin near 77 deg
xcsense SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 0.2 pF, 0.15 pF matches R_REF's time constant

* Clamp in power-down
* The fold nodes clamp high to keep the tail near its operating point, which
* saves the start from recharging the input pair capacitance.
xclmir mir EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp
xclbp vbp EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp
xclbpc vbpc EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp
xclf1 fold1 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp
xclf2 fold2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xclf1
xclgate GATE EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; empties the gate line in a few ns
.ends bias_amp
