* Regulator stand-in for the dc bench
* VOUT falls 0.5 mV/V with VIN and has 5 ohm behind it at 1.8 V (0.3 mV/V and 3 ohm at 1.2 V). It drops out
* 200 mV below VIN, so the dropout at 10 mA is 250 mV. VIN draws 25 uA + VIN/100k at no load, 10 uA more at 1.2 V.
.subckt letra_ldo VIN GND VOUT VSENSE VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3
blow low GND V = V(SEL) > 0.5*V(VIN) ? 1 : 0
breg reg GND V = min(1.8 - 0.6*V(low) - (0.5m - 0.2m*V(low))*(V(VIN) - 2.1), V(VIN) - 0.2)
bout reg VOUT I = (V(reg) - V(VOUT)) / (5 - 2*V(low))
bquiet VIN GND I = 25u + V(VIN)/100k + 10u*V(low)
.ends letra_ldo
