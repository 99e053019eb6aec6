import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("headroom", ROOT / "tools" / "headroom.py")
headroom = importlib.util.module_from_spec(spec)
spec.loader.exec_module(headroom)

TABLE = ROOT / "doc" / "headroom_ss_cold.rst"


def output_values(out=0.6, top=1.09, vdd=1.14):
    values = {headroom.voltage(net): volts for net, volts in (("vdd", vdd), ("outstr", out))}
    for path, vgs, vds, vdss, vth in (("xstress.xcore.xmhold", -vdd, -(vdd - top), -0.472, -0.552),
                                      ("xstress.xcore.xmsource", -top, -(top - out), -0.486, -0.463)):
        for quantity, number in zip(headroom.QUANTITIES, (vgs, vds, vdss, vth)):
            values[headroom.label(path, quantity)] = number
    return values


@pytest.fixture
def output_only(monkeypatch):
    monkeypatch.setattr(headroom, "BRANCHES", {"output": headroom.BRANCHES["output"]})


def test_the_output_needs_the_switch_drop_and_the_saturation_voltage(output_only):
    rows = headroom.branch_rows(output_values(), "pulse")
    assert rows["output"]["needs"] == pytest.approx(0.050 + 0.486 + 0.600, abs=1e-3)
    assert rows["output"]["margin"] == pytest.approx(1.14 - 1.136, abs=1e-3)


def test_a_missing_value_fails(output_only):
    values = output_values()
    del values[headroom.label("xstress.xcore.xmsource", "vdss")]
    with pytest.raises(headroom.HeadroomError, match="xmsource_vdss"):
        headroom.branch_rows(values, "pulse")


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_the_tightest_branch_is_the_one_with_least_margin(order):
    margins = {"first": 0.21, "second": -0.05}
    rows = {name: {"margin": margins[name]} for name in order}
    assert headroom.tightest(rows) == "second"


def test_a_table_without_rows_or_with_a_word_for_a_number_fails(output_only):
    with pytest.raises(headroom.HeadroomError, match="no rows"):
        headroom.read_table("no table here")
    rows = headroom.branch_rows(output_values(), "pulse")
    text = headroom.table(rows, "test").replace("- 1.136", "- about")
    with pytest.raises(headroom.HeadroomError, match="unreadable"):
        headroom.read_table(text)


def test_the_committed_table_holds_against_an_operating_point():
    """The headroom table of doc/nbti_half.rst against a fresh .op at ss_cold and 1.14 V, within 30 mV."""
    committed = headroom.read_table(TABLE.read_text())
    fresh = headroom.read_table(headroom.table(headroom.run(headroom.SCHEMATIC, "ss_cold", 1.14, 0.6, 0.6, 0.3), "check"))
    assert committed.keys() == fresh.keys()
    for key, volts in committed.items():
        assert fresh[key] == pytest.approx(volts, abs=0.030), key
