kind = "analog"

[[corner]]
name = "ss"
process = "ss"
res = "high"
cap = "high"

[[spec]]
name = "quiescent"
figure = "dc.iq_ua"
max = 100
at = {temp = [-40, 27, 125]}
