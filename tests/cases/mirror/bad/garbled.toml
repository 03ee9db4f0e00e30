[[cell]]
name = "letra_mirror_x"
device = "nfet_01v8"
w = 2
l = 
ratio = 2
