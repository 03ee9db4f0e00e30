read current probe without mismatch
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
vbl bl 0 1.2
vwl wl 0 1.2
xpg bl wl q 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpd q wl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.control
option temp=27
op
let c = -i(vbl)
echo "NOM sf 1.2 27 cur=$&c"
.endc
.end
