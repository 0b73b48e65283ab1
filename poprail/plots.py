"""Datasheet curves from a sign-off run: python3 -m poprail.plots [ROOT [FOLDER]]"""
import math
import os
import re
import sys

import matplotlib
import numpy as np

from . import model
from .measure import finite_number, read_plot, vector, window_mean
from .model_bench import BAND, STEP, edge_slews
from .settle_post import WINDOW, segments

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402, after the backend is chosen

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "build", "signoff", "poprail", "spec")
DOC = os.path.join(ROOT, "doc")
CORNERS = ("tt", "ss_1v70_m40", "ff_1v95_85")
STEP_CORNER = "tt"
MISMATCH_CORNER = "ss_1v70_m40"
SAMPLES = 40
GAIN_FLOOR_DB = 60
OFFSET_LIMIT_MV = 10
SOURCE = "extracted layout"
WIDTH, HEIGHT, TALL, DPI = 6, 4, 5, 100
STEP_VIEW_NS = (-10, 150)

POINT = re.compile(r"point vcm (\S+) gain (\S+) pm (\S+) ugf (\S+)")
SWEPT = re.compile(r"points swept (\d+)")
OFFSET = re.compile(r"vos_mv\s*=\s*(\S+)")


class PlotError(Exception):
    pass


# readers

def _text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise PlotError(f"{path}: cannot read: {e.strerror or e}") from None


def _number(text, what):
    try:
        return finite_number(text, what)
    except ValueError as e:
        raise PlotError(str(e)) from None


def read_cmr(path):
    """(common mode in V, open-loop gain in dB, unity-gain frequency in MHz) from the cmr
    bench's command.log."""
    vcm, gain, ugf, swept = [], [], [], None
    for number, line in enumerate(_text(path).splitlines(), 1):
        line = line.strip()
        where = f"{path}, line {number}"
        if line.startswith("point "):
            match = POINT.fullmatch(line)
            if not match:
                raise PlotError(f"{where}: garbled point line {line!r}")
            vcm.append(_number(match.group(1), f"{where}: vcm"))
            gain.append(_number(match.group(2), f"{where}: gain"))
            ugf.append(_number(match.group(4), f"{where}: ugf"))
        elif line.startswith("points swept"):
            match = SWEPT.fullmatch(line)
            if not match:
                raise PlotError(f"{where}: garbled line {line!r}")
            swept = int(match.group(1))
    if not vcm:
        raise PlotError(f"{path}: no 'point vcm ... gain ... pm ... ugf ...' lines")
    if swept is None:
        raise PlotError(f"{path}: no 'points swept' line, so the sweep did not finish")
    if swept != len(vcm):
        raise PlotError(f"{path}: {len(vcm)} point lines, but the bench swept {swept}")
    if np.any(np.diff(vcm) <= 0):
        raise PlotError(f"{path}: the common mode does not increase from point to point")
    return np.array(vcm), np.array(gain), np.array(ugf)


def read_offset(path):
    """vos_mv of one mismatch sample's run.log."""
    found = []
    for number, line in enumerate(_text(path).splitlines(), 1):
        line = line.strip()
        if line.startswith("vos_mv"):
            match = OFFSET.fullmatch(line)
            if not match:
                raise PlotError(f"{path}, line {number}: garbled line {line!r}")
            found.append(_number(match.group(1), f"{path}, line {number}: vos_mv"))
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} 'vos_mv = ...' lines, want exactly 1")
    return found[0]


def read_offsets(root, corner=MISMATCH_CORNER, samples=SAMPLES):
    """The offsets in mV of samples 1 to `samples` of the mc bench at `corner`."""
    paths = [os.path.join(root, "mc", f"{corner}_sample_{n}", "run.log")
             for n in range(1, samples + 1)]
    missing = [n for n, path in enumerate(paths, 1) if not os.path.isfile(path)]
    if missing:
        shown = ", ".join(str(n) for n in missing[:10]) + (" ..." if len(missing) > 10 else "")
        raise PlotError(f"{len(missing)} of {samples} mismatch samples at {corner} have no "
                        f"run.log under {os.path.join(root, 'mc')} (samples {shown})")
    return np.array([read_offset(path) for path in paths])


def read_vectors(path, names):
    """The plot of a raw file and its vectors `names`: the scale (the first name) as real
    numbers, the others as stored, so complex in an AC plot."""
    try:
        plot = read_plot(path)
        arrays = [vector(plot, name) for name in names]
    except KeyError as e:
        raise PlotError(f"{path}: {e.args[0]}") from None
    except ValueError as e:
        raise PlotError(str(e)) from None
    scale = np.real(arrays[0]).astype(float)
    if scale.size < 2 or np.any(np.diff(scale) <= 0):
        raise PlotError(f"{path}: {names[0]} holds fewer than 2 points or does not increase")
    for name, array in zip(names[1:], arrays[1:]):
        if not np.all(np.isfinite(array)):
            raise PlotError(f"{path}: {name} holds NaN or infinity")
    return plot, [scale] + arrays[1:]


