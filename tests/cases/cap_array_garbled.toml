kit = "ihp-sg13g2"

[cap_array]
unit = 3.0
rows = 1
columns = 8
assignment = "ABBABAAB
dummy_ring = 1
