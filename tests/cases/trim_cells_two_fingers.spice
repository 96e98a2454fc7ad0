* The cells of bench trim
.subckt bias_replica VDD VSS EN EN_B GATE SENSE REFN
xfinger0 SENSE GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xfinger1 SENSE GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xdummy VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xrsense VDD SENSE VSS sky130_fd_pr__res_high_po w=4 l=25.5
.ends bias_replica
