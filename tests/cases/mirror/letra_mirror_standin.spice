* Stand-in for an extracted cascode mirror: kit devices only, every gate on IN, ratio 2.
* Every output finger is as wide as the reference's, so the ratio is exact.
.subckt letra_mirror_standin IN OUT S B
XM1 mid_ref IN S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM2a mid_out IN S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM2b mid_out IN S B sky130_fd_pr__nfet_01v8 w=2 l=1
XM3 IN IN mid_ref B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM4a OUT IN mid_out B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XM4b OUT IN mid_out B sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends
