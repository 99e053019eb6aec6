kit = "ihp-sg13g2"

[resistor_string]
width = 0.5
length = 2.0
gap = 0.82
segments = 4
dummies = 1
