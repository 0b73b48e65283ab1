import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sizing import lut  # noqa: E402


def synthetic_table():
    length = np.array([0.5, 1.0])
    vgs = np.round(np.arange(0, 21) * 0.05, 6)
    vds = np.array([0.1, 0.5, 0.9])
    vsb = np.array([0.0, 0.4])
    grid_l, grid_b, grid_d, grid_g = np.meshgrid(length, vsb, vds, vgs, indexing="ij")

    # gm/ID rises to a peak of 20 at 0.2 V, then falls by 20 per volt
    gm_id = np.where(grid_g < 0.2, 10 + 50 * grid_g, 20 - 20 * (grid_g - 0.2))
    current = 1e-6 * np.exp(5 * grid_g) * grid_l
    data = {name: np.ones_like(grid_g) for name in lut.QUANTITIES}
    data.update(gm_id=gm_id, id=current, id_w=current / 2, gm=gm_id * current,
                vth=0.4 + 0.1 * grid_b + 0.01 * grid_d)
    return lut.Table(flavour="nfet_01v8_lvt", corner="tt", length=length, vgs=vgs, vds=vds,
                     vsb=vsb, width=2.0, data=data, temperature=27.0, simulator="synthetic")


def test_linear_in_vds_and_vsb():
    table = synthetic_table()
    value = lut.lookup(table, "vth", 1.0, vgs=0.5, vds=0.3, vsb=0.2)
    assert value == pytest.approx(0.4 + 0.02 + 0.003, abs=1e-12)


def test_current_between_vgs_points():
    table = synthetic_table()
    value = lut.lookup(table, "id", 0.5, vgs=0.325, vds=0.9)
    assert value == pytest.approx(0.5e-6 * np.exp(5 * 0.325), rel=1e-9)


def test_gm_id_inverts_above_the_peak():
    table = synthetic_table()
    assert lut.vgs_for(table, 0.5, gm_id=15, vds=0.5) == pytest.approx(0.45, abs=1e-9)
    value = lut.lookup(table, "vth", 0.5, gm_id=15, vds=0.5, vsb=0.4)
    assert value == pytest.approx(0.4 + 0.04 + 0.005, abs=1e-12)


def test_density_gives_vgs():
    table = synthetic_table()
    target = 0.5e-6 * np.exp(5 * 0.62)
    assert lut.vgs_for_density(table, 1.0, id_w=target, vds=0.9) == pytest.approx(0.62, abs=1e-9)


def test_out_of_table_requests_raise():
    table = synthetic_table()
    with pytest.raises(ValueError, match="not tabulated"):
        lut.lookup(table, "gm_id", 0.75, vgs=0.5, vds=0.5)
    with pytest.raises(ValueError, match="VDS"):
        lut.lookup(table, "gm_id", 0.5, vgs=0.5, vds=1.2)
    with pytest.raises(ValueError, match="out of reach"):
        lut.vgs_for(table, 0.5, gm_id=25, vds=0.5)


def test_round_trip(tmp_path):
    table = synthetic_table()
    lut.save(table, lut.table_path("nfet_01v8_lvt", "tt", tmp_path))
    loaded = lut.load("sky130_fd_pr__nfet_01v8_lvt", "tt", directory=tmp_path)
    assert np.array_equal(loaded["gm_id"], table["gm_id"])
    assert loaded.corner == "tt" and loaded.width == 2.0


def test_missing_table_says_how_to_build(tmp_path):
    with pytest.raises(lut.TableMissing, match=r"sizing/lut\.py --corner ss_1v70_m40"):
        lut.load("pfet_01v8_lvt", "ss_1v70_m40", directory=tmp_path)


def test_unknown_flavour_raises(tmp_path):
    with pytest.raises(ValueError, match="unknown device flavour"):
        lut.load("nokit", "tt", directory=tmp_path)


def test_truncated_raw_fails(tmp_path):
    header = ("Title: sweep\nFlags: real\nNo. Variables: 2\nNo. Points: 4\n"
              "Variables:\n\t0\tv(g)\tvoltage\n\t1\tv(d)\tvoltage\nBinary:\n")
    path = tmp_path / "sweep.raw"
    path.write_bytes(header.encode() + np.zeros(5, "<f8").tobytes())
    with pytest.raises(ValueError, match="truncated"):
        lut.read_raw(path)
