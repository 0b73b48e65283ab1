import shutil

import numpy as np
import pytest

from conftest import figures, run_module
from poprail import ends_post

NS = 1e-9
STEP = 0.5
BAND = 5e-4 * STEP
T_RISE, T_FALL, T_END = 300.5 * NS, 900.5 * NS, 1500 * NS


def end_waves(low, rise_vus, fall_vus):
    """Source and output of one end step as the bench makes it: 1 ns source edges, and an
    output that slews at a fixed rate from the source's midpoint and stops on the level."""
    t = np.arange(0, T_END + 0.05 * NS, 0.1 * NS)
    high = low + STEP
    src = np.interp(t, [0, 300 * NS, 301 * NS, 900 * NS, 901 * NS, T_END],
                    [low, low, high, high, low, low])
    rise = np.clip((t - T_RISE) * rise_vus * 1e6, 0, STEP)
    fall = np.clip((t - T_FALL) * fall_vus * 1e6, 0, STEP)
    return t, src, low + rise - fall


def write_end(cases, folder, end, low, rise_vus, fall_vus, idd_ua):
    t, src, out = end_waves(low, rise_vus, fall_vus)
    cases.write_raw(folder / f"ends_{end}.raw", f"ends_{end}",
                    [("time", "time", t), ("v(vsrc)", "voltage", src), ("v(out)", "voltage", out),
                     ("idd", "notype", idd_ua * 1e-6 + 0 * t)])


def settle_ns(vus):
    """A ramp at vus V/us is in the band once it is BAND short of the step."""
    return (STEP - BAND) / vus * 1e3


def run(folder, capsys):
    rc = ends_post.main([str(folder)])
    out, err = capsys.readouterr()
    return rc, out, err


def test_ends_figures(cases, tmp_path, capsys):
    write_end(cases, tmp_path, "low", 0.15, 13.0, 8.0, 420)
    write_end(cases, tmp_path, "high", 1.15, 10.0, 15.0, 450)
    rc, out, err = run(tmp_path, capsys)
    assert rc == 0, err
    f = figures(out)
    assert f["low_rise_ns"] == pytest.approx(settle_ns(13.0), rel=3e-3)
    assert f["low_fall_ns"] == pytest.approx(settle_ns(8.0), rel=3e-3)
    assert f["high_rise_ns"] == pytest.approx(settle_ns(10.0), rel=3e-3)
    assert f["high_fall_ns"] == pytest.approx(settle_ns(15.0), rel=3e-3)
    assert f["worst_ns"] == f["low_fall_ns"]
    assert f["slew_low_rise_vus"] == pytest.approx(13.0, rel=1e-3)
    assert f["slew_low_fall_vus"] == pytest.approx(8.0, rel=1e-3)
    assert f["slew_high_rise_vus"] == pytest.approx(10.0, rel=1e-3)
    assert f["slew_high_fall_vus"] == pytest.approx(15.0, rel=1e-3)
    assert f["slew_min_vus"] == pytest.approx(8.0, rel=1e-3)
    assert f["slew_match_low_pct"] == pytest.approx(100 * 5 / 13, rel=1e-3)
    assert f["slew_match_high_pct"] == pytest.approx(100 * 5 / 15, rel=1e-3)
    assert f["slew_match_pct"] == f["slew_match_low_pct"]
    assert f["idd_low_ua"] == pytest.approx(420, rel=1e-6)
    assert f["idd_high_ua"] == pytest.approx(450, rel=1e-6)
    assert f["fom"] == pytest.approx(2.5 / (settle_ns(8.0) * 0.42), rel=3e-3)


def test_ends_worst_at_the_high_end(cases, tmp_path, capsys):
    """The same figures with the ends' roles swapped: every worst moves to the high end, and
    the figure of merit takes the high end's supply current."""
    write_end(cases, tmp_path, "low", 0.15, 12.0, 11.0, 420)
    write_end(cases, tmp_path, "high", 1.15, 7.0, 14.0, 450)
    rc, out, err = run(tmp_path, capsys)
    assert rc == 0, err
    f = figures(out)
    assert f["worst_ns"] == pytest.approx(settle_ns(7.0), rel=3e-3)
    assert f["worst_ns"] == f["high_rise_ns"]
    assert f["slew_min_vus"] == pytest.approx(7.0, rel=1e-3)
    assert f["slew_match_pct"] == pytest.approx(50, rel=1e-3)
    assert f["slew_match_low_pct"] == pytest.approx(100 / 12, rel=1e-3)
    assert f["fom"] == pytest.approx(2.5 / (settle_ns(7.0) * 0.45), rel=3e-3)


def test_ends_missing_end_fails(cases, tmp_path, capsys):
    write_end(cases, tmp_path, "low", 0.15, 13.0, 8.0, 420)
    rc, out, err = run(tmp_path, capsys)
    assert rc != 0 and out == "" and "ends_high.raw" in err


def test_ends_garbled_fails(cases, tmp_path, capsys):
    write_end(cases, tmp_path, "low", 0.15, 13.0, 8.0, 420)
    write_end(cases, tmp_path, "high", 1.15, 10.0, 15.0, 450)
    raw = tmp_path / "ends_high.raw"
    raw.write_bytes(raw.read_bytes()[:-200])
    rc, out, err = run(tmp_path, capsys)
    assert rc != 0 and out == "" and "truncated" in err


def test_ends_unsettled_end_is_named(cases, tmp_path, capsys):
    write_end(cases, tmp_path, "low", 0.15, 13.0, 8.0, 420)
    t, src, out = end_waves(1.15, 10.0, 15.0)
    out = out + 1e-3 * np.sin(2 * np.pi * t / (20 * NS)) * (t > T_FALL)
    cases.write_raw(tmp_path / "ends_high.raw", "ringing",
                    [("time", "time", t), ("v(vsrc)", "voltage", src), ("v(out)", "voltage", out),
                     ("idd", "notype", 450e-6 + 0 * t)])
    rc, out, err = run(tmp_path, capsys)
    assert rc != 0 and out == "" and "high end: fall" in err


def test_ends_module_reads_signoff_dir(cases, tmp_path):
    write_end(cases, tmp_path, "low", 0.15, 13.0, 8.0, 420)
    write_end(cases, tmp_path, "high", 1.15, 10.0, 15.0, 450)
    r = run_module("poprail.ends_post", env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["slew_min_vus"] == pytest.approx(8.0, rel=1e-3)
    shutil.rmtree(tmp_path)
    tmp_path.mkdir()
    r = run_module("poprail.ends_post", env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode != 0 and r.stdout == "" and "ends_post: error" in r.stderr
