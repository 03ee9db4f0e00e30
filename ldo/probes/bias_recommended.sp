* letra_ldo bias: PTAT beta multiplier plus a VSG/R core, summed into the PB diode
*
* Unit device: pfet_g5v0d10v5, W 8 um, L 4 um, source at VIN, gate at PB, 2 uA at tt and 27 C.
*
* About a fifth of the PB current is PTAT and the rest is VSG/R, so their temperature slopes
* cancel. The VSG/R loop has one high-impedance node (vsg_sense), and sense_filter makes it the
* dominant pole. Without it the loop is unstable.

.subckt letra_ldo_bias VIN GND EN ENB PB

* PTAT core
* narrow diode
xptat_diode ptat_gate ptat_gate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
* wide device, 8 times, in its own well
xptat_wide ptat_mirror ptat_gate ptat_source ptat_source sky130_fd_pr__pfet_g5v0d10v5 w=160 l=4
* PTAT resistor
xptat_resistor VIN ptat_source GND sky130_fd_pr__res_high_po w=0.35 l=525
* NMOS mirror diode
xptat_sink_diode ptat_mirror ptat_mirror GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
* NMOS mirror output
xptat_sink ptat_gate ptat_mirror GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8

* VSG/R core
* VSG resistor
xvsg_resistor VIN vsg_sense GND sky130_fd_pr__res_high_po w=0.35 l=1260
* sense device
xvsg_sense vsg_drain vsg_sense VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
* sense current diode
xvsg_drain_diode vsg_drain vsg_drain GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2
* sense current copy
xvsg_drain_copy vsg_gate vsg_drain GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2
* PTAT reference into the difference node
xvsg_reference vsg_gate ptat_gate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=32 l=4
* difference diode
xvsg_gate_diode vsg_gate vsg_gate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2
* resistor sink, 10 times
xvsg_sink vsg_sense vsg_gate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
* sense_filter, native gate capacitor to VIN
xsense_filter vsg_sense VIN vsg_sense GND sky130_fd_pr__nfet_05v0_nvt w=20 l=20

* output
* PTAT share
xout_ptat PB ptat_mirror GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
* VSG/R share
xout_vsg PB vsg_gate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
* PB diode, half a unit
xout_diode PB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4

* start-up
* copy of the PB current
xstart_copy startup_copy PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
* copy diode
xstart_copy_diode startup_copy startup_copy GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8
* comparator pull-down, 6 times
xstart_sense startup_kick startup_copy GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.52 l=8
* weak pull-up stack
xstart_weak1 stack1 ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstart_weak2 stack2 ENB stack1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstart_weak3 stack3 ENB stack2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstart_weak4 stack4 ENB stack3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstart_weak5 stack5 ENB stack4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstart_weak6 stack6 ENB stack5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstart_weak7 stack7 ENB stack6 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstart_weak8 startup_kick ENB stack7 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
* kick
xstart_kick ptat_gate startup_kick GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10

* enable
* PB to VIN
xenable_pb PB EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
* PTAT gate to VIN
xenable_ptat ptat_gate EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
* PTAT mirror to ground
xdisable_mirror ptat_mirror ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* VSG gate to ground
xdisable_vsg vsg_gate ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
* kick gate to ground
xdisable_kick startup_kick ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5

.ends letra_ldo_bias
