read current probe: access and pull-down nfet_01v8 in series, mismatch samples
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.param vdd=1.8
vbl bl 0 {vdd}
vwl wl 0 {vdd}
xpg bl wl q 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpd q wl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.control
set num_threads=1
setseed 11
let n = 0
while n < 5
  op
  print i(vbl)
  mc_source
  let n = n + 1
end
.endc
.end
