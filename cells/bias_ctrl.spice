* Enable input buffer
.subckt bias_ctrl VDD VSS EN_IN EN EN_B

* buffer the pin
xn1 ena EN_IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long channel, light load on the pin
xp1 ena EN_IN VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; long channel, light load on the pin

* predrive EN_B
xn2 enb ena VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same strength as the input stage to keep the skew small
xp2 enb ena VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; same strength as the input stage to keep the skew small

* drive EN and EN_B
xn3 EN ena VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; edges of a few ns into about 3 pF at ss_cold
xp3 EN ena VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; edges of a few ns into about 3 pF at ss_cold
xn4 EN_B enb VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; edges of a few ns into about 3 pF at ss_cold
xp4 EN_B enb VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; edges of a few ns into about 3 pF at ss_cold

* add estimated wire loads
cw_en EN VSS 300f ; estimated wire load
cw_en_b EN_B VSS 300f ; estimated wire load
.ends bias_ctrl


* Test-mode supply, sequencer reset and select clamps
.subckt bias_ctrl_test VDD VSS TEST_EN VDD_SEQ SEQ_RST_N SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6
+ SEL7 SEL8

* buffer the pin
xn1 test_b TEST_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, light load on the pin
xp1 test_b TEST_EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel, light load on the pin
xn2 test test_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xp2 test test_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic

* switch the sequencer supply
* The header is a high-threshold long-channel pfet, so with TEST_EN low only
* its own off current reaches VDD, not the sequencer's (the powerdown bench
* reads 0.6 nA more on the macro than on the analog top at ff_hot).
xhead VDD_SEQ test_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; about 0.5 kOhm on
xcseq VDD_SEQ VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; about 1.8 pF, holds VDD_SEQ through a strobe's flop switching

* delay the reset release
xrdelay test delay VSS sky130_fd_pr__res_high_po w=0.35 l=100 ; about 90 kOhm
xcdelay delay VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; about 1.25 pF, release about 0.1 us after TEST_EN rises
xndump delay test_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties the delay in ns, so a short low pulse delays the next release in full
xn3 delay_b delay VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xp3 delay_b delay VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic
xn4 delay_ok delay_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel logic
xp4 delay_ok delay_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long channel logic

* assert the reset while TEST_EN is low
xn5 reset test nreset VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND of TEST_EN and the delayed release
xn6 nreset delay_ok VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND of TEST_EN and the delayed release
xp5 reset test VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND of TEST_EN and the delayed release
xp6 reset delay_ok VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NAND of TEST_EN and the delayed release
xn7 SEQ_RST_N reset VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the reset pins of every flop
xp7 SEQ_RST_N reset VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives the reset pins of every flop

* hold the selects low while the sequencer is off
xclamp0 SEL0 test_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on while TEST_EN is low
xclamp1 SEL1 test_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on while TEST_EN is low
xclamp2 SEL2 test_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on while TEST_EN is low
xclamp3 SEL3 test_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on while TEST_EN is low
xclamp4 SEL4 test_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on while TEST_EN is low
xclamp5 SEL5 test_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on while TEST_EN is low
xclamp6 SEL6 test_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on while TEST_EN is low
xclamp7 SEL7 test_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on while TEST_EN is low
xclamp8 SEL8 test_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel, on while TEST_EN is low

* add estimated wire loads
cw_seq_rst SEQ_RST_N VSS 50f ; estimated wire load
cw_vdd_seq VDD_SEQ VSS 100f ; estimated wire load
.ends bias_ctrl_test
