letra_ldo loop gain at one point, Tian probe between VOUT and VSENSE
.param vac=1 iac=0
vin VIN 0 {vin}
vref VREF 0 0.6
ven EN VIN 0
vsel SEL 0 {sel*vin}
vtrim3 TRIM3 VIN 0
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0
iload VOUT 0 {load}
cload VOUT 0 {cload}
vprobe VOUT VSENSE dc 0 ac {vac}
iprobe 0 VOUT dc 0 ac {iac}
xdut VIN 0 VOUT VSENSE VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3 letra_ldo

* vin, sel, load and cload come from the caller. The probe and its formula are those of loop.sp,
* with the sweep at 40 points a decade for one case.
.control
set num_threads=1
ac dec 40 1e-3 1e11
set first = $curplot
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1e-3 1e11
let vx1 = {$first}.v(vout)
let ix1 = {$first}.i(vprobe)
let d = 2*(ix1*v(vout) - vx1*i(vprobe)) + vx1 + i(vprobe)
let lg = -1/(1-1/d)
let gain = abs(lg)
let phase = 180/pi*cph(lg)
meas ac ugf_hz when gain=1 fall=1
meas ac at find phase at=ugf_hz
let pm_deg = 180 + at
if pm_deg > 180
  let pm_deg = pm_deg - 360
end
print pm_deg
.endc
.end
