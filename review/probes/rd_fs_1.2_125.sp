read current probe: access and pull-down nfet_01v8 in series, 200 mismatch samples
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs_mm
vbl bl 0 1.2
vwl wl 0 1.2
xpg bl wl q 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpd q wl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.control
set num_threads=1
option temp=125
setseed 7
let cur = vector(200)
let n = 0
while n < 200
  op
  let cur[n] = -i(vbl)
  mc_source
  option temp=125
  let n = n + 1
end
let m = mean(cur)
let sd = sqrt(mean((cur-m)*(cur-m)))
let lo = minimum(cur)
echo "READ fs 1.2 125 mean=$&m sd=$&sd min=$&lo"
.endc
.end
