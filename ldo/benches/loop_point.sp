letra_ldo loop gain at one point, Tian probe between VOUT and VSENSE
.include header.spice
.include sizes.spice
.include letra_ldo.spice

.param vin=3.3 load=0 cl=100p sel=0 vac=1 iac=0
vin VIN 0 {vin}
vref VREF 0 0.6
ven EN 0 {vin}
vsel SEL 0 {sel*vin}
vtrim3 TRIM3 0 {vin}
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0
iload VOUT 0 {load}
cload VOUT 0 {cl}
vprobe VOUT VSENSE dc 0 ac {vac}
iprobe 0 VOUT dc 0 ac {iac}
xdut VIN 0 VOUT VSENSE VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3 letra_ldo

* Two AC runs, a voltage and then a current injected at the probe, combined by Tian's formula.
* The sweep starts far below the dominant pole, so the unwrapped phase starts at 0 deg.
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
let loop = -1/(1-1/d)
let gain = abs(loop)
let phase = 180/pi*cph(loop)
meas ac ugf_hz when gain=1 fall=1
meas ac phase_at find phase at=ugf_hz
let pm_deg = 180 + phase_at
let a0_db = db(gain[0])
print pm_deg a0_db
.endc
.end
