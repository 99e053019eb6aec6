import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("headroom", ROOT / "tools" / "headroom.py")
headroom = importlib.util.module_from_spec(spec)
spec.loader.exec_module(headroom)

TABLE = ROOT / "doc" / "headroom_ss_cold.rst"


def bias_values(vcasc=0.569, top=0.452, ret=0.360, vdd=1.14):
    values = {headroom.voltage(net): volts for net, volts in (("vdd", vdd), ("xbias.top", top), ("ret", ret))}
    for path, vgs, vds, vdss, vth in (("xbias.xmcascref", -(vdd - vcasc), -(vdd - vcasc), -0.147, -0.434),
                                      ("xbias.xmbias", -vcasc, -(vcasc - top), -0.104, -0.519),
                                      ("xbias.xmdiode", ret, ret, 0.086, 0.421)):
        for quantity, number in zip(headroom.QUANTITIES, (vgs, vds, vdss, vth)):
            values[headroom.label(path, quantity)] = number
    return values


@pytest.fixture
def bias_only(monkeypatch):
    monkeypatch.setattr(headroom, "BRANCHES", {"bias": headroom.BRANCHES["bias"]})


def test_the_bias_leaves_its_resistor_the_rest_of_vdd(bias_only):
    rows = headroom.branch_rows(bias_values(), "between")
    assert rows["bias"]["needs"] == pytest.approx(0.571 + 0.117 + 0.360, abs=1e-3)
    assert rows["bias"]["margin"] == pytest.approx(0.092, abs=1e-3)


def test_a_missing_value_fails(bias_only):
    values = bias_values()
    del values[headroom.label("xbias.xmdiode", "vdss")]
    with pytest.raises(headroom.HeadroomError, match="xmdiode_vdss"):
        headroom.branch_rows(values, "between")


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_the_tightest_branch_is_the_one_with_least_margin(order):
    margins = {"first": 0.21, "second": -0.05}
    rows = {name: {"margin": margins[name]} for name in order}
    assert headroom.tightest(rows) == "second"


def test_a_table_without_rows_or_with_a_word_for_a_number_fails(bias_only):
    with pytest.raises(headroom.HeadroomError, match="no rows"):
        headroom.read_table("no table here")
    rows = headroom.branch_rows(bias_values(), "between")
    text = headroom.table(rows, "test").replace("- 1.048", "- about")
    with pytest.raises(headroom.HeadroomError, match="unreadable"):
        headroom.read_table(text)


def test_the_committed_table_holds_against_an_operating_point():
    """The headroom table of doc/nbti_half.rst against a fresh .op at ss_cold and 1.14 V, within 30 mV."""
    committed = headroom.read_table(TABLE.read_text())
    fresh = headroom.read_table(headroom.table(headroom.run(headroom.SCHEMATIC, "ss_cold", 1.14, 0.6, 0.7), "check"))
    assert committed.keys() == fresh.keys()
    for key, volts in committed.items():
        assert fresh[key] == pytest.approx(volts, abs=0.030), key
