* letra_mim_standin_bottom: stand-in for an extracted 2 x 2 array of 5 x 5 um units
* with 20 fF of wiring from the bottom plate to the substrate, which the bench must not see
.subckt letra_mim_standin_bottom TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD1 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Cw0 BOT 0 20f
.ends
