[[cell]]
name = "letra_mos_garbled"
device = "nfet_01v8
w = 2
