* draw_ringed_01: test cell
* Contacts: marginal: contacts given by hand (2 column(s), sd_height 1 um, bus least, spine 1 um): predicted wiring loss 4.00 % at ff is under 5 % by less than the model's error, so extraction decides.
.subckt draw_ringed_01 D G S B
.ends
