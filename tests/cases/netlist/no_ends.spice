* The first subcircuit has no .ends.
.subckt good A B G SPARE
*.PININFO A:B B:B G:I SPARE:I
* noconn SPARE
xinner A G mid inner
XR1 mid B B sky130_fd_pr__res_high_po W={ladder_w} L={ladder_l} mult=1 m=1

* expanding   symbol:  inner.sym # of pins=3
.subckt inner D G S
*.PININFO D:B G:I S:B
XM1 D G S S sky130_fd_pr__nfet_g5v0d10v5 L={mux_l} W={mux_w} nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
.ends
