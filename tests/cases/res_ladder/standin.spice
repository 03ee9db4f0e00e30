* Stand-ins for extracted ladders: kit resistors only, every body on B.
* letra_ladder_standin_long has unit 3 drawn 0.2 um longer than the others.

.subckt letra_ladder_standin_clean BOT TOP T2 T4 T6 B
XR1 n1 BOT B sky130_fd_pr__res_high_po_0p35 l=1
XR2 T2 n1 B sky130_fd_pr__res_high_po_0p35 l=1
XR3 n3 T2 B sky130_fd_pr__res_high_po_0p35 l=1
XR4 T4 n3 B sky130_fd_pr__res_high_po_0p35 l=1
XR5 n5 T4 B sky130_fd_pr__res_high_po_0p35 l=1
XR6 T6 n5 B sky130_fd_pr__res_high_po_0p35 l=1
XR7 n7 T6 B sky130_fd_pr__res_high_po_0p35 l=1
XR8 TOP n7 B sky130_fd_pr__res_high_po_0p35 l=1
.ends

.subckt letra_ladder_standin_long BOT TOP T2 T4 T6 B
XR1 n1 BOT B sky130_fd_pr__res_high_po_0p35 l=1
XR2 T2 n1 B sky130_fd_pr__res_high_po_0p35 l=1
XR3 n3 T2 B sky130_fd_pr__res_high_po_0p35 l=1.2
XR4 T4 n3 B sky130_fd_pr__res_high_po_0p35 l=1
XR5 n5 T4 B sky130_fd_pr__res_high_po_0p35 l=1
XR6 T6 n5 B sky130_fd_pr__res_high_po_0p35 l=1
XR7 n7 T6 B sky130_fd_pr__res_high_po_0p35 l=1
XR8 TOP n7 B sky130_fd_pr__res_high_po_0p35 l=1
.ends
