kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
temp = 27

[[spec]]
figure = "openloop.gain_db"
min = 66
