* Regulator stand-in with its .ends missing
.subckt letra_ldo VIN GND VOUT VSENSE VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3
bout VOUT GND V = 1.8
rquiet VIN GND 100k
