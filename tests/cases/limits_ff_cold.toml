[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "insertion_loss"
figure = "sparam.il_db"
max = 2.0
at = {vref = [0.9]}
