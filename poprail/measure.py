"""Measurements on ngspice results: a raw-file reader and step-response figures.

A plot from read_raw() is a plain dict:
    title, date, plotname (str); flags (list of str); complex (bool);
    names (list of str, exactly as written, scale first); types (list of str);
    data (dict name -> 1-D numpy array, float64, or complex128 for complex plots;
          in complex plots ngspice stores the scale, e.g. frequency, complex too).
vector(plot, name) looks a vector up, exact name first, then case-insensitively.
"""
import math
import os
import re
import sys

import numpy as np

__all__ = ["RawFileError", "read_raw", "read_plot", "vector", "settling_time",
           "overshoot_pct", "find_edges", "worst", "window_mean", "raw_path", "post_main", "loop_figures",
           "gbw_asymptote", "slew_rate", "finite_number"]

FINAL_POINTS = 5  # settling_time(): default final value = mean of the last 5 samples


class RawFileError(ValueError):
    """A raw file is missing, garbled, truncated or inconsistent with its header."""


_FLAGS = {"real", "complex", "padded", "unpadded"}
_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points",
         "dimensions", "command", "option", "variables")
_NEXT_HEADER = re.compile(rb"^[ \t]*(?:%s)[ \t]*:" % b"|".join(
    re.escape(k.encode()) for k in _KEYS), re.I | re.M)


