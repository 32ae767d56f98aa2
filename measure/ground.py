import numpy as np

from .rawfile import MeasureError
from .step import crossing

LOADS = {"0": 0.0, "10u": 10e-6, "1m": 1e-3, "10m": 10e-3}  # A, the loads reported
FADED = 50e-9  # A, a sink below this counts as faded
MINIMUM_POINTS = 10


def at_load(load, values, level):
    """values, by interpolation, where the load is level.

    The ends of the sweep are taken within 1 ppm, because ngspice writes 10 mA as 9.9999...
    """
    slack = 1e-6 * abs(level)
    if not load[0] - slack <= level <= load[-1] + slack:
        raise MeasureError(f"the load spans {load[0] * 1e6:.4g} to {load[-1] * 1e6:.4g} uA, not {level * 1e6:.4g} uA")
    return float(np.interp(np.clip(level, load[0], load[-1]), load, values))


def ground_figures(load, supply, sink):
    """Ground current and the floor's sink at the reported loads, and the load where the sink fades.

    supply is the current into vin, load the current out of vout and sink the floor's current
    out of vout, all from a sweep of the load upwards from no load.
    """
    if len(load) < MINIMUM_POINTS:
        raise MeasureError(f"the sweep has {len(load)} points, fewer than {MINIMUM_POINTS}")
    if np.any(np.diff(load) <= 0):
        raise MeasureError("the load must rise along the sweep")

    ground = supply - load
    figures = {}
    for name, level in LOADS.items():
        figures[f"ignd_{name}_ua"] = at_load(load, ground, level) * 1e6
        figures[f"sink_{name}_na"] = at_load(load, sink, level) * 1e9

    faded = np.flatnonzero(sink < FADED)
    if faded.size == 0:
        raise MeasureError(f"the floor's sink never falls below {FADED * 1e9:.0f} nA within the sweep")
    if faded[0] == 0:
        raise MeasureError(f"the floor's sink is below {FADED * 1e9:.0f} nA at no load already")
    if np.any(sink[faded[0]:] >= FADED):
        raise MeasureError(f"the floor's sink rises above {FADED * 1e9:.0f} nA again after it fades")
    figures["faded_load_ua"] = crossing(load, sink, faded[0], FADED) * 1e6
    return figures
