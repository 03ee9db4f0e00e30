letra_ldo bias start-up from a VIN ramp of 10 us, EN tied to VIN
* corner.spice and case.spice (.param supply) are written per run by ldo/probes/bias.py
.include corner.spice
.include case.spice
.include bias_recommended.sp

vin vin 0 pwl(0 0 10u {supply})
venb enb 0 0
vblock vin block_supply 0
xbias block_supply 0 vin enb pb letra_ldo_bias

* unit device into a 0 V meter
xunit unit pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
vunit unit 0 0

.control
set num_threads=1
* trapezoidal integration rings in the meter current, so gear is used
option method=gear
tran 10n 40u 0 20n
let unit_a = i(vunit)
wrdata wave.txt unit_a
let level = 0.9 * unit_a[length(unit_a) - 1]
meas tran reach when unit_a=$&level rise=1
echo "reach t=$&reach"
.endc
.end
