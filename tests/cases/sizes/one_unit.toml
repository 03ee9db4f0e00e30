# The ladder has a single unit.
[params]
pass_w = 5.0
pass_l = 0.5
pass_m = 200
ladder_w = 0.35
ladder_l = 3.0
mux_w = 2.0
mux_l = 0.5
inv_wn = 1.0
inv_wp = 2.0
inv_l = 0.5
extra_offset = -0.25

[ladder]
units = 1
dummies = 2
taps18 = [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16]
taps12 = [39, 38, 37, 36, 35, 34, 33, 32, 31, 30, 29, 28, 27, 26, 25, 24]
