letra_ldo ladder bench: VOUT change between adjacent trim codes at 1 mA
.param vin=2.1 sel=0 t0=0 t1=0 t2=0 t3=0
vin VIN 0 {vin}
vref VREF 0 0.6
ven EN 0 {vin}
vsel SEL 0 {sel*vin}
vtrim3 TRIM3 0 {t3*vin}
vtrim2 TRIM2 0 {t2*vin}
vtrim1 TRIM1 0 {t1*vin}
vtrim0 TRIM0 0 {t0*vin}
iload VOUT 0 1m
xdut VIN 0 VOUT VOUT VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3 letra_ldo

* Codes run from 0 to 15 with TRIM3 the most significant bit; a positive step means VOUT rises with the code.
.control
set num_threads=1
foreach s 0 1
  alterparam sel=$s
  set previous = ""
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let b = $code
    let b0 = b - 2*floor(b/2)
    let b1 = floor(b/2) - 2*floor(b/4)
    let b2 = floor(b/4) - 2*floor(b/8)
    let b3 = floor(b/8)
    set b0 = "$&b0"
    set b1 = "$&b1"
    set b2 = "$&b2"
    set b3 = "$&b3"
    alterparam t0=$b0
    alterparam t1=$b1
    alterparam t2=$b2
    alterparam t3=$b3
    reset
    op
    let now = v(vout)
    if $code > 0
      let step_mv = (now - $previous) * 1e3
      print step_mv
    end
    set previous = "$&now"
    destroy all
  end
end
.endc
.end
