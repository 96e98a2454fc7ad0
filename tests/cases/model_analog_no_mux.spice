* Bias generator analog top with the array wired straight to the pins
.subckt bias_analog VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 GATE PAD GATE_REPLICA VSS_REPLICA
xctrl VDD VSS EN en_on en_off bias_ctrl
xcore VDD VSS en_on en_off TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 iarr icas iamp run run_b bias_core
xmirror VDD VSS en_on en_off iarr icas OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7
+ refn bias_mirror
xreplica VDD VSS GATE_REPLICA sense refn VSS_REPLICA bias_replica
xamp VDD VSS run run_b iamp sense refn GATE bias_amp
.ends bias_analog
