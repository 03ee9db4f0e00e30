pass array gate charge probe: pfet_g5v0d10v5 5 um x 0.5 um, 200 fingers, drain at 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vin=2.1 vlo=0.5 vhi=1.3
vs s 0 {vin}
vd d 0 1.8
vg g 0 pwl(0 {vlo} 1u {vhi} 2u {vhi})
xp d g s s sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=200
.control
set num_threads=1
alterparam vin=2.1
alterparam vlo=0.638011
alterparam vhi=1.1116
reset
option temp=-40
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG ff t=-40 vin=2.1 dvg=0.474 qg=$&qg"
alterparam vin=3.3
alterparam vlo=1.94668
alterparam vhi=2.34777
reset
option temp=-40
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG ff t=-40 vin=3.3 dvg=0.401 qg=$&qg"
alterparam vin=2.1
alterparam vlo=0.673202
alterparam vhi=1.23774
reset
option temp=27
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG ff t=27 vin=2.1 dvg=0.565 qg=$&qg"
alterparam vin=3.3
alterparam vlo=2.01366
alterparam vhi=2.47534
reset
option temp=27
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG ff t=27 vin=3.3 dvg=0.462 qg=$&qg"
alterparam vin=2.1
alterparam vlo=0.718438
alterparam vhi=1.42079
reset
option temp=125
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG ff t=125 vin=2.1 dvg=0.702 qg=$&qg"
alterparam vin=3.3
alterparam vlo=2.11926
alterparam vhi=2.66088
reset
option temp=125
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG ff t=125 vin=3.3 dvg=0.542 qg=$&qg"

.endc
.end
