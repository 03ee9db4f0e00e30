* PMOS stand-in with most of its ladder on the source side, so that a swap of D and S in the
* bench moves the loss well past the tolerance of the hand calculation.
.subckt letra_mos_standin_p D G S B
R1 D D__1 3
R2 D__1 D__2 6
R3 S S__2 9
R4 S__2 S__1 12
XM1 D__1 G S__1 B sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4
XM2 D__2 G S__2 B sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=4
.ends
