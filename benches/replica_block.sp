* Replica alone, at the replica loop's operating point
.include ../cells/bias_replica.spice
.include loads/pa_fingers.spice
.param vdd=1.8

* ramp the supply and the gate, the gate through 5 kOhm as from the amplifier
vdd vdd 0 pwl(0 0 1u {vdd})
vgate gate_drive 0 pwl(0 0 1u {vgate})
xrgate gate_drive gate 0 sky130_fd_pr__res_high_po w=1 l=14.2

* draw ISNK from REFN and meter the fingers' source
isnk refn 0 pwl(0 0 1u {isnk})
vsource source 0 0

xdut vdd 0 gate sense refn source bias_replica

* Hold the PA's drain at the replica's drain voltage through a copy, which draws nothing from SENSE.
epa supply_pa 0 sense 0 1
vipa supply_pa drain_pa 0
vpa_gate gate gate_pa 0

.control
save v(vdd) v(sense) v(refn) i(vdd) i(vsource) i(vipa) @isnk[current]
tran 5n 5u

* average the last microsecond
meas tran supply avg v(vdd) from=4u to=5u
meas tran sense avg v(sense) from=4u to=5u
meas tran refn avg v(refn) from=4u to=5u
meas tran feed avg i(vdd) from=4u to=5u
meas tran replica avg i(vsource) from=4u to=5u
meas tran reference avg @isnk[current] from=4u to=5u
meas tran pa avg i(vipa) from=4u to=5u

* Take R_S's current from the supply, less ISNK. The source meter misses the fingers' substrate
* current (impact ionisation, 0.05% at tt), which the PA's drain meter includes, so the PA ratio
* carries it as the dc bench's does.
let isense = -feed - reference
let rsense_err_pct = 100*((supply - sense)*2*reference/((supply - refn)*isense) - 1)
let pa_ratio_err_pct = 100*(pa/(50*replica) - 1)
let irep_ua = replica*1e6
print rsense_err_pct pa_ratio_err_pct irep_ua
.endc
