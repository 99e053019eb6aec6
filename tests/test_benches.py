import os
import subprocess
import sys

from conftest import ROOT
from tabcell.kits import sg13g2


def run_half_bench(tmp_path, environment):
    return subprocess.run([sys.executable, "-m", "tabcell.benches.half"], cwd=ROOT, capture_output=True, text=True,
                          env=dict({key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")},
                                   **environment))


def test_half_bench_outside_signoff_fails(tmp_path):
    result = run_half_bench(tmp_path, {"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_half_bench_on_a_netlist_without_mpi_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text(".subckt nbti_half_core VDD IN x\nxmni x IN VDD VDD sg13_lv_nmos w=1u\n.ends\n")
    result = run_half_bench(tmp_path, {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                                       "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")})
    assert result.returncode != 0
    assert "xmpi" in result.stderr


def test_gate_capacitance_from_the_oxide_thickness():
    # 3.9 times the permittivity of free space over about 2.2 nm of oxide is about 15 fF/um2
    assert 13.0 < sg13g2.gate_capacitance("nmos") < 18.0
    assert 13.0 < sg13g2.gate_capacitance("pmos") < 20.0


def test_mismatch_sigma_falls_with_the_square_root_of_the_area():
    one = sg13g2.mismatch_sigma_vt("nmos", 1.0, 1.0)
    assert sg13g2.mismatch_sigma_vt("nmos", 2.0, 2.0) == one / 2
    assert 1e-3 < one < 10e-3


def test_an_unknown_device_kind_is_refused():
    import pytest

    for function in (sg13g2.gate_capacitance, lambda kind: sg13g2.mismatch_sigma_vt(kind, 1.0, 1.0)):
        with pytest.raises(ValueError, match="bipolar"):
            function("bipolar")
