kit = "ihp-sg13g2"

[resistor_string]
width = 0.5
interleaving = "ABBA
