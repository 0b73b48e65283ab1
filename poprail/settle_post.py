"""Settling post script: python3 -m poprail.settle_post [settle.raw | folder]"""
import re
import sys

import numpy as np

from .measure import (find_edges, overshoot_pct, post_main, settling_time, slew_rate,
                      vector, window_mean, worst)

WINDOW = 10e-9      # final value: mean over the last 10 ns of a segment
BAND_FRAC = 5e-4    # 0.05 % of the step
LEVEL_FRAC = 0.01   # the source has left its level once it moved 1 % of its swing
LOAD_PF = 5.0
STEP_V = 0.5


def _edge_start(t, v, t_mid, level, tol):
    """Last sample time before t_mid at which v is still within tol of level."""
    ok = np.flatnonzero((t < t_mid) & (np.abs(v - level) <= tol))
    if ok.size == 0:
        raise ValueError(f"the source is never at its level {level:.4g} V before the edge "
                         f"at {t_mid * 1e9:.4g} ns")
    return t[ok[-1]]


def segments(t, src):
    """[(name, t0, start, end)] of the one rising and one falling edge of a step source: t0 is
    the midpoint crossing, start the last time the source was still at its level before it,
    and end the start of the next edge or the end of the record."""
    edges = find_edges(t, src)
    kinds = sorted(d for _, d in edges)
    if kinds != [-1, 1]:
        raise ValueError(f"want exactly one rising and one falling source edge, found "
                         f"{kinds.count(1)} rising and {kinds.count(-1)} falling")
    lo, hi = float(src.min()), float(src.max())
    tol = LEVEL_FRAC * (hi - lo)
    starts = [_edge_start(t, src, tm, lo if d > 0 else hi, tol) for tm, d in edges]
    ends = starts[1:] + [t[-1]]
    return [("rise" if d > 0 else "fall", t0, start, end)
            for (t0, d), start, end in zip(edges, starts, ends)]


def measure(plot):
    """Figures of one settle plot as a list of (name, value) in print order."""
    t, src, out = (vector(plot, n) for n in ("time", "v(vsrc)", "v(out)"))
    if plot["complex"]:
        raise ValueError("settle.raw holds a complex plot, not a transient")
    edges = segments(t, src)
    band = BAND_FRAC * (float(src.max()) - float(src.min()))
    starts = [start for _, _, start, _ in edges]
    if starts[0] - WINDOW < t[0]:
        raise ValueError(f"need {WINDOW * 1e9:g} ns of record before the first edge")
    initial = window_mean(t, out, starts[0] - WINDOW, starts[0])
    settle, over = {}, {}
    for name, t0, _, end in edges:
        if end - 2 * WINDOW <= t0:
            raise ValueError(f"{name}: segment shorter than {2 * WINDOW * 1e9:g} ns")
        final = window_mean(t, out, end - WINDOW, end)
        before = window_mean(t, out, end - 2 * WINDOW, end - WINDOW)
        seg = t <= end
        try:
            ts = settling_time(t[seg], out[seg], t0, band, final)
        except ValueError as e:
            raise ValueError(f"{name}: {e}") from None
        if t0 + ts > end - WINDOW or abs(final - before) > band:
            raise ValueError(f"{name}: not settled inside its segment (out still moves in "
                             f"the last {2 * WINDOW * 1e9:g} ns before "
                             f"{end * 1e9:.4g} ns)")
        settle[name] = ts * 1e9
        over[name] = overshoot_pct(t[seg], out[seg], t0, initial, final)
        initial = final
    figs = [("rise_ns", settle["rise"]), ("fall_ns", settle["fall"]),
            ("worst_ns", worst(settle)[1]), ("overshoot_pct", worst(over)[1])]
    return figs + currents(plot)


def currents(plot):
    """(<short>_min_ua, least value in uA) for the current vectors named i(...) or @..."""
    figs, seen = [], set()
    for n, typ in zip(plot["names"], plot["types"]):
        low = n.lower()
        if typ.lower() != "current" or not low.startswith(("i(", "@")):
            continue
        if low.startswith("i(") and low.endswith(")"):
            low = low[2:-1]
        short = re.sub(r"[^a-z0-9]+", "_", low).strip("_") or "i"
        key, k = short, 1
        while key in seen:
            k += 1
            key = f"{short}_{k}"
        seen.add(key)
        v = plot["data"][n]
        if not np.all(np.isfinite(v)):
            raise ValueError(f"current vector {n!r} holds NaN or infinity")
        figs.append((f"{key}_min_ua", float(np.min(v)) * 1e6))
    return figs


def slew_rates(plot):
    """{"rise": V/us, "fall": V/us} from 20 % to 80 % of each edge between the source's levels."""
    t, src, out = (vector(plot, n) for n in ("time", "v(vsrc)", "v(out)"))
    lo, hi = float(src.min()), float(src.max())
    rates = {}
    for name, t0, _, _ in segments(t, src):
        start, end = (lo, hi) if name == "rise" else (hi, lo)
        rates[name] = slew_rate(t, out, t0, start, end) / 1e6
    return rates


def slew_match_pct(rates):
    """Difference of the rising and falling slew rates in percent of the faster one."""
    return 100 * abs(rates["rise"] - rates["fall"]) / max(rates["rise"], rates["fall"])


def supply_ua(plot):
    """Mean of the supply current `idd` over the WINDOW before the first edge, in uA."""
    t, src, idd = (vector(plot, n) for n in ("time", "v(vsrc)", "idd"))
    start = segments(t, src)[0][2]
    if start - WINDOW < t[0]:
        raise ValueError(f"need {WINDOW * 1e9:g} ns of record before the first edge for the "
                         f"supply current")
    current = window_mean(t, idd, start - WINDOW, start) * 1e6
    if not current > 0:
        raise ValueError(f"the supply current before the first edge is {current:.4g} uA")
    return current


def settling_fom(settle_ns, current_ua):
    """Load times step over settling time times supply current, in pF V/(ns mA)."""
    if not (settle_ns > 0 and current_ua > 0):
        raise ValueError(f"no figure of merit from {settle_ns} ns and {current_ua} uA")
    return LOAD_PF * STEP_V / (settle_ns * current_ua / 1e3)


def figures(plot):
    figs = measure(plot)
    current = supply_ua(plot)
    return figs + [("idd_ua", current),
                   ("fom", settling_fom(dict(figs)["worst_ns"], current))]


def main(argv=None):
    return post_main("settle_post", "settle.raw", ("time", "v(vsrc)", "v(out)", "idd"),
                     figures, argv)


if __name__ == "__main__":
    sys.exit(main())
