letra_ldo events at no load: EN start-up and steps of VIN between 2.1 and 3.3 V
.param sel=0 low=2.1 high=3.3 startup=1
* EN hangs from VIN through ven, so it follows VIN in the line steps and starts 3.3 V below it at start-up
vin VIN 0 pwl(0 {startup ? high : low} 2u {startup ? high : low} 3u {high} 42u {high} 43u {startup ? high : low})
ven VIN EN pwl(0 {startup ? high : 0} 2u {startup ? high : 0} 2.01u 0)
vref VREF 0 0.6
vsel SEL 0 {sel*high}
vtrim3 TRIM3 0 {high}
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0
cload VOUT 0 {cload}
xdut VIN 0 VOUT VOUT VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3 letra_ldo

* Start-up: EN rises in 10 ns at 2 us with VIN at 3.3 V, and VOUT's highest point in the next 40 us is printed.
* Line steps: VIN rises from 2.1 to 3.3 V in 1 us at 2 us and falls back at 42 us; the rise above VOUT
* before the rising edge and the dip below VOUT before the falling edge are printed.
.control
set num_threads=1
option method=gear
foreach s 0 1
  alterparam sel=$s
  alterparam startup=1
  reset
  tran 20n 42u
  meas tran startup_peak_v max v(vout) from=2u to=42u
  print startup_peak_v
  destroy all
  alterparam startup=0
  reset
  tran 20n 82u
  meas tran before_rise find v(vout) at=1.99u
  meas tran highest max v(vout) from=2u to=42u
  meas tran before_fall find v(vout) at=41.99u
  meas tran lowest min v(vout) from=42u to=82u
  let line_rise_mv = (highest - before_rise) * 1e3
  print line_rise_mv
  let line_dip_mv = (before_fall - lowest) * 1e3
  print line_dip_mv
  destroy all
end
.endc
.end
