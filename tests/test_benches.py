import os
import subprocess
import sys

import pytest

from conftest import ROOT
from tabcell.kits import sg13g2


def run_bench(name, environment):
    return subprocess.run([sys.executable, "-m", f"tabcell.benches.{name}"], cwd=ROOT, capture_output=True, text=True,
                          env=dict({key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")},
                                   **environment))


def signoff_environment(folder, netlist):
    (folder / "header.spice").write_text("* no models\n")
    (folder / "cells.spice").write_text(netlist)
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice")}


@pytest.mark.parametrize("bench", ["half", "emulation"])
def test_a_bench_outside_signoff_fails(tmp_path, bench):
    result = run_bench(bench, {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


@pytest.mark.parametrize("bench", ["half", "emulation"])
def test_a_bench_on_a_netlist_without_the_stressed_mpi_fails(tmp_path, bench):
    netlist = ".subckt nbti_half VDD str_in str_out\nxmni str_out str_in VDD VDD sg13_lv_nmos w=1u\n.ends\n"
    result = run_bench(bench, signoff_environment(tmp_path, netlist))
    assert result.returncode != 0
    assert "no sg13_lv_pmos in nbti_half has its gate on str_in" in result.stderr


def test_a_bench_on_a_garbled_netlist_fails(tmp_path, cases):
    result = run_bench("emulation", signoff_environment(tmp_path, (cases / "emulation_garbled.spice").read_text()))
    assert result.returncode != 0
    assert "has no .ends" in result.stderr


def test_gate_capacitance_from_the_oxide_thickness():
    # 3.9 times the permittivity of free space over about 2.2 nm of oxide is about 15 fF/um2
    assert 13.0 < sg13g2.gate_capacitance("nmos") < 18.0
    assert 13.0 < sg13g2.gate_capacitance("pmos") < 20.0


def test_mismatch_sigma_falls_with_the_square_root_of_the_area():
    one = sg13g2.mismatch_sigma_vt("nmos", 1.0, 1.0)
    assert sg13g2.mismatch_sigma_vt("nmos", 2.0, 2.0) == one / 2
    assert 1e-3 < one < 10e-3


def test_an_unknown_device_kind_is_refused():
    for function in (sg13g2.gate_capacitance, lambda kind: sg13g2.mismatch_sigma_vt(kind, 1.0, 1.0)):
        with pytest.raises(ValueError, match="bipolar"):
            function("bipolar")


def test_the_emulation_bench_against_a_plain_deck(sensor_netlist, tmp_path):
    # The second simulation: Mpi's size alone in a plain deck, once with an explicit 40 mV source
    # on its gate. A missed finger, a halved shift or a source of the wrong sense would differ.
    from tabcell import kits
    from tabcell.benches import emulation as bench, harness
    from tabcell.blocks import nbti_sensor

    header = tmp_path / "header.spice"
    header.write_text("\n".join(kits.load("ihp-sg13g2").spice_model_lines()) + "\n.param vdd=1.2\n")
    (tmp_path / "bench").mkdir()
    moved = bench.shift_at_current(tmp_path / "bench", header, sensor_netlist)

    size = nbti_sensor.read()["devices"]["mpi"]
    device = f"sg13_lv_pmos w={size['width'] * size['fingers']:.3f}u l={size['length']}u ng={size['fingers']}"
    deck = f"""* Mpi alone, with and without an explicit 40 mV gate source
.include {header}
Vdd vdd 0 1.2
Vgate gate 0 0
Vshift shifted gate dc 40m
Vplain plain_drain 0 0
Vaged aged_drain 0 0
xplain plain_drain gate vdd vdd {device}
xaged aged_drain shifted vdd vdd {device}
.control
dc Vgate -1.2 1.2 0.5m
let plain_current = abs(i(Vplain))
let aged_current = abs(i(Vaged))
meas dc plain_volts find v(gate) when plain_current=10u
meas dc aged_volts find v(gate) when aged_current=10u
.endc
.end
"""
    (tmp_path / "plain").mkdir()
    figures = harness.run(tmp_path / "plain", "plain", deck, ("plain_volts", "aged_volts"))
    second = (figures["plain_volts"] - figures["aged_volts"]) * 1e3
    assert abs(second - 40) < 0.4
    assert abs(moved - second) < 0.05


def test_the_emulation_bench_keeps_a_finger_that_the_shift_missed():
    from tabcell.benches import emulation as bench

    shifted = """.subckt nbti_sensor VDD
vshift_1 shift_gate_1 str_in dc 40m
X0 str_out shift_gate_1 VDD VDD sg13_lv_pmos w=0.3u l=1.82u ng=1
X1 VDD__label2xt0 str_in__a_1t0 str_out VDD sg13_lv_pmos w=0.3u l=1.82u ng=1
X2 str_out str_in VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
"""
    assert bench.fingers(shifted, "nbti_sensor") == [
        "vshift_1 shift_gate_1 gate dc 40m",
        "X0 drain shift_gate_1 vdd vdd sg13_lv_pmos w=0.3u l=1.82u ng=1",
        "X1 vdd gate drain vdd sg13_lv_pmos w=0.3u l=1.82u ng=1",
    ]
