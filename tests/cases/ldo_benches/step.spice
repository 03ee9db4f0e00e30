* Regulator stand-in for the step bench, to be run with cload 0
* An ideal 1.8 V (1.2 V) source behind 10 ohm at VIN 2.1 (5 ohm at VIN 3.3) holds VOUT, with 50 nF hung on it
* through 10 ohm while the capacitor discharges and 30 ohm while it charges. Each edge is then first order, with
* tau = 50n*(Rs + 10) on the rising load and 50n*(Rs + 30) on the falling load, and the undershoot is Rs*9.9 mA.
.subckt letra_ldo VIN GND VOUT VSENSE VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3
blow low GND V = V(SEL) > 0.5*V(VIN) ? 1 : 0
bset set GND V = 1.8 - 0.6*V(low)
bsource set VOUT I = (V(set) - V(VOUT)) / (V(VIN) > 2.7 ? 5 : 10)
bhold VOUT held I = (V(VOUT) - V(held)) / (V(VOUT) > V(held) ? 30 : 10)
chold held GND 50n
.ends letra_ldo
