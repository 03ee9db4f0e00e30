letra_ldo shutdown bench: VIN current and pass gate after EN falls, no load
.param vin=3.3 sel=0
vin VIN 0 {vin}
vref VREF 0 0.6
ven EN 0 pwl(0 {vin} 10u {vin} 10.01u 0)
vsel SEL 0 {sel*vin}
vtrim3 TRIM3 0 {vin}
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0
cload VOUT 0 {cload}
xdut VIN 0 VOUT VOUT VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3 letra_ldo

* The run starts from the enabled operating point and EN falls at 10 us. A node left floating by
* the shutdown has no DC value of its own, so both figures are averaged 290 to 299 us after the edge.
.control
set num_threads=1
option method=gear
foreach s 0 1
  alterparam sel=$s
  reset
  tran 100n 309u
  meas tran supply avg i(vin) from=300u to=309u
  meas tran gate avg v(xdut.pg) from=300u to=309u
  meas tran rail avg v(vin) from=300u to=309u
  let shutdown_ua = -supply * 1e6
  print shutdown_ua
  let pg_below_vin_mv = (rail - gate) * 1e3
  print pg_below_vin_mv
  destroy all
end
.endc
.end
