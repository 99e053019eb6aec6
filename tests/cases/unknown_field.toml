kit = "ihp-sg13g2"

[inverter_pair]
nmos_width = 0.5
nmos_length = 0.13
nmos_fingers = 2
pmos_width = 1.0
pmos_length = 0.13
pmos_fingers = 2
dummies = 1
pmos_widht = 1.0
order = "ABBA"
