v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Pass array} 100 -140 0 0 0.4 0.4 {}
N 100 -60 220 -60 {lab=VIN}
N 220 -60 220 -30 {lab=VIN}
N 100 0 180 0 {lab=PG}
N 220 30 220 60 {lab=VOUT}
N 220 60 320 60 {lab=VOUT}
C {devices/iopin.sym} 100 -60 2 0 {name=p_VIN lab=VIN}
C {devices/ipin.sym} 100 0 0 0 {name=p_PG lab=PG}
C {devices/opin.sym} 320 60 0 0 {name=p_VOUT lab=VOUT}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=Mpass W=\{pass_w\} L=\{pass_l\} nf=1 mult=\{pass_m\} model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_pass_B lab=VIN}
