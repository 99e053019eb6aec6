# Every cell that holds a matched group of devices ends in this suffix, so that the
# closed-ring check can find it in a flat GDS hierarchy.
MATCHED_SUFFIX = "_matched"


def on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6
