* PA supply and gate drive
* supply the PA from a copy of VDD through the choke (2 nH, Q 10 at 3.5 GHz)
* The copy carries VDD's ripple to the PA drain but keeps the PA current out of
* the vdd source, which the benches read as the macro's own supply current.
epa supply_pa 0 vdd 0 1
vpa_offset supply_offset supply_pa 0
rchoke supply_offset choke 4.4
lchoke choke drain_meter 2n
vipa drain_meter drain_pa 0

* drive the PA gate from GATE through 5 kOhm
xrgate gate gate_pa 0 sky130_fd_pr__res_high_po w=1 l=14.2
