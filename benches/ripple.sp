* Bias generator under supply ripple
.include ../cells/bias_top.spice
.include loads/outputs.spice
.include loads/pa_drive.spice
.include loads/pa.spice
.include loads/pad.spice
.include loads/selects.spice
.include loads/trim.spice
.param vdd=1.8
.param tone=1meg

* supply with 100 mV pp from 3 us, after the enable at 1 us has settled
* loads/pa_drive.spice copies vdd to the PA drain, so the ripple reaches the PA too.
vdd vdd 0 dc {vdd} sin({vdd} 50m {tone} 3u)
ven en_drive 0 pulse(0 {vdd} 1u 1n 1n 1 2)
ren en_drive en 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ out0 out1 out2 out3 out4 out5 out6 out7 gate pad bias_top

.control
save i(vl0) i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7) i(vipa) v(gate)

* run 1 MHz at 100 points a period, read five periods after five
tran 5n 13u 0 10n
let step_1mhz_ns = 10
let out_ripple_1mhz_pct = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran swing$k pp i(vl$k) from=8u to=13u
  meas tran mean$k avg i(vl$k) from=8u to=13u
  let ripple = 100*swing$k/abs(mean$k)
  if ripple > out_ripple_1mhz_pct
    let out_ripple_1mhz_pct = ripple
  end
end
meas tran gate_swing pp v(gate) from=8u to=13u
meas tran pa_swing pp i(vipa) from=8u to=13u
meas tran pa_mean avg i(vipa) from=8u to=13u
let out0_ripple_1mhz_pct = 100*swing0/abs(mean0)
let gate_ripple_1mhz_mv = 1000*gate_swing
let pa_ripple_1mhz_pct = 100*pa_swing/pa_mean
print step_1mhz_ns out_ripple_1mhz_pct out0_ripple_1mhz_pct gate_ripple_1mhz_mv pa_ripple_1mhz_pct
set out_1mhz = $&out_ripple_1mhz_pct
set gate_1mhz = $&gate_ripple_1mhz_mv
set pa_1mhz = $&pa_ripple_1mhz_pct

* run 20 MHz at 50 points a period, read 40 periods after 40
alterparam tone=20meg
reset
tran 0.5n 7u 0 1n
let step_20mhz_ns = 1
let out_ripple_20mhz_pct = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran swing$k pp i(vl$k) from=5u to=7u
  meas tran mean$k avg i(vl$k) from=5u to=7u
  let ripple = 100*swing$k/abs(mean$k)
  if ripple > out_ripple_20mhz_pct
    let out_ripple_20mhz_pct = ripple
  end
end
meas tran gate_swing pp v(gate) from=5u to=7u
meas tran pa_swing pp i(vipa) from=5u to=7u
meas tran pa_mean avg i(vipa) from=5u to=7u
let out0_ripple_20mhz_pct = 100*swing0/abs(mean0)
let gate_ripple_20mhz_mv = 1000*gate_swing
let pa_ripple_20mhz_pct = 100*pa_swing/pa_mean
print step_20mhz_ns out_ripple_20mhz_pct out0_ripple_20mhz_pct gate_ripple_20mhz_mv pa_ripple_20mhz_pct

* take the worse of the two tones
let out_ripple_pct = out_ripple_20mhz_pct
if $out_1mhz > out_ripple_pct
  let out_ripple_pct = $out_1mhz
end
let gate_ripple_mv = gate_ripple_20mhz_mv
if $gate_1mhz > gate_ripple_mv
  let gate_ripple_mv = $gate_1mhz
end
let pa_ripple_pct = pa_ripple_20mhz_pct
if $pa_1mhz > pa_ripple_pct
  let pa_ripple_pct = $pa_1mhz
end
print out_ripple_pct gate_ripple_mv pa_ripple_pct
.endc
