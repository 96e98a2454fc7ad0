* PA driver
* draw the PA as 100 fingers of 2 um
* The kit's corner models shift a device by its instance width, so the fingers
* are 2 um wide, as a drawn PA extracts. One instance with m = 100 gives the same
* current at a corner as 100 instances and simulates faster.
xpa drain_pa gate_pa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=100 ad=0.58 as=0.58 pd=0.58 ps=0.62
