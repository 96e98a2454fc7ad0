* PA current against a PA drain supply apart from VDD
.include ../cells/bias_top.spice
.include loads/outputs.spice
.include loads/pa_drive.spice
.include loads/pa.spice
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
save i(vipa) i(vreplica)

* hold the PA supply 100 mV below VDD through the enable, then step it to 50 mV
* below, to VDD, and to 20 mV and 50 mV above, every 3 us with 10 ns edges
alter @vpa_offset[pwl] = [ 0 -0.1 10u -0.1 10.01u -0.05 13u -0.05 13.01u 0 16u 0 16.01u 0.02 19u 0.02 19.01u 0.05 ]
tran 5n 22u 0 50n

* read each offset over the microsecond before the next step
let ratios = vector(5)
let index = 0
while index < 5
  let stop = 10e-6 + 3e-6*index
  let start = stop - 1e-6
  meas tran pa avg i(vipa) from=$&start to=$&stop
  meas tran replica avg i(vreplica) from=$&start to=$&stop
  let ratios[index] = 100*(pa/(50*replica) - 1)
  let index = index + 1
end

* print the ratio at each offset, the slope across +-50 mV and the worse edge of the allowed window
let ratio_m100_pct = ratios[0]
let ratio_m50_pct = ratios[1]
let ratio_0_pct = ratios[2]
let ratio_p20_pct = ratios[3]
let ratio_p50_pct = ratios[4]
let slope_pct_per_mv = (ratios[4] - ratios[1])/100
let window_err_pct = abs(ratios[0])
if abs(ratios[4]) > window_err_pct
  let window_err_pct = abs(ratios[4])
end
print ratio_m100_pct ratio_m50_pct ratio_0_pct ratio_p20_pct ratio_p50_pct slope_pct_per_mv window_err_pct
.endc
