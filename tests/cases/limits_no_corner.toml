[[spec]]
name = "insertion_loss"
figure = "sparam.il_db"
max = 2.0
at = {vref = [1.5]}
