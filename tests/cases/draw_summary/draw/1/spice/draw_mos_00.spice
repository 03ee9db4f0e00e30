* draw_mos_00: test cell
* Contacts: chosen 2 column(s), sd_height 1 um, bus least, spine 1 um, met3 over buses and spines: predicted wiring loss 3.00 % at ff.
.subckt draw_mos_00 D G S B
.ends
