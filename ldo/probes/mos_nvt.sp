MOS table probe of the native nfet_05v0_nvt at W 10 um and VDS 1.0 V, at fixed drain current per square
.include header.spice

* One gate sweep at fixed drain voltage finds the gate voltage of every density,
* and an operating point with each gate at its own voltage gives the small-signal
* values. A gate servo at a forced current failed to converge in the cold corners.
vsweep sweep 0 0

vdl0p9 dl0p9 0 1.0
vgl0p9 gl0p9 sweep 0
xl0p9 dl0p9 gl0p9 0 0 sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9

vdl2 dl2 0 1.0
vgl2 gl2 sweep 0
xl2 dl2 gl2 0 0 sky130_fd_pr__nfet_05v0_nvt w=10 l=2

vdl4 dl4 0 1.0
vgl4 gl4 sweep 0
xl4 dl4 gl4 0 0 sky130_fd_pr__nfet_05v0_nvt w=10 l=4

.control
set num_threads=1
dc vsweep -1.5 6 1m
let il0p9 = abs(i(vdl0p9))
let il2 = abs(i(vdl2))
let il4 = abs(i(vdl4))
foreach step 1e-9 3e-9 1e-8 3e-8 1e-7 3e-7 1e-6 3e-6 1e-5 3e-5
  setplot dc1
  foreach inst l0p9 l2 l4
    let target = $step * @m.x{$inst}.msky130_fd_pr__nfet_05v0_nvt[w] / @m.x{$inst}.msky130_fd_pr__nfet_05v0_nvt[l]
    meas dc at{$inst} when i{$inst}=$&target cross=last
    let gate = at{$inst}
    alter vg{$inst} dc = $&gate
  end
  alter vsweep dc = 0
  op
  foreach inst l0p9 l2 l4
    let w = @m.x{$inst}.msky130_fd_pr__nfet_05v0_nvt[w]
    let l = @m.x{$inst}.msky130_fd_pr__nfet_05v0_nvt[l]
    let vg = v(g{$inst})
    let vd = v(d{$inst})
    let id = @m.x{$inst}.msky130_fd_pr__nfet_05v0_nvt[id]
    let gm = @m.x{$inst}.msky130_fd_pr__nfet_05v0_nvt[gm]
    let gds = @m.x{$inst}.msky130_fd_pr__nfet_05v0_nvt[gds]
    let cgg = @m.x{$inst}.msky130_fd_pr__nfet_05v0_nvt[cgg]
    let cgd = @m.x{$inst}.msky130_fd_pr__nfet_05v0_nvt[cgd]
    let cgs = @m.x{$inst}.msky130_fd_pr__nfet_05v0_nvt[cgs]
    let cgso = @m.x{$inst}.msky130_fd_pr__nfet_05v0_nvt[cgso]
    let cgdo = @m.x{$inst}.msky130_fd_pr__nfet_05v0_nvt[cgdo]
    let vth = @m.x{$inst}.msky130_fd_pr__nfet_05v0_nvt[vth]
    echo "PROBE mos nfet_05v0_nvt $step $&w $&l $&vg $&vd $&id $&gm $&gds $&cgg $&cgd $&cgs $&cgso $&cgdo $&vth"
  end
end
.endc
.end
