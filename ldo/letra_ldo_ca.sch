v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Current amplifier} 40 -480 0 0 0.4 0.4 {}
T {Cc feeds the current of VSENSE into the diode at CAIN. The gain mirror and the PMOS mirror return it,
multiplied by ca_gain, into the pass gate. Cf couples VSENSE straight to the pass gate, and Rd with Cd
damps the ring of the amplifier's own loop.} 40 -430 0 0 0.25 0.25 {}
N 40 -340 460 -340 {lab=VIN}
N 460 -340 900 -340 {lab=VIN}
N 900 -340 1100 -340 {lab=VIN}
N 1100 -340 1560 -340 {lab=VIN}
N 460 -340 460 -290 {lab=VIN}
N 900 -340 900 -290 {lab=VIN}
N 1100 -340 1100 -290 {lab=VIN}
N 1560 -340 1560 -200 {lab=VIN}
N 40 -260 420 -260 {lab=PB}
N 40 -190 240 -190 {lab=VSENSE}
N 240 -190 240 -160 {lab=VSENSE}
N 240 -100 240 -40 {lab=CAIN}
N 240 -40 460 -40 {lab=CAIN}
N 460 -230 460 -40 {lab=CAIN}
N 460 -40 460 30 {lab=CAIN}
N 460 30 460 100 {lab=CAIN}
N 120 30 460 30 {lab=CAIN}
N 120 30 120 100 {lab=CAIN}
N 460 30 600 30 {lab=CAIN}
N 600 30 600 130 {lab=CAIN}
N 500 130 600 130 {lab=CAIN}
N 600 130 860 130 {lab=CAIN}
N 40 130 80 130 {lab=ENB}
N 940 -260 1000 -260 {lab=PD}
N 1000 -260 1060 -260 {lab=PD}
N 1000 -260 1000 -180 {lab=PD}
N 900 -180 1000 -180 {lab=PD}
N 900 -230 900 -180 {lab=PD}
N 900 -180 900 100 {lab=PD}
N 1560 -140 1560 -120 {lab=PGD}
N 1560 -120 1560 -100 {lab=PGD}
N 1100 -230 1100 0 {lab=PG}
N 1100 0 1560 0 {lab=PG}
N 1560 -40 1560 0 {lab=PG}
N 1560 0 1660 0 {lab=PG}
N 1620 0 1620 30 {lab=PG}
N 120 160 120 260 {lab=GND}
N 460 160 460 260 {lab=GND}
N 900 160 900 260 {lab=GND}
N 40 260 120 260 {lab=GND}
N 120 260 460 260 {lab=GND}
N 460 260 900 260 {lab=GND}
C {devices/iopin.sym} 40 -340 2 0 {name=p_VIN lab=VIN}
C {devices/iopin.sym} 40 260 2 0 {name=p_GND lab=GND}
C {devices/ipin.sym} 40 -260 0 0 {name=p_PB lab=PB}
C {devices/ipin.sym} 40 130 0 0 {name=p_ENB lab=ENB}
C {devices/ipin.sym} 40 -190 0 0 {name=p_VSENSE lab=VSENSE}
C {devices/opin.sym} 1660 0 0 0 {name=p_PG lab=PG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -260 0 0 {name=Mbias W=\{ca_bias_w\} L=\{ca_bias_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 -260 0 1 {name=l_bias_B lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -130 2 0 {name=Cc W=\{ca_cc_w\} L=\{ca_cc_l\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -40 0 1 {name=l_CAIN lab=CAIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 130 0 0 {name=Moff W=\{off_w\} L=\{off_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 130 0 1 {name=l_off_B lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 130 0 1 {name=Min W=\{ca_in_w\} L=\{ca_in_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 130 0 0 {name=l_in_B lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 130 0 0 {name=Mgain W=\{ca_in_w\} L=\{ca_in_l\} nf=1 mult=\{ca_gain\} model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 900 130 0 1 {name=l_gain_B lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -260 0 1 {name=Mpd W=\{ca_mirror_w\} L=\{ca_mirror_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 900 -260 0 0 {name=l_pd_B lab=VIN}
C {devices/lab_pin.sym} 1000 -180 0 1 {name=l_PD lab=PD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -260 0 0 {name=Mpo W=\{ca_mirror_w\} L=\{ca_mirror_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -260 0 1 {name=l_po_B lab=VIN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -170 0 0 {name=Cd W=\{ca_cd_w\} L=\{ca_cd_l\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1560 -70 2 0 {name=Rd W=\{ca_rd_w\} L=\{ca_rd_l\} model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1580 -70 0 1 {name=l_rd_B lab=GND}
C {devices/lab_pin.sym} 1560 -120 0 0 {name=l_PGD lab=PGD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 60 0 0 {name=Cf W=\{ca_cf_w\} L=\{ca_cf_l\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l_cf_VSENSE lab=VSENSE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 -260 0 0 {name=Ms2 W=\{ca_push_bias_w\} L=\{ca_push_bias_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -260 0 1 {name=l_s2_g lab=PB}
C {devices/lab_pin.sym} 1860 -290 0 1 {name=l_s2_s lab=VIN}
C {devices/lab_pin.sym} 1860 -230 0 1 {name=l_s2_d lab=NB2}
C {devices/lab_pin.sym} 1860 -260 0 1 {name=l_s2_b lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1840 130 0 0 {name=Md2 W=\{ca_in_w\} L=\{ca_in_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l_d2_g lab=NB2}
C {devices/lab_pin.sym} 1860 100 0 1 {name=l_d2_d lab=NB2}
C {devices/lab_pin.sym} 1860 160 0 1 {name=l_d2_s lab=GND}
C {devices/lab_pin.sym} 1860 130 0 1 {name=l_d2_b lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2040 130 0 0 {name=Mb2 W=\{ca_in_w\} L=\{ca_in_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l_b2_g lab=NB2}
C {devices/lab_pin.sym} 2060 100 0 1 {name=l_b2_d lab=CAIN2}
C {devices/lab_pin.sym} 2060 160 0 1 {name=l_b2_s lab=GND}
C {devices/lab_pin.sym} 2060 130 0 1 {name=l_b2_b lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2040 -260 0 0 {name=Mp2 W=\{ca_push_p_w\} L=\{ca_push_p_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -260 0 0 {name=l_p2_g lab=CAIN2}
C {devices/lab_pin.sym} 2060 -290 0 1 {name=l_p2_s lab=VIN}
C {devices/lab_pin.sym} 2060 -230 0 1 {name=l_p2_d lab=CAIN2}
C {devices/lab_pin.sym} 2060 -260 0 1 {name=l_p2_b lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2240 -260 0 0 {name=Mq2 W=\{ca_push_p_w\} L=\{ca_push_p_l\} nf=1 mult=\{ca_push_gain\} model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -260 0 0 {name=l_q2_g lab=CAIN2}
C {devices/lab_pin.sym} 2260 -290 0 1 {name=l_q2_s lab=VIN}
C {devices/lab_pin.sym} 2260 -230 0 1 {name=l_q2_d lab=ND2}
C {devices/lab_pin.sym} 2260 -260 0 1 {name=l_q2_b lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2240 130 0 0 {name=Mn2 W=\{ca_push_n_w\} L=\{ca_push_n_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l_n2_g lab=ND2}
C {devices/lab_pin.sym} 2260 100 0 1 {name=l_n2_d lab=ND2}
C {devices/lab_pin.sym} 2260 160 0 1 {name=l_n2_s lab=GND}
C {devices/lab_pin.sym} 2260 130 0 1 {name=l_n2_b lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2440 130 0 0 {name=Mo2 W=\{ca_push_n_w\} L=\{ca_push_n_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l_o2_g lab=ND2}
C {devices/lab_pin.sym} 2460 100 0 1 {name=l_o2_d lab=PG}
C {devices/lab_pin.sym} 2460 160 0 1 {name=l_o2_s lab=GND}
C {devices/lab_pin.sym} 2460 130 0 1 {name=l_o2_b lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 -100 0 0 {name=Cc2 W=\{ca_cc2_w\} L=\{ca_cc2_l\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -130 0 1 {name=l_cc2_top lab=CAIN2}
C {devices/lab_pin.sym} 2040 -70 0 1 {name=l_cc2_bottom lab=VSENSE}
T {Push branch: a falling VSENSE pulls CAIN2 down through Cc2 and raises the sink of Mo2 on the pass gate.} 1800 -430 0 0 0.25 0.25 {}
