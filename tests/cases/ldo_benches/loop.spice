* Regulator stand-in for the loop bench
* The amplifier senses VSENSE through a 2k/1k divider (beta = 1/3, times 1.5 at 1.2 V), has a gain A = 1000 at
* VIN 2.1 and 2000 at VIN 3.3 with poles at 15.9 Hz and 15.9 kHz (1k with 10u, 1k with 10n), and drives VOUT
* through 1k, which adds a pole with cload and the divider. VIN reaches the amplifier output at 1/100
* (1/200 at VIN 3.3), and the loop divides it by |1 + T| on the way to VOUT.
.subckt letra_ldo VIN GND VOUT VSENSE VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3
blow low GND V = V(SEL) > 0.5*V(VIN) ? 1 : 0
bgain gain GND V = V(VIN) > 2.7 ? 2000 : 1000
rtop VSENSE divided 2k
rbottom divided GND 1k
berror error GND V = V(gain)*(V(VREF) - V(divided)*(1 + 0.5*V(low)))
rfirst error first 1k
cfirst first GND 10u
efirst buffered GND first GND 1
rsecond buffered second 1k
csecond second GND 10n
bdrive drive GND V = V(second) + (V(VIN) > 2.7 ? 0.005 : 0.01)*V(VIN)
rout drive VOUT 1k
.ends letra_ldo
