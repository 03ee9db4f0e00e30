v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {The drain of M1 is left unconnected, which xschem accepts without a word.} 0 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=G}
C {devices/iopin.sym} 0 -160 0 0 {name=p2 lab=S}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1 W=\{mux_w\} L=\{mux_l\} nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=G}
C {devices/lab_pin.sym} 220 30 0 1 {name=l2 lab=S}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 lab=S}
