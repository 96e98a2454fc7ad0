* Bias generator start-up on a supply ramp
.include ../cells/bias_top.spice
.include loads/outputs.spice
.include loads/pa_drive.spice
.include loads/pa.spice
.include loads/pad.spice
.include loads/selects.spice
.include loads/trim.spice
.param vdd=1.8
.param tramp=1u
.param settled=0

* ramp the supply with EN tied to it, or hold it for the reference run
vdd vdd 0 pwl(0 {vdd*settled} {tramp} {vdd})
ren vdd en 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ out0 out1 out2 out3 out4 out5 out6 out7 gate pad bias_top

* start the reference run on the core's operating point
.nodeset v(xdut.xanalog.xcore.vbp)=0.7 v(xdut.xanalog.xcore.vbn)=0.71

* step at most a fiftieth of the ramp and at most 1 us
* The ramp keeps 50 points or more, and the settled 10 us after it takes few.
.tran {tramp/2000} {tramp+10u} 0 {min(tramp/50, 1u)}

.control
save i(vl0) i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7) i(vipa)

* reference run, 10 us from the operating point, which is as settled as 1 ms
alterparam settled=1
reset
tran 10n 10u 0 20n
set reference = $curplot
let last = length(time) - 1
let references = vector(9)
foreach k 0 1 2 3 4 5 6 7
  let ref_out{$k}_ua = -i(vl$k)[last]*1e6
  print ref_out{$k}_ua
  let references[$k] = ref_out{$k}_ua
end
let ref_pa_ma = i(vipa)[last]*1e3
print ref_pa_ma
let references[8] = ref_pa_ma

* supply ramp
alterparam settled=0
reset
run
let last = length(time) - 1
let errors = vector(9)
foreach k 0 1 2 3 4 5 6 7
  let ramp_out{$k}_ua = -i(vl$k)[last]*1e6
  print ramp_out{$k}_ua
  let errors[$k] = 100*abs(ramp_out{$k}_ua/{$reference}.references[$k] - 1)
end
let ramp_pa_ma = i(vipa)[last]*1e3
print ramp_pa_ma
let errors[8] = 100*abs(ramp_pa_ma/{$reference}.references[8] - 1)
let error_pct = vecmax(errors)
print error_pct
.endc
