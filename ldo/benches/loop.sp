letra_ldo loop bench: phase margin by a Tian probe between VOUT and VSENSE, and PSR at 10 kHz
.param vin=3.3 load=0 sel=0 vac=1 iac=0 supply=0
vin VIN 0 dc {vin} ac {supply}
vref VREF 0 0.6
ven EN 0 {vin}
vsel SEL 0 {sel*vin}
vtrim3 TRIM3 0 {vin}
vtrim2 TRIM2 0 0
vtrim1 TRIM1 0 0
vtrim0 TRIM0 0 0
iload VOUT 0 {load}
cload VOUT 0 {cload}
vprobe VOUT VSENSE dc 0 ac {vac}
iprobe 0 VOUT dc 0 ac {iac}
xdut VIN 0 VOUT VSENSE VREF EN SEL TRIM0 TRIM1 TRIM2 TRIM3 letra_ldo

* Each case takes two AC runs, a voltage and then a current injected at the probe, combined by
* Tian's formula. The sweep starts at 1 mHz, far below every pole, so the unwrapped phase starts at 0.
* The load and the probe's AC magnitudes change with alter, because a reset per case tripled the run time.
.control
set num_threads=1
foreach s 0 1
  foreach v 2.1 3.3
    alterparam sel=$s
    alterparam vin=$v
    alterparam supply=0
    reset
    foreach i 0 50u 100u 200u 500u 1m 10m
      alter iload dc = $i
      alter @vprobe[acmag] = 1
      alter @iprobe[acmag] = 0
      ac dec 10 1e-3 1e11
      set first = $curplot
      alter @vprobe[acmag] = 0
      alter @iprobe[acmag] = 1
      ac dec 10 1e-3 1e11
      let vx1 = {$first}.v(vout)
      let ix1 = {$first}.i(vprobe)
      let d = 2*(ix1*v(vout) - vx1*i(vprobe)) + vx1 + i(vprobe)
      let lg = -1/(1-1/d)
      let gain = abs(lg)
      let phase = 180/pi*cph(lg)
      meas ac ugf when gain=1 fall=1
      meas ac at find phase at=ugf
      let pm_deg = 180 + at
      if pm_deg > 180
        let pm_deg = pm_deg - 360
      end
      print pm_deg
      destroy all
    end
  end
end

* rejection from VIN to VOUT at 10 mA, probe closed
foreach s 0 1
  foreach v 2.1 3.3
    alterparam sel=$s
    alterparam vin=$v
    alterparam load=10m
    alterparam vac=0
    alterparam iac=0
    alterparam supply=1
    reset
    ac lin 1 10k 10k
    let psr_db = -db(v(vout))
    print psr_db
    destroy all
  end
end
.endc
.end
