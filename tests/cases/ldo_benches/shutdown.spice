* Regulator stand-in for the shutdown bench
* EN charges S through 100k into 1 nF, so S follows EN with a time constant of 100 us. VIN draws 1 uA per
* volt of S (2 uA at 1.2 V), and PG sits 10 mV per volt of S below VIN.
.subckt letra_ldo VIN GND VOUT VSENSE VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3
rs EN s 100k
cs s GND 1n
blow low GND V = V(SEL) > 0.5*V(VIN) ? 1 : 0
bsupply VIN GND I = (1u + 1u*V(low)) * V(s)
bgate pg GND V = V(VIN) - 10m*V(s)
rout VOUT GND 1k
.ends letra_ldo
