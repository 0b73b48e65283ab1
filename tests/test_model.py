import math

import numpy as np
import pytest

from poprail import model, model_bench
from poprail.measure import gbw_asymptote, loop_figures, slew_rate

BOLTZMANN = 1.380649e-23


def two_pole(freq, a0, gbw_hz, p2_hz):
    s = 2j * math.pi * freq
    p1 = 2 * math.pi * gbw_hz / a0
    return a0 / ((1 + s / p1) * (1 + s / (2 * math.pi * p2_hz)))


FREQ = np.logspace(0, 9, 901)


# loop figures

def test_loop_figures_of_a_two_pole_loop():
    loop = two_pole(FREQ, 1e4, 20e6, 60e6)
    gain, ugf, pm = loop_figures(FREQ, loop)
    # |L| = 1 at wu: wu^2 (1 + wu^2/p2^2) = gbw^2
    x = (math.sqrt(1 + 4 * (20 / 60) ** 2) - 1) / 2 / (1 / 60) ** 2
    assert gain == pytest.approx(80, abs=0.01)
    assert ugf == pytest.approx(math.sqrt(x) * 1e6, rel=2e-3)
    assert pm == pytest.approx(90 - math.degrees(math.atan(ugf / 60e6)), abs=0.2)


def test_loop_figures_without_a_crossing_fails():
    with pytest.raises(ValueError, match="never falls"):
        loop_figures(FREQ, 0.5 * two_pole(FREQ, 1e4, 1e3, 1e9) + 2)


def test_gbw_asymptote_below_a_zero():
    s = 2j * math.pi * FREQ
    loop = two_pole(FREQ, 1e4, 20e6, 60e6) * (1 + s / (2 * math.pi * 40e6))
    ugf = loop_figures(FREQ, loop)[1]
    assert ugf > 21e6
    gbw = gbw_asymptote(FREQ, loop, ugf)
    assert gbw == pytest.approx(20e6, rel=0.03)


def test_loop_from_probe_gives_back_gbw_and_p2():
    loop = model.Loop.from_probe(FREQ, two_pole(FREQ, 3e4, 25e6, 150e6))
    assert loop.gain_db == pytest.approx(20 * math.log10(3e4), abs=0.01)
    assert loop.gbw_hz == pytest.approx(25e6, rel=0.01)
    assert loop.p2_hz == pytest.approx(150e6, rel=0.05)


def test_gbw_asymptote_needs_points():
    with pytest.raises(ValueError, match="fewer than 3"):
        gbw_asymptote(FREQ[::300], two_pole(FREQ[::300], 1e4, 20e6, 60e6), 20e6)


# slew rate

@pytest.mark.parametrize("direction", [1, -1])
def test_slew_rate_of_a_ramp(direction):
    t = np.linspace(0, 100e-9, 1001)
    y = 0.65 + direction * np.clip((t - 10e-9) * 20e6, 0, 0.5)
    final = 0.65 + direction * 0.5
    assert slew_rate(t, y, 10e-9, 0.65, final) == pytest.approx(20e6, rel=1e-6)


def test_slew_rate_of_an_edge_that_stops_short_fails():
    t = np.linspace(0, 100e-9, 1001)
    y = 0.65 + np.clip((t - 10e-9) * 20e6, 0, 0.3)
    with pytest.raises(ValueError, match="80 %"):
        slew_rate(t, y, 10e-9, 0.65, 1.15)


# settling

def test_settle_of_a_single_pole_loop():
    # p2 far out and no slewing: ln(1 / 0.05 %) time constants of 1/(2 pi GBW)
    loop = model.Loop(120, 20e6, 1e12)
    expected = math.log(2000) / (2 * math.pi * 20e6) * 1e9
    assert model.settle_ns(loop, 1e15) == pytest.approx(expected, rel=0.01)


def test_settle_with_slewing():
    # slewing down to SR/GBW, then one pole from there with the slope carried over
    loop = model.Loop(120, 20e6, 1e12)
    wt = 2 * math.pi * 20e6
    slew = 10e6
    handover = slew / wt
    expected = ((0.5 - handover) / slew + math.log(handover / 250e-6) / wt) * 1e9
    assert model.settle_ns(loop, slew) == pytest.approx(expected, rel=0.01)
    assert model.settle_ns(loop, slew / 2) > 1.8 * model.settle_ns(loop, slew) - 30


def test_two_pole_overshoot():
    # phase margin 45 deg: p2 = GBW, zeta = 0.5 (A0 large), overshoot exp(-pi zeta/sqrt(1 - zeta^2))
    loop = model.Loop(140, 10e6, 10e6)
    t = np.linspace(0, 400e-9, 40001)
    error = model.linear_error(loop, 1.0, 0.0, t)
    assert -error.min() == pytest.approx(math.exp(-math.pi * 0.5 / math.sqrt(0.75)), rel=0.01)


def test_slew_rate_must_be_positive():
    with pytest.raises(ValueError):
        model.settle_ns(model.Loop(100, 20e6, 100e6), -1e6)


# noise and error

def test_white_noise_through_one_pole():
    loop = model.Loop(140, 10e6, 1e13)
    freq = np.logspace(0, 11, 4001)
    density = np.full_like(freq, 20e-9)
    # noise bandwidth of one pole: pi/2 times its corner
    expected = 20e-9 * math.sqrt(math.pi / 2 * 10e6)
    assert model.output_noise_v(loop, freq, density) == pytest.approx(expected, rel=0.01)


def test_noise_rejects_a_garbled_spectrum():
    loop = model.Loop(100, 10e6, 1e9)
    with pytest.raises(ValueError):
        model.output_noise_v(loop, [1, 2, 3], [1e-9, np.nan, 1e-9])
    with pytest.raises(ValueError):
        model.output_noise_v(loop, [1, 3, 2], [1e-9, 1e-9, 1e-9])