def read_raw(path):
    """Read every plot of an ngspice raw file (Binary: or Values: form) into a list of dicts."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as f:
            buf = f.read()
    except OSError as e:
        raise RawFileError(f"{path}: cannot read raw file: {e.strerror or e}") from e
    plots, pos = [], 0
    while pos < len(buf):
        if not buf[pos:].strip():
            break  # trailing blank lines after an ASCII plot
        plot, pos = _read_plot(buf, pos, path, len(plots) + 1)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return plots


def read_plot(path, plotname=None):
    """The first plot of a raw file, or the first whose plotname contains `plotname` (any case)."""
    plots = read_raw(path)
    for p in plots:
        if plotname is None or plotname.lower() in p["plotname"].lower():
            return p
    raise RawFileError(f"{os.fspath(path)}: no plot named {plotname!r} "
                       f"(has {[p['plotname'] for p in plots]})")


def vector(plot, name):
    """Vector `name` of a plot: exact match first, else the one case-insensitive match."""
    if name in plot["data"]:
        return plot["data"][name]
    hits = [n for n in plot["names"] if n.lower() == name.lower()]
    if len(hits) != 1:
        why = "ambiguous" if hits else "missing"
        raise KeyError(f"vector {name!r} {why} in plot {plot['plotname']!r} "
                       f"(has: {', '.join(plot['names'])})")
    return plot["data"][hits[0]]


def _read_plot(buf, pos, path, k):
    def bad(msg):
        return RawFileError(f"{path}: plot {k}: {msg}")

    def junk():  # what follows the previous plot's data is no plot header
        return bad(f"{len(buf) - start} bytes after plot {k - 1} do not start a plot (more "
                   f"data than plot {k - 1}'s 'No. Points:' promises, or junk)")

    def next_line(pos):
        nl = buf.find(b"\n", pos)
        if nl < 0:
            raise junk() if k > 1 and not head else bad("truncated header (no end of line)")
        return buf[pos:nl].decode("latin-1").rstrip("\r"), nl + 1

    head, names, types, start = {}, [], [], pos
    while True:
        line, pos = next_line(pos)
        key, sep, val = line.partition(":")
        key = key.strip().lower()
        if not line.strip():
            continue
        if key in ("binary", "values") and sep and not val.strip():
            binary = key == "binary"
            break
        if not sep or key not in _KEYS:
            if k > 1 and not head:
                raise junk()
            if line.split()[0].isdigit() and names:
                raise bad(f"more variables listed than 'No. Variables: {len(names)}'")
            raise bad(f"bad header line {line[:60]!r}")
        head[key] = val.strip()
        if key == "variables":
            if "no. variables" not in head:
                raise bad("'Variables:' before 'No. Variables:'")
            n = _count(head, "no. variables", bad, least=1)
            for i in range(n):
                line, pos = next_line(pos)
                f = line.split()
                if len(f) < 3 or f[0] != str(i):
                    raise bad(f"variable list has {i} entries but 'No. Variables: {n}'"
                              f" (line {line[:60]!r})")
                if f[1] in names:
                    raise bad(f"duplicate variable {f[1]!r}")
                names.append(f[1])
                types.append(f[2])
    for need in ("plotname", "flags", "no. points", "variables"):
        if need not in head:
            raise bad(f"header lacks '{need.capitalize()}:'")
    npts = _count(head, "no. points", bad, least=0)
    flags = head["flags"].lower().split()
    unknown = [f for f in flags if f not in _FLAGS]
    if unknown or ("real" in flags) == ("complex" in flags):
        raise bad(f"bad flags {head['flags']!r} (want real or complex, padded/unpadded)")
    cplx = "complex" in flags
    nv = len(names)
    if binary:
        width = 2 if cplx else 1
        need = npts * nv * width * 8
        have = len(buf) - pos
        if have < need:
            raise bad(f"truncated: header promises {npts} points x {nv} variables "
                      f"({need} bytes), only {have} bytes present")
        arr = np.frombuffer(buf, "<f8", npts * nv * width, pos).reshape(npts, nv * width)
        arr = arr[:, 0::2] + 1j * arr[:, 1::2] if cplx else arr.copy()
        pos += need
    else:
        m = _NEXT_HEADER.search(buf, pos)
        end = m.start() if m else len(buf)
        arr = _ascii_values(buf[pos:end].split(), npts, nv, cplx, bad)
        pos = end
    plot = {"title": head.get("title", ""), "date": head.get("date", ""),
            "plotname": head["plotname"], "flags": flags, "complex": cplx,
            "names": names, "types": types,
            "data": {n: arr[:, i] for i, n in enumerate(names)}}
    return plot, pos


def _count(head, key, bad, least):
    try:
        n = int(head[key])
    except ValueError:
        raise bad(f"bad '{key.capitalize()}:' value {head[key]!r}") from None
    if n < least:
        raise bad(f"'{key.capitalize()}:' is {n}")
    return n


def _ascii_values(tok, npts, nv, cplx, bad):
    if len(tok) != npts * (nv + 1):
        what = "truncated" if len(tok) < npts * (nv + 1) else "too many values"
        raise bad(f"{what}: header promises {npts} points x {nv} variables, found "
                  f"{len(tok)} numbers (with point indices) instead of {npts * (nv + 1)}")
    out = np.empty((npts, nv), complex if cplx else float)
    for p in range(npts):
        row = tok[p * (nv + 1):(p + 1) * (nv + 1)]
        if row[0] != str(p).encode():
            raise bad(f"point index {row[0].decode('latin-1')!r} where {p} was expected")
        for i, s in enumerate(row[1:]):
            try:
                if cplx:
                    re_, im = s.split(b",")
                    out[p, i] = complex(float(re_), float(im))
                else:
                    out[p, i] = float(s)
            except ValueError:
                raise bad(f"non-numeric value {s.decode('latin-1')!r} at point {p}, "
                          f"variable {i}") from None
    return out


# ---------------------------------------------------------------- measurements

def _xy(t, y):
    t, y = np.asarray(t, float), np.asarray(y, float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise ValueError("t and y must be 1-D arrays of the same length, at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("t or y holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise ValueError("t is not increasing")
    return t, y


def settling_time(t, y, t0, band, final=None):
    """Time from t0 until y enters |y - final| <= band for good (linear interpolation).

    final defaults to the mean of the last FINAL_POINTS (5) samples. Raises ValueError if
    the record does not reach past t0, or if y is still outside the band at its end.
    Returns 0.0 if y is inside the band from t0 on.
    """
    t, y = _xy(t, y)
    if not band > 0:
        raise ValueError(f"band must be positive, got {band}")
    if not t[0] <= t0 < t[-1]:
        raise ValueError(f"t0 = {t0:.6g} is not inside the record [{t[0]:.6g}, {t[-1]:.6g})")
    final = float(np.mean(y[-FINAL_POINTS:])) if final is None else float(final)
    after = t > t0
    ts = np.concatenate(([t0], t[after]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[after]))
    out = np.abs(ys - final) > band
    if out[-1]:
        raise ValueError(f"never settled: |y - final| = {abs(ys[-1] - final):.3g} > band "
                         f"{band:.3g} at the end of the record (t = {ts[-1]:.6g})")
    if not out.any():
        return 0.0
    i = np.flatnonzero(out)[-1]
    edge = final + math.copysign(band, ys[i] - final)
    return float(ts[i] + (ts[i + 1] - ts[i]) * (ys[i] - edge) / (ys[i] - ys[i + 1]) - t0)


def overshoot_pct(t, y, t0, initial, final):
    """Largest excursion of y beyond `final`, in the step's direction, after t0,
    in percent of |final - initial| (largest sample; 0.0 when y never passes final)."""
    t, y = _xy(t, y)
    step = float(final) - float(initial)
    if not (math.isfinite(step) and step != 0):
        raise ValueError(f"no step: initial {initial} and final {final}")
    seg = y[t >= t0]
    if seg.size == 0:
        raise ValueError(f"record ends before t0 = {t0:.6g}")
    peak = float(np.max(math.copysign(1, step) * (seg - final)))
    return max(0.0, 100.0 * peak / abs(step))


def find_edges(t, v):
    """[(time, +1 rising / -1 falling), ...] where v crosses the midpoint of its min and
    max, linearly interpolated; [] for a flat waveform. Meant for clean source waveforms."""
    t, v = _xy(t, v)
    lo, hi = v.min(), v.max()
    if hi == lo:
        return []
    mid = (lo + hi) / 2
    above = v > mid
    edges = []
    for i in np.flatnonzero(above[1:] != above[:-1]):
        tc = t[i] + (mid - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        edges.append((float(tc), 1 if above[i + 1] else -1))
    return edges


def worst(values, larger_is_worse=True):
    """(name, value) of the worst entry of a name->value mapping. On a tie the first name in
    the mapping's order wins. Raises ValueError for an empty mapping or a NaN value."""
    if not values:
        raise ValueError("worst() of no values")
    name = best = None
    for k, v in values.items():
        v = float(v)
        if math.isnan(v):
            raise ValueError(f"worst(): value for {k!r} is NaN")
        if name is None or (v > best if larger_is_worse else v < best):
            name, best = k, v
    return name, best


