"""End-of-range step post script: python3 -m poprail.ends_post [folder]"""
import os
import sys

from .measure import RawFileError, print_figures, read_raw, require_finite, worst
from .settle_post import (figures as step_figures, settling_fom, slew_match_pct,
                          slew_rates)

ENDS = ("low", "high")
NEEDS = ("time", "v(vsrc)", "v(out)", "idd")


def _plot(path):
    plots = read_raw(path)
    for plot in plots:
        if all(n in {x.lower() for x in plot["names"]} for n in NEEDS):
            return plot
    raise ValueError(f"{path}: no plot holds all of {', '.join(NEEDS)}")


def measure(plots):
    """Figures of the two end steps, from {"low": plot, "high": plot}."""
    settle, slews, matches, currents = {}, {}, {}, {}
    for end in ENDS:
        try:
            figs = dict(step_figures(plots[end]))
            rates = slew_rates(plots[end])
        except ValueError as e:
            raise ValueError(f"{end} end: {e}") from None
        for edge in ("rise", "fall"):
            settle[f"{end}_{edge}"] = figs[f"{edge}_ns"]
            slews[f"{end}_{edge}"] = rates[edge]
        matches[end] = slew_match_pct(rates)
        currents[end] = figs["idd_ua"]

    worst_edge, worst_ns = worst(settle)
    out = [(f"{name}_ns", value) for name, value in settle.items()]
    out += [("worst_ns", worst_ns)]
    out += [(f"slew_{name}_vus", value) for name, value in slews.items()]
    out += [("slew_min_vus", worst(slews, larger_is_worse=False)[1])]
    out += [(f"slew_match_{end}_pct", matches[end]) for end in ENDS]
    out += [("slew_match_pct", worst(matches)[1])]
    out += [(f"idd_{end}_ua", currents[end]) for end in ENDS]

    # the worst edge with the supply current of its own run
    end = worst_edge.split("_")[0]
    out += [("fom", settling_fom(worst_ns, currents[end]))]
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv:
            folder = argv[0]
        else:
            folder = os.environ.get("SIGNOFF_DIR", ".")
            if not folder:
                raise RawFileError("SIGNOFF_DIR is set but empty")
        plots = {end: _plot(os.path.join(folder, f"ends_{end}.raw")) for end in ENDS}
        figs = measure(plots)
        require_finite(figs)
    except (ValueError, KeyError) as e:
        print(f"ends_post: error: {e.args[0] if e.args else e}", file=sys.stderr)
        return 1
    print_figures(figs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
