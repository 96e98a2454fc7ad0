* Bias generator test mode through the pad
.include ../cells/bias_macro.spice
.include loads/outputs.spice
.include loads/pa_drive.spice
.include loads/pa.spice
.include loads/pad.spice
.include loads/trim.spice
.param vdd=1.8

* supply, enable and test enable
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_drive en 1k
vtest test_drive 0 pwl(0 0 2u 0 2.001u {vdd})
rtest test_drive test_en 1k

* strobe every 1.5 us from 7 us, high for 100 ns: OUT0 at 7 us ... OUT7 at 17.5 us, GATE at 19 us
vstrobe strobe_drive 0 pulse(0 {vdd} 7u 1n 1n 100n 1.5u 9)
rstrobe strobe_drive strobe 1k

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 test_en strobe out0 out1 out2 out3 out4 out5 out6 out7 gate pad bias_macro

* tester: holds PAD at 0.9 V through 1 kOhm for the outputs, forces the
* expected gate voltage from 18.9 us, and lets go at 19.6 us to read GATE
vhold hold_level 0 0.9
rhold hold_level hold_pin 1k
rforce force_level force_pin 1k
vmeter hold_pin hold_meter 0
shold hold_meter pad relay_hold 0 relay
sforce force_pin pad relay_force 0 relay
vrelay_hold relay_hold 0 pwl(0 1 18.9u 1 18.91u 0)
vrelay_force relay_force 0 pwl(0 0 18.9u 0 18.91u 1 19.6u 1 19.61u 0)
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

* The tester samples GATE in normal mode until 7 us and forces that level, so
* that one run both reads the normal values and steps the branches.
esample sample_in 0 gate 0 1
ssample sample_in sample relay_sample 0 relay
csample sample 0 1n
vrelay_sample relay_sample 0 pwl(0 1 7u 1 7.01u 0)
eforce force_level 0 sample 0 1

.control
save i(vl0) i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7) i(vmeter) v(gate) v(pad) v(sample)

* step every branch onto the pad, in steps of at most 5 ns
* With 10 ns at ff_hot, 20 ns at tt or 50 ns at ss_cold, the routed sequencer
* selected the wrong branches.
tran 5n 23u 0 5n
foreach k 0 1 2 3 4 5 6 7
  meas tran normal$k avg i(vl$k) from=6u to=7u
end
meas tran normal_gate avg v(gate) from=6u to=7u
meas tran pad0 avg i(vmeter) from=8u to=8.4u
meas tran pad1 avg i(vmeter) from=9.5u to=9.9u
meas tran pad2 avg i(vmeter) from=11u to=11.4u
meas tran pad3 avg i(vmeter) from=12.5u to=12.9u
meas tran pad4 avg i(vmeter) from=14u to=14.4u
meas tran pad5 avg i(vmeter) from=15.5u to=15.9u
meas tran pad6 avg i(vmeter) from=17u to=17.4u
meas tran pad7 avg i(vmeter) from=18.5u to=18.9u
meas tran pin0 avg i(vl0) from=8u to=8.4u
meas tran pin1 avg i(vl1) from=9.5u to=9.9u
meas tran pin2 avg i(vl2) from=11u to=11.4u
meas tran pin3 avg i(vl3) from=12.5u to=12.9u
meas tran pin4 avg i(vl4) from=14u to=14.4u
meas tran pin5 avg i(vl5) from=15.5u to=15.9u
meas tran pin6 avg i(vl6) from=17u to=17.4u
meas tran pin7 avg i(vl7) from=18.5u to=18.9u
meas tran pad_gate avg v(pad) from=22.5u to=23u
meas tran forced_gate find v(sample) at=18.9u

* compare each branch with its own normal-mode value
* A branch's pin must be open while the pad carries it, so the current left on
* the pin shows a select that reached the wrong branch.
let pad_err_pct = 0
let open_pin_pct = 0
foreach k 0 1 2 3 4 5 6 7
  let error = 100*(pad$k/(-normal$k) - 1)
  let left = 100*abs(pin$k/normal$k)
  let err{$k}_pct = error
  print err{$k}_pct
  if abs(error) > pad_err_pct
    let pad_err_pct = abs(error)
  end
  if left > open_pin_pct
    let open_pin_pct = left
  end
end
let err_gate_pct = 100*(pad_gate/normal_gate - 1)
print normal_gate forced_gate pad_gate err_gate_pct
if abs(err_gate_pct) > pad_err_pct
  let pad_err_pct = abs(err_gate_pct)
end
print pad_err_pct open_pin_pct
.endc
