* Stand-in for an extracted cascode mirror: kit devices only, every gate on IN, ratio 2.
* A third output finger, M2c under M4c, makes the output 50 % high by hand.
.subckt letra_mirror_standin_p_extra IN OUT S B
XM1 mid_ref IN S B sky130_fd_pr__pfet_01v8 w=2 l=1
XM2a mid_out IN S B sky130_fd_pr__pfet_01v8 w=2 l=1
XM2b mid_out IN S B sky130_fd_pr__pfet_01v8 w=2 l=1
XM2c mid_out IN S B sky130_fd_pr__pfet_01v8 w=2 l=1
XM3 IN IN mid_ref B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM4a OUT IN mid_out B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM4b OUT IN mid_out B sky130_fd_pr__pfet_01v8 w=2 l=0.5
XM4c OUT IN mid_out B sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends
