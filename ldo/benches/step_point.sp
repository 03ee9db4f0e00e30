letra_ldo load step 0.1 to 10 mA with a 1 us edge, 1.8 V setting
.include header.spice
.include sizes.spice
.include letra_ldo.spice

.param vin=2.1 cl=0
vin VIN 0 {vin}
vref VREF 0 0.6
ven EN 0 {vin}
vsel SEL 0 0
vtrim3 TRIM3 0 {vin}
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0
iload VOUT 0 pwl(0 0.1m 2u 0.1m 3u 10m)
cload VOUT 0 {cl}
xdut VIN 0 VOUT VOUT VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3 letra_ldo

.control
set num_threads=1
tran 2n 10u
meas tran before find v(vout) at=1.99u
meas tran lowest min v(vout) from=2u to=10u
let undershoot_mv = (before - lowest) * 1e3
print undershoot_mv
.endc
.end
