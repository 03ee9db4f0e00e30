letra_ldo dc bench: dropout, quiescent current, line and load regulation
.param vin=3.3 load=0 sel=0
vin VIN 0 {vin}
vref VREF 0 0.6
* EN and TRIM3 sit on VIN itself, so they follow the supply in the dropout sweep
ven EN VIN 0
vsel SEL 0 {sel*vin}
vtrim3 TRIM3 VIN 0
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0
iload VOUT 0 {load}
xdut VIN 0 VOUT VOUT VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3 letra_ldo

* Regulation is printed as a magnitude; its sign is in the datasheet.
.control
set num_threads=1

* quiescent current at no load
foreach s 0 1
  foreach v 2.1 3.3
    alterparam sel=$s
    alterparam vin=$v
    alterparam load=0
    reset
    op
    let iq_ua = -i(vin) * 1e6
    print iq_ua
  end
end

* line regulation at 1 mA
foreach s 0 1
  alterparam sel=$s
  alterparam load=1m
  alterparam vin=2.1
  reset
  op
  let low = v(vout)
  set low = "$&low"
  alterparam vin=3.3
  reset
  op
  let line_mv_per_v = abs(v(vout) - $low) / 1.2 * 1e3
  print line_mv_per_v
end

* load regulation from 0 to 10 mA
foreach s 0 1
  foreach v 2.1 3.3
    alterparam sel=$s
    alterparam vin=$v
    alterparam load=0
    reset
    op
    let light = v(vout)
    set light = "$&light"
    alterparam load=10m
    reset
    op
    let load_mv_per_ma = abs(v(vout) - $light) * 1e3 / 10
    print load_mv_per_ma
  end
end

* dropout at 10 mA, 1.8 V: VIN minus VOUT where VOUT is 1 % below its value at VIN 3.3 V
alterparam sel=0
alterparam load=10m
alterparam vin=3.3
reset
op
let target = 0.99 * v(vout)
set target = "$&target"
dc vin 1.8 2.6 0.002
meas dc vin_at find v(vin) when v(vout)=$target rise=1
let dropout_mv = (vin_at - $target) * 1e3
print dropout_mv
.endc
.end
