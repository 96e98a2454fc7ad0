* Test multiplexer to PAD
.subckt bias_testmux VDD VSS EN EN_B SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 OUTI0 OUTI1
+ OUTI2 OUTI3 OUTI4 OUTI5 OUTI6 OUTI7 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 GATE PAD

* filter the select supply and the pfet wells
* Take the select logic and every pfet well of the transmission gates from VDD
* through a 0.2 us low-pass, so that no gate or well of an on transmission gate
* carries supply ripple onto its pin. The rail draws leakage only.
xrquiet VDD vdd_quiet VSS sky130_fd_pr__res_high_po w=0.35 l=54 ; about 50 kOhm, 0.2 us with xcquiet and the wells
xcquiet vdd_quiet VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; about 3.2 pF, holds the rail through a strobe's gate charge

* pass SEL only while EN is high
xpa0 test_b0 SEL0 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xpb0 test_b0 EN vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on in power-down
xna0 test_b0 SEL0 nand0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xnb0 nand0 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xpi0 test0 test_b0 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xni0 test0 test_b0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on in power-down
xpa1 test_b1 SEL1 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xpb1 test_b1 EN vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on in power-down
xna1 test_b1 SEL1 nand1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xnb1 nand1 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xpi1 test1 test_b1 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xni1 test1 test_b1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on in power-down
xpa2 test_b2 SEL2 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xpb2 test_b2 EN vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on in power-down
xna2 test_b2 SEL2 nand2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xnb2 nand2 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xpi2 test2 test_b2 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xni2 test2 test_b2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on in power-down
xpa3 test_b3 SEL3 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xpb3 test_b3 EN vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on in power-down
xna3 test_b3 SEL3 nand3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xnb3 nand3 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xpi3 test3 test_b3 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xni3 test3 test_b3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on in power-down
xpa4 test_b4 SEL4 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xpb4 test_b4 EN vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on in power-down
xna4 test_b4 SEL4 nand4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xnb4 nand4 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xpi4 test4 test_b4 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xni4 test4 test_b4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on in power-down
xpa5 test_b5 SEL5 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xpb5 test_b5 EN vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on in power-down
xna5 test_b5 SEL5 nand5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xnb5 nand5 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xpi5 test5 test_b5 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xni5 test5 test_b5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on in power-down
xpa6 test_b6 SEL6 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xpb6 test_b6 EN vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on in power-down
xna6 test_b6 SEL6 nand6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xnb6 nand6 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xpi6 test6 test_b6 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xni6 test6 test_b6 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on in power-down
xpa7 test_b7 SEL7 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xpb7 test_b7 EN vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on in power-down
xna7 test_b7 SEL7 nand7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xnb7 nand7 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xpi7 test7 test_b7 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xni7 test7 test_b7 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on in power-down
xpa8 test_b8 SEL8 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xpb8 test_b8 EN vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on in power-down
xna8 test_b8 SEL8 nand8 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xnb8 nand8 EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xpi8 test8 test_b8 vdd_quiet vdd_quiet sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xni8 test8 test_b8 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on in power-down

