import numpy as np

from .rawfile import MeasureError
from .step import band_entry, crossing, extreme, settled_value

EDGE_FRACTION = 0.01  # of the VIN swing
FLATNESS = 1e-3  # V


def supply_edges(t, vin):
    """Start and foot of the VIN rise and of its fall."""
    low = vin[0]
    high = vin.max()
    swing = high - low
    if swing <= 0:
        raise MeasureError("VIN never rises above its initial value")

    rising = low + EDGE_FRACTION * swing
    rise_index = np.argmax(vin > rising)
    falling = high - EDGE_FRACTION * swing
    top_index = rise_index + np.argmax(vin[rise_index:] >= falling)
    below = np.flatnonzero(vin[top_index:] < falling)
    if below.size == 0:
        raise MeasureError("VIN never falls back")
    fall_index = top_index + below[0]

    rise_foot = rise_index
    while rise_foot > 0 and vin[rise_foot] > vin[rise_foot - 1]:
        rise_foot -= 1
    fall_foot = fall_index
    while fall_foot > 0 and vin[fall_foot] < vin[fall_foot - 1]:
        fall_foot -= 1
    return crossing(t, vin, rise_index, rising), t[rise_foot], crossing(t, vin, fall_index, falling), t[fall_foot]


def line_figures(t, vin, vout):
    """Excursion of VOUT after each VIN edge and its recovery to within 1% of the settled value.

    The value settled before an edge at the other supply is the reference of the edge after
    it: the VIN-high value for the rise, the VIN-low value before the rise for the fall.
    """
    rise, rise_foot, fall, fall_foot = supply_edges(t, vin)
    low = settled_value(t, vout, rise_foot, lambda mean: FLATNESS, "VIN rise")
    high = settled_value(t, vout, fall_foot, lambda mean: FLATNESS, "VIN fall")

    time_peak, peak = extreme(t, vout, rise, fall, np.argmax)
    time_dip, dip = extreme(t, vout, fall, t[-1], np.argmin)
    settled_rise = band_entry(t, vout, time_peak, fall_foot, high)
    settled_fall = band_entry(t, vout, time_dip, t[-1], low)
    return {
        "line_rise_mv": (peak - high) * 1e3,
        "line_fall_mv": (low - dip) * 1e3,
        "line_rise_us": (settled_rise - time_peak) * 1e6,
        "line_fall_us": (settled_fall - time_dip) * 1e6,
    }
