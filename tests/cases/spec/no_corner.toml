kind = "analog"
kit = "sky130"

[[spec]]
name = "gain"
