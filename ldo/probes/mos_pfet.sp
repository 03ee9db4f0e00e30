MOS table probe of pfet_g5v0d10v5 at W 10 um and VSD 1.0 V (0.3 V at L 0.5), at fixed drain current per square
.include header.spice

* One gate sweep at fixed drain voltage finds the gate voltage of every density,
* and an operating point with each gate at its own voltage gives the small-signal
* values. A gate servo at a forced current failed to converge in the cold corners.
vsweep sweep 0 0

vdl0p5 dl0p5 0 -1.0
vgl0p5 gl0p5 sweep 0
xl0p5 dl0p5 gl0p5 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5

vdl1 dl1 0 -1.0
vgl1 gl1 sweep 0
xl1 dl1 gl1 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1

vdl2 dl2 0 -1.0
vgl2 gl2 sweep 0
xl2 dl2 gl2 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2

vdl4 dl4 0 -1.0
vgl4 gl4 sweep 0
xl4 dl4 gl4 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4

vdl8 dl8 0 -1.0
vgl8 gl8 sweep 0
xl8 dl8 gl8 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=8

* the pass device at dropout
vdl0p5d dl0p5d 0 -0.3
vgl0p5d gl0p5d sweep 0
xl0p5d dl0p5d gl0p5d 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5

.control
set num_threads=1
dc vsweep 1.5 -6 -1m
let il0p5 = abs(i(vdl0p5))
let il1 = abs(i(vdl1))
let il2 = abs(i(vdl2))
let il4 = abs(i(vdl4))
let il8 = abs(i(vdl8))
let il0p5d = abs(i(vdl0p5d))
foreach step 1e-9 3e-9 1e-8 3e-8 1e-7 3e-7 1e-6 3e-6 1e-5 3e-5
  setplot dc1
  foreach inst l0p5 l1 l2 l4 l8
    let target = $step * @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[w] / @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[l]
    meas dc at{$inst} when i{$inst}=$&target cross=last
    let gate = at{$inst}
    alter vg{$inst} dc = $&gate
  end
  alter vsweep dc = 0
  op
  foreach inst l0p5 l1 l2 l4 l8
    let w = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[w]
    let l = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[l]
    let vg = v(g{$inst})
    let vd = v(d{$inst})
    let id = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[id]
    let gm = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[gm]
    let gds = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[gds]
    let cgg = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[cgg]
    let cgd = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[cgd]
    let cgs = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[cgs]
    let cgso = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[cgso]
    let cgdo = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[cgdo]
    let vth = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[vth]
    echo "PROBE mos pfet_g5v0d10v5 $step $&w $&l $&vg $&vd $&id $&gm $&gds $&cgg $&cgd $&cgs $&cgso $&cgdo $&vth"
  end
end
* 30 uA per square at VSD 0.3 V would need more than 6 V of gate at 125 C
foreach step 1e-9 3e-9 1e-8 3e-8 1e-7 3e-7 1e-6 3e-6 1e-5
  setplot dc1
  foreach inst l0p5d
    let target = $step * @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[w] / @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[l]
    meas dc at{$inst} when i{$inst}=$&target cross=last
    let gate = at{$inst}
    alter vg{$inst} dc = $&gate
  end
  alter vsweep dc = 0
  op
  foreach inst l0p5d
    let w = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[w]
    let l = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[l]
    let vg = v(g{$inst})
    let vd = v(d{$inst})
    let id = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[id]
    let gm = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[gm]
    let gds = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[gds]
    let cgg = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[cgg]
    let cgd = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[cgd]
    let cgs = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[cgs]
    let cgso = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[cgso]
    let cgdo = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[cgdo]
    let vth = @m.x{$inst}.msky130_fd_pr__pfet_g5v0d10v5[vth]
    echo "PROBE mos pfet_g5v0d10v5 $step $&w $&l $&vg $&vd $&id $&gm $&gds $&cgg $&cgd $&cgs $&cgso $&cgdo $&vth"
  end
end
.endc
.end
