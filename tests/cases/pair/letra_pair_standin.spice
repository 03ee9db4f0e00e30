* Stand-in for an extracted nfet_01v8 pair: both devices as kit devices, wired alike.
.subckt letra_pair_standin DA DB GA GB S B
RSA S SA 2
RSB S SB 2
XA DA GA SA B sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
XB DB GB SB B sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
.ends
