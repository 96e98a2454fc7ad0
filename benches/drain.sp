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

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ out0 out1 out2 out3 out4 out5 out6 out7 gate pad bias_top

.control
save i(vipa) @m.xdut.xreplica.xfinger0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xreplica.xfinger1.msky130_fd_pr__nfet_01v8[id]

* move the PA supply from 100 mV below VDD to 50 mV above
let offsets = vector(5)
let offsets[0] = -100
let offsets[1] = -50
let offsets[2] = 0
let offsets[3] = 20
let offsets[4] = 50
let ratios = vector(5)
let index = 0
while index < 5
  alter vpa_offset dc = offsets[index]/1000
  tran 5n 10u
  meas tran pa avg i(vipa) from=9u to=10u
  meas tran replica0 avg @m.xdut.xreplica.xfinger0.msky130_fd_pr__nfet_01v8[id] from=9u to=10u
  meas tran replica1 avg @m.xdut.xreplica.xfinger1.msky130_fd_pr__nfet_01v8[id] from=9u to=10u
  let ratios[index] = 100*(pa/(50*(replica0 + replica1)) - 1)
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
