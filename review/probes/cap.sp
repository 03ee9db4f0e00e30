pass array capacitances at no-load bias: pfet_g5v0d10v5 5 um x 0.5 um, 200 fingers
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vin=2.1 vgate=1.22726
vs s 0 {vin}
vd d 0 1.8
vg g 0 {vgate}
xp d g s s sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=200
.control
set num_threads=1
op
print i(vd)
print @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cgg] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cgs] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cgd] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cgb]
alterparam vin=3.3
alterparam vgate=2.46105
reset
op
print i(vd)
print @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cgg] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cgs] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cgd] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[cgb]
.endc
.end
