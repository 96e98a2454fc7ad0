* Replica loop amplifier alone, closing the loop on a bench replica and the PA
.include ../cells/bias_amp.spice
.include loads/pa_drive.spice
.include loads/pa.spice
.param vdd=1.8

* supply, ISNK and IAMP
* At code 32 ISNK and IAMP are both copies of the core current, so IAMP is half
* of the corner's ISNK as the core's legs give it.
vdd vdd 0 {vdd}
isnk refn 0 pwl(0 0 1u {isnk})
iiamp vdd iamp pwl(0 0 1u {isnk/2})

* enable at 2 us through 1 kOhm with 1 ns edges
ven en_drive 0 pwl(0 0 2u 0 2.001u {vdd})
ren en_drive en 1k
venb enb_drive 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
renb enb_drive en_b 1k

xdut vdd 0 en en_b iamp sense refn gate bias_amp

* replica: two PA fingers on GATE, R_S to their drain and R_REF of two R_S units
xfinger0 sense gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xfinger1 sense gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
xrsense vdd sense 0 sky130_fd_pr__res_high_po w=4 l=25.5
xrref1 vdd refmid 0 sky130_fd_pr__res_high_po w=4 l=25.5
xrref2 refmid refn 0 sky130_fd_pr__res_high_po w=4 l=25.5

.control
save v(vdd) v(sense) v(refn) v(gate) i(vipa)
tran 5n 10u

* average the last microsecond
meas tran supply avg v(vdd) from=9u to=10u
meas tran sense avg v(sense) from=9u to=10u
meas tran refn avg v(refn) from=9u to=10u
meas tran vgate avg v(gate) from=9u to=10u
meas tran pa avg i(vipa) from=9u to=10u

* R_S is half of R_REF, so the replica current misses twice ISNK by the offset over R_REF's drop.
let offset_mv = 1000*(sense - refn)
let irep_err_pct = 100*(refn - sense)/(supply - refn)
let ipa_ma = pa*1e3
print offset_mv irep_err_pct vgate ipa_ma
.endc
