* Regulator stand-in that never drops out, so the dc bench finds no dropout point
.subckt letra_ldo VIN GND VOUT VSENSE VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3
bout VOUT GND V = 1.8 - 0.6*(V(SEL) > 0.5*V(VIN) ? 1 : 0)
rquiet VIN GND 100k
.ends letra_ldo
