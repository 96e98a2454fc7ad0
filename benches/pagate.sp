* GATE window that keeps the PA within 10% of 1 mA
.include loads/pa.spice
.param vdd=1.8

* drive the gate line straight from the tester
vgate gate 0 0.6

.control
save i(vipa) v(gate)
dc vgate 0.3 1.0 0.5m
meas dc gate_low_v find v(gate) when i(vipa)=0.9m
meas dc gate_typ_v find v(gate) when i(vipa)=1m
meas dc gate_high_v find v(gate) when i(vipa)=1.1m
let window_mv = 1000*(gate_high_v - gate_low_v)
print gate_low_v gate_typ_v gate_high_v window_mv
.endc
