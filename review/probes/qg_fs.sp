pass array gate charge probe: pfet_g5v0d10v5 5 um x 0.5 um, 200 fingers, drain at 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.param vin=2.1 vlo=0.5 vhi=1.3
vs s 0 {vin}
vd d 0 1.8
vg g 0 pwl(0 {vlo} 1u {vhi} 2u {vhi})
xp d g s s sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=200
.control
set num_threads=1
alterparam vin=2.1
alterparam vlo=0.676699
alterparam vhi=1.15435
reset
option temp=-40
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG fs t=-40 vin=2.1 dvg=0.478 qg=$&qg"
alterparam vin=3.3
alterparam vlo=1.98384
alterparam vhi=2.38805
reset
option temp=-40
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG fs t=-40 vin=3.3 dvg=0.404 qg=$&qg"
alterparam vin=2.1
alterparam vlo=0.709291
alterparam vhi=1.28074
reset
option temp=27
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG fs t=27 vin=2.1 dvg=0.571 qg=$&qg"
alterparam vin=3.3
alterparam vlo=2.0503
alterparam vhi=2.51588
reset
option temp=27
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG fs t=27 vin=3.3 dvg=0.466 qg=$&qg"
alterparam vin=2.1
alterparam vlo=0.749678
alterparam vhi=1.46462
reset
option temp=125
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG fs t=125 vin=2.1 dvg=0.715 qg=$&qg"
alterparam vin=3.3
alterparam vlo=2.15534
alterparam vhi=2.7023
reset
option temp=125
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG fs t=125 vin=3.3 dvg=0.547 qg=$&qg"

.endc
.end
