import math
import os
import shutil

import numpy as np
import pytest

from conftest import case
from poprail.measure import (RawFileError, find_edges, overshoot_pct, read_plot, read_raw,
                             settling_time, vector, worst)

rng = np.random.default_rng(7)


def uneven(t_end, n, t0=None):
    """Sorted random (non-uniform) grid on [0, t_end], holding t0 if given."""
    t = np.sort(np.concatenate(([0.0, t_end], rng.uniform(0, t_end, n))))
    return np.unique(np.append(t, t0)) if t0 is not None else t


# ------------------------------------------------------------------ settling_time

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("eps", [1e-2, 5e-4])
def test_first_order_settling(sign, eps):
    tau, t0 = 2e-8, 1e-7
    t = uneven(1e-7 + 30 * tau, 700)
    y = 0.9 + sign * 0.5 * (1 - np.exp(-np.clip(t - t0, 0, None) / tau))
    want = tau * math.log(1 / eps)
    got = settling_time(t, y, t0, eps * 0.5, final=0.9 + sign * 0.5)
    assert got == pytest.approx(want, rel=0.01)
    assert settling_time(t, y, t0, eps * 0.5) == pytest.approx(want, rel=0.01)  # default final


def test_settling_is_from_t0_and_zero_when_inside():
    t = np.linspace(0, 10, 101)
    y = np.where(t < 5, 1.0, 0.0)           # outside the band before t0 does not count
    assert settling_time(t, y, 5.0, 0.01, final=0.0) == pytest.approx(0.0, abs=1e-12)
    assert settling_time(t, 0 * t, 2.0, 0.01) == 0.0


def test_never_settling_and_bad_t0_raise():
    t = np.linspace(0, 100, 2001)
    ring = 1 + 0.01 * np.sin(t)             # rings for ever, never inside +-0.001
    with pytest.raises(ValueError, match="never settled"):
        settling_time(t, ring, 10, 1e-3, final=1.0)
    with pytest.raises(ValueError, match="not inside the record"):
        settling_time(t, 0 * t, 100.0, 1e-3)
    with pytest.raises(ValueError):
        settling_time(t, 0 * t, 10, 0.0)


# ------------------------------------------------------------------ overshoot_pct

def second_order(x, zeta, wn=1.0):
    wd = wn * math.sqrt(1 - zeta**2)
    x = np.clip(x, 0, None)
    k = zeta / math.sqrt(1 - zeta**2)
    return 1 - np.exp(-zeta * wn * x) * (np.cos(wd * x) + k * np.sin(wd * x))


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_second_order_overshoot(zeta):
    want = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    t0 = 5.0
    t = uneven(45.0, 3000, t0)
    s = second_order(t - t0, zeta)
    rising = 0.65 + 0.5 * s
    falling = 1.15 - 0.5 * s
    assert overshoot_pct(t, rising, t0, 0.65, 1.15) == pytest.approx(want, rel=0.01)
    assert overshoot_pct(t, falling, t0, 1.15, 0.65) == pytest.approx(want, rel=0.01)
    # the direction matters: read as the opposite step, the response never passes final
    assert overshoot_pct(t, 1.15 + 0.5 * s, t0, 1.65, 1.15) == 0.0


def test_no_overshoot_is_zero_and_ignores_before_t0():
    t = np.linspace(0, 10, 501)
    y = np.where(t < 2, 3.0, 1 - np.exp(-np.clip(t - 2, 0, None)))  # spike before t0 only
    assert overshoot_pct(t, y, 2.0, 0.0, 1.0) == 0.0
    with pytest.raises(ValueError):
        overshoot_pct(t, y, 2.0, 1.0, 1.0)


# ------------------------------------------------------------------ find_edges, worst

def test_find_edges_times_and_directions():
    t = uneven(100.0, 500, None)
    v = np.interp(t, [0, 20, 21, 60, 62, 100], [0.2, 0.2, 1.2, 1.2, 0.2, 0.2])
    edges = find_edges(t, v)
    assert [d for _, d in edges] == [1, -1]
    assert edges[0][0] == pytest.approx(20.5, abs=1e-9)
    assert edges[1][0] == pytest.approx(61.0, abs=1e-9)
    assert find_edges(t, 0 * t + 1) == []


@pytest.mark.parametrize("vals,larger,want", [
    ({"rise": 80.1, "fall": 95.3}, True, ("fall", 95.3)),
    ({"rise": 95.3, "fall": 80.1}, True, ("rise", 95.3)),
    ({"rise": 80.1, "fall": 95.3}, False, ("rise", 80.1)),
    ({"rise": 95.3, "fall": 80.1}, False, ("fall", 80.1)),
    ({"tt": 61.0, "ss_1v70_m40": 58.2, "ff_1v95_85": 66.0}, False, ("ss_1v70_m40", 58.2)),
    ({"a": 5.0, "b": 5.0}, True, ("a", 5.0)),          # tie: first in order
    ({"b": 5.0, "a": 5.0}, False, ("b", 5.0)),
])
def test_worst(vals, larger, want):
    assert worst(vals, larger) == want


