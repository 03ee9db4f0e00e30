# two cells of a draw, written for tests/test_draw_summary.py

[[cell]]
name = "draw_mos_00"
generator = "mos_array"
device = "nfet_01v8"
w = 1.0
l = 0.5

[[cell]]
name = "draw_ringed_01"
generator = "ringed_array"
device = "pfet_01v8"
w = 1.0
l = 0.15
contact_columns = 2
