kit = "ihp-sg13g2"

[inverter_pair
nmos_width = 0.5
nmos_length = = 0.13
