letra_ldo operating point, trim code 8
vin VIN 0 {vin}
vref VREF 0 0.6
ven EN VIN 0
vsel SEL 0 {sel*vin}
vtrim3 TRIM3 VIN 0
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0
iload VOUT 0 {load}
xdut VIN 0 VOUT VOUT VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3 letra_ldo

* vin, sel and load come from the caller
.control
set num_threads=1
op
let iq = -i(vin) * 1e6
let vout = v(vout)
let pg = v(xdut.pg)
print vout iq pg
.endc
.end
