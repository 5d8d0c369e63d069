[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[spec]]
name = "insertion_loss"
figure = "sparam.il_db"
max = 2.0
