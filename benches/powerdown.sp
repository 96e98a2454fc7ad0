* Bias generator power-down supply current
.include ../cells/bias_macro.spice
.include loads/outputs.spice
.include loads/pa_drive.spice
.include loads/pa.spice
.include loads/pad.spice
.include loads/trim.spice
.param vdd=1.8

* enable for 5 us, then power down
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 1u 0 1.001u {vdd} 6u {vdd} 6.001u 0)
ren en_drive en 1k

* hold the test inputs low, so that the sequencer's supply is off
vtest_low test_low 0 0
rtest test_low test_en 1k
rstrobe test_low strobe 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 test_en strobe out0 out1 out2 out3 out4 out5 out6 out7 gate pad bias_macro

.control
save i(vdd) i(vl0) i(vipa)
tran 10n 31u 0 50n

* average over 5 us after 20 us of power-down
meas tran on_supply avg i(vdd) from=5u to=6u
meas tran off_supply avg i(vdd) from=26u to=31u
let idd_on_ua = -on_supply*1e6
let idd_na = -off_supply*1e9
print idd_on_ua
print idd_na
.endc
