import dataclasses
import re

import pytest

from conftest import ROOT
from tabcell import kits, params, spice
from tabcell.params import ParameterError
from tabcell.primitives import current_mirror

KIT = kits.load("ihp-sg13g2")
GOOD = current_mirror.Parameters(device="pmos", width=1.0, length=0.5, fingers=2, ratio=1, order="ABBA", dummies=1)
BENCH = ROOT / "benches" / "mirror.sp"


def changed(**values):
    return dataclasses.replace(GOOD, **values)


def committed():
    data = params.read(params.PARAMS_DIR / "current_mirror_test.toml")
    return current_mirror.parameters(data, KIT)


@pytest.mark.parametrize("field, bad, good", [
    ("device", "nokit_mos", "nmos"),
    ("width", 0.29, 0.30),
    ("width", 0.305, 0.31),
    ("length", 0.125, 0.13),
    ("length", 10.01, 10.0),
    ("fingers", 0, 1),
    ("fingers", 11, 10),
    ("dummies", 0, 1),
    ("dummies", 11, 10),
])
def test_limits(field, bad, good):
    current_mirror.check(changed(**{field: good}), KIT)
    with pytest.raises(ParameterError, match=field):
        current_mirror.check(changed(**{field: bad}), KIT)


@pytest.mark.parametrize("order, ratio, message", [
    ("ABAB", 1, "common-centroid"),
    ("BAAB", 2, "ratio"),
    ("ACCA", 1, "units A"),
    ("", 1, "units A"),
    ("BBBB", 1, "0 input"),
])
def test_order_is_refused(order, ratio, message):
    with pytest.raises(ParameterError, match=message):
        current_mirror.check(changed(order=order, ratio=ratio), KIT)


@pytest.mark.parametrize("order, ratio", [("ABBA", 1), ("BAAB", 1), ("ABBBBA", 2), ("BBABB", 4)])
def test_common_centroid_orders_pass(order, ratio):
    current_mirror.check(changed(order=order, ratio=ratio), KIT)


def test_bench_holds_the_committed_ratio():
    ratio = float(re.search(r"^\.param ratio=(\S+)", BENCH.read_text(), re.MULTILINE).group(1))
    assert ratio == committed().ratio


def test_schematic_ratio_matches_the_width_over_length_ratio(tmp_path):
    p = committed()
    inputs = p.order.count("A") * p.fingers * p.width / p.length
    outputs = p.order.count("B") * p.fingers * p.width / p.length
    expected = outputs / inputs

    lines = BENCH.read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip() != ".end")
    figures = spice.run(body, tmp_path, netlists=[ROOT / "build" / "netlist" / "current_mirror_test.spice"])
    assert figures["iin_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["iout_ua"] / figures["iin_ua"] == pytest.approx(expected, rel=0.05)


def test_the_strap_from_the_input_to_the_gates_sits_at_the_middle_of_the_row(tmp_path):
    import klayout.db as db

    from conftest import draw_cell, read_layout

    layout = read_layout(draw_cell("current_mirror_test", tmp_path))
    top = layout.top_cell()
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(*KIT.LAYERS["Activ"])))
    gates = db.Region(top.begin_shapes_rec(layout.layer(*KIT.LAYERS["GatPoly"]))).merged()
    devices = diffusion.interacting(gates).bbox().to_dtype(layout.dbu)
    (strap,) = [polygon.bbox().to_dtype(layout.dbu)
                for polygon in db.Region(top.begin_shapes_rec(layout.layer(*KIT.LAYERS["Metal3"]))).merged().each()]
    assert strap.center().x == pytest.approx(devices.center().x, abs=0.01)
