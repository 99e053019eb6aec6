# Run as: klayout -zz -r tools/floorplan_search.py [-rd steps=N] [-rd seed=S] [-rd height=H]
# with KLAYOUT_PATH set to the kit's klayout folder, so that the rows can be drawn.
# Searches the order, column and orientation of the sensor's rows for the least weighted spine length and
# prints a FLOORPLAN and FLIPPED for tabcell/blocks/nbti_layout.py. It is a search outside CI.
import math
import random
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tabcell.blocks import nbti_layout  # noqa: E402

# Weight of one um of spine on each net: node x and the replica node, whose ramps set the window, most;
# then the nets whose wiring costs supply current per fF at ff_hot (doc/nbti_half.rst, Sensitivity by net),
# the nets of the detector's stack, and the rest least.
WEIGHTS = {"xr": 5.0, "str_out": 16.0, "ref_out": 16.0, "xstress.pick": 3.0, "xreference.pick": 3.0,
           "str_in": 3.0, "ref_in": 3.0, "xstress.xcore.drive": 2.0, "xreference.xcore.drive": 2.0,
           "xstress.xcore.stack1": 1.1, "xreference.xcore.stack1": 1.1, "run": 2.0, "ramp": 0.5,
           "OUTSTR": 0.5, "OUTREF": 0.5}
WEIGHTS.update({f"{side}.xcore.{net}": 0.5 for side in ("xstress", "xreference") for net in ("stack2", "stack3", "top", "mid", "low")})
FLOOR = 0.1

# the column that holds the output stage lies under C1, so it is kept in the middle
HOME = 1
COLUMNS = 3
OVERHEAD = 3.0


def rows_of():
    """{name: (height, width, {net: [heights of its pins from the row's bottom]})} of every row."""
    sizes = nbti_layout.read()
    layout = db.Layout()
    layout.dbu = sizes["kit"].DBU
    parts = nbti_layout.elements(layout, sizes["kit"], sizes)
    rows = {}
    for name, part in parts.items():
        x0, y0, x1, y1 = part.box
        pins = {}
        for pin in part.pins:
            if pin.net in ("VDD", "VSS"):
                continue
            # the elements come flipped where the layout flips them; the search decides afresh
            y = -pin.y if part.flip else pin.y
            bottom = -y1 if part.flip else y0
            pins.setdefault(pin.net, []).append(y - bottom)
        rows[name] = (y1 - y0, x1 - x0, pins)
    return rows


def heights(rows, column, flips):
    """{net: [pin heights]} of one column stacked from y = 0 with the layout's gaps, and its height."""
    found, y = {}, 0.0
    previous = None
    for name in column:
        height, _, pins = rows[name]
        if previous is not None:
            y += nbti_layout.ROW_GAP
        for net, levels in pins.items():
            found.setdefault(net, []).extend(y + (height - level if name in flips else level) for level in levels)
        y += height
        previous = name
    return found, y


def cost(rows, columns, flips, limit):
    """The weighted spine and line length of a floorplan, and a penalty for a column above `limit`."""
    centres, left = [], 0.0
    for column in columns:
        width = max(rows[name][1] for name in column) + OVERHEAD if column else 0.0
        centres.append(left + width / 2)
        left += width
    placed = [heights(rows, column, flips) for column in columns]
    total = sum(max(0.0, height - limit) * 100 for _, height in placed)
    nets = {net for found, _ in placed for net in found}
    for net in nets:
        weight = WEIGHTS.get(net, FLOOR)
        spans = [(min(found[net]), max(found[net]), index) for index, (found, _) in enumerate(placed) if net in found]
        length = sum(high - low for low, high, _ in spans)
        if len(spans) > 1:
            line = min((sum(max(0.0, low - y, y - high) for low, high, _ in spans), y)
                       for y in {value for low, high, _ in spans for value in (low, high)})[0]
            used = [centres[index] for _, _, index in spans]
            length += line + max(used) - min(used)
        total += weight * length
    return total


def search(rows, steps, seed, limit):
    generator = random.Random(seed)
    columns = [list(column) for column in nbti_layout.FLOORPLAN]
    flips = set(nbti_layout.FLIPPED)
    current = cost(rows, columns, flips, limit)
    best = (current, [list(column) for column in columns], set(flips))
    for step in range(steps):
        temperature = 20.0 * (1 - step / steps) + 0.01
        trial = [list(column) for column in columns]
        trial_flips = set(flips)
        move = generator.random()
        if move < 0.2:
            name = generator.choice([name for column in trial for name in column])
            trial_flips ^= {name}
        else:
            source = generator.choice([index for index, column in enumerate(trial) if column])
            name = trial[source].pop(generator.randrange(len(trial[source])))
            if "msource" == name or "mndisch" == name or "mhold" == name:
                target = HOME
            else:
                target = generator.randrange(COLUMNS) if move < 0.6 else source
            trial[target].insert(generator.randrange(len(trial[target]) + 1), name)
        value = cost(rows, trial, trial_flips, limit)
        if value < current or generator.random() < math.exp((current - value) / temperature):
            columns, flips, current = trial, trial_flips, value
            if value < best[0]:
                best = (value, [list(column) for column in trial], set(trial_flips))
    return best


rows = rows_of()
start = cost(rows, [list(column) for column in nbti_layout.FLOORPLAN], set(nbti_layout.FLIPPED),
             float(globals().get("height", 40.0)))
print(f"# the floorplan of nbti_layout: weighted length {start:.1f}")
value, columns, flips = search(rows, int(globals().get("steps", 40000)), int(globals().get("seed", 1)),
                               float(globals().get("height", 40.0)))
print(f"# weighted length {value:.1f}; column heights "
      + ", ".join(f"{heights(rows, column, flips)[1]:.1f}" for column in columns) + " um")
print("FLOORPLAN = (")
for column in columns:
    print("    (" + ", ".join(f'"{name}"' for name in column) + ",),")
print(")")
print("FLIPPED = (" + ", ".join(f'"{name}"' for name in sorted(flips)) + ("," if len(flips) == 1 else "") + ")")
