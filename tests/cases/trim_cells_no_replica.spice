* The cells of bench trim
.subckt bias_replica VDD VSS EN EN_B GATE SENSE REFN
xrsense VDD SENSE VSS sky130_fd_pr__res_high_po w=4 l=25.5
.ends bias_replica
