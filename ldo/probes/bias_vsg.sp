letra_ldo bias candidate vsg (threshold-referenced VSG/R core), operating points enabled and disabled
* corner.spice is written per run by ldo/probes/bias.py
.include corner.spice

* the VSG/R core of the recommended circuit on its own, with its reference current
* taken from PB; start-up and enable as in the recommended circuit, kicking PB
.subckt letra_ldo_bias_vsg VIN GND EN ENB PB
* VSG/R core
xvsg_resistor VIN vsg_sense GND sky130_fd_pr__res_high_po w=0.35 l=1060
xvsg_sense vsg_drain vsg_sense VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
xvsg_drain_diode vsg_drain vsg_drain GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2
xvsg_drain_copy vsg_gate vsg_drain GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2
xvsg_reference vsg_gate PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=4
xvsg_gate_diode vsg_gate vsg_gate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2
xvsg_sink vsg_sense vsg_gate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xsense_filter vsg_sense VIN vsg_sense GND sky130_fd_pr__nfet_05v0_nvt w=20 l=20
* output
xout_vsg PB vsg_gate GND GND sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xout_diode PB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
* start-up
xstart_copy startup_copy PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8
xstart_copy_diode startup_copy startup_copy GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8
xstart_sense startup_kick startup_copy GND GND sky130_fd_pr__nfet_g5v0d10v5 w=2.52 l=8
xstart_weak1 stack1 ENB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstart_weak2 stack2 ENB stack1 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstart_weak3 stack3 ENB stack2 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstart_weak4 stack4 ENB stack3 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstart_weak5 stack5 ENB stack4 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstart_weak6 stack6 ENB stack5 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstart_weak7 stack7 ENB stack6 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstart_weak8 startup_kick ENB stack7 VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
xstart_kick PB startup_kick GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10
* enable
xenable_pb PB EN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
xdisable_vsg vsg_gate ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
xdisable_kick startup_kick ENB GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends letra_ldo_bias_vsg

vin vin 0 2.1
ven en 0 2.1
venb enb 0 0
vblock vin block_supply 0
xbias block_supply 0 en enb pb letra_ldo_bias_vsg

* unit device into a 0 V meter
xunit unit pb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
vunit unit 0 0

.control
set num_threads=1
foreach supply 2.1 3.3
  alter vin dc=$supply
  alter ven dc=$supply
  alter venb dc=0
  op
  let unit_a = i(vunit)
  let block_a = i(vblock)
  let startup_a = @m.xbias.xstart_copy.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xbias.xstart_weak8.msky130_fd_pr__pfet_g5v0d10v5[id]
  echo "on vin=$supply unit=$&unit_a block=$&block_a startup=$&startup_a"
  alter ven dc=0
  alter venb dc=$supply
  op
  let unit_a = i(vunit)
  let block_a = i(vblock)
  echo "off vin=$supply unit=$&unit_a block=$&block_a"
end
.endc
.end
