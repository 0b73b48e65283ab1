import os
import shutil

import numpy as np
import pytest

from poprail import plots

CASES = os.path.join(os.path.dirname(__file__), "cases", "plots")


def case(name):
    return os.path.join(CASES, name)


# cmr log

def test_cmr_points():
    vcm, gain, ugf = plots.read_cmr(case("cmr_good.log"))
    assert vcm.tolist() == [0.15, 0.35, 0.47, 0.55, 0.95, 1.35, 1.51, 1.59, 1.65]
    assert gain.tolist() == [73.4565, 82.2374, 86.0993, 88.8564, 91.0106, 89.0658, 82.1348,
                             74.8589, 68.0528]
    assert ugf[0] == 12.8635 and ugf.size == vcm.size


@pytest.mark.parametrize("name, message", [("cmr_garbled.log", "garbled point line"),
                                           ("cmr_truncated.log", "did not finish")])
def test_cmr_bad_logs_fail(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_cmr(case(name))


def test_cmr_count_must_match(tmp_path):
    path = tmp_path / "run.log"
    with open(case("cmr_good.log")) as f:
        path.write_text(f.read().replace("points swept 9", "points swept 10"))
    with pytest.raises(plots.PlotError, match="9 point lines, but the bench swept 10"):
        plots.read_cmr(path)


def test_cmr_without_points_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("points swept 0\n")
    with pytest.raises(plots.PlotError, match="no 'point vcm"):
        plots.read_cmr(path)


# mc logs

@pytest.mark.parametrize("line, value", [("vos_mv = -4.346427000e-01", -0.4346427),
                                         ("vos_mv              =  1.234560e+00", 1.23456)])
def test_offset_line(tmp_path, line, value):
    path = tmp_path / "run.log"
    path.write_text(f"vos_v = 1e-3 from= 1e-6 to= 2e-6\n{line}\npass = 1\n")
    assert plots.read_offset(path) == pytest.approx(value)


def test_offset_of_a_sample():
    assert plots.read_offset(case("mc_good.log")) == pytest.approx(-0.4346427)


@pytest.mark.parametrize("name, message", [("mc_garbled.log", "not finite"),
                                           ("mc_truncated.log", "0 'vos_mv")])
def test_offset_bad_logs_fail(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_offset(case(name))


def _samples(root, corner, count):
    for n in range(1, count + 1):
        folder = root / "mc" / f"{corner}_sample_{n}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"vos_mv = {n / 10:.6e}\n")


def test_offsets_of_all_samples(tmp_path):
    _samples(tmp_path, "ss_1v70_m40", 40)
    _samples(tmp_path, "ss_1v70_m40_lowrc", 3)
    offsets = plots.read_offsets(tmp_path)
    assert offsets == pytest.approx(np.arange(1, 41) / 10)


def test_offsets_with_a_sample_short_fail(tmp_path):
    _samples(tmp_path, "ss_1v70_m40", 39)
    with pytest.raises(plots.PlotError, match=r"1 of 40 mismatch samples .*\(samples 40\)"):
        plots.read_offsets(tmp_path)


# step edges

def test_edge_errors_from_the_final_values():
    t = np.linspace(0, 400e-9, 4001)
    src = np.interp(t, [0, 50e-9, 51e-9, 250e-9, 251e-9, 400e-9],
                    [0.65, 0.65, 1.15, 1.15, 0.65, 0.65])
    out = src + 2e-3
    edges = plots.edge_errors(t, src, out)
    assert sorted(edges) == ["fall", "rise"]
    t0, times, deviation = edges["rise"]
    assert t0 == pytest.approx(50.5e-9)
    assert times[-1] <= 250e-9
    assert deviation[0] == pytest.approx(-0.25, abs=1e-3)
    assert np.max(np.abs(deviation[times > 52e-9])) < 1e-9
    t0, times, deviation = edges["fall"]
    assert t0 == pytest.approx(250.5e-9)
    assert deviation[0] == pytest.approx(0.25, abs=1e-3)


def test_edge_errors_want_both_edges():
    t = np.linspace(0, 100e-9, 101)
    src = np.where(t > 20e-9, 1.15, 0.65)
    with pytest.raises(plots.PlotError, match="one rising and one falling"):
        plots.edge_errors(t, src, src)


# figures

def test_cmr_figure(tmp_path):
    sweeps = {corner: plots.read_cmr(case("cmr_good.log")) for corner in plots.CORNERS}
    path = tmp_path / "cmr_gain.png"
    plots.plot_cmr(sweeps, path)
    with open(path, "rb") as f:
        assert f.read(8) == b"\x89PNG\r\n\x1a\n"
    assert 1000 < os.path.getsize(path) < 150e3


def test_missing_run_writes_nothing(tmp_path, capsys):
    root = tmp_path / "spec"
    shutil.copytree(CASES, root / "cmr" / "tt")
    assert plots.main([str(root), str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "loop_mid.raw" in err and err.startswith("plots: error:")
    assert not list(tmp_path.glob("*.png"))