* steer each output to OUT or PAD
xno0 OUTI0 test_b0 OUT0 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; keeps the output cascode saturated at 0.9 V, ss_hot
xpo0 OUTI0 test0 OUT0 vdd_quiet sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; mid-rail conduction at 1.62 V, ss_hot
xnt0 OUTI0 test0 PAD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; test path, keeps the unit saturated at PAD 0.9 V
xpt0 OUTI0 test_b0 PAD vdd_quiet sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; test path, keeps the unit saturated at PAD 0.9 V
xno1 OUTI1 test_b1 OUT1 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; keeps the output cascode saturated at 0.9 V, ss_hot
xpo1 OUTI1 test1 OUT1 vdd_quiet sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; mid-rail conduction at 1.62 V, ss_hot
xnt1 OUTI1 test1 PAD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; test path, keeps the unit saturated at PAD 0.9 V
xpt1 OUTI1 test_b1 PAD vdd_quiet sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; test path, keeps the unit saturated at PAD 0.9 V
xno2 OUTI2 test_b2 OUT2 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; keeps the output cascode saturated at 0.9 V, ss_hot
xpo2 OUTI2 test2 OUT2 vdd_quiet sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; mid-rail conduction at 1.62 V, ss_hot
xnt2 OUTI2 test2 PAD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; test path, keeps the unit saturated at PAD 0.9 V
xpt2 OUTI2 test_b2 PAD vdd_quiet sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; test path, keeps the unit saturated at PAD 0.9 V
xno3 OUTI3 test_b3 OUT3 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; keeps the output cascode saturated at 0.9 V, ss_hot
xpo3 OUTI3 test3 OUT3 vdd_quiet sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; mid-rail conduction at 1.62 V, ss_hot
xnt3 OUTI3 test3 PAD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; test path, keeps the unit saturated at PAD 0.9 V
xpt3 OUTI3 test_b3 PAD vdd_quiet sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; test path, keeps the unit saturated at PAD 0.9 V
xno4 OUTI4 test_b4 OUT4 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; keeps the output cascode saturated at 0.9 V, ss_hot
xpo4 OUTI4 test4 OUT4 vdd_quiet sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; mid-rail conduction at 1.62 V, ss_hot
xnt4 OUTI4 test4 PAD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; test path, keeps the unit saturated at PAD 0.9 V
xpt4 OUTI4 test_b4 PAD vdd_quiet sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; test path, keeps the unit saturated at PAD 0.9 V
xno5 OUTI5 test_b5 OUT5 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; keeps the output cascode saturated at 0.9 V, ss_hot
xpo5 OUTI5 test5 OUT5 vdd_quiet sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; mid-rail conduction at 1.62 V, ss_hot
xnt5 OUTI5 test5 PAD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; test path, keeps the unit saturated at PAD 0.9 V
xpt5 OUTI5 test_b5 PAD vdd_quiet sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; test path, keeps the unit saturated at PAD 0.9 V
xno6 OUTI6 test_b6 OUT6 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; keeps the output cascode saturated at 0.9 V, ss_hot
xpo6 OUTI6 test6 OUT6 vdd_quiet sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; mid-rail conduction at 1.62 V, ss_hot
xnt6 OUTI6 test6 PAD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; test path, keeps the unit saturated at PAD 0.9 V
xpt6 OUTI6 test_b6 PAD vdd_quiet sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; test path, keeps the unit saturated at PAD 0.9 V
xno7 OUTI7 test_b7 OUT7 VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; keeps the output cascode saturated at 0.9 V, ss_hot
xpo7 OUTI7 test7 OUT7 vdd_quiet sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; mid-rail conduction at 1.62 V, ss_hot
xnt7 OUTI7 test7 PAD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; test path, keeps the unit saturated at PAD 0.9 V
xpt7 OUTI7 test_b7 PAD vdd_quiet sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; test path, keeps the unit saturated at PAD 0.9 V

* route GATE to PAD
xng GATE test8 PAD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; voltage readout, same as the test path
xpg GATE test_b8 PAD vdd_quiet sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; voltage readout, same as the test path

* add estimated wire loads
cw_pad PAD VSS 200f ; estimated wire load
cw_sel0 SEL0 VSS 30f ; estimated wire load
cw_sel1 SEL1 VSS 30f ; estimated wire load
cw_sel2 SEL2 VSS 30f ; estimated wire load
cw_sel3 SEL3 VSS 30f ; estimated wire load
cw_sel4 SEL4 VSS 30f ; estimated wire load
cw_sel5 SEL5 VSS 30f ; estimated wire load
cw_sel6 SEL6 VSS 30f ; estimated wire load
cw_sel7 SEL7 VSS 30f ; estimated wire load
cw_sel8 SEL8 VSS 30f ; estimated wire load
.ends bias_testmux
