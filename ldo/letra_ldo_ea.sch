v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Error amplifier} 40 -480 0 0 0.4 0.4 {}
T {The input pair sits in its own well, tied to TAIL.
Moff holds V1 at GND while EN is low, so Mcs can't pull on the pass gate.} 40 -430 0 0 0.25 0.25 {}
N 40 -340 420 -340 {lab=VIN}
N 420 -340 420 -290 {lab=VIN}
N 40 -260 380 -260 {lab=PB}
N 420 -230 420 -170 {lab=TAIL}
N 240 -170 420 -170 {lab=TAIL}
N 420 -170 600 -170 {lab=TAIL}
N 240 -170 240 -110 {lab=TAIL}
N 600 -170 600 -110 {lab=TAIL}
N 40 -80 200 -80 {lab=VREF}
N 640 -80 700 -80 {lab=FB}
N 240 -50 240 30 {lab=D1}
N 240 30 240 100 {lab=D1}
N 240 30 420 30 {lab=D1}
N 420 30 420 130 {lab=D1}
N 280 130 420 130 {lab=D1}
N 420 130 560 130 {lab=D1}
N 600 -50 600 30 {lab=V1}
N 600 30 600 100 {lab=V1}
N 600 30 800 30 {lab=V1}
N 800 30 800 130 {lab=V1}
N 800 130 860 130 {lab=V1}
N 800 30 800 -210 {lab=V1}
N 800 -210 1140 -210 {lab=V1}
N 1140 -210 1140 -180 {lab=V1}
N 1140 -120 1140 -100 {lab=CMR}
N 1140 -100 1140 -80 {lab=CMR}
N 1140 -20 1140 0 {lab=PG}
N 900 0 1140 0 {lab=PG}
N 900 0 900 100 {lab=PG}
N 1140 0 1260 0 {lab=PG}
N 240 160 240 260 {lab=GND}
N 600 160 600 260 {lab=GND}
N 900 160 900 260 {lab=GND}
N 40 260 240 260 {lab=GND}
N 240 260 600 260 {lab=GND}
N 600 260 900 260 {lab=GND}
N 40 200 100 200 {lab=ENB}
C {devices/iopin.sym} 40 -340 2 0 {name=p_VIN lab=VIN}
C {devices/iopin.sym} 40 260 2 0 {name=p_GND lab=GND}
C {devices/ipin.sym} 40 -260 0 0 {name=p_PB lab=PB}
C {devices/ipin.sym} 40 -80 0 0 {name=p_VREF lab=VREF}
C {devices/ipin.sym} 40 200 0 0 {name=p_ENB lab=ENB}
C {devices/ipin.sym} 700 -80 2 0 {name=p_FB lab=FB}
C {devices/opin.sym} 1260 0 0 0 {name=p_PG lab=PG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -260 0 0 {name=Mtail W=\{ea_tail_w\} L=\{ea_tail_l\} nf=1 mult=\{ea_tail_m\} model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l_tail_B lab=VIN}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l_TAIL lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 -80 0 0 {name=Min1 W=\{ea_in_w\} L=\{ea_in_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 -80 0 1 {name=l_in1_B lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -80 0 1 {name=Min2 W=\{ea_in_w\} L=\{ea_in_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 600 -80 0 0 {name=l_in2_B lab=TAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 130 0 1 {name=Mld1 W=\{ea_load_w\} L=\{ea_load_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 240 130 0 0 {name=l_ld1_B lab=GND}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_D1 lab=D1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 130 0 0 {name=Mld2 W=\{ea_load_w\} L=\{ea_load_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 600 130 0 1 {name=l_ld2_B lab=GND}
C {devices/lab_pin.sym} 800 30 0 1 {name=l_V1 lab=V1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 130 0 0 {name=Mcs W=\{ea_load_w\} L=\{ea_load_l\} nf=1 mult=\{ea_cs_m\} model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 900 130 0 1 {name=l_cs_B lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -150 0 0 {name=Cm W=\{ea_cm_w\} L=\{ea_cm_l\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -100 0 0 {name=l_CMR lab=CMR}
C {sky130_fd_pr/res_high_po.sym} 1140 -50 2 0 {name=Rc W=\{ea_rc_w\} L=\{ea_rc_l\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 -50 0 1 {name=l_rc_B lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 130 0 0 {name=Moff W=\{off_w\} L=\{off_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l_off_G lab=ENB}
C {devices/lab_pin.sym} 1060 100 0 1 {name=l_off_D lab=V1}
C {devices/lab_pin.sym} 1060 160 0 1 {name=l_off_S lab=GND}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l_off_B lab=GND}
