import numpy as np

from .rawfile import MeasureError
from .step import band_entry, crossing, foot, window

FALL = 0.9  # of the regulated value
MINIMUM_POINTS = 10
RIPPLE_WINDOW = 20e-6  # s, the end of each spell in limit
ONSET_MULTIPLE = 1.5  # of the settled short current
BAND = 0.01  # of the regulated value
TARGET = 1.2  # V


def limit_ma(current, vout):
    """Output current at which VOUT has fallen 10% below its value at the lightest load."""
    if len(vout) < MINIMUM_POINTS:
        raise MeasureError(f"the sweep has {len(vout)} points, fewer than {MINIMUM_POINTS}")
    # The sweep is read from its light-load end in its own order, so a limit that folds back
    # is not reordered by current.
    if current[0] > current[-1]:
        current, vout = current[::-1], vout[::-1]
    if vout[0] <= 0:
        raise MeasureError(f"VOUT at the lightest load is {vout[0]:.4f} V, so nothing is regulated")
    target = FALL * vout[0]
    below = np.flatnonzero(vout <= target)
    if below.size == 0:
        raise MeasureError(
            f"VOUT never falls to {target:.4f} V up to {current[-1] * 1e3:.3f} mA"
        )
    return crossing(current, vout, below[0], target) * 1e3


def edges(t, conductance):
    """Times at which a load conductance passes half of its highest value, with the foot of each edge."""
    level = 0.5 * conductance.max()
    if level <= 0:
        raise MeasureError("the load conductance is never switched on")
    above = conductance > level
    found = []
    for k in np.flatnonzero(above[1:] != above[:-1]) + 1:
        direction = 1 if above[k] else -1
        found.append((crossing(t, conductance, k, level), foot(t, conductance, k, direction)))
    return found


def ripple_mv(t, vout, stop):
    _, values = window(t, vout, stop - RIPPLE_WINDOW, stop)
    return (values.max() - values.min()) * 1e3


def short_figures(t, vout, current, short, heavy):
    """Onset, spell in limit and removal of a short, then a heavy load held in limit.

    short and heavy are the conductances of the two loads, each switched on and off once
    (the heavy load may stay on to the end).
    """
    short_edges = edges(t, short)
    if len(short_edges) != 2:
        raise MeasureError(f"the short is switched {len(short_edges)} times, not on and off once")
    (_, before_onset), (removal, before_removal) = short_edges
    heavy_edges = edges(t, heavy)
    if not heavy_edges or heavy_edges[0][0] < removal:
        raise MeasureError("the heavy load is not applied after the short is removed")
    heavy_on = heavy_edges[0][1]
    heavy_off = heavy_edges[1][1] if len(heavy_edges) > 1 else t[-1]

    # REGULATED LEVEL
    times, values = window(t, vout, before_onset - 1e-6, before_onset)
    regulated = np.trapezoid(values, times) / 1e-6
    if abs(regulated - TARGET) > 0.1:
        raise MeasureError(f"VOUT is {regulated:.4f} V before the short, not regulated")

    # SPELL IN LIMIT
    times, values = window(t, current, before_removal - RIPPLE_WINDOW, before_removal)
    settled = np.trapezoid(values, times) / RIPPLE_WINDOW
    inside = (t >= before_onset) & (t <= before_removal)
    if not inside.any():
        raise MeasureError("no samples while the short is applied")
    peak = current[inside].max()
    high = np.flatnonzero(inside & (current > ONSET_MULTIPLE * settled))
    duration = (t[high[-1]] - t[high[0]]) if high.size else 0.0

    # REMOVAL
    after = (t >= removal) & (t <= heavy_on)
    highest = vout[after].max()
    overshoot = max(0.0, highest - regulated)
    recovered = band_entry(t, vout, removal, heavy_on, regulated, BAND)

    return {
        "short_ma": settled * 1e3,
        "onset_peak_ma": peak * 1e3,
        "onset_us": duration * 1e6,
        "short_ripple_mv": ripple_mv(t, vout, before_removal),
        "removal_overshoot_mv": overshoot * 1e3,
        "removal_peak_v": highest,
        "removal_recovery_us": (recovered - before_removal) * 1e6,
        "heavy_ripple_mv": ripple_mv(t, vout, heavy_off),
    }


SENSE_RATIO = 200  # pass device to sense finger
SENSE_MIRROR = 5  # sensed current to the threshold's leg
ONSET = 1e-6  # A of pull-up, read as the threshold
PULL_DOWN = 24e-6  # A, the OTA's tail and the window's low side in a short
FALL_PULL_DOWN = 70e-6  # A, with the fall boost at its most


def first_crossing(x, y, level, name):
    above = np.flatnonzero(y >= level)
    if above.size == 0 or above[0] == 0:
        raise MeasureError(f"the pull-up never rises through {level * 1e6:g} uA ({name})")
    k = above[0]
    return x[k - 1] + (level - y[k - 1]) / (y[k] - y[k - 1]) * (x[k] - x[k - 1])


def block_figures(sense, pullup, offset, array):
    """Threshold, gain, ceiling and limit of fs_limit from a sweep of the sensed current.

    offset is the sense drain's height above vout over the sweep, array the pass device's
    drain current beside the sense finger.
    """
    if len(sense) < MINIMUM_POINTS:
        raise MeasureError(f"the sweep has {len(sense)} points, fewer than {MINIMUM_POINTS}")
    order = np.argsort(sense, kind="stable")
    sense, pullup, offset, array = sense[order], pullup[order], offset[order], array[order]
    threshold = first_crossing(sense, pullup, ONSET, "threshold")
    low = first_crossing(sense, pullup, 4e-6, "gain")
    high = first_crossing(sense, pullup, PULL_DOWN, "gain")
    fall = first_crossing(sense, pullup, FALL_PULL_DOWN, "fall boost")
    return {
        "threshold_ua": threshold / SENSE_MIRROR * 1e6,
        "gain": (PULL_DOWN - 4e-6) / ((high - low) / SENSE_MIRROR),
        "ceiling_ua": pullup.max() * 1e6,
        "budget_ma": high * SENSE_RATIO * 1e3,
        "budget_fall_ma": fall * SENSE_RATIO * 1e3,
        "servo_offset_mv": np.interp(threshold, sense, offset) * 1e3,
        "sense_ratio": np.interp(threshold, sense, array) / threshold,
    }
