* Sequencer reset after a supply ramp and after a short TEST_EN low pulse
.include ../cells/bias_ctrl.spice
.include ../cells/bias_seq.spice
.param vdd=1.8
.param ramp=1m
.param low=100n

* ramp VDD in 1 ms with TEST_EN low, as the pin rules ask
vdd vdd 0 pwl(0 0 {ramp} {vdd})

* raise TEST_EN at 1.05 ms and drop it for the least low time at 1.09 ms
vtest test_drive 0 pwl(0 0 1.05m 0 1.050001m {vdd} 1.09m {vdd} 1.090001m 0
+ {1.09m + low} 0 {1.090001m + low} {vdd})
rtest test_drive test_en 1k

* strobe at 1.06, 1.08 and 1.095 ms, high for 100 ns
vstrobe strobe_drive 0 pwl(0 0 1.06m 0 1.060001m {vdd} 1.0601m {vdd} 1.060101m 0
+ 1.08m 0 1.080001m {vdd} 1.0801m {vdd} 1.080101m 0
+ 1.095m 0 1.095001m {vdd} 1.0951m {vdd} 1.095101m 0)
rstrobe strobe_drive strobe 1k

xtest vdd 0 test_en vdd_seq seq_rst_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 bias_ctrl_test
xseq vdd_seq 0 strobe seq_rst_n sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 bias_seq

* load each select with the test multiplexer's gates and wire
csel0 sel0 0 40f
csel1 sel1 0 40f
csel2 sel2 0 40f
csel3 sel3 0 40f
csel4 sel4 0 40f
csel5 sel5 0 40f
csel6 sel6 0 40f
csel7 sel7 0 40f
csel8 sel8 0 40f

.control
save v(vdd) v(test_en) v(strobe) v(vdd_seq) v(seq_rst_n) v(sel0) v(sel1) v(sel2) v(sel3)
+ v(sel4) v(sel5) v(sel6) v(sel7) v(sel8)
tran 1n 1.1m 0 0.5u

* read every select at each check time against the step it should show
let wrong_selects = 0

* NONE before TEST_EN rises
meas tran check0_0 find v(sel0) at=1.04m
let wrong_selects = wrong_selects + abs((check0_0 gt 0.8) - 0)
meas tran check0_1 find v(sel1) at=1.04m
let wrong_selects = wrong_selects + abs((check0_1 gt 0.8) - 0)
meas tran check0_2 find v(sel2) at=1.04m
let wrong_selects = wrong_selects + abs((check0_2 gt 0.8) - 0)
meas tran check0_3 find v(sel3) at=1.04m
let wrong_selects = wrong_selects + abs((check0_3 gt 0.8) - 0)
meas tran check0_4 find v(sel4) at=1.04m
let wrong_selects = wrong_selects + abs((check0_4 gt 0.8) - 0)
meas tran check0_5 find v(sel5) at=1.04m
let wrong_selects = wrong_selects + abs((check0_5 gt 0.8) - 0)
meas tran check0_6 find v(sel6) at=1.04m
let wrong_selects = wrong_selects + abs((check0_6 gt 0.8) - 0)
meas tran check0_7 find v(sel7) at=1.04m
let wrong_selects = wrong_selects + abs((check0_7 gt 0.8) - 0)
meas tran check0_8 find v(sel8) at=1.04m
let wrong_selects = wrong_selects + abs((check0_8 gt 0.8) - 0)

* NONE once TEST_EN is high
meas tran check1_0 find v(sel0) at=1.055m
let wrong_selects = wrong_selects + abs((check1_0 gt 0.8) - 0)
meas tran check1_1 find v(sel1) at=1.055m
let wrong_selects = wrong_selects + abs((check1_1 gt 0.8) - 0)
meas tran check1_2 find v(sel2) at=1.055m
let wrong_selects = wrong_selects + abs((check1_2 gt 0.8) - 0)
meas tran check1_3 find v(sel3) at=1.055m
let wrong_selects = wrong_selects + abs((check1_3 gt 0.8) - 0)
meas tran check1_4 find v(sel4) at=1.055m
let wrong_selects = wrong_selects + abs((check1_4 gt 0.8) - 0)
meas tran check1_5 find v(sel5) at=1.055m
let wrong_selects = wrong_selects + abs((check1_5 gt 0.8) - 0)
meas tran check1_6 find v(sel6) at=1.055m
let wrong_selects = wrong_selects + abs((check1_6 gt 0.8) - 0)
meas tran check1_7 find v(sel7) at=1.055m
let wrong_selects = wrong_selects + abs((check1_7 gt 0.8) - 0)
meas tran check1_8 find v(sel8) at=1.055m
let wrong_selects = wrong_selects + abs((check1_8 gt 0.8) - 0)

