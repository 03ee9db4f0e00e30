# xschem settings of the letra_ldo schematics, on top of the kit's
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# The netlist of the top is a subcircuit, so a bench can instantiate it.
set top_is_subckt 1

# The kit's settings open a TCP port for a waveform viewer. We close it, so parallel batch runs never collide.
set bespice_listen_port {}
