* Constant-gm bias core
.subckt bias_core VDD VSS EN EN_B TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IARR ICAS IAMP RUN RUN_B

* Multi-finger devices count 0.29 um outer and 0.58 um shared inner diffusions.

* mirror the R-branch diode
xp1 p1c vbp VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=5 nf=10 ad=52.2 as=52.2 pd=185.8 ps=221.8 ; W/L 36 keeps VBP high enough at ss_hot, 900 um2 for pair matching
xp2 p2c vbp VDD VDD sky130_fd_pr__pfet_01v8 w=180 l=5 nf=10 ad=52.2 as=52.2 pd=185.8 ps=221.8 ; R-branch diode, same device as xp1

* open the branches in power-down
* VBN sits too high for an nfet alone at 1.62 V, so the M1 branch gets a transmission gate.
xsw1 vbn EN_B p1c VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=11.16 ps=21.16 ; low drop at 20 uA
xsw1n p1c EN vbn VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=11.16 ps=21.16 ; low drop at 20 uA
xsw2 p2c EN vbp VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=11.16 ps=21.16 ; low drop at 20 uA

* set the constant-gm point
xnc1 vbn vcn n1d VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=84.64 ps=104.6 ; wide for a low Vdsat under VBP at ss_hot
xnc2 vbp vcn n2d VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=84.64 ps=104.6 ; same as xnc1
xm1 n1d vbn VSS VSS sky130_fd_pr__nfet_01v8 w=17 l=7 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; W/L 2.4 for a low Vdsat when hot, 119 um2 for pair matching
xm2a n2d vbn ns VSS sky130_fd_pr__nfet_01v8 w=17 l=7 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; M2 unit, K = 8
xm2b n2d vbn ns VSS sky130_fd_pr__nfet_01v8 w=17 l=7 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; M2 unit, K = 8
xm2c n2d vbn ns VSS sky130_fd_pr__nfet_01v8 w=17 l=7 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; M2 unit, K = 8
xm2d n2d vbn ns VSS sky130_fd_pr__nfet_01v8 w=17 l=7 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; M2 unit, K = 8
xm2e n2d vbn ns VSS sky130_fd_pr__nfet_01v8 w=17 l=7 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; M2 unit, K = 8
xm2f n2d vbn ns VSS sky130_fd_pr__nfet_01v8 w=17 l=7 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; M2 unit, K = 8
xm2g n2d vbn ns VSS sky130_fd_pr__nfet_01v8 w=17 l=7 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; M2 unit, K = 8
xm2h n2d vbn ns VSS sky130_fd_pr__nfet_01v8 w=17 l=7 ad=4.93 as=4.93 pd=34.58 ps=34.58 ; M2 unit, K = 8
xr1 ns nr1 VSS sky130_fd_pr__res_high_po w=5.73 l=31.4 ; six segments make 11.1 kOhm for 10 uA, 1080 um2 in all
xr2 nr1 nr2 VSS sky130_fd_pr__res_high_po w=5.73 l=31.4 ; segment, same as xr1
xr3 nr2 nr3 VSS sky130_fd_pr__res_high_po w=5.73 l=31.4 ; segment, same as xr1
xr4 nr3 nr4 VSS sky130_fd_pr__res_high_po w=5.73 l=31.4 ; segment, same as xr1
xr5 nr4 nr5 VSS sky130_fd_pr__res_high_po w=5.73 l=31.4 ; segment, same as xr1
xr6 nr5 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=31.4 ; segment, same as xr1

* bias the cascodes
* The cascode gate is a diode at the cascode current density stacked on a resistor,
* so the M1 and M2 drains follow I R across corners like the overdrives do.
xpb vcn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=5 nf=2 ad=10.44 as=10.44 pd=36.58 ps=73.16 ; two unit fingers, 2 uA
xma vcn vcn nb VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32 ; current density of xnc1
xrb nb VSS VSS sky130_fd_pr__res_high_po w=0.35 l=152 ; 142 kOhm puts the M1 and M2 drains near 2.5 I R

* copy the diode into the legs
* IARR and ICAS take base legs of unit fingers and trim fingers of a fifth of a
* unit. Code 32 gives 13 + 0.2 (3 + 32) = 20 units into IARR and
* 3 + 0.2 (2 + 8) = 5 into ICAS; codes 0 and 63 give 0.68 and 1.31 of that.
xla IARR vbp VDD VDD sky130_fd_pr__pfet_01v8 w=234 l=5 nf=13 ad=67.86 as=67.86 pd=242.1 ps=242.1 ; IARR base, 13 units of xp2's finger
xlc ICAS vbp VDD VDD sky130_fd_pr__pfet_01v8 w=54 l=5 nf=3 ad=15.66 as=15.66 pd=56.3 ps=56.3 ; ICAS base, 3 units
xld IAMP vbp VDD VDD sky130_fd_pr__pfet_01v8 w=90 l=5 nf=5 ad=26.1 as=26.1 pd=110.9 ps=110.9 ; half unit for IAMP, same length as xp2