def read_loop(folder, level):
    """(frequency, complex loop gain) of loop_<level>.raw."""
    path = os.path.join(folder, f"loop_{level}.raw")
    plot, (freq, loop) = read_vectors(path, ("frequency", "loop"))
    if not plot["complex"]:
        raise PlotError(f"{path}: holds a real plot, not the complex loop gain")
    return freq, loop


def read_noise(folder):
    """(frequency, output noise density in V/sqrt(Hz)) of noise.raw."""
    _, (freq, density) = read_vectors(os.path.join(folder, "noise.raw"),
                                      ("frequency", "onoise_spectrum"))
    return freq, np.real(density).astype(float)


def edge_errors(t, src, out):
    """Per edge ("rise", "fall"): (time of the source's midpoint crossing, times to the next
    edge, v(out) minus its final value there). The final value is the one the settle bench
    takes, the mean of the last 10 ns before the next edge starts or the record ends."""
    found = {}
    try:
        for name, t0, _, end in segments(t, src):
            final = window_mean(t, out, end - WINDOW, end)
            keep = (t > t0) & (t <= end)
            times = np.concatenate(([t0], t[keep]))
            values = np.concatenate(([np.interp(t0, t, out)], out[keep]))
            found[name] = (t0, times, values - final)
    except ValueError as e:
        raise PlotError(f"step: {e}") from None
    return found


def read_step(folder):
    """Transistor step of step.raw, split by edge (see edge_errors), with the whole record."""
    path = os.path.join(folder, "step.raw")
    _, vectors = read_vectors(path, ("time", "v(vsrc)", "v(out)"))
    t, src, out = (np.real(v).astype(float) for v in vectors)
    try:
        return edge_errors(t, src, out), (t, src, out)
    except PlotError as e:
        raise PlotError(f"{path}: {e}") from None


def read_model(folder, tau):
    """Model error of each edge at the times `tau` after it: the rising edge with the loop at
    the upper level, the falling one at the lower level, each at its own slew rate."""
    path = os.path.join(folder, "slew.raw")
    plot, _ = read_vectors(path, ("time", "v(vsrc)", "v(out)"))
    try:
        slews = edge_slews(plot)
    except ValueError as e:
        raise PlotError(f"{path}: {e}") from None
    errors = {}
    for edge in ("rise", "fall"):
        freq, loop = read_loop(folder, edge)
        try:
            fitted = model.Loop.from_probe(freq, loop)
            errors[edge] = model.step_error(fitted, slews[edge], STEP, tau)[1]
        except ValueError as e:
            raise PlotError(f"{os.path.join(folder, f'loop_{edge}.raw')}: {e}") from None
    return errors


def collect(root):
    """Every input of the plots, read before any figure is drawn."""
    if not os.path.isdir(root):
        raise PlotError(f"{root}: no such folder")
    data = {"loop": {}, "noise": {}, "cmr": {}}
    for corner in CORNERS:
        folder = os.path.join(root, "model", corner)
        data["loop"][corner] = read_loop(folder, "mid")
        data["noise"][corner] = read_noise(folder)
        data["cmr"][corner] = read_cmr(os.path.join(root, "cmr", corner, "command.log"))
    folder = os.path.join(root, "model", STEP_CORNER)
    data["step"] = read_step(folder)
    tau = np.linspace(0, STEP_VIEW_NS[1] * 1e-9, 3001)
    data["model"] = (tau, read_model(folder, tau))
    data["offset"] = read_offsets(root)
    return data


# figures

def _figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH, TALL if rows > 1 else HEIGHT), dpi=DPI,
                             sharex=rows > 1, squeeze=False)
    return fig, list(axes[:, 0])


def _save(fig, path, caption):
    fig.text(0.01, 0.01, caption, fontsize=7, color="0.35", ha="left", va="bottom")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def _caption(corners):
    names = list(corners)
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return f"Simulated on the {SOURCE} at {listed}."


def plot_loop(loops, path):
    fig, (magnitude, phase) = _figure(rows=2)
    for corner, (freq, loop) in loops.items():
        magnitude.semilogx(freq, 20 * np.log10(np.abs(loop)), label=corner)
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))), label=corner)
    magnitude.axhline(0, color="0.5", lw=0.8)
    magnitude.set_ylim(bottom=max(magnitude.get_ylim()[0], -60))
    magnitude.set_ylabel("|L| (dB)")
    magnitude.set_title(f"Loop gain at VDD/2, {SOURCE}")
    magnitude.legend(fontsize=8)
    phase.axhline(-180, color="0.5", lw=0.8)
    phase.set_ylim(bottom=max(phase.get_ylim()[0], -360))
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", lw=0.3)
    _save(fig, path, _caption(loops))


