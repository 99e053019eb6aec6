import dataclasses

import pytest

from tabcell import kits, params
from tabcell.kits import KitError
from tabcell.params import ParameterError
from tabcell.primitives import inverter_pair

KIT = kits.load("ihp-sg13g2")
GOOD = inverter_pair.Parameters(
    nmos_width=0.5, nmos_length=0.13, nmos_fingers=2,
    pmos_width=1.0, pmos_length=0.13, pmos_fingers=2, dummies=1)


def changed(**values):
    return dataclasses.replace(GOOD, **values)


def test_committed_parameters_are_drawable():
    data = params.read(params.PARAMS_DIR / "inverter_pair_test.toml")
    inverter_pair.parameters(data, KIT)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("field, bad, good", [
    ("width", 0.29, 0.30),
    ("width", 0.305, 0.31),
    ("length", 0.125, 0.13),
    ("length", 10.01, 10.0),
    ("length", 0.135, 0.14),
    ("fingers", 3, 4),
    ("fingers", 0, 2),
])
def test_device_limits(device, field, bad, good):
    name = f"{device}_{field}"
    inverter_pair.check(changed(**{name: good}), KIT)
    with pytest.raises(ParameterError, match=name):
        inverter_pair.check(changed(**{name: bad}), KIT)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_half_device_above_kit_width(device):
    inverter_pair.check(changed(**{f"{device}_width": 1.0, f"{device}_fingers": 20}), KIT)
    with pytest.raises(ParameterError, match=f"{device}_width"):
        inverter_pair.check(changed(**{f"{device}_width": 1.0, f"{device}_fingers": 22}), KIT)


def test_single_finger_needs_the_order_ab():
    inverter_pair.check(changed(order="AB", nmos_fingers=1, pmos_fingers=1), KIT)
    inverter_pair.check(changed(order="AB", nmos_fingers=3, pmos_fingers=2), KIT)
    with pytest.raises(ParameterError, match="pmos_fingers"):
        inverter_pair.check(changed(order="ABBA", pmos_fingers=1), KIT)
    with pytest.raises(ParameterError, match="nmos_fingers"):
        inverter_pair.check(changed(order="AB", nmos_fingers=0), KIT)


@pytest.mark.parametrize("order", ["BA", "ABAB", "", "abba"])
def test_unknown_order_is_refused(order):
    with pytest.raises(ParameterError, match="order"):
        inverter_pair.check(changed(order=order), KIT)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_whole_device_above_kit_width(device):
    inverter_pair.check(changed(order="AB", **{f"{device}_width": 1.0, f"{device}_fingers": 10}), KIT)
    with pytest.raises(ParameterError, match=f"{device}_width"):
        inverter_pair.check(changed(order="AB", **{f"{device}_width": 1.0, f"{device}_fingers": 11}), KIT)


def test_dummy_count():
    inverter_pair.check(changed(dummies=1), KIT)
    with pytest.raises(ParameterError, match="dummies"):
        inverter_pair.check(changed(dummies=0), KIT)


@pytest.mark.parametrize("wide, narrow", [("nmos", "pmos"), ("pmos", "nmos")])
def test_dummies_above_kit_width(wide, narrow):
    widths = {f"{wide}_width": 1.0, f"{narrow}_width": 0.5}
    inverter_pair.check(changed(**widths, dummies=10), KIT)
    with pytest.raises(ParameterError, match=f"dummies \\* {wide}_width"):
        inverter_pair.check(changed(**widths, dummies=11), KIT)


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        kits.load("nokit")


def test_parameter_file_with_unknown_kit_is_refused(cases):
    data = params.read(cases / "nokit.toml")
    with pytest.raises(KitError, match="nokit"):
        kits.load(data["kit"])


@pytest.mark.parametrize("case, message", [
    ("absent.toml", "does not exist"),
    ("garbled.toml", "not valid TOML"),
    ("no_kit.toml", "names no kit"),
])
def test_unreadable_parameter_file(cases, case, message):
    with pytest.raises(ParameterError, match=message):
        params.read(cases / case)


@pytest.mark.parametrize("case, message", [
    ("missing_field.toml", "pmos_length"),
    ("text_value.toml", "nmos_width"),
    ("unknown_field.toml", "pmos_widht"),
])
def test_malformed_parameter_table(cases, case, message):
    data = params.read(cases / case)
    with pytest.raises(ParameterError, match=message):
        inverter_pair.parameters(data, KIT)


def test_missing_table_is_refused(cases):
    data = params.read(cases / "nokit.toml")
    with pytest.raises(ParameterError, match="current_mirror"):
        params.section(data, "current_mirror", {"width": float})
