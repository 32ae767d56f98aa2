"""Release to no load, the no-load tail after it, and the step up from no load."""

import numpy as np

from .rawfile import MeasureError
from .step import HEAVY_FLATNESS, band_entry, extreme, settled_value, window

ZERO = 1e-9  # A, a load at or below this is no load
OBSERVED = 100e-6  # s, the record at no load after each release
TAIL = 20e-6  # s, the window at the end of it for the final value and the peak-to-peak


def load_edges(t, load):
    """(start, end, before, after) of each run of samples over which the load changes."""
    moving = np.flatnonzero(np.diff(load) != 0)
    if moving.size == 0:
        raise MeasureError("the load never changes")
    edges = []
    first = previous = moving[0]
    for k in moving[1:]:
        if k != previous + 1:
            edges.append((first, previous + 1))
            first = k
        previous = k
    edges.append((first, previous + 1))
    return [(t[a], t[b], load[a], load[b]) for a, b in edges]


def label(level):
    return f"{level * 1e3:g}ma"


def release_zero_figures(t, vout, load):
    """For each release to no load: the time from VOUT's peak until it stays within 1% of its
    final value (the mean over the last 20 us of the 100 us at no load), and VOUT's
    peak-to-peak over those 20 us. For the step up from no load: the undershoot below that
    final value. VOUT must have settled in the microsecond before each release."""
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    edges = load_edges(t, load)
    figures = {}
    notes = []
    final = None
    for index, (start, end, before, after) in enumerate(edges):
        following = edges[index + 1][0] if index + 1 < len(edges) else t[-1]
        if before > ZERO and after <= ZERO:
            name = label(before)
            if following - end < OBSERVED - 1e-9:
                raise MeasureError(
                    f"the release from {before * 1e3:g} mA is followed by {(following - end) * 1e6:.1f} us "
                    f"at no load, not {OBSERVED * 1e6:g} us"
                )
            # VOUT must have settled under the load before it is released. A record in which
            # it is still starting up or swinging has no overshoot to time.
            settled_value(t, vout, start, lambda mean: HEAVY_FLATNESS * abs(mean), f"release from {before * 1e3:g} mA")
            # The length check lets the record fall short of OBSERVED by up to a nanosecond,
            # as a last time point a rounding error short of the stop time does.
            stop = min(end + OBSERVED, following)
            times, values = window(t, vout, stop - TAIL, stop)
            final = np.trapezoid(values, times) / TAIL
            time_peak, _ = extreme(t, vout, start, stop, np.argmax)
            # A VOUT still outside the band at the end of its 100 us gets the time from the
            # peak to that end, a lower bound of at least 80 us, so it is always a miss.
            try:
                settled = band_entry(t, vout, time_peak, stop, final)
            except MeasureError as error:
                settled = stop
                notes.append(f"release_{name}_us: {error}; the figure is a lower bound")
            figures[f"release_{name}_us"] = (settled - time_peak) * 1e6
            figures[f"tail_{name}_mv"] = (values.max() - values.min()) * 1e3
        elif before <= ZERO and after > ZERO and final is not None:
            _, lowest = extreme(t, vout, start, following, np.argmin)
            figures["up_from_zero_mv"] = (final - lowest) * 1e3
    releases = [value for key, value in figures.items() if key.startswith("release_")]
    tails = [value for key, value in figures.items() if key.startswith("tail_")]
    if len(releases) < 2:
        raise MeasureError(f"{len(releases)} releases to no load in the record, not two")
    if "up_from_zero_mv" not in figures:
        raise MeasureError("no step up from no load after a release")
    figures["release_zero_us"] = max(releases)
    figures["tail_zero_mv"] = max(tails)
    return figures, notes