* trim the array current
* A trim finger is 1.5/4.5, which the kit's narrow-width bins make a fifth of a
* unit at tt. It is shorter than the legs, so VBP keeps the untrimmed core's gate
* area. Bits 0 to 2 are binary; bits 3 to 5 drive seven equal segments of eight
* fingers, so no step depends on 32 fingers against 31 others.
xta IARR vbp VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=4.5 nf=3 ad=1.305 as=1.305 pd=6.82 ps=6.82 ; always on, puts code 32 at 20 units
xt0 td0 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4.5 ad=0.435 as=0.435 pd=2.66 ps=2.66 ; bit 0
xt1 td1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4.5 nf=2 ad=0.87 as=0.87 pd=4.74 ps=4.74 ; bit 1
xt2 td2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=4.5 nf=4 ad=1.74 as=1.74 pd=8.9 ps=8.9 ; bit 2
xg1 gd1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4.5 nf=8 ad=3.48 as=3.48 pd=17.22 ps=17.22 ; segment 1, eight fingers
xg2 gd2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4.5 nf=8 ad=3.48 as=3.48 pd=17.22 ps=17.22 ; segment 2, eight fingers
xg3 gd3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4.5 nf=8 ad=3.48 as=3.48 pd=17.22 ps=17.22 ; segment 3, eight fingers
xg4 gd4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4.5 nf=8 ad=3.48 as=3.48 pd=17.22 ps=17.22 ; segment 4, eight fingers
xg5 gd5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4.5 nf=8 ad=3.48 as=3.48 pd=17.22 ps=17.22 ; segment 5, eight fingers
xg6 gd6 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4.5 nf=8 ad=3.48 as=3.48 pd=17.22 ps=17.22 ; segment 6, eight fingers
xg7 gd7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=4.5 nf=8 ad=3.48 as=3.48 pd=17.22 ps=17.22 ; segment 7, eight fingers
xia ICAS vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4.5 nf=2 ad=0.87 as=0.87 pd=4.74 ps=4.74 ; always on, puts code 32 at 5 units
xh1 hd1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4.5 nf=2 ad=0.87 as=0.87 pd=4.74 ps=4.74 ; segment 1 on ICAS, a quarter
xh2 hd2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4.5 nf=2 ad=0.87 as=0.87 pd=4.74 ps=4.74 ; segment 2 on ICAS, a quarter
xh3 hd3 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4.5 nf=2 ad=0.87 as=0.87 pd=4.74 ps=4.74 ; segment 3 on ICAS, a quarter
xh4 hd4 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4.5 nf=2 ad=0.87 as=0.87 pd=4.74 ps=4.74 ; segment 4 on ICAS, a quarter
xh5 hd5 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4.5 nf=2 ad=0.87 as=0.87 pd=4.74 ps=4.74 ; segment 5 on ICAS, a quarter
xh6 hd6 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4.5 nf=2 ad=0.87 as=0.87 pd=4.74 ps=4.74 ; segment 6 on ICAS, a quarter
xh7 hd7 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4.5 nf=2 ad=0.87 as=0.87 pd=4.74 ps=4.74 ; segment 7 on ICAS, a quarter

* steer each bit and segment
* The switch that is on holds its fingers' drain a threshold above VSS, so the
* fingers see nearly the same drain voltage whichever way they are steered, and
* the dump's diode holds it near IARR.
xs0a td0 tb0 IARR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; to IARR while TRIM0 is high
xs0b td0 t0 dump VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; to the dump while TRIM0 is low
xs1a td1 tb1 IARR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; to IARR while TRIM1 is high
xs1b td1 t1 dump VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; to the dump while TRIM1 is low
xs2a td2 tb2 IARR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; to IARR while TRIM2 is high
xs2b td2 t2 dump VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; to the dump while TRIM2 is low
xsg1a gd1 gb1 IARR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsg1b gd1 g1 dump VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsg2a gd2 gb2 IARR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsg2b gd2 g2 dump VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsg3a gd3 gb3 IARR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsg3b gd3 g3 dump VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsg4a gd4 tb5 IARR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsg4b gd4 t5 dump VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsg5a gd5 gb5 IARR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsg5b gd5 g5 dump VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsg6a gd6 gb6 IARR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsg6b gd6 g6 dump VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsg7a gd7 gb7 IARR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsg7b gd7 g7 dump VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsh1a hd1 gb1 ICAS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsh1b hd1 g1 dump VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsh2a hd2 gb2 ICAS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsh2b hd2 g2 dump VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsh3a hd3 gb3 ICAS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsh3b hd3 g3 dump VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsh4a hd4 tb5 ICAS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsh4b hd4 t5 dump VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsh5a hd5 gb5 ICAS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsh5b hd5 g5 dump VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsh6a hd6 gb6 ICAS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsh6b hd6 g6 dump VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsh7a hd7 gb7 ICAS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xsh7b hd7 g7 dump VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch
xdump dump dump VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=5.8 ad=3.132 as=3.132 pd=22.18 ps=22.18 ; array unit as a diode

* buffer the trim pins
* Long-channel inverters and gates, so a static code draws only leakage.
xbn0 tb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel
xbp0 tb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel
xcn0 t0 tb0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel
xcp0 t0 tb0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel
xbn1 tb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel
xbp1 tb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel
xcn1 t1 tb1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel
xcp1 t1 tb1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel
xbn2 tb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel
xbp2 tb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel
xcn2 t2 tb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel
xcp2 t2 tb2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel
xbn3 tb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel
xbp3 tb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel
xcn3 t3 tb3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel
xcp3 t3 tb3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel
xbn4 tb4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel
xbp4 tb4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel
xcn4 t4 tb4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel
xcp4 t4 tb4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel
xbn5 tb5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel
xbp5 tb5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel
xcn5 t5 tb5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel
xcp5 t5 tb5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel

* decode bits 3 to 5 into the segments
* gb1 is low from code 8, gb2 from 16 and so on; segment 4 takes tb5 and t5.
xd1n3 gb1 t3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xd1n4 gb1 t4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xd1n5 gb1 t5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xd1p5 d1a t5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xd1p4 d1b t4 d1a VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xd1p3 gb1 t3 d1b VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xd2n4 gb2 t4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xd2n5 gb2 t5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xd2p5 d2a t5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xd2p4 gb2 t4 d2a VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xd3n5 gb3 t5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xd3n4 gb3 t4 d3a VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xd3n3 d3a t3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xd3p5 d3b t5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xd3p4 gb3 t4 d3b VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xd3p3 gb3 t3 d3b VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xd5n5 gb5 t5 d5a VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xd5n4 d5a t4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xd5n3 d5a t3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xd5p5 gb5 t5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xd5p4 gb5 t4 d5b VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xd5p3 d5b t3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xd6n5 gb6 t5 d6a VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xd6n4 d6a t4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xd6p5 gb6 t5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xd6p4 gb6 t4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xd7n5 gb7 t5 d7a VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xd7n4 d7a t4 d7b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xd7n3 d7b t3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xd7p5 gb7 t5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xd7p4 gb7 t4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xd7p3 gb7 t3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
* invert the segment lines
xen1 g1 gb1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xep1 g1 gb1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xen2 g2 gb2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xep2 g2 gb2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xen3 g3 gb3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xep3 g3 gb3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xen5 g5 gb5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xep5 g5 gb5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xen6 g6 gb6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xep6 g6 gb6 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xen7 g7 gb7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xep7 g7 gb7 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic

* clamp the gate lines in power-down
xcbp vbp EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; clamp
xcbn vbn EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp
xcia IAMP EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears IAMP, which the amplifier no longer holds before the release
xccn vcn EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow clamp, so xma's channel charge leaves nb without taking it below VSS

* restart from zero current
* A copy of the core pfet current holds sz high against a weak pull-down. When the
* core sits at zero or in a starved low-current state, sz falls and sets the fast
* start again, which also starts the core on a supply ramp with EN tied to VDD.
* The check is static and costs about 0.7 uA.
xsp sz vbp VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=1 nf=2 ad=1.856 as=1.856 pd=7.56 ps=13.96 ; short copy at 0.18 of the unit W/L, trips at a few uA of core current
xsne sz EN sn0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; switch
xsn1 sn0 VDD sn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; eight in series, about 0.7 uA
xsn2 sn1 VDD sn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; eight in series, about 0.7 uA
xsn3 sn2 VDD sn3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; eight in series, about 0.7 uA
xsn4 sn3 VDD sn4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; eight in series, about 0.7 uA
xsn5 sn4 VDD sn5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; eight in series, about 0.7 uA
xsn6 sn5 VDD sn6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; eight in series, about 0.7 uA
xsn7 sn6 VDD sn7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; eight in series, about 0.7 uA
xsn8 sn7 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; eight in series, about 0.7 uA
xcsn VSS sn0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; takes the charge of sz at the enable edge
xcsz VSS sz VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds sz below VDD at the enable edge
xss sz EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; set in power-down

