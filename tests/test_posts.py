import math
import shutil

import numpy as np
import pytest

from conftest import case, figures, run_module
from poprail import settle_post, wake_post


def run(mod, path, capsys):
    rc = mod.main([str(path)])
    out, err = capsys.readouterr()
    return rc, out, err


def fall_settle_ns(cases):
    """Brute force: last time the analytic fall is outside 250 uV of its final value."""
    x = np.arange(0, 300e-9, 1e-14)
    outside = np.abs((cases.HI - cases.LO) * cases.fall_error(x)) > 250e-6
    return x[np.flatnonzero(outside)[-1]] * 1e9


# ------------------------------------------------------------------ settle_post

def test_settle_good(cases, capsys):
    rc, out, err = run(settle_post, case("settle_good.raw"), capsys)
    assert rc == 0, err
    f = figures(out)
    assert list(f) == ["rise_ns", "fall_ns", "worst_ns", "overshoot_pct",
                       "vcas_min_ua", "m_xamp_xm5_id_min_ua",   # @...[gm] is no current
                       "idd_ua", "fom"]
    assert f["rise_ns"] == pytest.approx(10 * math.log(2000), rel=0.01)   # tau ln(0.5 V/250 uV)
    assert f["fall_ns"] == pytest.approx(fall_settle_ns(cases), rel=0.01)
    assert f["worst_ns"] == f["fall_ns"]
    assert f["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)),
                                               rel=0.01)
    assert f["vcas_min_ua"] == pytest.approx(8.0, rel=0.01)
    assert f["m_xamp_xm5_id_min_ua"] == pytest.approx(3.0, rel=0.01)
    assert f["idd_ua"] == pytest.approx(500, rel=1e-6)
    assert f["fom"] == pytest.approx(5 * 0.5 / (fall_settle_ns(cases) * 0.5), rel=0.01)


def test_settle_ngspice_rc(capsys):
    """settle.raw as ngspice writes it (settle_rc.cir): RC 10 ns behind 1 ns source ramps."""
    tau, tr = 10e-9, 1e-9
    want = (tau * math.log(tau / tr * math.expm1(tr / tau) / 5e-4) - tr / 2) * 1e9  # 76.01
    rc, out, err = run(settle_post, case("settle_rc.raw"), capsys)
    assert rc == 0, err
    f = figures(out)
    assert f["rise_ns"] == pytest.approx(want, rel=0.01)
    assert f["fall_ns"] == pytest.approx(want, rel=0.01)
    assert f["overshoot_pct"] < 0.01
    assert f["vcas_min_ua"] == pytest.approx(-0.5e-3 * tau / tr * -math.expm1(-tr / tau) * 1e6,
                                             rel=0.01)
    assert f["idd_ua"] == pytest.approx(510, rel=1e-4)
    assert f["fom"] == pytest.approx(2.5 / (want * 0.51), rel=0.01)   # 0.0645


def test_settle_never_settles(capsys):
    rc, out, err = run(settle_post, case("settle_never.raw"), capsys)
    assert rc != 0 and out == ""
    assert "rise" in err and "never settled" in err


def settle_variant(cases, tmp_path, t, src, out, idd=None):
    p = tmp_path / "settle.raw"
    idd = cases.IDD + 0 * t if idd is None else idd
    cases.write_raw(p, "variant", [("time", "time", t), ("v(vsrc)", "voltage", src),
                                   ("v(out)", "voltage", out), ("idd", "current", idd)])
    return p


def test_settle_supply_is_read_before_the_first_edge(cases, tmp_path, capsys):
    """1 mA until 10 ns before the first edge starts and 0.2 mA after it: the mean is taken
    over the 10 ns that end where the source leaves its level, so 0.2 mA."""
    t = np.linspace(0, cases.T_END, 8001)
    src, out = cases.settle_waves(t)
    idd = np.where(t < cases.EDGES[0] - 10e-9, 1e-3, 0.2e-3)
    rc, stdout, err = run(settle_post, settle_variant(cases, tmp_path, t, src, out, idd), capsys)
    assert rc == 0, err
    f = figures(stdout)
    assert f["idd_ua"] == pytest.approx(200, rel=0.01)
    assert f["fom"] == pytest.approx(2.5 / (f["worst_ns"] * f["idd_ua"] / 1e3), rel=1e-4)


@pytest.mark.parametrize("idd,msg", [(None, "idd"), (0.0, "supply current")])
def test_settle_supply_missing_or_dead(cases, tmp_path, capsys, idd, msg):
    t = np.linspace(0, cases.T_END, 4001)
    src, out = cases.settle_waves(t)
    p = tmp_path / "settle.raw"
    vectors = [("time", "time", t), ("v(vsrc)", "voltage", src), ("v(out)", "voltage", out)]
    if idd is not None:
        vectors.append(("idd", "current", idd + 0 * t))
    cases.write_raw(p, "variant", vectors)
    rc, stdout, err = run(settle_post, p, capsys)
    assert rc != 0 and stdout == "" and msg in err


@pytest.mark.parametrize("kind", ["one_edge", "three_edges", "drift", "short"])
def test_settle_bad_variants(cases, tmp_path, capsys, kind):
    t = np.linspace(0, cases.T_END, 4001)
    src, out = cases.settle_waves(t)
    msg = "exactly one rising and one falling"
    if kind == "one_edge":
        src = np.interp(t, [0, 20e-9, 21e-9, 1], [0.65, 0.65, 1.15, 1.15])
    elif kind == "three_edges":
        src = src + np.interp(t, [0, 600e-9, 601e-9, 1], [0, 0, 0.5, 0.5])
    elif kind == "drift":   # slow creep, in band over the last 10 ns but never settled
        out = out + 3e-5 * (t - cases.T_FALL) / 1e-9 * (t > cases.T_FALL)
        msg = "fall: not settled"
    elif kind == "short":
        keep = t < 430e-9
        t, src, out = t[keep], src[keep], out[keep]
        msg = "fall: segment shorter"
    rc, stdout, err = run(settle_post, settle_variant(cases, tmp_path, t, src, out), capsys)
    assert rc != 0 and stdout == "" and msg in err