* OUT0 after the first strobe
meas tran check2_0 find v(sel0) at=1.07m
let wrong_selects = wrong_selects + abs((check2_0 gt 0.8) - 1)
meas tran check2_1 find v(sel1) at=1.07m
let wrong_selects = wrong_selects + abs((check2_1 gt 0.8) - 0)
meas tran check2_2 find v(sel2) at=1.07m
let wrong_selects = wrong_selects + abs((check2_2 gt 0.8) - 0)
meas tran check2_3 find v(sel3) at=1.07m
let wrong_selects = wrong_selects + abs((check2_3 gt 0.8) - 0)
meas tran check2_4 find v(sel4) at=1.07m
let wrong_selects = wrong_selects + abs((check2_4 gt 0.8) - 0)
meas tran check2_5 find v(sel5) at=1.07m
let wrong_selects = wrong_selects + abs((check2_5 gt 0.8) - 0)
meas tran check2_6 find v(sel6) at=1.07m
let wrong_selects = wrong_selects + abs((check2_6 gt 0.8) - 0)
meas tran check2_7 find v(sel7) at=1.07m
let wrong_selects = wrong_selects + abs((check2_7 gt 0.8) - 0)
meas tran check2_8 find v(sel8) at=1.07m
let wrong_selects = wrong_selects + abs((check2_8 gt 0.8) - 0)

* OUT1 after the second
meas tran check3_0 find v(sel0) at=1.085m
let wrong_selects = wrong_selects + abs((check3_0 gt 0.8) - 0)
meas tran check3_1 find v(sel1) at=1.085m
let wrong_selects = wrong_selects + abs((check3_1 gt 0.8) - 1)
meas tran check3_2 find v(sel2) at=1.085m
let wrong_selects = wrong_selects + abs((check3_2 gt 0.8) - 0)
meas tran check3_3 find v(sel3) at=1.085m
let wrong_selects = wrong_selects + abs((check3_3 gt 0.8) - 0)
meas tran check3_4 find v(sel4) at=1.085m
let wrong_selects = wrong_selects + abs((check3_4 gt 0.8) - 0)
meas tran check3_5 find v(sel5) at=1.085m
let wrong_selects = wrong_selects + abs((check3_5 gt 0.8) - 0)
meas tran check3_6 find v(sel6) at=1.085m
let wrong_selects = wrong_selects + abs((check3_6 gt 0.8) - 0)
meas tran check3_7 find v(sel7) at=1.085m
let wrong_selects = wrong_selects + abs((check3_7 gt 0.8) - 0)
meas tran check3_8 find v(sel8) at=1.085m
let wrong_selects = wrong_selects + abs((check3_8 gt 0.8) - 0)

* NONE after the low pulse
meas tran check4_0 find v(sel0) at=1.0925m
let wrong_selects = wrong_selects + abs((check4_0 gt 0.8) - 0)
meas tran check4_1 find v(sel1) at=1.0925m
let wrong_selects = wrong_selects + abs((check4_1 gt 0.8) - 0)
meas tran check4_2 find v(sel2) at=1.0925m
let wrong_selects = wrong_selects + abs((check4_2 gt 0.8) - 0)
meas tran check4_3 find v(sel3) at=1.0925m
let wrong_selects = wrong_selects + abs((check4_3 gt 0.8) - 0)
meas tran check4_4 find v(sel4) at=1.0925m
let wrong_selects = wrong_selects + abs((check4_4 gt 0.8) - 0)
meas tran check4_5 find v(sel5) at=1.0925m
let wrong_selects = wrong_selects + abs((check4_5 gt 0.8) - 0)
meas tran check4_6 find v(sel6) at=1.0925m
let wrong_selects = wrong_selects + abs((check4_6 gt 0.8) - 0)
meas tran check4_7 find v(sel7) at=1.0925m
let wrong_selects = wrong_selects + abs((check4_7 gt 0.8) - 0)
meas tran check4_8 find v(sel8) at=1.0925m
let wrong_selects = wrong_selects + abs((check4_8 gt 0.8) - 0)

* OUT0 after the next strobe
meas tran check5_0 find v(sel0) at=1.097m
let wrong_selects = wrong_selects + abs((check5_0 gt 0.8) - 1)
meas tran check5_1 find v(sel1) at=1.097m
let wrong_selects = wrong_selects + abs((check5_1 gt 0.8) - 0)
meas tran check5_2 find v(sel2) at=1.097m
let wrong_selects = wrong_selects + abs((check5_2 gt 0.8) - 0)
meas tran check5_3 find v(sel3) at=1.097m
let wrong_selects = wrong_selects + abs((check5_3 gt 0.8) - 0)
meas tran check5_4 find v(sel4) at=1.097m
let wrong_selects = wrong_selects + abs((check5_4 gt 0.8) - 0)
meas tran check5_5 find v(sel5) at=1.097m
let wrong_selects = wrong_selects + abs((check5_5 gt 0.8) - 0)
meas tran check5_6 find v(sel6) at=1.097m
let wrong_selects = wrong_selects + abs((check5_6 gt 0.8) - 0)
meas tran check5_7 find v(sel7) at=1.097m
let wrong_selects = wrong_selects + abs((check5_7 gt 0.8) - 0)
meas tran check5_8 find v(sel8) at=1.097m
let wrong_selects = wrong_selects + abs((check5_8 gt 0.8) - 0)

print wrong_selects
.endc
