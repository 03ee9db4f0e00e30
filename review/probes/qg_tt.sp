pass array gate charge probe: pfet_g5v0d10v5 5 um x 0.5 um, 200 fingers, drain at 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vin=2.1 vlo=0.5 vhi=1.3
vs s 0 {vin}
vd d 0 1.8
vg g 0 pwl(0 {vlo} 1u {vhi} 2u {vhi})
xp d g s s sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=200
.control
set num_threads=1
alterparam vin=2.1
alterparam vlo=0.569642
alterparam vhi=1.05414
reset
option temp=-40
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG tt t=-40 vin=2.1 dvg=0.484 qg=$&qg"
alterparam vin=3.3
alterparam vlo=1.87908
alterparam vhi=2.2878
reset
option temp=-40
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG tt t=-40 vin=3.3 dvg=0.409 qg=$&qg"
alterparam vin=2.1
alterparam vlo=0.599608
alterparam vhi=1.18024
reset
option temp=27
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG tt t=27 vin=2.1 dvg=0.581 qg=$&qg"
alterparam vin=3.3
alterparam vlo=1.94457
alterparam vhi=2.41532
reset
option temp=27
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG tt t=27 vin=3.3 dvg=0.471 qg=$&qg"
alterparam vin=2.1
alterparam vlo=0.635677
alterparam vhi=1.3636
reset
option temp=125
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG tt t=125 vin=2.1 dvg=0.728 qg=$&qg"
alterparam vin=3.3
alterparam vlo=2.04834
alterparam vhi=2.60115
reset
option temp=125
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG tt t=125 vin=3.3 dvg=0.553 qg=$&qg"

.endc
.end
