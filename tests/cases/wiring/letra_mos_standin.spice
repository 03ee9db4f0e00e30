* Stand-in for an extracted finger array: two groups of kit fingers behind resistor ladders
* of known value on D and S.
.subckt letra_mos_standin D G S B
R1 D D__1 2
R2 D__1 D__2 4
R3 S S__2 1
R4 S__2 S__1 2
XM1 D__1 G S__1 B sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4
XM2 D__2 G S__2 B sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4
.ends
