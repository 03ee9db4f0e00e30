letra_ldo operating point at no load, 1.8 V setting, trim code 8
.include header.spice
.include sizes.spice
.include letra_ldo.spice

.param vin=3.3 load=0
vin VIN 0 {vin}
vref VREF 0 0.6
ven EN 0 {vin}
vsel SEL 0 0
vtrim3 TRIM3 0 {vin}
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0
iload VOUT 0 {load}
xdut VIN 0 VOUT VOUT VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3 letra_ldo

.control
set num_threads=1
op
let iq = -i(vin) * 1e6
let vout = v(vout)
let pg = v(xdut.pg)
print vout iq pg
.endc
.end
