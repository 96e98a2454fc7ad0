* Bias generator output compliance
.include ../cells/bias_top.spice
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

* hold the outputs at 0.9 V, then step them from 0.35 V to 1.5 V in 50 mV steps of 2 us
* The pins are driven straight from the source and read at the end of each
* step, so that neither a load's charge nor a channel forming in the output
* gates during a ramp counts as a static error.
vsweep sweep 0 pwl(
+ 0 0.9 20u 0.9 20.02u 0.35 22u 0.35 22.02u 0.4 24u 0.4
+ 24.02u 0.45 26u 0.45 26.02u 0.5 28u 0.5 28.02u 0.55 30u 0.55
+ 30.02u 0.6 32u 0.6 32.02u 0.65 34u 0.65 34.02u 0.7 36u 0.7
+ 36.02u 0.75 38u 0.75 38.02u 0.8 40u 0.8 40.02u 0.85 42u 0.85
+ 42.02u 0.9 44u 0.9 44.02u 0.95 46u 0.95 46.02u 1 48u 1
+ 48.02u 1.05 50u 1.05 50.02u 1.1 52u 1.1 52.02u 1.15 54u 1.15
+ 54.02u 1.2 56u 1.2 56.02u 1.25 58u 1.25 58.02u 1.3 60u 1.3
+ 60.02u 1.35 62u 1.35 62.02u 1.4 64u 1.4 64.02u 1.45 66u 1.45
+ 66.02u 1.5 68u 1.5)
vm0 sweep out0 0
vm1 sweep out1 0
vm2 sweep out2 0
vm3 sweep out3 0
vm4 sweep out4 0
vm5 sweep out5 0
vm6 sweep out6 0
vm7 sweep out7 0

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ out0 out1 out2 out3 out4 out5 out6 out7 gate pad bias_top

.control
save v(sweep) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
tran 10n 68u 0 50n

* compare each step with the output's own value at 0.9 V
let deviations = vector(8)
foreach k 0 1 2 3 4 5 6 7
  meas tran held$k avg i(vm$k) from=19.5u to=20u
  let worst = 0
  let step = 0
  while step < 24
    let stop = 22e-6 + 2e-6*step
    let start = stop - 0.5e-6
    meas tran level avg i(vm$k) from=$&start to=$&stop
    let error = 100*abs(level/held$k - 1)
    if error > worst
      let worst = error
    end
    let step = step + 1
  end
  let deviations[$k] = worst
end
print deviations
let dev_pct = vecmax(deviations)
print dev_pct

* keep the steps for the datasheet's plot
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata compliance.txt v(sweep) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7)
.endc
