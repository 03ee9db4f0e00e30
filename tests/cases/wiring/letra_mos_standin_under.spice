* Stand-in array with the ladder of letra_mos_standin scaled by 0.54, for a loss just under 5 %.
.subckt letra_mos_standin_under D G S B
R1 D D__1 1.08
R2 D__1 D__2 2.16
R3 S S__2 0.54
R4 S__2 S__1 1.08
XM1 D__1 G S__1 B sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4
XM2 D__2 G S__2 B sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4
.ends