def test_worst_rejects_nan_and_empty():
    with pytest.raises(ValueError, match="NaN"):
        worst({"rise": 80.0, "fall": float("nan")})
    with pytest.raises(ValueError):
        worst({})


# ------------------------------------------------------------------ read_raw

def test_ngspice_binary_and_ascii_agree():
    raw = open(case("rc_tran.raw"), "rb").read()
    npts = (len(raw) - raw.index(b"Binary:\n") - 8) // (8 * 4)   # 4 real vectors
    b, a = read_plot(case("rc_tran.raw")), read_plot(case("rc_tran_ascii.raw"))
    for p in (a, b):
        assert p["names"] == ["time", "v(in)", "v(out)", "i(vin)"]
        assert p["plotname"] == "Transient Analysis" and p["flags"] == ["real"]
        assert all(v.shape == (npts,) and v.dtype == float for v in p["data"].values())
    for n in b["names"]:
        np.testing.assert_allclose(a["data"][n], b["data"][n], rtol=1e-13, atol=1e-25)
    t, out = vector(b, "time"), vector(b, "V(OUT)")           # lookup ignores case
    want = np.where(t > 1e-6, 1 - np.exp(-(t - 1e-6) / 1e-6), 0)  # tau = 1k * 1n
    assert np.max(np.abs(out - want)) < 1e-3
    assert t[-1] == pytest.approx(6e-6)
    with pytest.raises(KeyError, match="v\\(nope\\)"):
        vector(b, "v(nope)")


def test_ngspice_complex_and_multi_plot():
    for name in ("rc_ac.raw", "rc_ac_ascii.raw"):
        p = read_plot(case(name))
        assert p["complex"] and p["names"] == ["frequency", "v(out)"]
        f, h = vector(p, "frequency"), vector(p, "v(out)")
        assert h.dtype == complex and len(f) == 17                # dec 4 over 1k..10meg
        np.testing.assert_allclose(h, 1 / (1 + 2j * np.pi * f.real * 1e-6), rtol=1e-9)
    plots = read_raw(case("rc_multi.raw"))
    assert [p["plotname"] for p in plots] == ["Transient Analysis", "AC Analysis"]
    assert [len(p["names"]) for p in plots] == [3, 2]
    assert len(plots[1]["data"]["frequency"]) == 17
    np.testing.assert_array_equal(plots[0]["data"]["v(out)"],
                                  read_plot(case("rc_tran.raw"))["data"]["v(out)"])
    assert read_plot(case("rc_multi.raw"), "ac")["plotname"] == "AC Analysis"


def damaged(tmp_path, src, old, new):
    data = open(case(src), "rb").read()
    assert old in data
    p = tmp_path / ("bad_" + src)
    p.write_bytes(data.replace(old, new, 1) if isinstance(old, bytes) else old(data))
    return str(p)


@pytest.mark.parametrize("src,old,new,msg", [
    ("rc_tran.raw", b"No. Points: ", b"No. Points: x", "bad 'No. points:' value"),
    ("rc_tran.raw", b"Flags: real", b"Flags: reel", "bad flags"),
    ("rc_tran.raw", b"Plotname:", b"Plot name:", "bad header line"),
    ("rc_tran.raw", b"No. Variables: 4", b"No. Variables: 5", "variable list has 4 entries"),
    ("rc_tran.raw", b"No. Variables: 4", b"No. Variables: 3", "more variables listed"),
    ("rc_tran_ascii.raw", b"\t1.000000000000000e-06", b"\t1.0000000000000O0e-06", "non-numeric"),
    ("rc_tran_ascii.raw", b"\n 1\t", b"\n 7\t", "point index"),
    ("rc_ac_ascii.raw", b"No. Points: 17", b"No. Points: 16", "too many values"),
    ("rc_ac.raw", b"No. Points: 17", b"No. Points: 16", "more data than plot 1"),
])
def test_garbled_raw_fails(tmp_path, src, old, new, msg):
    path = damaged(tmp_path, src, old, new)
    with pytest.raises(RawFileError, match=msg) as e:
        read_raw(path)
    assert path in str(e.value)


@pytest.mark.parametrize("src,cut", [("rc_tran.raw", 8), ("rc_tran.raw", 300),
                                     ("rc_tran_ascii.raw", 60), ("rc_multi.raw", 16)])
def test_truncated_raw_fails(tmp_path, src, cut):
    p = tmp_path / src
    p.write_bytes(open(case(src), "rb").read()[:-cut])
    with pytest.raises(RawFileError, match="truncated") as e:
        read_raw(p)
    assert str(p) in str(e.value)


def test_trailing_junk_and_empty_fail(tmp_path):
    p = tmp_path / "junk.raw"
    p.write_bytes(open(case("rc_tran.raw"), "rb").read() + b"\x00garbage\n")
    with pytest.raises(RawFileError, match="bytes after plot 1 do not start a plot"):
        read_raw(p)
    p.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(p)


def test_missing_raw_fails(tmp_path):
    path = str(tmp_path / "nowhere.raw")
    with pytest.raises(RawFileError, match="cannot read") as e:
        read_raw(path)
    assert isinstance(e.value, ValueError) and path in str(e.value)
    assert isinstance(e.value.__cause__, FileNotFoundError)
