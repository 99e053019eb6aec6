import dataclasses

import pytest

from tabcell import kits, params
from tabcell.params import ParameterError
from tabcell.primitives import guard_ring

KIT = kits.load("ihp-sg13g2")
GOOD = guard_ring.Parameters(inner_width=4.0, inner_height=4.0, tap_width=0.4, well_tap_width=1.0)


def test_committed_parameters_are_drawable():
    guard_ring.parameters(params.read(params.PARAMS_DIR / "guard_ring_test.toml"), KIT)


@pytest.mark.parametrize("field, bad, good", [
    ("inner_width", 2.995, 3.0),
    ("inner_height", 2.995, 3.0),
    ("inner_width", 4.002, 4.005),
    ("tap_width", 0.295, 0.30),
    ("well_tap_width", 0.995, 1.0),
])
def test_limits(field, bad, good):
    guard_ring.check(dataclasses.replace(GOOD, **{field: good}), KIT)
    with pytest.raises(ParameterError, match=field):
        guard_ring.check(dataclasses.replace(GOOD, **{field: bad}), KIT)

