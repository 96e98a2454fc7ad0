* Replica loop gain at the gate line
.include ../cells/bias_top.spice
.include loads/outputs.spice
.include loads/pa_drive.spice
.include loads/pa.spice
.include loads/pad.spice
.include loads/selects.spice
.include loads/trim.spice
.param vdd=1.8
.param probe_volts=1
.param probe_amps=0

* supply and enable
vdd vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k

* the analog top with the gate line broken between the amplifier and the replica
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ out0 out1 out2 out3 out4 out5 out6 out7 gate pad gate_replica 0 bias_analog

* double injection: a series voltage and a shunt current at the break
vprobe gate_replica gate dc 0 ac {probe_volts}
iprobe 0 gate_replica dc 0 ac {probe_amps}

* start the operating point in the enabled state
* The nodesets sit on ports of the cells, whose names an extracted netlist keeps,
* and on four nets of the core that Newton must be given to reach the enabled
* state directly: vbn and vcn, fb, and the trim dump, which otherwise runs to
* several volts and stalls the dumped fingers' drains. Each value lies within
* the spread of the four corners.
.nodeset v(xdut.iarr)=0.765 v(xdut.icas)=1.05 v(xdut.iamp)=0.88 v(xdut.en_on)={vdd} v(xdut.en_off)=0
.nodeset v(gate)=0.69 v(gate_replica)=0.69 v(xdut.sense)={vdd-0.05} v(xdut.refn)={vdd-0.05}
.nodeset v(xdut.run)={vdd} v(xdut.run_b)=0
.nodeset v(xdut.xcore.vbn)=0.73 v(xdut.xcore.vcn)=0.96 v(xdut.xcore.fb)={vdd} v(xdut.xcore.dump)=0.715

* take the operating point from the nodesets by Newton, then by gmin and source stepping
* The transient op is switched off here and before each analysis below, since it
* would settle wherever a transient from zero leads, and a failed op stops
* ngspice with an error, so that no phase margin is printed.
.option itl1=500

.control
set strict_errorhandling
optran 1 1 1 0 0 0
save v(gate) v(gate_replica) v(xdut.sense) v(xdut.refn) i(vprobe) i(vipa)

* show the operating point that the loop is linearised at
op
let op_ipa_ma = i(vipa)*1e3
let op_offset_mv = 1e3*(v(xdut.sense) - v(xdut.refn))
print op_ipa_ma op_offset_mv

* voltage injection
ac dec 20 10 10g
let voltage_ratio = -v(gate)/v(gate_replica)

* current injection
alterparam probe_volts=0
alterparam probe_amps=1
reset
optran 1 1 1 0 0 0
ac dec 20 10 10g
let amp_side = -i(vprobe)
let current_ratio = -amp_side/(amp_side + 1)

* combine the two into the loop gain
let tv = ac1.voltage_ratio
let loop_gain = (tv*current_ratio - 1)/(tv + current_ratio + 2)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
meas ac dc_gain_db find gain_db at=10
meas ac unity when gain_db=0 fall=1
meas ac phase_at_unity find phase_deg at=$&unity
let ugf_mhz = unity/1e6
let pm_deg = 180 + phase_at_unity
print dc_gain_db
print ugf_mhz

* A loop linearised away from its working point has no margin to report. In
* regulation the PA conducts and SENSE sits within a few tenths of a mV of REFN.
if op1.op_ipa_ma > 0.1 & abs(op1.op_offset_mv) < 1
  print pm_deg
else
  echo "loop.sp: at the operating point the PA carries $&op1.op_ipa_ma mA and SENSE sits $&op1.op_offset_mv mV from REFN, so no phase margin is given"
end
.endc
