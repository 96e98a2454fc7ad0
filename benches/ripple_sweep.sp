* Supply ripple sweep, small signal
.include ../cells/bias_top.spice
.include loads/outputs.spice
.include loads/pa_drive.spice
.include loads/pa.spice
.include loads/pad.spice
.include loads/selects.spice
.include loads/trim.spice
.param vdd=1.8

* supply with a unit small-signal tone, which loads/pa_drive.spice copies to the PA drain
vdd vdd 0 dc {vdd} ac 1
ven en_drive 0 {vdd}
ren en_drive en 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ out0 out1 out2 out3 out4 out5 out6 out7 gate pad gate 0 bias_analog

* start the operating point in the enabled state, as the loop bench does
.nodeset v(xdut.xcore.vbn)=0.75 v(xdut.xcore.vcn)=0.95 v(xdut.iarr)=0.77 v(xdut.icas)=1.06 v(xdut.iamp)=0.86
.nodeset v(gate)=0.67 v(xdut.sense)={vdd-0.04} v(xdut.refn)={vdd-0.04} v(xdut.xamp.mir)=0.65
.nodeset v(xdut.en_on)={vdd} v(xdut.run)={vdd} v(xdut.run_b)=0 v(xdut.xcore.fb)={vdd}
.option itl1=500

.control
save v(gate) i(vipa) i(vl0) i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7)
op
let pa_ma = i(vipa)*1e3
print pa_ma
foreach k 0 1 2 3 4 5 6 7
  let dc$k = abs(i(vl$k))
end
let dc_pa = i(vipa)

* scale the unit tone to 100 mV pp: each pp response is 0.1 times its magnitude
ac dec 10 100k 20meg
let gate_mv = 100*mag(v(gate))
let out_pct = 0*gate_mv
foreach k 0 1 2 3 4 5 6 7
  let ripple = 10*mag(i(vl$k))/op1.dc$k
  let out_pct = (ripple gt out_pct)*ripple + (ripple le out_pct)*out_pct
end
let pa_pct = 10*mag(i(vipa))/op1.dc_pa
meas ac gate_1mhz_mv find gate_mv at=1meg
meas ac gate_20mhz_mv find gate_mv at=20meg
meas ac out_1mhz_pct find out_pct at=1meg
meas ac out_20mhz_pct find out_pct at=20meg

* hand the sweep to the table and plot
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata ripple_sweep.txt gate_mv out_pct pa_pct
.endc
