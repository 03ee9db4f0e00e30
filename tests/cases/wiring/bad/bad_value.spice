* garbled value
.subckt letra_mos_standin D G S B
R1 D D__1 2x0hm!
XM1 D__1 G S B sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
