kit = "ihp-sg13g2"

[resistor_string]
width = 0.5
length = "2u"
gap = 0.82
segments = 4
interleaving = "ABBA"
dummies = 1
