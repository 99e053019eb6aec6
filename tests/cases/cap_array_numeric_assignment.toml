kit = "ihp-sg13g2"

[cap_array]
unit = 3.0
rows = 1
columns = 2
assignment = 12
dummy_ring = 1
