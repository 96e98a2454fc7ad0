* Bias core alone, into the mirror array
.include ../cells/bias_core.spice
.include ../cells/bias_mirror.spice
.include loads/outputs.spice
.include loads/trim.spice
.param vdd=1.8

* supply and enable after 3 us of power-down
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 3u 0 3.001u {vdd})
ren en_drive en 1k
venb enb_drive 0 pwl(0 {vdd} 3u {vdd} 3.001u 0)
renb enb_drive en_b 1k

* IARR is read through a 0 V source on its way to the mirror
xcore vdd 0 en en_b trim0 trim1 trim2 trim3 trim4 trim5 iarr_core icas iamp run run_b bias_core
viarr iarr_core iarr 0
xmirror vdd 0 en en_b iarr icas out0 out1 out2 out3 out4 out5 out6 out7 isnk bias_mirror

* hold ISNK 50 mV below VDD
vsnk snk_hold 0 {vdd - 0.05}
rsnk snk_hold isnk 1k

* amplifier bias diode and logic loads
xamp iamp iamp 0 0 sky130_fd_pr__nfet_01v8 w=3 l=5 nf=4
crun run 0 100f
crunb run_b 0 100f

.control
save i(viarr)
tran 5n 20u

* average the last microsecond
meas tran iarr avg i(viarr) from=19u to=20u
let iarr_ua = iarr*1e6
print iarr_ua
.endc
