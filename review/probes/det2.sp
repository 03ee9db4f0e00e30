mismatch reproducibility probe
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=7
vbl bl 0 1.2
vwl wl 0 1.2
xpg bl wl q 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpd q wl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.control
setseed 7
let cur = vector(12)
let n = 0
while n < 12
  op
  let cur[n] = -i(vbl)
  mc_source
  let n = n + 1
end
print cur
.endc
.end
