"""Wake-up post script: python3 -m poprail.wake_post [wake.raw | folder]"""
import sys

import numpy as np

from .measure import find_edges, post_main, settling_time, vector

BAND = 250e-6       # V
OFF_MARGIN = 0.25   # V, OUT below INP in power-down; the lvt output PMOS leaks at ff, 85 C
FOLLOW_TOL = 10e-3  # V, |final OUT - final INP|
LAST = 20           # samples averaged for the final values
LEVEL_FRAC = 0.01   # PD has started to fall once it dropped 1 % of its swing
PD_SWING_MIN = 0.5  # V, less is no logic edge on PD


def measure(plot):
    t, pd, out, inp = (vector(plot, n) for n in ("time", "v(pd)", "v(out)", "v(inp)"))
    if plot["complex"]:
        raise ValueError("wake.raw holds a complex plot, not a transient")
    if t.size < 2 * LAST:
        raise ValueError(f"only {t.size} points in the record")
    hi, lo = float(pd.max()), float(pd.min())
    if hi - lo < PD_SWING_MIN:
        raise ValueError(f"v(pd) swings only {(hi - lo) * 1e3:.4g} mV: PD never toggles "
                         f"(the amplifier was never powered down)")
    edges = find_edges(t, pd)
    if [d for _, d in edges] != [-1]:
        seen = ", ".join(f"{'rise' if d > 0 else 'fall'} at {x * 1e6:.4g} us" for x, d in edges)
        raise ValueError(f"PD must start high and fall exactly once; its edges: {seen}")
    t_pd = edges[0][0]
    high = np.flatnonzero((t < t_pd) & (pd >= hi - LEVEL_FRAC * (hi - lo)))
    if high.size == 0:
        raise ValueError("PD is never at its high level before it falls")
    off, off_inp = float(out[high[-1]]), float(inp[high[-1]])
    if not off < off_inp - OFF_MARGIN:
        raise ValueError(f"v(out) = {off:.4g} V just before PD falls (at "
                         f"{t[high[-1]] * 1e6:.4g} us), not {OFF_MARGIN} V below v(inp) = "
                         f"{off_inp:.4g} V: the amplifier was not powered down")
    final, final_inp = float(np.mean(out[-LAST:])), float(np.mean(inp[-LAST:]))
    if not abs(final - final_inp) <= FOLLOW_TOL:
        raise ValueError(f"final v(out) = {final:.4g} V is not within {FOLLOW_TOL * 1e3:g} mV "
                         f"of final v(inp) = {final_inp:.4g} V: the amplifier did not wake")
    return [("settle_us", settling_time(t, out, t_pd, BAND, final) * 1e6), ("vout_pd_v", off)]


def main(argv=None):
    return post_main("wake_post", "wake.raw", ("time", "v(pd)", "v(out)", "v(inp)"),
                     measure, argv)


if __name__ == "__main__":
    sys.exit(main())
