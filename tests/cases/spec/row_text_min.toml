kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
temp = 27

[[spec]]
name = "gain"
figure = "openloop.gain_db"
min = "66 dB"
