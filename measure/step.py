import numpy as np

from .rawfile import MeasureError

EDGE_FRACTION = 0.01  # of the load swing
BAND = 0.01  # of the final value
WINDOW = 1e-6  # s
LIGHT_FLATNESS = 1e-3  # V
HEAVY_FLATNESS = 1e-3  # of the heavy-load value
# A release that has not settled by the end of the record is given as a lower bound, the time
# from the peak to the last window of the record, when the record runs on this long after the
# peak: four times the specification's 5 us, so such a bound is always a miss, never a pass.
BOUND_RECORD = 20e-6  # s
SENSE_THRESHOLD = 100e-6  # A, fs_limit's 20 uA threshold times its 5:1 sense mirror


def crossing(t, y, k, level):
    """Time at which y passes level between samples k - 1 and k."""
    return t[k - 1] + (level - y[k - 1]) / (y[k] - y[k - 1]) * (t[k] - t[k - 1])


def foot(t, load, k, direction):
    """Time at which the edge through sample k began, found by walking back along it."""
    while k > 0 and direction * (load[k] - load[k - 1]) > 0:
        k -= 1
    return t[k]


def load_edges(t, load):
    """Start and foot of the up-step and of the release."""
    initial = load[0]
    plateau = load.max()
    swing = plateau - initial
    if swing <= 0:
        raise MeasureError("the load current never rises above its initial value")

    rising = initial + EDGE_FRACTION * swing
    up_index = np.argmax(load > rising)
    up = crossing(t, load, up_index, rising)

    falling = plateau - EDGE_FRACTION * swing
    top_index = up_index + np.argmax(load[up_index:] >= falling)
    below = np.flatnonzero(load[top_index:] < falling)
    if below.size == 0:
        raise MeasureError("the load current is never released")
    release_index = top_index + below[0]
    release = crossing(t, load, release_index, falling)
    return up, foot(t, load, up_index, 1), release, foot(t, load, release_index, -1)


def window(t, v, start, stop):
    """Samples of v from start to stop, with interpolated end points."""
    if start < t[0] or stop > t[-1]:
        raise MeasureError(f"the record does not cover {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def settled_value(t, v, stop, limit, edge):
    """Mean of v over the window before stop, where v must move less than limit(mean)."""
    times, values = window(t, v, stop - WINDOW, stop)
    mean = np.trapezoid(values, times) / WINDOW
    spread = values.max() - values.min()
    if spread > limit(mean):
        raise MeasureError(
            f"VOUT moves {spread * 1e3:.3f} mV in the 1 us before the {edge}, "
            f"more than {limit(mean) * 1e3:.3f} mV, so it has not settled"
        )
    return mean


def extreme(t, v, start, stop, pick):
    inside = np.flatnonzero((t >= start) & (t <= stop))
    if inside.size == 0:
        raise MeasureError(f"no samples from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    k = inside[pick(v[inside])]
    return t[k], v[k]


def band_entry(t, v, start, stop, final, fraction=BAND):
    """Time after which v stays within final*(1 +- fraction), searched from start to stop."""
    band = fraction * abs(final)
    inside = np.flatnonzero((t >= start) & (t <= stop))
    outside = inside[np.abs(v[inside] - final) > band]
    if outside.size == 0:
        return start
    last = outside[-1]
    if last == inside[-1]:
        raise MeasureError(
            f"VOUT is still outside {final:.4f} V +- {fraction:.0%} at {t[last] * 1e6:.3f} us"
        )
    edge = final + band * np.sign(v[last] - final)
    return crossing(t, v, last + 1, edge)


def step_figures(t, vout, load):
    """Figures that could be measured, the reasons for those that could not, and notes on
    figures that are bounds rather than readings."""
    up, up_foot, release, release_foot = load_edges(t, load)
    figures = {}
    failures = []
    notes = []

    # LIGHT LOAD
    # The light-load value before the up-step is the final value of the release,
    # so a slow tail after the release cannot be read as settled. The settled windows
    # end at the foot of each edge rather than at its 1% point, because VOUT can
    # move by millivolts before the load has changed by 1% of its swing.
    try:
        light = settled_value(t, vout, up_foot, lambda mean: LIGHT_FLATNESS, "up-step")
        _, value_min = extreme(t, vout, up, release, np.argmin)
        time_peak, value_peak = extreme(t, vout, release, t[-1], np.argmax)
        figures["undershoot_mv"] = (light - value_min) * 1e3
        figures["overshoot_mv"] = (value_peak - light) * 1e3
    except MeasureError as error:
        failures.append(f"undershoot_mv, overshoot_mv, release_us: {error}")

    # RELEASE
    if "overshoot_mv" in figures:
        try:
            settled = band_entry(t, vout, time_peak, t[-1], light)
            if settled > t[-1] - WINDOW:
                raise MeasureError(
                    f"VOUT has been within 1% of {light:.4f} V for only "
                    f"{(t[-1] - settled) * 1e6:.3f} us at the end of the record"
                )
            figures["release_us"] = (settled - time_peak) * 1e6
        except MeasureError as error:
            if t[-1] - time_peak >= BOUND_RECORD:
                figures["release_us"] = (t[-1] - WINDOW - time_peak) * 1e6
                notes.append(
                    f"release_us: {error}; the figure is the time from the peak to the record's "
                    f"last {WINDOW * 1e6:g} us, a lower bound"
                )
            else:
                failures.append(f"release_us: {error}")

    # RISE
    try:
        heavy = settled_value(t, vout, release_foot, lambda mean: HEAVY_FLATNESS * abs(mean), "release")
        time_min, _ = extreme(t, vout, up, release, np.argmin)
        figures["rise_us"] = (band_entry(t, vout, time_min, release_foot, heavy) - time_min) * 1e6
    except MeasureError as error:
        failures.append(f"rise_us: {error}")

    if "rise_us" in figures and "release_us" in figures:
        figures["mean_recovery_us"] = (figures["rise_us"] + figures["release_us"]) / 2
        if any(note.startswith("release_us") for note in notes):
            notes.append("mean_recovery_us: a lower bound, as release_us is")
    else:
        failures.append("mean_recovery_us: needs rise_us and release_us")
    return figures, failures, notes


def sense_figures(t, load, sense):
    """Peak of the sensed current from the foot of the up-step to the release, and its ratio
    to the limit's threshold."""
    _, up_foot, release, _ = load_edges(t, load)
    _, peak = extreme(t, sense, up_foot, release, np.argmax)
    return {"sense_peak_ua": peak * 1e6, "sense_peak_ratio": peak / SENSE_THRESHOLD}
