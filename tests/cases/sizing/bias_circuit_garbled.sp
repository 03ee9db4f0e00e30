* garbled copy of a bias circuit for the sizing tests
.subckt letra_ldo_bias VIN GND EN ENB PB
xptat_diode ptat_gate ptat_gate VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2o l=4
.ends letra_ldo_bias
