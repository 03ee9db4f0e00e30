pass array gate coupling by charge: pfet_g5v0d10v5 5 um x 0.5 um, 200 fingers, ss, 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
vs s 0 pwl(0 2.1 1u 2.1 2u 3.3 3u 3.3)
vd d 0 pwl(0 1.8 4u 1.8 5u 1.9 6u 1.9)
vg g 0 pwl(0 1.22726 1u 1.22726 2u 2.42726 3u 2.42726)
xp d g s s sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=200
.control
set num_threads=1
tran 5n 6u
meas tran qstep integ i(vg) from=1u to=2u
meas tran qd integ i(vg) from=4u to=5u
let cgd = -qd/0.1
echo "QSTEP $&qstep  CGD $&cgd"
.endc
.end
