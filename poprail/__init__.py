"""Measurements, bench scripts and the settling model of the poprail buffer."""
from .measure import (RawFileError, find_edges, overshoot_pct, read_plot, read_raw,
                      settling_time, vector, window_mean, worst)

__all__ = ["RawFileError", "find_edges", "overshoot_pct", "read_plot", "read_raw",
           "settling_time", "vector", "window_mean", "worst"]
