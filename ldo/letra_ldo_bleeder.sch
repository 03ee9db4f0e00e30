v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bleeder} 40 -480 0 0 0.4 0.4 {}
T {A copy of the unit current is mirrored bl_m times from VOUT to GND.} 40 -430 0 0 0.25 0.25 {}
N 40 -340 460 -340 {lab=VIN}
N 460 -340 460 -290 {lab=VIN}
N 40 -260 420 -260 {lab=PB}
N 460 -230 460 -40 {lab=BD}
N 460 -40 460 30 {lab=BD}
N 460 30 460 100 {lab=BD}
N 120 30 460 30 {lab=BD}
N 120 30 120 100 {lab=BD}
N 460 30 600 30 {lab=BD}
N 600 30 600 130 {lab=BD}
N 500 130 600 130 {lab=BD}
N 600 130 860 130 {lab=BD}
N 40 130 80 130 {lab=ENB}
N 900 100 900 -100 {lab=VOUT}
N 900 -100 1000 -100 {lab=VOUT}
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
C {devices/iopin.sym} 1000 -100 0 0 {name=p_VOUT lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -260 0 0 {name=Msrc W=\{bl_src_w\} L=\{bl_src_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 -260 0 1 {name=l_src_B lab=VIN}
C {devices/lab_pin.sym} 460 -40 0 1 {name=l_BD lab=BD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 130 0 0 {name=Moff W=\{off_w\} L=\{off_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 120 130 0 1 {name=l_off_B lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 130 0 1 {name=Mdiode W=\{bl_w\} L=\{bl_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 130 0 0 {name=l_diode_B lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 130 0 0 {name=Msink W=\{bl_w\} L=\{bl_l\} nf=1 mult=\{bl_m\} model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 900 130 0 1 {name=l_sink_B lab=GND}
