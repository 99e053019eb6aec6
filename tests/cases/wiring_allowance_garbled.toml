# a list of capacitors that is not closed
scale = 0.25
capacitors = [
    ["OUTSTR", "VSS", 1.0],
