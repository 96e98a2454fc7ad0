* Bias generator operating point after enable
.include ../cells/bias_top.spice
.include loads/outputs.spice
.include loads/pa_drive.spice
.include loads/pa_fingers.spice
.include loads/pad.spice
.include loads/selects.spice
.include loads/trim.spice
.param vdd=1.8

* supply and enable
vdd vdd 0 {vdd}
ven en_drive 0 pulse(0 {vdd} 1u 1n 1n 1 2)
ren en_drive en 1k

* the analog top with the replica's source on a meter
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ out0 out1 out2 out3 out4 out5 out6 out7 gate pad gate replica_source bias_analog
vreplica replica_source 0 0

.control
save i(vdd) i(vl0) i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7) i(vipa) v(gate) i(vreplica)
* only settled averages are read, so the step may grow to 50 ns
tran 5n 10u 0 50n

* average the last microsecond
foreach k 0 1 2 3 4 5 6 7
  meas tran sink$k avg i(vl$k) from=9u to=10u
  let iout{$k}_ua = -sink$k*1e6
  print iout{$k}_ua
end
foreach k 0 1 2 3 4 5 6 7
  let iout_ua = iout{$k}_ua
  print iout_ua
end
meas tran pa avg i(vipa) from=9u to=10u
meas tran replica avg i(vreplica) from=9u to=10u
meas tran supply avg i(vdd) from=9u to=10u
meas tran vgate avg v(gate) from=9u to=10u
let ipa_ma = pa*1e3
let irep_ua = replica*1e6
let ratio_err_pct = 100*(pa/(50*replica) - 1)
let idd_ua = -supply*1e6
print ipa_ma irep_ua ratio_err_pct idd_ua
.endc
