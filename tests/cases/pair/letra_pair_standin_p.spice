* Stand-in for an extracted pfet_g5v0d10v5 pair with 200 ohm more in the source of B than of A.
.subckt letra_pair_standin_p DA DB GA GB S B
RSA S SA 5
RSB S SB 205
XA DA GA SA B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 m=8
XB DB GB SB B sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 m=8
.ends
