pass array gate charge probe: pfet_g5v0d10v5 5 um x 0.5 um, 200 fingers, drain at 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vin=2.1 vlo=0.5 vhi=1.3
vs s 0 {vin}
vd d 0 1.8
vg g 0 pwl(0 {vlo} 1u {vhi} 2u {vhi})
xp d g s s sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=200
.control
set num_threads=1
alterparam vin=2.1
alterparam vlo=0.501256
alterparam vhi=0.997262
reset
option temp=-40
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG ss t=-40 vin=2.1 dvg=0.496 qg=$&qg"
alterparam vin=3.3
alterparam vlo=1.81237
alterparam vhi=2.2288
reset
option temp=-40
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG ss t=-40 vin=3.3 dvg=0.416 qg=$&qg"
alterparam vin=2.1
alterparam vlo=0.52565
alterparam vhi=1.12334
reset
option temp=27
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG ss t=27 vin=2.1 dvg=0.598 qg=$&qg"
alterparam vin=3.3
alterparam vlo=1.87632
alterparam vhi=2.35629
reset
option temp=27
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG ss t=27 vin=3.3 dvg=0.480 qg=$&qg"
alterparam vin=2.1
alterparam vlo=0.552043
alterparam vhi=1.30699
reset
option temp=125
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG ss t=125 vin=2.1 dvg=0.755 qg=$&qg"
alterparam vin=3.3
alterparam vlo=1.97822
alterparam vhi=2.54242
reset
option temp=125
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG ss t=125 vin=3.3 dvg=0.564 qg=$&qg"

.endc
.end
