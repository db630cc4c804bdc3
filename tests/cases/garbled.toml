kit = "sky130"
[devices
mnl = {w = 2.0, l = 0.5
