kind = "models"
kit = "asap7"

[[spec]]
name = "return_loss"
figure = "rl.min_rl_db"
min = 7
unit = "dB"
about = "least differential return loss at the pads"
