* Replica and sense resistors
.subckt bias_replica VDD VSS GATE SENSE REFN SOURCE

* bias_amp clamps GATE to VSS in power-down, so the replica needs no series switch.
* SOURCE is the fingers' source, which the level above joins to VSS.

* copy two PA fingers, one instance each as the layout extracts
xfinger0 SENSE GATE SOURCE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 ; one 2 um PA finger, half the shared drain strip
xfinger1 SENSE GATE SOURCE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58 ; one 2 um PA finger, half the shared drain strip

* Set the sense and reference resistors
* Each unit is 2.2 kOhm, so the 20 uA replica drops 44 mV across R_S and
* ISNK drops the same across the two R_REF units.
xrsense VDD SENSE VSS sky130_fd_pr__res_high_po w=4 l=25.5 ; R_S, 2.2 kOhm, 102 um2 for 0.2% matching
xrref1 VDD refmid VSS sky130_fd_pr__res_high_po w=4 l=25.5 ; R_REF unit, same as R_S
xrref2 refmid REFN VSS sky130_fd_pr__res_high_po w=4 l=25.5 ; R_REF unit, same as R_S
.ends bias_replica
