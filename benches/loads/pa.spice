* PA driver load
* supply the PA from its own source through the choke (2 nH, Q 10 at 3.5 GHz)
vpa supply_pa 0 {vdd}
vpa_offset supply_offset supply_pa 0
rchoke supply_offset choke 4.4
lchoke choke drain_meter 2n
vipa drain_meter drain_pa 0

* drive the PA gate from GATE through 5 kOhm
xrgate gate gate_pa 0 sky130_fd_pr__res_high_po w=1 l=14.2
xpa drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=100 ad=58 as=58 pd=58 ps=62
