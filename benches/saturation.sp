* Bias generator saturation margins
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
* stack devices whose saturation margin is printed
* These are device quantities, which an extracted netlist renumbers, so the
* deck runs on the schematic alone (signoff/schematic.toml).
set core_devices = ( xcore.xp1.msky130_fd_pr__pfet_01v8 xcore.xp2.msky130_fd_pr__pfet_01v8 xcore.xnc1.msky130_fd_pr__nfet_01v8 xcore.xnc2.msky130_fd_pr__nfet_01v8 xcore.xm1.msky130_fd_pr__nfet_01v8 xcore.xm2a.msky130_fd_pr__nfet_01v8 xcore.xm2b.msky130_fd_pr__nfet_01v8 xcore.xm2c.msky130_fd_pr__nfet_01v8 xcore.xm2d.msky130_fd_pr__nfet_01v8 xcore.xm2e.msky130_fd_pr__nfet_01v8 xcore.xm2f.msky130_fd_pr__nfet_01v8 xcore.xm2g.msky130_fd_pr__nfet_01v8 xcore.xm2h.msky130_fd_pr__nfet_01v8 xcore.xla.msky130_fd_pr__pfet_01v8 xcore.xlc.msky130_fd_pr__pfet_01v8 xcore.xld.msky130_fd_pr__pfet_01v8 xcore.xta.msky130_fd_pr__pfet_01v8 xcore.xt0.msky130_fd_pr__pfet_01v8 xcore.xg1.msky130_fd_pr__pfet_01v8 xcore.xg7.msky130_fd_pr__pfet_01v8 xcore.xia.msky130_fd_pr__pfet_01v8 xcore.xh7.msky130_fd_pr__pfet_01v8 )
set array_devices = ( xmirror.xcr0.msky130_fd_pr__nfet_01v8 xmirror.xcr1.msky130_fd_pr__nfet_01v8 xmirror.xc0.msky130_fd_pr__nfet_01v8 xmirror.xc1.msky130_fd_pr__nfet_01v8 xmirror.xc2.msky130_fd_pr__nfet_01v8 xmirror.xc3.msky130_fd_pr__nfet_01v8 xmirror.xc4.msky130_fd_pr__nfet_01v8 xmirror.xc5.msky130_fd_pr__nfet_01v8 xmirror.xc6.msky130_fd_pr__nfet_01v8 xmirror.xc7.msky130_fd_pr__nfet_01v8 xmirror.xcs.msky130_fd_pr__nfet_01v8 )
set amp_devices = ( xamp.xsrc2.msky130_fd_pr__pfet_01v8 xamp.xpcas2.msky130_fd_pr__pfet_01v8 xamp.xncas2.msky130_fd_pr__nfet_01v8 xamp.xmir2.msky130_fd_pr__nfet_01v8 )
foreach device $core_devices $array_devices $amp_devices
  save @m.xdut.xanalog.{$device}[vds] @m.xdut.xanalog.{$device}[vdsat]
end
tran 5n 20u

* report the smallest Vds - Vdsat of each group in mV at the end of the run
let sat_core_mv = 1e3
foreach device $core_devices
  let margin = abs(@m.xdut.xanalog.{$device}[vds]) - abs(@m.xdut.xanalog.{$device}[vdsat])
  let last = 1e3*margin[length(margin) - 1]
  if last < sat_core_mv
    let sat_core_mv = last
  end
end
print sat_core_mv
let sat_array_mv = 1e3
foreach device $array_devices
  let margin = abs(@m.xdut.xanalog.{$device}[vds]) - abs(@m.xdut.xanalog.{$device}[vdsat])
  let last = 1e3*margin[length(margin) - 1]
  if last < sat_array_mv
    let sat_array_mv = last
  end
end
print sat_array_mv
let sat_amp_mv = 1e3
foreach device $amp_devices
  let margin = abs(@m.xdut.xanalog.{$device}[vds]) - abs(@m.xdut.xanalog.{$device}[vdsat])
  let last = 1e3*margin[length(margin) - 1]
  if last < sat_amp_mv
    let sat_amp_mv = last
  end
end
print sat_amp_mv
.endc
