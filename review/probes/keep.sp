mismatch persistence probe: alter and reset within one sample
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.param vb=1.2
vbl bl 0 {vb}
vwl wl 0 1.2
xpg bl wl q 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpd q wl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.control
setseed 3
op
print i(vbl)
alter vbl dc=1.0
op
alter vbl dc=1.2
op
print i(vbl)
alterparam vb=1.2
reset
op
print i(vbl)
mc_source
op
print i(vbl)
.endc
.end
