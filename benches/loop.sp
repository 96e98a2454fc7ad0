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

* the analog top, wired as in bias_top but with the gate line broken
xctrl vdd 0 en en_on en_off bias_ctrl
xcore vdd 0 en_on en_off trim0 trim1 trim2 trim3 trim4 trim5 iarr icas iamp run run_b bias_core
xmirror vdd 0 en_on en_off iarr icas outi0 outi1 outi2 outi3 outi4 outi5 outi6 outi7
+ refn bias_mirror
xreplica vdd 0 en_on en_off gate_replica sense refn bias_replica
xamp vdd 0 run run_b iamp sense refn gate bias_amp
xmux vdd 0 en_on en_off sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ outi0 outi1 outi2 outi3 outi4 outi5 outi6 outi7
+ out0 out1 out2 out3 out4 out5 out6 out7 gate pad bias_testmux
cw_en_on en_on 0 60f
cw_en_off en_off 0 60f
cw_iarr iarr 0 30f
cw_icas icas 0 20f
cw_iamp iamp 0 30f
cw_refn refn 0 20f
cw_sense sense 0 10f
cw_gate gate 0 40f
cw_outi0 outi0 0 15f
cw_outi1 outi1 0 15f
cw_outi2 outi2 0 15f
cw_outi3 outi3 0 15f
cw_outi4 outi4 0 15f
cw_outi5 outi5 0 15f
cw_outi6 outi6 0 15f
cw_outi7 outi7 0 15f

* double injection: a series voltage and a shunt current at the break
vprobe gate_replica gate dc 0 ac {probe_volts}
iprobe 0 gate_replica dc 0 ac {probe_amps}

* start the operating point in the enabled state, from the dc bench's node voltages
* Without these, op reaches the working point only through gmin stepping or the
* transient fallback.
.nodeset v(xcore.vbn)=0.75 v(xcore.vcn)=0.95 v(iarr)=0.77 v(icas)=1.06 v(iamp)=0.86
.nodeset v(gate)=0.67 v(gate_replica)=0.67 v(sense)={vdd-0.04} v(refn)={vdd-0.04} v(xamp.mir)=0.65
.nodeset v(en_on)={vdd} v(run)={vdd} v(run_b)=0 v(xcore.fb)={vdd}

* allow Newton more iterations from the nodesets
* Op takes 30 to 60 iterations from these values, but up to 120 when any of them
* is moved by 25 mV, which is past the default limit of 100.
.option itl1=500

.control
save v(gate) v(gate_replica) i(vprobe) i(vipa)

* show the operating point that the loop is linearised at
op
let op_ipa_ma = i(vipa)*1e3
print op_ipa_ma

* voltage injection
ac dec 20 10 10g
let voltage_ratio = -v(gate)/v(gate_replica)

* current injection
alterparam probe_volts=0
alterparam probe_amps=1
reset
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

* a loop linearised away from its working point has no margin to report
if op1.op_ipa_ma > 0.1
  print pm_deg
else
  echo "loop.sp: the PA carries $&op1.op_ipa_ma mA at the operating point, so no phase margin is given"
end
.endc
