import numpy as np

from .rawfile import MeasureError
from .step import WINDOW, band_entry, crossing, extreme, settled_value

FLATNESS = 1e-3  # V


def supply_edges(t, vin):
    """(direction, 50% crossing, foot) of every VIN edge, direction +1 for a rise."""
    low, high = vin.min(), vin.max()
    if high - low <= 0:
        raise MeasureError("VIN never moves")
    middle = (low + high) / 2
    above = vin > middle
    edges = []
    for k in np.flatnonzero(above[1:] != above[:-1]) + 1:
        direction = 1 if above[k] else -1
        foot = k
        while foot > 0 and direction * (vin[foot] - vin[foot - 1]) > 0:
            foot -= 1
        edges.append((direction, crossing(t, vin, k, middle), t[foot]))
    return edges


def line_figures(t, vin, vout):
    """Excursion of VOUT after each VIN edge and its recovery to within 1% of the settled value.

    VIN rises, falls and rises again after a short dip. The reference of each rise is the
    value settled at the end of its high period, and that of the fall is the low value
    settled before the first rise. Each extreme is searched from the foot of its edge,
    because VOUT can peak before VIN has made half of its step.
    """
    edges = supply_edges(t, vin)
    if [direction for direction, _, _ in edges] != [1, -1, 1]:
        raise MeasureError(f"VIN must rise, fall and rise again, but has {len(edges)} edges")
    (_, rise, rise_foot), (_, fall, fall_foot), (_, rerise, rerise_foot) = edges
    if t[-1] - rerise < 2 * WINDOW:
        raise MeasureError("the record ends too soon after the last VIN rise")

    low = settled_value(t, vout, rise_foot, lambda mean: FLATNESS, "VIN rise")
    high = settled_value(t, vout, fall_foot, lambda mean: FLATNESS, "VIN fall")
    final = settled_value(t, vout, t[-1], lambda mean: FLATNESS, "end of the record")

    figures = {}
    for name, start, stop, pick, reference, sign in (
        ("line_rise", rise_foot, fall_foot, np.argmax, high, 1),
        ("line_fall", fall_foot, rerise_foot, np.argmin, low, -1),
        ("line_rerise", rerise_foot, t[-1], np.argmax, final, 1),
    ):
        time_extreme, value = extreme(t, vout, start, stop, pick)
        settled = band_entry(t, vout, time_extreme, stop, reference)
        figures[f"{name}_mv"] = sign * (value - reference) * 1e3
        figures[f"{name}_us"] = (settled - time_extreme) * 1e6
    return figures
