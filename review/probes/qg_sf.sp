pass array gate charge probe: pfet_g5v0d10v5 5 um x 0.5 um, 200 fingers, drain at 1.8 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.param vin=2.1 vlo=0.5 vhi=1.3
vs s 0 {vin}
vd d 0 1.8
vg g 0 pwl(0 {vlo} 1u {vhi} 2u {vhi})
xp d g s s sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 m=200
.control
set num_threads=1
alterparam vin=2.1
alterparam vlo=0.462515
alterparam vhi=0.953945
reset
option temp=-40
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG sf t=-40 vin=2.1 dvg=0.491 qg=$&qg"
alterparam vin=3.3
alterparam vlo=1.77433
alterparam vhi=2.18757
reset
option temp=-40
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG sf t=-40 vin=3.3 dvg=0.413 qg=$&qg"
alterparam vin=2.1
alterparam vlo=0.489878
alterparam vhi=1.07979
reset
option temp=27
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG sf t=27 vin=2.1 dvg=0.590 qg=$&qg"
alterparam vin=3.3
alterparam vlo=1.83888
alterparam vhi=2.31479
reset
option temp=27
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG sf t=27 vin=3.3 dvg=0.476 qg=$&qg"
alterparam vin=2.1
alterparam vlo=0.521772
alterparam vhi=1.26267
reset
option temp=125
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG sf t=125 vin=2.1 dvg=0.741 qg=$&qg"
alterparam vin=3.3
alterparam vlo=1.94149
alterparam vhi=2.50008
reset
option temp=125
tran 5n 1u
meas tran qg integ i(vg) from=0 to=1u
echo "QG sf t=125 vin=3.3 dvg=0.559 qg=$&qg"

.endc
.end
