[params]
pass_w = 5.0
pass_l = 
