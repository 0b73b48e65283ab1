import math
import os
import re
import subprocess

import numpy as np
import pytest

from conftest import CASES, ROOT, figures
from poprail import ends_post, settle_post
from poprail.measure import read_plot, vector

VDD = 1.8
RC, IR = 100e3 * 5e-12, 50e-6 * 100e3      # the load and the stand-in's saturated drive


def run_deck(name, folder):
    """Runs benches/NAME on the stand-in poprail at 1.8 V in folder; returns its output."""
    with open(os.path.join(ROOT, "benches", name)) as f:
        text = f.read()
    title, rest = text.split("\n", 1)
    rest = rest.replace(".include spice/poprail.spice",
                        f".include {os.path.join(CASES, 'standin.spice')}")
    rest = rest.replace(".include benches/", f".include {ROOT}/benches/")
    deck = folder / name
    deck.write_text(f"{title}\n.param vdd={VDD}\n{rest}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def printed(stdout, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)", stdout, re.M)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return float(values[0])


def slew_vus(start, end):
    """20 to 80 % slew rate of an edge from start to end with the drive saturated, against
    the 100 kohm load."""
    v20, v80 = start + 0.2 * (end - start), start + 0.8 * (end - start)
    if end > start:
        return 0.6 * (end - start) / (RC * math.log((IR - v20) / (IR - v80))) / 1e6
    return 0.6 * (start - end) / (RC * math.log((IR + v20) / (IR + v80))) / 1e6


@pytest.fixture(scope="module")
def ends_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ends")
    run_deck("ends.sp", folder)
    return folder


@pytest.mark.parametrize("end,low,high", [("low", 0.15, 0.65), ("high", 1.15, 1.65)])
def test_ends_deck_levels(ends_run, end, low, high):
    src = vector(read_plot(ends_run / f"ends_{end}.raw"), "v(vsrc)")
    assert float(src.min()) == pytest.approx(low, abs=1e-6)
    assert float(src.max()) == pytest.approx(high, abs=1e-6)


def test_ends_deck_figures(ends_run, capsys):
    assert ends_post.main([str(ends_run)]) == 0
    f = figures(capsys.readouterr().out)
    assert f["slew_low_rise_vus"] == pytest.approx(slew_vus(0.15, 0.65), rel=0.01)   # 9.20
    assert f["slew_low_fall_vus"] == pytest.approx(slew_vus(0.65, 0.15), rel=0.01)   # 10.80
    assert f["slew_high_rise_vus"] == pytest.approx(slew_vus(1.15, 1.65), rel=0.01)  # 7.20
    assert f["slew_high_fall_vus"] == pytest.approx(slew_vus(1.65, 1.15), rel=0.01)  # 12.80
    assert f["idd_low_ua"] == pytest.approx(510, rel=1e-3)
    assert f["idd_high_ua"] == pytest.approx(510, rel=1e-3)


def test_settle_deck(tmp_path, capsys):
    stdout = run_deck("settle.sp", tmp_path)
    assert printed(stdout, "slew_rise_vus") == pytest.approx(slew_vus(0.65, 1.15), rel=0.01)
    assert printed(stdout, "slew_fall_vus") == pytest.approx(slew_vus(1.15, 0.65), rel=0.01)
    assert settle_post.main([str(tmp_path)]) == 0
    f = figures(capsys.readouterr().out)
    assert f["idd_ua"] == pytest.approx(510, rel=1e-3)
    assert f["fom"] == pytest.approx(2.5 / (f["worst_ns"] * 0.51), rel=1e-3)


def test_wake_deck_output_current(tmp_path):
    stdout = run_deck("wake.sp", tmp_path)
    assert printed(stdout, "iout_pd_low_ua") == pytest.approx(2 * (VDD - 0.15) / VDD, rel=1e-3)
    assert printed(stdout, "iout_pd_high_ua") == pytest.approx(2 * 0.15 / VDD, rel=1e-3)
    assert printed(stdout, "idd_pd_ua") == pytest.approx(500, rel=1e-3)
