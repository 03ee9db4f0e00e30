* Regulator stand-in for the ladder bench
* VOUT = Vset*(1 + 0.004*(TRIM0 + 2*TRIM1 + 4*TRIM2 + 8.5*TRIM3 - 8)), Vset 1.8 V or 1.2 V, so every step is
* 7.2 mV (4.8 mV at 1.2 V) except 7 to 8, which is 1.5 times that.
.subckt letra_ldo VIN GND VOUT VSENSE VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3
blow low GND V = V(SEL) > 0.5*V(VIN) ? 1 : 0
bcode code GND V = (V(TRIM0) > 0.5*V(VIN) ? 1 : 0) + (V(TRIM1) > 0.5*V(VIN) ? 2 : 0)
+ + (V(TRIM2) > 0.5*V(VIN) ? 4 : 0) + (V(TRIM3) > 0.5*V(VIN) ? 8.5 : 0)
bout VOUT GND V = (1.8 - 0.6*V(low))*(1 + 0.004*(V(code) - 8))
.ends letra_ldo