def window_mean(t, y, ta, tb):
    """Time-weighted (trapezoidal) mean of y over [ta, tb], ends interpolated."""
    t, y = _xy(t, y)
    if not t[0] <= ta < tb <= t[-1]:
        raise ValueError(f"window [{ta:.6g}, {tb:.6g}] not inside the record")
    inside = (t > ta) & (t < tb)
    tw = np.concatenate(([ta], t[inside], [tb]))
    yw = np.interp(tw, t, y)
    return float(np.sum((yw[1:] + yw[:-1]) * np.diff(tw)) / 2 / (tb - ta))


def loop_figures(freq, loop):
    """(gain_db at the first frequency, ugf_hz, pm_deg) of a complex loop gain. The unity-gain
    frequency is the last fall through 0 dB, interpolated in log frequency; the phase is
    unwrapped from the first point, and the margin is 180 deg plus the phase there."""
    freq = np.real(np.asarray(freq)).astype(float)
    loop = np.asarray(loop, complex)
    if freq.ndim != 1 or freq.shape != loop.shape or freq.size < 2:
        raise ValueError("frequency and loop gain must be 1-D arrays of one length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))) or np.any(freq <= 0) \
            or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and increasing, the loop gain finite")
    db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    falls = np.flatnonzero((db[:-1] >= 0) & (db[1:] < 0))
    if falls.size == 0:
        raise ValueError("the loop gain never falls through 0 dB")
    i = falls[-1]
    share = db[i] / (db[i] - db[i + 1])
    ugf = 10 ** (math.log10(freq[i]) + share * math.log10(freq[i + 1] / freq[i]))
    return float(db[0]), float(ugf), float(180 + phase[i] + share * (phase[i + 1] - phase[i]))


