"""poprail: measurements on ngspice results for the poprail buffer amplifier.

measure: raw-file reader and step-response figures; settle_post, wake_post: post scripts
run after the ngspice benches (python3 -m poprail.settle_post / poprail.wake_post).
"""
from .measure import (RawFileError, find_edges, overshoot_pct, read_plot, read_raw,
                      settling_time, vector, window_mean, worst)

__all__ = ["RawFileError", "find_edges", "overshoot_pct", "read_plot", "read_raw",
           "settling_time", "vector", "window_mean", "worst"]
