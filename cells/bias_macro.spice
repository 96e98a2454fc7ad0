* Bias generator macro
.include bias_top.spice
.include bias_seq.spice

.subckt bias_macro VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TEST_EN STROBE OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 GATE PAD

* analog top
xtop VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 GATE PAD bias_top

* sequencer supply, reset and clamps
xtest VDD VSS TEST_EN vdd_seq seq_rst_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ bias_ctrl_test

* sequencer on the standard cells
xseq vdd_seq VSS STROBE seq_rst_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 bias_seq

* estimated wire loads between blocks
cw_strobe STROBE VSS 30f ; estimated wire load
.ends bias_macro
