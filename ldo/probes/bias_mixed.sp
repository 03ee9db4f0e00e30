letra_ldo bias candidate mixed (PTAT plus VSG/R), operating points enabled and disabled
* corner.spice is written per run by ldo/probes/bias.py
.include corner.spice
.include bias_recommended.sp

vin vin 0 2.1
ven en 0 2.1
venb enb 0 0
vblock vin block_supply 0
xbias block_supply 0 en enb pb letra_ldo_bias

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
