import numpy as np

from .rawfile import MeasureError
from .step import band_entry, crossing, window

TARGET = 1.2  # V
TOLERANCE = 0.03  # of the target
AVERAGE = 50e-6  # s, the settled window at the end of the record
QUIET = 20e-6  # s, the window of the no-load figures at the end of the record


def mean_over(t, y, start, stop):
    times, values = window(t, y, start, stop)
    return np.trapezoid(values, times) / (stop - start)


def rising_edge(t, y, name):
    """Time at which y first passes half of its final value."""
    level = y[0] + 0.5 * (y[-1] - y[0])
    if y[-1] - y[0] <= 0:
        raise MeasureError(f"{name} never rises")
    k = np.argmax(y > level)
    return crossing(t, y, k, level)


def startup(t, vout, start):
    """Time from start until VOUT stays within the target +- TOLERANCE."""
    settled = band_entry(t, vout, start, t[-1], TARGET, TOLERANCE)
    if settled > t[-1] - AVERAGE:
        raise MeasureError(
            f"VOUT enters {TARGET} V +- {TOLERANCE:.0%} only at {settled * 1e6:.1f} us, "
            f"inside the last {AVERAGE * 1e6:.0f} us of the record"
        )
    return settled - start


def startup_fall(t, vout, start):
    """Largest fall of VOUT below its running maximum from start until it first reaches the band."""
    floor = TARGET * (1 - TOLERANCE)
    after = t >= start
    reached = np.flatnonzero(after & (vout >= floor))
    if reached.size == 0:
        raise MeasureError(f"VOUT never reaches {floor:.3f} V after {start * 1e6:.1f} us")
    rise = vout[after & (np.arange(len(t)) <= reached[0])]
    return (np.maximum.accumulate(rise) - rise).max()


def static_figures(t, vout, enable, supply, load, sink, floor=None):
    """Operating point over the last AVERAGE of a start-up from enable.

    supply is the current into vin, load the current out of vout, sink MN's drain current and
    floor the pass-current floor's sink, where the bench reads it.
    """
    start = t[-1] - AVERAGE
    if start <= t[0]:
        raise MeasureError(f"the record is shorter than {AVERAGE * 1e6:.0f} us")
    enabled = t >= rising_edge(t, enable, "en")
    figures = {
        "vout": mean_over(t, vout, start, t[-1]),
        "ignd_ua": (mean_over(t, supply, start, t[-1]) - mean_over(t, load, start, t[-1])) * 1e6,
        "imn_na": np.abs(window(t, sink, start, t[-1])[1]).max() * 1e9,
        "startup_us": startup(t, vout, rising_edge(t, enable, "en")) * 1e6,
        "vout_peak": vout[enabled].max(),
        "startup_fall_mv": startup_fall(t, vout, rising_edge(t, enable, "en")) * 1e3,
    }
    if floor is not None:
        figures["floor_na"] = mean_over(t, floor, start, t[-1]) * 1e9
    return figures


def no_load_figures(t, vout, supply):
    """VOUT and the VIN current over the last QUIET of a start-up with no load on vout."""
    start = t[-1] - QUIET
    if start <= t[0]:
        raise MeasureError(f"the record is shorter than {QUIET * 1e6:.0f} us")
    values = window(t, vout, start, t[-1])[1]
    return {
        "vout": mean_over(t, vout, start, t[-1]),
        "ripple_mv": (values.max() - values.min()) * 1e3,
        "ivin_ua": mean_over(t, supply, start, t[-1]) * 1e6,
    }


def tied_figures(t, vout, bias):
    """Start-up with en tied to vin: VOUT before the bias current arrives, and the time after."""
    arrival = rising_edge(t, bias, "the bias current")
    before = t < arrival
    if not before.any():
        raise MeasureError("no samples before the bias current arrives")
    return {
        "vout_early_mv": vout[before].max() * 1e3,
        "startup_us": startup(t, vout, arrival) * 1e6,
    }
