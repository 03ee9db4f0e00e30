letra_ldo step bench: load step 0.1 to 10 mA and back, 1 us edges
.param vin=2.1 sel=0
vin VIN 0 {vin}
vref VREF 0 0.6
ven EN 0 {vin}
vsel SEL 0 {sel*vin}
vtrim3 TRIM3 0 {vin}
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0
iload VOUT 0 pwl(0 0.1m 2u 0.1m 3u 10m 20u 10m 21u 0.1m)
cload VOUT 0 {cload}
xdut VIN 0 VOUT VOUT VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3 letra_ldo

* Each edge gets 18 us, which holds the slowest settling seen at any corner with room to spare.
* Gear integration, because the trapezoidal rule rings on the gate node after the edges.
.control
set num_threads=1
option method=gear
foreach s 0 1
  foreach v 2.1 3.3
    alterparam sel=$s
    alterparam vin=$v
    reset
    tran 20n 38u
    meas tran before find v(vout) at=1.99u
    meas tran lowest min v(vout) from=2u to=20u
    meas tran loaded find v(vout) at=19.99u
    meas tran final find v(vout) at=37.9u
    meas tran highest max v(vout) from=20u to=38u
    let undershoot_mv = (before - lowest) * 1e3
    print undershoot_mv
    let overshoot_mv = (highest - final) * 1e3
    print overshoot_mv
    let rising = abs(v(vout) - loaded) - 0.001 * loaded
    meas tran rise_end when rising=0 fall=last from=2u to=20u
    let settle_us = (rise_end - 2u) * 1e6
    print settle_us
    let falling = abs(v(vout) - final) - 0.001 * final
    meas tran fall_end when falling=0 fall=last from=20u to=38u
    let settle_us = (fall_end - 20u) * 1e6
    print settle_us
    destroy all
  end
end
.endc
.end
