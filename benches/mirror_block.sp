* Mirror array alone, fed from ideal reference currents
.include ../cells/bias_mirror.spice
.include loads/outputs.spice
.param vdd=1.8 iref=20u icas=5u

* supply, enable and reference currents
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
venb enb_drive 0 0
renb enb_drive en_b 1k
iiarr vdd iarr pwl(0 0 1u 0 1.1u {iref})
iicas vdd icas pwl(0 0 1u 0 1.1u {icas})

* hold ISNK 50 mV below VDD, where REFN sits
vsnk snk_hold 0 {vdd - 0.05}
rsnk snk_hold isnk 1k

xdut vdd 0 en en_b iarr icas out0 out1 out2 out3 out4 out5 out6 out7 isnk bias_mirror

.control
save i(vl0) i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7) @iiarr[current]
tran 5n 10u

* compare the last microsecond of each output with half of IARR
meas tran reference avg @iiarr[current] from=9u to=10u
let mirror_err_pct = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran sink$k avg i(vl$k) from=9u to=10u
  let error = 100*abs(-sink$k/(reference/2) - 1)
  if error > mirror_err_pct
    let mirror_err_pct = error
  end
end
print mirror_err_pct
.endc
