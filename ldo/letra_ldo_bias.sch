v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bias} 40 -740 0 0 0.4 0.4 {}
T {A PTAT beta multiplier and a VSG/R loop add their currents into the PB diode, and their opposite
temperature slopes cancel. The start-up pulls ptat_gate down until the copy of the PB current
overcomes the weak pull-up stack.} 40 -690 0 0 0.25 0.25 {}
T {PTAT core} 300 -580 0 0 0.3 0.3 {}
T {VSG/R core} 1250 -580 0 0 0.3 0.3 {}
T {Output} 200 320 0 0 0.3 0.3 {}
T {Start-up} 1500 320 0 0 0.3 0.3 {}
T {Enable} 200 1380 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -480 2 0 {name=p_VIN lab=VIN}
C {devices/iopin.sym} 40 260 2 0 {name=p_GND lab=GND}
C {devices/ipin.sym} 40 1440 0 0 {name=p_EN lab=EN}
C {devices/ipin.sym} 40 1480 0 0 {name=p_ENB lab=ENB}
C {devices/opin.sym} 1060 900 0 0 {name=p_PB lab=PB}
N 40 -480 400 -480 {lab=VIN}
N 400 -480 700 -480 {lab=VIN}
N 700 -480 1700 -480 {lab=VIN}
N 1700 -480 2400 -480 {lab=VIN}
N 2400 -480 2900 -480 {lab=VIN}
N 40 260 400 260 {lab=GND}
N 400 260 700 260 {lab=GND}
N 700 260 1700 260 {lab=GND}
N 1700 260 2400 260 {lab=GND}
N 2400 260 2900 260 {lab=GND}
N 2900 260 3500 260 {lab=GND}
N 400 -480 400 -290 {lab=VIN}
N 700 -480 700 -420 {lab=VIN}
N 700 -360 700 -325 {lab=ptat_source}
N 700 -325 700 -290 {lab=ptat_source}
N 440 -260 550 -260 {lab=ptat_gate}
N 550 -260 660 -260 {lab=ptat_gate}
N 550 -260 550 -170 {lab=ptat_gate}
N 400 -170 550 -170 {lab=ptat_gate}
N 400 -230 400 -170 {lab=ptat_gate}
N 400 -170 400 -60 {lab=ptat_gate}
N 400 -60 400 100 {lab=ptat_gate}
N 700 -230 700 -120 {lab=ptat_mirror}
N 700 -120 700 30 {lab=ptat_mirror}
N 700 30 700 100 {lab=ptat_mirror}
N 700 30 550 30 {lab=ptat_mirror}
N 550 30 550 130 {lab=ptat_mirror}
N 440 130 550 130 {lab=ptat_mirror}
N 550 130 660 130 {lab=ptat_mirror}
N 400 160 400 260 {lab=GND}
N 700 160 700 260 {lab=GND}
C {sky130_fd_pr/res_high_po.sym} 700 -390 2 1 {name=Rptat W=\{bias_ptat_resistor_w\} L=\{bias_ptat_resistor_l\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 -390 0 0 {name=l_ptat_resistor_B lab=GND}
C {devices/lab_pin.sym} 700 -325 0 0 {name=l_ptat_source lab=ptat_source}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -260 0 1 {name=Mptat_diode W=\{bias_ptat_diode_w\} L=\{bias_ptat_diode_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 400 -260 0 0 {name=l_ptat_diode_B lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -260 0 0 {name=Mptat_wide W=\{bias_ptat_wide_w\} L=\{bias_ptat_wide_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 700 -260 0 1 {name=l_ptat_wide_B lab=ptat_source}
C {devices/lab_pin.sym} 400 -60 0 0 {name=l_ptat_gate lab=ptat_gate}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 420 130 0 1 {name=Mptat_sink W=\{bias_ptat_sink_w\} L=\{bias_ptat_sink_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 400 130 0 0 {name=l_ptat_sink_B lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 130 0 0 {name=Mptat_sink_diode W=\{bias_ptat_sink_diode_w\} L=\{bias_ptat_sink_diode_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 700 130 0 1 {name=l_ptat_sink_diode_B lab=GND}
C {devices/lab_pin.sym} 700 -120 0 1 {name=l_ptat_mirror lab=ptat_mirror}
N 1300 -70 1700 -70 {lab=vsg_sense}
N 1300 -10 1700 -10 {lab=vsg_sense}
N 1700 -480 1700 -420 {lab=VIN}
N 1700 -360 1700 -260 {lab=vsg_sense}
N 1700 -260 1700 -70 {lab=vsg_sense}
N 1700 -70 1700 -10 {lab=vsg_sense}
N 1700 -10 1700 100 {lab=vsg_sense}
N 1700 -260 2360 -260 {lab=vsg_sense}
N 1700 160 1700 260 {lab=GND}
N 2400 -480 2400 -290 {lab=VIN}
N 2400 -230 2400 -100 {lab=vsg_drain}
N 2400 -100 2400 30 {lab=vsg_drain}
N 2400 30 2400 100 {lab=vsg_drain}
N 2400 30 2560 30 {lab=vsg_drain}
N 2560 30 2560 130 {lab=vsg_drain}
N 2440 130 2560 130 {lab=vsg_drain}
N 2560 130 2860 130 {lab=vsg_drain}
N 2900 -480 2900 -290 {lab=VIN}
N 2900 -230 2900 -60 {lab=vsg_gate}
N 2900 -60 2900 100 {lab=vsg_gate}
N 2900 -60 3360 -60 {lab=vsg_gate}
N 3360 -60 3500 -60 {lab=vsg_gate}
N 3500 -60 3500 100 {lab=vsg_gate}
N 3360 -60 3360 130 {lab=vsg_gate}
N 3360 130 3460 130 {lab=vsg_gate}
N 2400 160 2400 260 {lab=GND}
N 2900 160 2900 260 {lab=GND}
N 3500 160 3500 260 {lab=GND}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1280 -40 0 0 {name=Msense_filter W=\{bias_sense_filter_w\} L=\{bias_sense_filter_l\} nf=1 mult=1 model=nfet_05v0_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -40 0 0 {name=l_sense_filter_G lab=VIN}
C {devices/lab_pin.sym} 1300 -40 0 1 {name=l_sense_filter_B lab=GND}
C {sky130_fd_pr/res_high_po.sym} 1700 -390 2 1 {name=Rvsg W=\{bias_vsg_resistor_w\} L=\{bias_vsg_resistor_l\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -390 0 0 {name=l_vsg_resistor_B lab=GND}
C {devices/lab_pin.sym} 1700 -260 0 0 {name=l_vsg_sense lab=vsg_sense}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1680 130 0 0 {name=Mvsg_sink W=\{bias_vsg_sink_w\} L=\{bias_vsg_sink_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1660 130 0 0 {name=l_vsg_sink_G lab=vsg_gate}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l_vsg_sink_B lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2380 -260 0 0 {name=Mvsg_sense W=\{bias_vsg_sense_w\} L=\{bias_vsg_sense_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -260 0 1 {name=l_vsg_sense_B lab=VIN}
C {devices/lab_pin.sym} 2400 -100 0 1 {name=l_vsg_drain lab=vsg_drain}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 130 0 1 {name=Mvsg_drain_diode W=\{bias_vsg_drain_diode_w\} L=\{bias_vsg_drain_diode_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2400 130 0 0 {name=l_vsg_drain_diode_B lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2880 130 0 0 {name=Mvsg_drain_copy W=\{bias_vsg_drain_copy_w\} L=\{bias_vsg_drain_copy_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2900 130 0 1 {name=l_vsg_drain_copy_B lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2880 -260 0 0 {name=Mvsg_reference W=\{bias_vsg_reference_w\} L=\{bias_vsg_reference_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2860 -260 0 0 {name=l_vsg_reference_G lab=ptat_gate}
C {devices/lab_pin.sym} 2900 -260 0 1 {name=l_vsg_reference_B lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3480 130 0 0 {name=Mvsg_gate_diode W=\{bias_vsg_gate_diode_w\} L=\{bias_vsg_gate_diode_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 3500 130 0 1 {name=l_vsg_gate_diode_B lab=GND}
C {devices/lab_pin.sym} 3500 -60 0 1 {name=l_vsg_gate lab=vsg_gate}
C {devices/lab_pin.sym} 200 400 0 0 {name=l_row2_VIN lab=VIN}
C {devices/lab_pin.sym} 200 1280 0 0 {name=l_row2_GND lab=GND}
N 200 400 400 400 {lab=VIN}
N 400 400 900 400 {lab=VIN}
N 900 400 1700 400 {lab=VIN}
N 1700 400 2000 400 {lab=VIN}
N 200 1280 400 1280 {lab=GND}
N 400 1280 900 1280 {lab=GND}
N 900 1280 1700 1280 {lab=GND}
N 1700 1280 2000 1280 {lab=GND}
N 2000 1280 2500 1280 {lab=GND}
N 400 400 400 570 {lab=VIN}
N 900 400 900 570 {lab=VIN}
N 1700 400 1700 570 {lab=VIN}
N 2000 400 2000 430 {lab=VIN}
N 400 1190 400 1280 {lab=GND}
N 900 1190 900 1280 {lab=GND}
N 1700 1190 1700 1280 {lab=GND}
N 2000 1190 2000 1280 {lab=GND}
N 2500 1190 2500 1280 {lab=GND}
N 400 630 400 690 {lab=PB}
N 400 690 300 690 {lab=PB}
N 300 690 300 600 {lab=PB}
N 300 600 360 600 {lab=PB}
N 400 690 400 900 {lab=PB}
N 400 900 400 1130 {lab=PB}
N 400 900 900 900 {lab=PB}
N 900 630 900 900 {lab=PB}
N 900 900 900 1130 {lab=PB}
N 900 900 1060 900 {lab=PB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 600 0 0 {name=Mout_diode W=\{bias_out_diode_w\} L=\{bias_out_diode_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 400 600 0 1 {name=l_out_diode_B lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 600 0 0 {name=Menable_pb W=\{bias_enable_pb_w\} L=\{bias_enable_pb_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 600 0 0 {name=l_enable_pb_G lab=EN}
C {devices/lab_pin.sym} 900 600 0 1 {name=l_enable_pb_B lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 1160 0 0 {name=Mout_ptat W=\{bias_out_ptat_w\} L=\{bias_out_ptat_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 360 1160 0 0 {name=l_out_ptat_G lab=ptat_mirror}
C {devices/lab_pin.sym} 400 1160 0 1 {name=l_out_ptat_B lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 1160 0 0 {name=Mout_vsg W=\{bias_out_vsg_w\} L=\{bias_out_vsg_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 1160 0 0 {name=l_out_vsg_G lab=vsg_gate}
C {devices/lab_pin.sym} 900 1160 0 1 {name=l_out_vsg_B lab=GND}
N 1700 630 1700 800 {lab=startup_copy}
N 1700 800 1700 1060 {lab=startup_copy}
N 1700 1060 1700 1130 {lab=startup_copy}
N 1700 1060 1800 1060 {lab=startup_copy}
N 1800 1060 1800 1160 {lab=startup_copy}
N 1740 1160 1800 1160 {lab=startup_copy}
N 1800 1160 1960 1160 {lab=startup_copy}
N 2000 1050 2000 1090 {lab=startup_kick}
N 2000 1090 2000 1130 {lab=startup_kick}
N 2000 1090 2400 1090 {lab=startup_kick}
N 2400 1090 2400 1160 {lab=startup_kick}
N 2400 1160 2460 1160 {lab=startup_kick}
N 2500 1130 2500 1080 {lab=ptat_gate}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1680 600 0 0 {name=Mstart_copy W=\{bias_start_copy_w\} L=\{bias_start_copy_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l_start_copy_G lab=PB}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l_start_copy_B lab=VIN}
C {devices/lab_pin.sym} 1700 800 0 0 {name=l_startup_copy lab=startup_copy}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1720 1160 0 1 {name=Mstart_copy_diode W=\{bias_start_copy_diode_w\} L=\{bias_start_copy_diode_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1160 0 0 {name=l_start_copy_diode_B lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1980 1160 0 0 {name=Mstart_sense W=\{bias_start_sense_w\} L=\{bias_start_sense_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1160 0 1 {name=l_start_sense_B lab=GND}
C {devices/lab_pin.sym} 2000 1090 0 0 {name=l_startup_kick lab=startup_kick}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2480 1160 0 0 {name=Mstart_kick W=\{bias_start_kick_w\} L=\{bias_start_kick_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1160 0 1 {name=l_start_kick_B lab=GND}
C {devices/lab_pin.sym} 2500 1080 0 1 {name=l_start_kick_D lab=ptat_gate}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 460 0 0 {name=Mstart_weak1 W=\{bias_start_weak1_w\} L=\{bias_start_weak1_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1960 460 0 0 {name=l_start_weak1_G lab=ENB}
C {devices/lab_pin.sym} 2000 460 0 1 {name=l_start_weak1_B lab=VIN}
N 2000 490 2000 500 {lab=stack1}
N 2000 500 2000 510 {lab=stack1}
C {devices/lab_pin.sym} 2000 500 0 1 {name=l_stack1 lab=stack1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 540 0 0 {name=Mstart_weak2 W=\{bias_start_weak2_w\} L=\{bias_start_weak2_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1960 540 0 0 {name=l_start_weak2_G lab=ENB}
C {devices/lab_pin.sym} 2000 540 0 1 {name=l_start_weak2_B lab=VIN}
N 2000 570 2000 580 {lab=stack2}
N 2000 580 2000 590 {lab=stack2}
C {devices/lab_pin.sym} 2000 580 0 1 {name=l_stack2 lab=stack2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 620 0 0 {name=Mstart_weak3 W=\{bias_start_weak3_w\} L=\{bias_start_weak3_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1960 620 0 0 {name=l_start_weak3_G lab=ENB}
C {devices/lab_pin.sym} 2000 620 0 1 {name=l_start_weak3_B lab=VIN}
N 2000 650 2000 660 {lab=stack3}
N 2000 660 2000 670 {lab=stack3}
C {devices/lab_pin.sym} 2000 660 0 1 {name=l_stack3 lab=stack3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 700 0 0 {name=Mstart_weak4 W=\{bias_start_weak4_w\} L=\{bias_start_weak4_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1960 700 0 0 {name=l_start_weak4_G lab=ENB}
C {devices/lab_pin.sym} 2000 700 0 1 {name=l_start_weak4_B lab=VIN}
N 2000 730 2000 740 {lab=stack4}
N 2000 740 2000 750 {lab=stack4}
C {devices/lab_pin.sym} 2000 740 0 1 {name=l_stack4 lab=stack4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 780 0 0 {name=Mstart_weak5 W=\{bias_start_weak5_w\} L=\{bias_start_weak5_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1960 780 0 0 {name=l_start_weak5_G lab=ENB}
C {devices/lab_pin.sym} 2000 780 0 1 {name=l_start_weak5_B lab=VIN}
N 2000 810 2000 820 {lab=stack5}
N 2000 820 2000 830 {lab=stack5}
C {devices/lab_pin.sym} 2000 820 0 1 {name=l_stack5 lab=stack5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 860 0 0 {name=Mstart_weak6 W=\{bias_start_weak6_w\} L=\{bias_start_weak6_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1960 860 0 0 {name=l_start_weak6_G lab=ENB}
C {devices/lab_pin.sym} 2000 860 0 1 {name=l_start_weak6_B lab=VIN}
N 2000 890 2000 900 {lab=stack6}
N 2000 900 2000 910 {lab=stack6}
C {devices/lab_pin.sym} 2000 900 0 1 {name=l_stack6 lab=stack6}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 940 0 0 {name=Mstart_weak7 W=\{bias_start_weak7_w\} L=\{bias_start_weak7_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1960 940 0 0 {name=l_start_weak7_G lab=ENB}
C {devices/lab_pin.sym} 2000 940 0 1 {name=l_start_weak7_B lab=VIN}
N 2000 970 2000 980 {lab=stack7}
N 2000 980 2000 990 {lab=stack7}
C {devices/lab_pin.sym} 2000 980 0 1 {name=l_stack7 lab=stack7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1980 1020 0 0 {name=Mstart_weak8 W=\{bias_start_weak8_w\} L=\{bias_start_weak8_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1960 1020 0 0 {name=l_start_weak8_G lab=ENB}
C {devices/lab_pin.sym} 2000 1020 0 1 {name=l_start_weak8_B lab=VIN}
N 400 1470 400 1440 {lab=VIN}
N 400 1530 400 1560 {lab=ptat_gate}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 1500 0 0 {name=Menable_ptat W=\{bias_enable_ptat_w\} L=\{bias_enable_ptat_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 360 1500 0 0 {name=l_enable_ptat_G lab=EN}
C {devices/lab_pin.sym} 400 1500 0 1 {name=l_enable_ptat_B lab=VIN}
C {devices/lab_pin.sym} 400 1440 0 1 {name=l_enable_ptat_top lab=VIN}
C {devices/lab_pin.sym} 400 1560 0 1 {name=l_enable_ptat_bottom lab=ptat_gate}
N 900 1470 900 1440 {lab=ptat_mirror}
N 900 1530 900 1560 {lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 1500 0 0 {name=Mdisable_mirror W=\{bias_disable_mirror_w\} L=\{bias_disable_mirror_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l_disable_mirror_G lab=ENB}
C {devices/lab_pin.sym} 900 1500 0 1 {name=l_disable_mirror_B lab=GND}
C {devices/lab_pin.sym} 900 1440 0 1 {name=l_disable_mirror_top lab=ptat_mirror}
C {devices/lab_pin.sym} 900 1560 0 1 {name=l_disable_mirror_bottom lab=GND}
N 1400 1470 1400 1440 {lab=vsg_gate}
N 1400 1530 1400 1560 {lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 1500 0 0 {name=Mdisable_vsg W=\{bias_disable_vsg_w\} L=\{bias_disable_vsg_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1500 0 0 {name=l_disable_vsg_G lab=ENB}
C {devices/lab_pin.sym} 1400 1500 0 1 {name=l_disable_vsg_B lab=GND}
C {devices/lab_pin.sym} 1400 1440 0 1 {name=l_disable_vsg_top lab=vsg_gate}
C {devices/lab_pin.sym} 1400 1560 0 1 {name=l_disable_vsg_bottom lab=GND}
N 1900 1470 1900 1440 {lab=startup_kick}
N 1900 1530 1900 1560 {lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 1500 0 0 {name=Mdisable_kick W=\{bias_disable_kick_w\} L=\{bias_disable_kick_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1500 0 0 {name=l_disable_kick_G lab=ENB}
C {devices/lab_pin.sym} 1900 1500 0 1 {name=l_disable_kick_B lab=GND}
C {devices/lab_pin.sym} 1900 1440 0 1 {name=l_disable_kick_top lab=startup_kick}
C {devices/lab_pin.sym} 1900 1560 0 1 {name=l_disable_kick_bottom lab=GND}
