* Wide-swing cascoded nfet mirror array
.subckt bias_mirror VDD VSS EN EN_B IARR ICAS OUTI0 OUTI1 OUTI2 OUTI3 OUTI4 OUTI5 OUTI6 OUTI7
+ ISNK

* build the two-unit reference diode
xmr0 sref IARR VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=5.8 ad=3.132 as=3.132 pd=22.18 ps=22.18 ; 63 um2 per unit, diode share below 0.3% at gm/I 9
xmr1 sref IARR VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=5.8 ad=3.132 as=3.132 pd=22.18 ps=22.18 ; same unit as every output
xcr0 IARR ICAS sref VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; W/L 12 for low vdsat, small load on ICAS
xcr1 IARR ICAS sref VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same unit as every output cascode

* bias the cascodes from ICAS
xcb ICAS ICAS vcb VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; half a cascode at half the unit current, so its body effect matches
xmb vcb ICAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=5.8 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; triode, sets the main vds about 50 mV above vdsat

* sink the eight outputs
xm0 s0 IARR VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=5.8 ad=3.132 as=3.132 pd=22.18 ps=22.18 ; 63 um2, unit share 0.4% at gm/I 9, small enough for 0.3 us enable
xc0 OUTI0 ICAS s0 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; W/L 12 for low vdsat
xm1 s1 IARR VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=5.8 ad=3.132 as=3.132 pd=22.18 ps=22.18 ; 63 um2, unit share 0.4% at gm/I 9, small enough for 0.3 us enable
xc1 OUTI1 ICAS s1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; W/L 12 for low vdsat
xm2 s2 IARR VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=5.8 ad=3.132 as=3.132 pd=22.18 ps=22.18 ; 63 um2, unit share 0.4% at gm/I 9, small enough for 0.3 us enable
xc2 OUTI2 ICAS s2 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; W/L 12 for low vdsat
xm3 s3 IARR VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=5.8 ad=3.132 as=3.132 pd=22.18 ps=22.18 ; 63 um2, unit share 0.4% at gm/I 9, small enough for 0.3 us enable
xc3 OUTI3 ICAS s3 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; W/L 12 for low vdsat
xm4 s4 IARR VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=5.8 ad=3.132 as=3.132 pd=22.18 ps=22.18 ; 63 um2, unit share 0.4% at gm/I 9, small enough for 0.3 us enable
xc4 OUTI4 ICAS s4 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; W/L 12 for low vdsat
xm5 s5 IARR VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=5.8 ad=3.132 as=3.132 pd=22.18 ps=22.18 ; 63 um2, unit share 0.4% at gm/I 9, small enough for 0.3 us enable
xc5 OUTI5 ICAS s5 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; W/L 12 for low vdsat
xm6 s6 IARR VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=5.8 ad=3.132 as=3.132 pd=22.18 ps=22.18 ; 63 um2, unit share 0.4% at gm/I 9, small enough for 0.3 us enable
xc6 OUTI6 ICAS s6 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; W/L 12 for low vdsat
xm7 s7 IARR VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=5.8 ad=3.132 as=3.132 pd=22.18 ps=22.18 ; 63 um2, unit share 0.4% at gm/I 9, small enough for 0.3 us enable
xc7 OUTI7 ICAS s7 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; W/L 12 for low vdsat

* sink ISNK from REFN
xms ssnk IARR VSS VSS sky130_fd_pr__nfet_01v8 w=10.8 l=5.8 ad=3.132 as=3.132 pd=22.18 ps=22.18 ; same unit as the outputs
xcs ISNK ICAS ssnk VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same cascode as the outputs

* clamp the gate lines in power-down
xkl IARR EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, gate high in power-down
xkc ICAS EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, gate high in power-down
.ends bias_mirror
