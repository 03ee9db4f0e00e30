letra_ldo ladder bench: VOUT change between adjacent trim codes at 1 mA
.param vin=2.1
vin VIN 0 {vin}
vref VREF 0 0.6
ven EN 0 {vin}
vsel SEL 0 0
vtrim3 TRIM3 0 0
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0
iload VOUT 0 1m
xdut VIN 0 VOUT VOUT VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3 letra_ldo

* Codes run from 0 to 15 with TRIM3 the most significant bit; a positive step means VOUT rises with the code.
* The logic sources are changed with alter, which keeps the circuit loaded between operating points.
.control
set num_threads=1
op
let supply = v(vin)
set supply = "$&supply"
foreach s 0 1
  let level = $s * $supply
  alter vsel dc = level
  set previous = ""
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let b = $code
    let b0 = (b - 2*floor(b/2)) * $supply
    let b1 = (floor(b/2) - 2*floor(b/4)) * $supply
    let b2 = (floor(b/4) - 2*floor(b/8)) * $supply
    let b3 = floor(b/8) * $supply
    alter vtrim0 dc = b0
    alter vtrim1 dc = b1
    alter vtrim2 dc = b2
    alter vtrim3 dc = b3
    op
    let now = v(vout)
    if $code > 0
      let step_mv = (now - $previous) * 1e3
      print step_mv
    end
    set previous = "$&now"
  end
end
.endc
.end
