* Stand-in for an extracted nfet_01v8 pair with 2 kohm in the drain of A.
.subckt letra_pair_standin_drain DA DB GA GB S B
RDA DA DA__1 2k
XA DA__1 GA S B sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
XB DB GB S B sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
.ends