* speed up the enable
* fs is set in power-down and falls once VBN passes the constant-gm point of a
* half-scale replica (xfd against xf2 and xfrr). The replica supply then opens,
* so nothing draws current after the release. The replica devices are L = 4: at
* L = 2 the release point fell 120 mV below the working point when hot, and the
* channel charge of an L = 7 copy pumped fs and fg above VDD as VBN rose.
xfr2 fs sz VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; re-arms the start while the core is starved
xfr fs EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; set
xfd fs vbn VSS VSS sky130_fd_pr__nfet_01v8 w=4.86 l=4 nf=2 ad=0.7047 as=1.4094 pd=6.44 ps=12.88 ; half of xm1 in W/L
xft fsup fb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; replica supply
xfm fg fg fsup VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; mirror, a few uA
xfu fs fg fsup VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; mirror, a few uA
xf2 fg vbn frs VSS sky130_fd_pr__nfet_01v8 w=38.86 l=4 nf=4 ad=5.6347 as=8.452 pd=20.6 ps=30.9 ; half of M2 in W/L
xfrr frs VSS VSS sky130_fd_pr__res_high_po w=0.35 l=28.5 ; sets the release a little before the working point
xcfs VSS fs VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; holds fs within 100 mV of VDD against the replica's channel charge
xfip fb fs VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter
xfin fb fs VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; inverter

* signal the running core
xrbp RUN_B fb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the amplifier's clamps
xrbn RUN_B fb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; slow fall, so RUN_B's edge does not pull RUN below VSS
xrp RUN RUN_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; amplifier enable
xrn RUN RUN_B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; amplifier enable
xcrn VSS RUN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; takes the feedthrough of RUN_B while RUN is high
xcrp VDD RUN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; takes the feedthrough of RUN_B while RUN is low

* gate the start phase
* The gates are inverters whose pull-up runs from a logic line, so no stack
* leaves a floating node to take channel charge at an edge.
xgp start fb EN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; start is EN while fb is low
xgn start fb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clear after the release
xgc start EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clear in power-down
xgip start_b start VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; inverter
xgin start_b start VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; inverter
xhp slew ks start VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; slew is start while ks is low
xhn slew ks VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clear once the core conducts
xhc slew start_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; clear outside the start

* kick the lines until the release
* A fixed kick grows with the supply and with the cold while the core current
* falls, so most of the weak kick is a copy of the core's nfet current on VBN
* (xfv), which follows the core and acts once the lift has raised VBN.
xfa vbp slew VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; slews VBP while the core is starved
xfw vbp start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a few uA on to the release, weak enough when cold at 1.98 V
xfv vbp vbn kw VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a sixth of xm1's W/L, so this kick follows the core current
xfvs kw start VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; only during the start
xfc vcn start_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; lifts VCN
xfj ICAS start_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; lifts the array cascode bias
xfn vbn vbp start VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=12 ad=13.92 as=13.92 pd=54.96 ps=62.96 ; lifts VBN with a copy of the core current

* hold the current lines at VSS during the slew
* The legs draw their channel charge out of IARR and IAMP as VBP falls, so
* followers from a diode one threshold up keep both from dipping below VSS. They
* turn off long before either line reaches its working level.
xig ig start_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; a few uA into the diode
xid ig ig VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; diode
xic ig start_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clear outside the start
xif VDD ig IARR VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; follower on IARR
xif2 VDD ig IAMP VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; follower on IAMP

* sense the first core current
* A short copy of the core pfet turns on before the L = 5 devices do, so ks rises
* while VBP is still above its working level and ends the slew.
xkp ks vbp VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=36.64 ps=44.64 ; fast detector
xcks VSS ks VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds ks above VSS at the enable edge
xkc ks EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clear in power-down
xke ks start kn0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; only during the start
xkn1 kn0 VDD kn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; four in series, about 1.4 uA
xkn2 kn1 VDD kn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; four in series, about 1.4 uA
xkn3 kn2 VDD kn3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; four in series, about 1.4 uA
xkn4 kn3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; four in series, about 1.4 uA

* tie the inner nodes in power-down
xtc1 p1c EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp
xtc2 p2c EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clamp
xtn1 n1d EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp
xtn2 n2d EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clamp

.ends bias_core
