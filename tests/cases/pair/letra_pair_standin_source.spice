* Stand-in for an extracted nfet_01v8 pair with 50 ohm more in the source of A than of B.
.subckt letra_pair_standin_source DA DB GA GB S B
RSA S SA 52
RSB S SB 2
XA DA GA SA B sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
XB DB GB SB B sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
.ends
