* Bias generator enable settling
.include ../cells/bias_top.spice
.include loads/outputs.spice
.include loads/pa_drive.spice
.include loads/pa.spice
.include loads/pad.spice
.include loads/selects.spice
.include loads/trim.spice
.param vdd=1.8

* enable after 2 us of power-down, then again after a 0.2 us gap
* The run starts on the powered-down operating point, so 2 us stand for a long power-down.
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 2u 0 2.001u {vdd} 12u {vdd} 12.001u 0 12.2u 0 12.201u {vdd})
ren en_drive en 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ out0 out1 out2 out3 out4 out5 out6 out7 gate pad bias_top

.control
save v(en) i(vl0) i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7) i(vipa) v(gate)
tran 2n 22u 0 4n

* hand the waveforms to the settling and peak measurement
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata enable.txt v(en) i(vl0) i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7) i(vipa) v(gate)
.endc
