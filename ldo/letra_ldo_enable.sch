v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Enable} 40 -320 0 0 0.4 0.4 {}
T {ENB drives the pull-downs in the bias, current amplifier and bleeder.
Mpull holds the pass gate at VIN while EN is low.} 40 -280 0 0 0.25 0.25 {}
N 40 -220 220 -220 {lab=VIN}
N 220 -220 500 -220 {lab=VIN}
N 220 -220 220 -150 {lab=VIN}
N 500 -220 500 -150 {lab=VIN}
N 40 -40 140 -40 {lab=EN}
N 140 -120 140 -40 {lab=EN}
N 140 -40 140 40 {lab=EN}
N 140 -120 180 -120 {lab=EN}
N 140 40 180 40 {lab=EN}
N 220 -90 220 -40 {lab=ENB}
N 220 -40 220 10 {lab=ENB}
N 220 -40 320 -40 {lab=ENB}
N 500 -90 500 -60 {lab=PG}
N 500 -60 600 -60 {lab=PG}
N 220 70 220 130 {lab=GND}
N 40 130 220 130 {lab=GND}
C {devices/iopin.sym} 40 -220 2 0 {name=p_VIN lab=VIN}
C {devices/iopin.sym} 40 130 2 0 {name=p_GND lab=GND}
C {devices/ipin.sym} 40 -40 0 0 {name=p_EN lab=EN}
C {devices/opin.sym} 320 -40 0 0 {name=p_ENB lab=ENB}
C {devices/opin.sym} 600 -60 0 0 {name=p_PG lab=PG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -120 0 0 {name=Minvp W=\{en_inv_wp\} L=\{en_inv_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l_invp_B lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 40 0 0 {name=Minvn W=\{en_inv_wn\} L=\{en_inv_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 40 0 1 {name=l_invn_B lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 -120 0 0 {name=Mpull W=\{en_pull_w\} L=\{en_pull_l\} nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 460 -120 0 0 {name=l_pull_G lab=EN}
C {devices/lab_pin.sym} 500 -120 0 1 {name=l_pull_B lab=VIN}
