* letra_mim_standin_plates: stand-in for an extracted 2 x 2 array of 5 x 5 um units
* with 5 fF of wiring between the plates
.subckt letra_mim_standin_plates TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC2 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC3 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XC4 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD1 BOT BOT sky130_fd_pr__cap_mim_m3_1 W=5 L=5
Cw0 TOP BOT 5f
.ends
