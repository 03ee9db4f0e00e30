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
L 4 100 -20 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VIN dir=inout}
L 4 -120 0 -100 0 {}
T {VIN} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=GND dir=inout}
L 4 -120 20 -100 20 {}
T {GND} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=PB dir=in}
L 4 -120 40 -100 40 {}
T {PB} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VREF dir=in}
L 4 -120 60 -100 60 {}
T {VREF} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=FB dir=in}
L 4 -120 80 -100 80 {}
T {FB} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=ENB dir=in}
L 4 -120 100 -100 100 {}
T {ENB} -95 94 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=PG dir=out}
L 4 120 0 100 0 {}
T {PG} 95 -6 0 1 0.2 0.2 {}
T {@symname} -100 -50 0 0 0.25 0.25 {}
T {@name} -100 130 0 0 0.2 0.2 {}
