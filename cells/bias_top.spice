* Bias generator analog top
.include bias_ctrl.spice
.include bias_core.spice
.include bias_mirror.spice
.include bias_replica.spice
.include bias_amp.spice
.include bias_testmux.spice

.subckt bias_top VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 GATE PAD
xanalog VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 GATE PAD GATE VSS bias_analog
.ends bias_top

* The replica's gate and source are pins of their own here, so that the loop
* bench can break the gate line and the dc benches can meter the replica
* current, which the extraction leaves no device name to probe.
.subckt bias_analog VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 GATE PAD GATE_REPLICA VSS_REPLICA

* enable buffer
xctrl VDD VSS EN en_on en_off bias_ctrl

* reference and mirror array
xcore VDD VSS en_on en_off TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 iarr icas iamp run run_b bias_core
xmirror VDD VSS en_on en_off iarr icas outi0 outi1 outi2 outi3 outi4 outi5 outi6 outi7
+ refn bias_mirror

* replica loop
xreplica VDD VSS GATE_REPLICA sense refn VSS_REPLICA bias_replica
xamp VDD VSS run run_b iamp sense refn GATE bias_amp

* test multiplexer
xmux VDD VSS en_on en_off SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8
+ outi0 outi1 outi2 outi3 outi4 outi5 outi6 outi7
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 GATE PAD bias_testmux

* estimated wire loads between blocks
cw_en_on en_on VSS 60f ; estimated wire load
cw_en_off en_off VSS 60f ; estimated wire load
cw_iarr iarr VSS 30f ; estimated wire load
cw_icas icas VSS 20f ; estimated wire load
cw_iamp iamp VSS 30f ; estimated wire load
cw_refn refn VSS 20f ; estimated wire load
cw_sense sense VSS 10f ; estimated wire load
cw_gate GATE VSS 40f ; estimated wire load
cw_outi0 outi0 VSS 15f ; estimated wire load
cw_outi1 outi1 VSS 15f ; estimated wire load
cw_outi2 outi2 VSS 15f ; estimated wire load
cw_outi3 outi3 VSS 15f ; estimated wire load
cw_outi4 outi4 VSS 15f ; estimated wire load
cw_outi5 outi5 VSS 15f ; estimated wire load
cw_outi6 outi6 VSS 15f ; estimated wire load
cw_outi7 outi7 VSS 15f ; estimated wire load
.ends bias_analog
