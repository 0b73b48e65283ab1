import os

import pytest

from poprail import wire_loads

CASE = os.path.join(os.path.dirname(__file__), "cases", "wire_loads.spice")


def test_sums_coupling_on_both_nets():
    loads = wire_loads.net_loads(CASE)
    assert loads["gp"] == pytest.approx(17.5e-15)
    assert loads["OUT"] == pytest.approx(42.5e-15)
    assert loads["INP"] == pytest.approx(3e-15)
    assert "VDD" not in loads


def test_units():
    assert wire_loads.value("2.5f") == pytest.approx(2.5e-15)
    assert wire_loads.value("1.2e-15") == pytest.approx(1.2e-15)
    assert wire_loads.value("0.04p") == pytest.approx(40e-15)
    with pytest.raises(ValueError):
        wire_loads.value("12x")


def test_no_capacitors_fails(tmp_path):
    path = tmp_path / "bare.spice"
    path.write_text("X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(ValueError):
        wire_loads.net_loads(path)
