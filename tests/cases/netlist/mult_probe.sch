v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {One kit PMOS with the pass array's size and count, to see W, L and m come through as expressions.} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=D}
C {devices/iopin.sym} 0 -160 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 0 -120 0 0 {name=p3 lab=S}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M1 W=\{pass_w\} L=\{pass_l\} nf=1 mult=\{pass_m\} model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=S}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=D}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=S}
