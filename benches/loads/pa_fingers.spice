* PA driver, finger by finger
* draw the PA as 100 fingers of 2 um, each its own instance
* A bench that draws mismatch takes this file, because copies made with m would
* share one mismatch draw.
xpa0 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa1 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa2 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa3 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa4 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa5 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa6 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa7 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa8 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa9 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa10 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa11 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa12 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa13 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa14 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa15 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa16 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa17 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa18 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa19 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa20 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa21 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa22 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa23 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa24 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa25 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa26 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa27 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa28 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa29 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa30 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa31 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa32 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa33 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa34 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa35 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa36 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa37 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa38 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa39 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa40 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa41 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa42 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa43 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa44 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa45 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa46 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa47 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa48 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa49 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa50 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa51 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa52 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa53 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa54 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa55 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa56 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa57 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa58 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa59 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa60 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa61 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa62 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa63 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa64 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa65 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa66 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa67 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa68 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa69 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa70 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa71 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa72 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa73 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa74 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa75 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa76 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa77 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa78 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa79 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa80 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa81 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa82 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa83 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa84 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa85 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa86 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa87 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa88 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa89 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa90 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa91 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa92 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa93 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa94 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa95 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa96 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa97 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa98 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
xpa99 drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=0.58 ps=0.62