def test_settle_final_is_window_mean(cases, tmp_path, capsys):
    """A 150 uV blip (in band) over the last 0.6 ns before the falling edge moves the 10 ns
    mean by 9 uV only; a final taken from the last few samples would shift the rise ~5 %."""
    t = np.linspace(0, cases.T_END, 4001)
    src, out = cases.settle_waves(t)
    out = out + 150e-6 * ((t > 419.4e-9) & (t < 420e-9))
    rc, stdout, err = run(settle_post, settle_variant(cases, tmp_path, t, src, out), capsys)
    assert rc == 0, err
    assert figures(stdout)["rise_ns"] == pytest.approx(10 * math.log(2000), rel=0.01)


def test_settle_missing_and_garbled(tmp_path, capsys):
    rc, out, err = run(settle_post, tmp_path / "settle.raw", capsys)
    assert rc != 0 and out == "" and "cannot read" in err
    p = tmp_path / "settle.raw"
    p.write_bytes(open(case("settle_good.raw"), "rb").read()[:-100])
    rc, out, err = run(settle_post, p, capsys)
    assert rc != 0 and out == "" and "truncated" in err
    rc, out, err = run(settle_post, case("wake_good.raw"), capsys)   # wrong vectors
    assert rc != 0 and out == "" and "v(vsrc)" in err


def test_settle_module_reads_signoff_dir(tmp_path):
    shutil.copy(case("settle_good.raw"), tmp_path / "settle.raw")
    r = run_module("poprail.settle_post", env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["rise_ns"] == pytest.approx(10 * math.log(2000), rel=0.01)
    r = run_module("poprail.settle_post", cwd=tmp_path)          # SIGNOFF_DIR unset: cwd
    assert r.returncode == 0 and "fall_ns = " in r.stdout
    r = run_module("poprail.settle_post", env_extra={"SIGNOFF_DIR": str(tmp_path / "no")})
    assert r.returncode != 0 and r.stdout == "" and "settle.raw" in r.stderr


# ------------------------------------------------------------------ wake_post

def test_wake_good(cases, capsys):
    rc, out, err = run(wake_post, case("wake_good.raw"), capsys)
    assert rc == 0, err
    f = figures(out)
    assert list(f) == ["settle_us", "vout_pd_v"]
    assert f["vout_pd_v"] == pytest.approx(0, abs=1e-9)
    assert f["settle_us"] == pytest.approx(0.2 * math.log(0.9 / 250e-6), rel=0.01)  # 1.638


@pytest.mark.parametrize("name,msg", [
    ("wake_dead.raw", "did not wake"),              # OUT at 0 V throughout
    ("wake_never_pd.raw", "never powered down"),    # PD low throughout
    ("wake_not_off.raw", "not powered down"),       # PD toggles, OUT never off
])
def test_wake_fails_on_bad_cases(capsys, name, msg):
    rc, out, err = run(wake_post, case(name), capsys)
    assert rc != 0 and "settle_us" not in out and msg in err


def wake_variant(cases, tmp_path, t, pd, out, inp):
    p = tmp_path / "wake.raw"
    cases.write_raw(p, "variant", [("time", "time", t), ("v(pd)", "voltage", pd),
                                   ("v(out)", "voltage", out), ("v(inp)", "voltage", inp)])
    return p


def test_wake_leaky_power_down(cases, tmp_path, capsys):
    """Output leakage holding OUT at 0.4 V under a 0.9 V input is still off."""
    t = np.linspace(0, 7e-6, 3001)
    pd, out, inp = cases.wake_waves(t)
    out = np.where(t < cases.T_PD, 0.4, out)
    rc, stdout, err = run(wake_post, wake_variant(cases, tmp_path, t, pd, out, inp), capsys)
    assert rc == 0, err
    assert figures(stdout)["vout_pd_v"] == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("kind", ["pd_rises", "rings", "half_off"])
def test_wake_bad_variants(cases, tmp_path, capsys, kind):
    t = np.linspace(0, 7e-6, 3001)
    pd, out, inp = cases.wake_waves(t)
    msg = "never settled"
    if kind == "pd_rises":
        pd, msg = 1.8 - pd, "fall exactly once"
    elif kind == "half_off":     # OUT only 0.2 V under INP in power-down: still driven
        out, msg = np.where(t < cases.T_PD, cases.VIN - 0.2, out), "not powered down"
    else:
        out = out + 1e-3 * np.sin(2 * np.pi * t / 1e-7) * (t > 2e-6)
    p = tmp_path / "wake.raw"
    cases.write_raw(p, "variant", [("time", "time", t), ("v(pd)", "voltage", pd),
                                   ("v(out)", "voltage", out), ("v(inp)", "voltage", inp)])
    rc, stdout, err = run(wake_post, p, capsys)
    assert rc != 0 and stdout == "" and msg in err


def test_wake_module_reads_signoff_dir(tmp_path):
    shutil.copy(case("wake_good.raw"), tmp_path / "wake.raw")
    r = run_module("poprail.wake_post", env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["settle_us"] == pytest.approx(1.6377, rel=0.01)
    shutil.copy(case("wake_dead.raw"), tmp_path / "wake.raw")
    r = run_module("poprail.wake_post", env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode != 0 and r.stdout == "" and "wake_post: error" in r.stderr