def plot_step(step, modelled, path, corner=STEP_CORNER):
    edges, (t, src, out) = step
    tau, errors = modelled
    fig, (waves, error) = _figure(rows=2)
    colors = {"rise": "C0", "fall": "C3"}
    for edge, (t0, times, deviation) in edges.items():
        ns = (t - t0) * 1e9
        near = (ns >= STEP_VIEW_NS[0]) & (ns <= STEP_VIEW_NS[1])
        waves.plot(ns[near], out[near], color=colors[edge], label=f"{edge}, v(out)")
        waves.plot(ns[near], src[near], color=colors[edge], lw=0.8, ls=":",
                   label=f"{edge}, v(vsrc)")
        error.semilogy((times - t0) * 1e9, np.abs(deviation), color=colors[edge],
                       label=f"{edge}, transistors")
        error.semilogy(tau * 1e9, np.abs(errors[edge]), color=colors[edge], ls="--",
                       label=f"{edge}, model")
    error.axhline(BAND, color="k", lw=0.8, label=f"band {BAND * 1e6:g} uV (0.05 %)")
    waves.set_ylabel("V")
    waves.set_title(f"{STEP:g} V step at {corner}, {SOURCE}")
    waves.legend(fontsize=7, ncol=2)
    error.set_ylim(1e-6, 1)
    error.set_xlim(*STEP_VIEW_NS)
    error.set_ylabel("|error| (V)")
    error.set_xlabel("time from the edge (ns)")
    error.legend(fontsize=7, ncol=2)
    for axis in (waves, error):
        axis.grid(True, which="both", lw=0.3)
    _save(fig, path, _caption([corner]) + " The final value is the mean of the last 10 ns "
                                          "before the next edge.")


def plot_cmr(sweeps, path):
    fig, (gain_axis, ugf_axis) = _figure(rows=2)
    for corner, (vcm, gain, ugf) in sweeps.items():
        gain_axis.plot(vcm, gain, label=corner)
        ugf_axis.plot(vcm, ugf, label=corner)
    gain_axis.axhline(GAIN_FLOOR_DB, color="k", lw=0.8, ls="--", label=f"{GAIN_FLOOR_DB} dB")
    gain_axis.set_ylabel("open-loop DC gain (dB)")
    gain_axis.set_title("Gain and unity-gain frequency over common mode")
    gain_axis.legend(fontsize=8)
    ugf_axis.set_xlabel("common mode (V)")
    ugf_axis.set_ylabel("unity-gain frequency (MHz)")
    for axis in (gain_axis, ugf_axis):
        axis.grid(True, lw=0.3)
    _save(fig, path, _caption(sweeps))


def plot_offset(offsets, path, corner=MISMATCH_CORNER):
    fig, (axis,) = _figure()
    reach = math.ceil(max(OFFSET_LIMIT_MV, float(np.max(np.abs(offsets))))) + 1
    mean, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
    axis.hist(offsets, bins=np.arange(-reach, reach + 0.5, 1.0), color="C0",
              edgecolor="white", label=f"{offsets.size} samples, mean {mean:.2f} mV, "
                                       f"sigma {sigma:.2f} mV")
    for sign in (-1, 1):
        axis.axvline(sign * OFFSET_LIMIT_MV, color="C3", ls="--",
                     label=f"+/-{OFFSET_LIMIT_MV} mV" if sign > 0 else None)
    axis.set_ylim(0, 1.4 * axis.get_ylim()[1])
    axis.set_xlabel("offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Offset from mismatch at {corner}, {SOURCE}")
    axis.legend(fontsize=8)
    _save(fig, path, _caption([corner]))


def plot_noise(spectra, path):
    fig, (axis,) = _figure()
    for corner, (freq, density) in spectra.items():
        axis.loglog(freq, density * 1e9, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.set_title(f"Output noise at VDD/2, {SOURCE}")
    axis.legend(fontsize=8)
    axis.grid(True, which="both", lw=0.3)
    _save(fig, path, _caption(spectra))


def draw(data, folder):
    """Writes the five figures into `folder`; returns their paths."""
    paths = {name: os.path.join(folder, f"{name}.png")
             for name in ("loop_gain", "step", "cmr_gain", "offset", "noise")}
    plot_loop(data["loop"], paths["loop_gain"])
    plot_step(data["step"], data["model"], paths["step"])
    plot_cmr(data["cmr"], paths["cmr_gain"])
    plot_offset(data["offset"], paths["offset"])
    plot_noise(data["noise"], paths["noise"])
    return list(paths.values())


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 2 or any(a.startswith("-") for a in argv):
        print("usage: python3 -m poprail.plots [ROOT [FOLDER]]", file=sys.stderr)
        return 2
    root = argv[0] if argv else RUN
    folder = argv[1] if len(argv) > 1 else DOC
    try:
        data = collect(root)
        paths = draw(data, folder)
    except (PlotError, OSError) as e:
        print(f"plots: error: {e}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"{os.path.relpath(path)} {os.path.getsize(path) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