def test_offset_sigma_adds_in_power():
    one = (4, 1e-3, 1e3, 5e-3, 2.0, 1.0)
    assert model.offset_sigma_v([one]) == pytest.approx(2 * 5e-3 / math.sqrt(2))
    assert model.offset_sigma_v([one, one]) == pytest.approx(math.sqrt(2) * 2 * 5e-3 / math.sqrt(2))


def test_within_share():
    assert model.within_share(0, 1e-3, 1e-3) == pytest.approx(0.682689, rel=1e-5)
    assert model.within_share(0.5e-3, 1e-3, 1e-3) == pytest.approx(
        model.within_share(-0.5e-3, 1e-3, 1e-3))
    assert model.within_share(2e-3, 1e-3, 1e-3) < model.within_share(0, 1e-3, 1e-3) / 2
    with pytest.raises(ValueError):
        model.within_share(0, 0, 1e-3)


def test_resistor_noise_ratio():
    r, kt4 = 10e3, 4 * BOLTZMANN * 300.15
    assert model.resistor_noise_ratio(math.sqrt(kt4 * r), math.sqrt(kt4 / r), 27) == \
        pytest.approx(1)
    assert model.resistor_noise_ratio(math.sqrt(kt4 * r) / 2, math.sqrt(kt4 / r), 27) == \
        pytest.approx(0.5)


# the bench's netlist handling

NETLIST = """* two levels
.subckt leaf a b VSS
XM1 a a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XM2 b a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 $ mirror
XM3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XR1 a b VSS sky130_fd_pr__res_high_po w=1.41 l=5
.ends leaf
.subckt poprail INP INN OUT IBIAS PD VDD VSS
xl IBIAS OUT VSS leaf
XMP OUT INP VDD VDD sky130_fd_pr__pfet_01v8_lvt
+ w=4 l=0.5
.ends poprail
"""


def test_devices_follow_the_hierarchy():
    found = model_bench.devices(model_bench.read_subckts(NETLIST))
    names = {(path, name) for path, _, name, *_ in found}
    assert names == {("xdut.xl", "xm1"), ("xdut.xl", "xm2"), ("xdut.xl", "xm3"), ("xdut", "xmp")}
    groups = model_bench.sense_groups(found)
    assert sorted(names for names in groups.values()) == [["xm1"], ["xm2"], ["xmp"]]
    text = model_bench.sensed_netlist(NETLIST, groups)
    assert text.startswith(".global msel")
    assert text.count("bsense") == 3


def test_devices_without_size_fail():
    with pytest.raises(model_bench.BenchError, match="lacks"):
        model_bench.devices(model_bench.read_subckts(NETLIST.replace("+ w=4 l=0.5", "+ w=4")))


def test_garbled_parameter_line_fails():
    with pytest.raises(model_bench.BenchError, match="garbled"):
        model_bench._tagged("model: gm mid 3 1e-3Note: gmin\n", "gm", 3)
    with pytest.raises(model_bench.BenchError, match="no 'gm'"):
        model_bench._tagged("nothing\n", "gm", 3)


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "VDD", "TEMP"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert model_bench.main() == 1
    assert "not set" in capsys.readouterr().err


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(Exception):
        model_bench.evaluate(str(tmp_path), "", {"mid": 0.9}, {}, [], 27)


def test_finite_number():
    from poprail.measure import finite_number
    assert finite_number("1.25e-3", "gm") == 1.25e-3
    for text in ("1.2E", "nan", "inf", ""):
        with pytest.raises(ValueError, match="onoise_total"):
            finite_number(text, "onoise_total")


# the loop at five levels

def test_loop_levels_take_in_both_ends():
    levels = model_bench._loop_levels(1.8)
    assert levels == pytest.approx({"mid": 0.9, "rise": 1.15, "fall": 0.65, "low": 0.4,
                                    "high": 1.4})
    assert model_bench._loop_levels(1.7)["high"] == pytest.approx(1.3)
    deck = model_bench.parameter_deck("h.spice", "n.spice", 1.8, [])
    for level, v in levels.items():
        assert f"write loop_{level}.raw loop" in deck
        assert f"alter vsrc dc = {v:.6g}" in deck
    # the operating points and the sensitivity runs stay at the step's three levels
    assert deck.count("write op_") == 3


@pytest.mark.parametrize("least", ["low", "high", "mid"])
def test_gbw_min_is_the_least_of_five(least):
    gbw = {"mid": 34e6, "rise": 30e6, "fall": 31e6, "low": 22e6, "high": 25e6}
    gbw[least] = 14e6
    figures = dict(model_bench.gbw_figures(gbw))
    assert list(figures) == ["gbw_mid_mhz", "gbw_rise_mhz", "gbw_fall_mhz", "gbw_low_mhz",
                             "gbw_high_mhz", "gbw_min_mhz"]
    assert figures[f"gbw_{least}_mhz"] == pytest.approx(14)
    assert figures["gbw_min_mhz"] == pytest.approx(14)


def test_gbw_figures_need_both_ends():
    gbw = {name: 30e6 for name in ("mid", "rise", "fall", "low")}
    with pytest.raises(KeyError):
        model_bench.gbw_figures(gbw)


def test_margin_above_90_deg_is_one_pole():
    freq = np.logspace(0, 9, 901)
    s = 2j * np.pi * freq
    gbw, zero, pole = 2 * np.pi * 30e6, 2 * np.pi * 40e6, 2 * np.pi * 200e6
    loop = gbw / s * (1 + s / zero) / (1 + s / pole)
    fitted = model.Loop.from_probe(freq, loop)
    assert fitted.p2_hz > 50 * fitted.gbw_hz
