kind = "analog"

[[corner]]
name = "tt"
process = "nokit"

[[spec]]
name = "quiescent"
figure = "dc.iq_ua"
max = 100
at = {temp = [-40, 27, 125]}
