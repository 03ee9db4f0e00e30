kind = "analog"

[[corner]]
name = "tt"
process = "tt"
temp = 27

[[spec]]
name = "dropout"
figure = "dc.dropout_mv"
max = 300
at = {temp = [-40, 27, 125]}
