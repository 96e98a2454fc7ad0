* Bias generator node overstress at enable
.include ../cells/bias_top.spice
.include loads/outputs.spice
.include loads/pa_drive.spice
.include loads/pa.spice
.include loads/pad.spice
.include loads/selects.spice
.include loads/trim.spice
.param vdd=1.8

* enable after 3 us of power-down, power down at 7 us, enable again after a 0.2 us gap, power down at 11 us
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 3u 0 3.001u {vdd} 7u {vdd} 7.001u 0 7.2u 0 7.201u {vdd} 11u {vdd} 11.001u 0)
ren en_drive en 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ out0 out1 out2 out3 out4 out5 out6 out7 gate pad bias_top

.control
* keep every node, so that the nets of an extracted core are all written too
save all
tran 2n 15u 0 4n

* hand the node voltages to the excursion measurement
* wrdata of all vectors writes the time scale a second time among the vectors.
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata overstress.txt all
.endc
