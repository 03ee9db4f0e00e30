Passive probe of res_high_po units at 1 V and cap_mim_m3_1 at 1 MHz
.include header.spice

* res_high_po units, each with its own ammeter
vr r 0 dc 1.0
vaw0p35l1 r aw0p35l1 0
xw0p35l1 aw0p35l1 0 0 sky130_fd_pr__res_high_po w=0.35 l=1
vaw0p35l2 r aw0p35l2 0
xw0p35l2 aw0p35l2 0 0 sky130_fd_pr__res_high_po w=0.35 l=2
vaw0p35l4 r aw0p35l4 0
xw0p35l4 aw0p35l4 0 0 sky130_fd_pr__res_high_po w=0.35 l=4
vaw0p35l8 r aw0p35l8 0
xw0p35l8 aw0p35l8 0 0 sky130_fd_pr__res_high_po w=0.35 l=8
vaw0p69l1 r aw0p69l1 0
xw0p69l1 aw0p69l1 0 0 sky130_fd_pr__res_high_po w=0.69 l=1
vaw0p69l2 r aw0p69l2 0
xw0p69l2 aw0p69l2 0 0 sky130_fd_pr__res_high_po w=0.69 l=2
vaw0p69l4 r aw0p69l4 0
xw0p69l4 aw0p69l4 0 0 sky130_fd_pr__res_high_po w=0.69 l=4
vaw0p69l8 r aw0p69l8 0
xw0p69l8 aw0p69l8 0 0 sky130_fd_pr__res_high_po w=0.69 l=8

* cap_mim_m3_1 squares
vc c 0 dc 0 ac 1
vas5 c as5 0
xs5 as5 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
vas10 c as10 0
xs10 as10 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vas20 c as20 0
xs20 as20 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.control
set num_threads=1
op
let iw0p35l1 = i(vaw0p35l1)
echo "PROBE res 0.35 1 $&iw0p35l1"
let iw0p35l2 = i(vaw0p35l2)
echo "PROBE res 0.35 2 $&iw0p35l2"
let iw0p35l4 = i(vaw0p35l4)
echo "PROBE res 0.35 4 $&iw0p35l4"
let iw0p35l8 = i(vaw0p35l8)
echo "PROBE res 0.35 8 $&iw0p35l8"
let iw0p69l1 = i(vaw0p69l1)
echo "PROBE res 0.69 1 $&iw0p69l1"
let iw0p69l2 = i(vaw0p69l2)
echo "PROBE res 0.69 2 $&iw0p69l2"
let iw0p69l4 = i(vaw0p69l4)
echo "PROBE res 0.69 4 $&iw0p69l4"
let iw0p69l8 = i(vaw0p69l8)
echo "PROBE res 0.69 8 $&iw0p69l8"
ac lin 1 1e6 1e6
let cs5 = imag(i(vas5))/(2*pi*1e6)
let gs5 = real(i(vas5))
echo "PROBE mim 5 5 $&cs5 $&gs5"
let cs10 = imag(i(vas10))/(2*pi*1e6)
let gs10 = real(i(vas10))
echo "PROBE mim 10 10 $&cs10 $&gs10"
let cs20 = imag(i(vas20))/(2*pi*1e6)
let gs20 = real(i(vas20))
echo "PROBE mim 20 20 $&cs20 $&gs20"
.endc
.end
