v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 100 -20 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VIN dir=inout}
L 4 -120 0 -100 0 {}
T {VIN} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=GND dir=inout}
L 4 -120 20 -100 20 {}
T {GND} -95 14 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VOUT dir=out}
L 4 120 0 100 0 {}
T {VOUT} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=VSENSE dir=in}
L 4 120 20 100 20 {}
T {VSENSE} 95 14 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VREF dir=in}
L 4 -120 40 -100 40 {}
T {VREF} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=EN dir=in}
L 4 -120 60 -100 60 {}
T {EN} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=SEL dir=in}
L 4 -120 80 -100 80 {}
T {SEL} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=TRIM0 dir=in}
L 4 -120 100 -100 100 {}
T {TRIM0} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=TRIM1 dir=in}
L 4 -120 120 -100 120 {}
T {TRIM1} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=TRIM2 dir=in}
L 4 -120 140 -100 140 {}
T {TRIM2} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=TRIM3 dir=in}
L 4 -120 160 -100 160 {}
T {TRIM3} -95 154 0 0 0.2 0.2 {}
T {@symname} -100 -50 0 0 0.25 0.25 {}
T {@name} -100 190 0 0 0.2 0.2 {}
