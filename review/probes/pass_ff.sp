pass array probe: pfet_g5v0d10v5 5 um x 0.5 um, 200 fingers, VSD fixed at VIN - 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vin=2.1
vs s 0 {vin}
vd d 0 1.8
vg g 0 0
xp d g s s sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=200
.control
set num_threads=1
foreach t -40 27 125
  foreach v 2.1 3.3
    alterparam vin=$v
    reset
    option temp=$t
    dc vg 0 3.3 0.002
    let id = i(vd)
    meas dc vg10 when id=10m
    meas dc vg01 when id=116.7u
    meas dc vg00 when id=16.7u
    echo "RESULT ff t=$t vin=$v vg10=$&vg10 vg01=$&vg01 vg00=$&vg00"
  end
end
.endc
.end
