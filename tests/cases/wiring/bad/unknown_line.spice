* line of an unknown kind
.subckt letra_mos_standin D G S B
R1 D D__1 2
Q1 D G S qnpn
XM1 D__1 G S B sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