def gbw_asymptote(freq, loop, ugf_hz):
    """GBW in Hz of a loop gain: the median of |L| f from ugf/30 to ugf/3, where a
    dominant-pole loop falls at 20 dB/decade. The Miller zero lifts |L| near the unity-gain
    frequency, so the asymptote is read well below it."""
    freq = np.real(np.asarray(freq)).astype(float)
    loop = np.asarray(loop, complex)
    band = (freq >= ugf_hz / 30) & (freq <= ugf_hz / 3)
    if np.count_nonzero(band) < 3:
        raise ValueError(f"fewer than 3 points between {ugf_hz / 30:.4g} and "
                         f"{ugf_hz / 3:.4g} Hz")
    gbw = float(np.median(np.abs(loop[band]) * freq[band]))
    if not freq[0] < gbw < freq[-1]:
        raise ValueError(f"the GBW, {gbw:.4g} Hz, lies outside the sweep")
    return gbw


def slew_rate(t, y, t0, initial, final):
    """Slew rate (V/s, positive) between 20 % and 80 % of an edge from `initial` to `final`
    that starts at t0: the first crossings after t0, linearly interpolated."""
    t, y = _xy(t, y)
    step = float(final) - float(initial)
    if not (math.isfinite(step) and step != 0):
        raise ValueError(f"no step: initial {initial} and final {final}")
    times = []
    for share in (0.2, 0.8):
        level = initial + share * step
        past = np.flatnonzero((t >= t0) & (np.sign(step) * (y - level) >= 0))
        if past.size == 0 or past[0] == 0:
            raise ValueError(f"the edge never passes {100 * share:g} % of its step after t0")
        j = past[0]
        times.append(t[j - 1] + (level - y[j - 1]) * (t[j] - t[j - 1]) / (y[j] - y[j - 1]))
    if not times[1] > times[0]:
        raise ValueError("the 80 % crossing does not follow the 20 % crossing")
    return 0.6 * abs(step) / (times[1] - times[0])


def finite_number(text, what):
    """float(text), raising ValueError that names `what` for a garbled or infinite value."""
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is not finite")
    return value


def require_finite(figures):
    """Raise ValueError for the first (name, value) pair whose value is not finite."""
    for name, value in figures:
        if not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number ({value})")


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def raw_path(default_name, args):
    """Raw file for a post script: args[0] (a file, or a folder holding default_name), else
    $SIGNOFF_DIR/default_name, else ./default_name when SIGNOFF_DIR is unset."""
    if args:
        p = args[0]
        return os.path.join(p, default_name) if os.path.isdir(p) else p
    d = os.environ.get("SIGNOFF_DIR")
    if d is None:
        return default_name
    if not d:
        raise RawFileError("SIGNOFF_DIR is set but empty")
    return os.path.join(d, default_name)


def post_main(prog, raw_name, needs, run, argv=None):
    """Shared body of the post scripts: find the raw file (see raw_path), take its first plot
    holding all vectors `needs`, print run(plot)'s (name, value) pairs as `name = value`.
    Returns 1, printing nothing on stdout and a message on stderr, on any failure."""
    argv = sys.argv[1:] if argv is None else argv
    path = raw_name
    try:
        path = raw_path(raw_name, argv)
        plots = read_raw(path)
        plot = next((p for p in plots if all(
            n in {x.lower() for x in p["names"]} for n in needs)), None)
        if plot is None:
            raise ValueError(f"no plot holds all of {', '.join(needs)} "
                             f"(has: {'; '.join(', '.join(p['names']) for p in plots)})")
        figs = run(plot)
        require_finite(figs)
    except RawFileError as e:
        print(f"{prog}: error: {e}", file=sys.stderr)
        return 1
    except (ValueError, KeyError) as e:
        print(f"{prog}: error: {path}: {e.args[0] if e.args else e}", file=sys.stderr)
        return 1
    print_figures(figs)
    return 0
