Mismatch probe of pfet_g5v0d10v5 at tt with the kit's mismatch on, 500 copies in each of four sets
.option seed=1
.include header.spice

* Every copy draws its own threshold shift, so the copies are nested five at a time
* rather than multiplied. All diode currents follow vbias (1 uA per volt), so an
* alter of vbias solves the same draw again at another current.
vbias bias 0 0.1
vgate gate 0 -1.8
vdrain drain 0 -1.0

.subckt diode bias w=1 l=1
bforce d 0 i=1e-6*v(bias)
xm d d 0 0 sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}
.ends

.subckt fixed gate drain w=1 l=1
xm drain gate 0 0 sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}
.ends

.subckt diode5 bias w=1 l=1
x1 bias diode w={w} l={l}
x2 bias diode w={w} l={l}
x3 bias diode w={w} l={l}
x4 bias diode w={w} l={l}
x5 bias diode w={w} l={l}
.ends

.subckt diode25 bias w=1 l=1
x1 bias diode5 w={w} l={l}
x2 bias diode5 w={w} l={l}
x3 bias diode5 w={w} l={l}
x4 bias diode5 w={w} l={l}
x5 bias diode5 w={w} l={l}
.ends

.subckt diode125 bias w=1 l=1
x1 bias diode25 w={w} l={l}
x2 bias diode25 w={w} l={l}
x3 bias diode25 w={w} l={l}
x4 bias diode25 w={w} l={l}
x5 bias diode25 w={w} l={l}
.ends

.subckt fixed5 gate drain w=1 l=1
x1 gate drain fixed w={w} l={l}
x2 gate drain fixed w={w} l={l}
x3 gate drain fixed w={w} l={l}
x4 gate drain fixed w={w} l={l}
x5 gate drain fixed w={w} l={l}
.ends

.subckt fixed25 gate drain w=1 l=1
x1 gate drain fixed5 w={w} l={l}
x2 gate drain fixed5 w={w} l={l}
x3 gate drain fixed5 w={w} l={l}
x4 gate drain fixed5 w={w} l={l}
x5 gate drain fixed5 w={w} l={l}
.ends

.subckt fixed125 gate drain w=1 l=1
x1 gate drain fixed25 w={w} l={l}
x2 gate drain fixed25 w={w} l={l}
x3 gate drain fixed25 w={w} l={l}
x4 gate drain fixed25 w={w} l={l}
x5 gate drain fixed25 w={w} l={l}
.ends

* sets a and b at a forced current, c and d at a fixed gate voltage
xa1 bias diode125 w=10 l=2
xa2 bias diode125 w=10 l=2
xa3 bias diode125 w=10 l=2
xa4 bias diode125 w=10 l=2
xb1 bias diode125 w=4 l=8
xb2 bias diode125 w=4 l=8
xb3 bias diode125 w=4 l=8
xb4 bias diode125 w=4 l=8
xc1 gate drain fixed125 w=10 l=2
xc2 gate drain fixed125 w=10 l=2
xc3 gate drain fixed125 w=10 l=2
xc4 gate drain fixed125 w=10 l=2
xd1 gate drain fixed125 w=4 l=8
xd2 gate drain fixed125 w=4 l=8
xd3 gate drain fixed125 w=4 l=8
xd4 gate drain fixed125 w=4 l=8

.control
set num_threads=1
foreach current 0.1 1
  alter vbias dc=$current
  op
  foreach set a b c d
    foreach i 1 2 3 4
      foreach j 1 2 3 4 5
        foreach k 1 2 3 4 5
          foreach m 1 2 3 4 5
            let w = @m.x{$set}{$i}.x{$j}.x{$k}.x{$m}.xm.msky130_fd_pr__pfet_g5v0d10v5[w]
            let l = @m.x{$set}{$i}.x{$j}.x{$k}.x{$m}.xm.msky130_fd_pr__pfet_g5v0d10v5[l]
            let vgs = @m.x{$set}{$i}.x{$j}.x{$k}.x{$m}.xm.msky130_fd_pr__pfet_g5v0d10v5[vgs]
            let id = @m.x{$set}{$i}.x{$j}.x{$k}.x{$m}.xm.msky130_fd_pr__pfet_g5v0d10v5[id]
            let gm = @m.x{$set}{$i}.x{$j}.x{$k}.x{$m}.xm.msky130_fd_pr__pfet_g5v0d10v5[gm]
            let vth = @m.x{$set}{$i}.x{$j}.x{$k}.x{$m}.xm.msky130_fd_pr__pfet_g5v0d10v5[vth]
            echo "PROBE mm pfet_g5v0d10v5 $current {$set}{$i}.{$j}.{$k}.{$m} $&w $&l $&vgs $&id $&gm $&vth"
          end
        end
      end
    end
  end
end
.endc
.end
