* no cell here
.subckt letra_mos_other D G S B
R1 D S 1
.ends
