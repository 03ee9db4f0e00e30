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
L 4 100 -20 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VIN dir=inout}
L 4 -120 0 -100 0 {}
T {VIN} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=GND dir=inout}
L 4 -120 20 -100 20 {}
T {GND} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=EN dir=in}
L 4 -120 40 -100 40 {}
T {EN} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ENB dir=in}
L 4 -120 60 -100 60 {}
T {ENB} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=PB dir=out}
L 4 120 0 100 0 {}
T {PB} 95 -6 0 1 0.2 0.2 {}
T {@symname} -100 -50 0 0 0.25 0.25 {}
T {@name} -100 90 0 0 0.2 0.2 {}
