import numpy as np

from .rawfile import MeasureError
from .step import crossing

DIVIDER = 0.67e-6  # A, the divider's current at 1.2 V
LIGHT_LOAD = 10e-6  # A, the specification's light load
FIT = (0.2, 0.7)  # of the clamp, the span of the gain fit
SETTLED = 0.9  # of the clamp, where the preset has driven the sink
MINIMUM_POINTS = 10
# The fitted law at the sweep's lowest pass current must lie this far above the sink there,
# so that the sweep runs into the clamp rather than starting inside the fade.
CLAMP_MARGIN = 0.05


def sink_at(pass_current, sink, level):
    """Sink current, by interpolation, where the pass current is level."""
    if not pass_current.min() <= level <= pass_current.max():
        raise MeasureError(
            f"the pass current spans {pass_current.min() * 1e6:.3f} to {pass_current.max() * 1e6:.3f} uA, "
            f"not {level * 1e6:.3f} uA"
        )
    return float(np.interp(level, pass_current, sink))


def floor_figures(pass_current, sink):
    """Clamp, threshold and gain of the floor's sink law from a sweep of the pass current.

    The law is sink = K (I_T - I_pass), clamped. K and I_T come from a line fitted where the
    sink lies between 20% and 70% of the clamp.
    """
    if len(pass_current) < MINIMUM_POINTS:
        raise MeasureError(f"the sweep has {len(pass_current)} points, fewer than {MINIMUM_POINTS}")
    order = np.argsort(pass_current)
    pass_current, sink = pass_current[order], sink[order]
    clamp = sink[0]
    if clamp <= 0:
        raise MeasureError(f"the floor sinks {clamp * 1e6:.3f} uA at the lowest pass current")
    inside = (sink > FIT[0] * clamp) & (sink < FIT[1] * clamp)
    if inside.sum() < 3:
        raise MeasureError(f"{inside.sum()} points of the sweep lie inside the fade")
    slope, intercept = np.polyfit(pass_current[inside], sink[inside], 1)
    if slope >= 0:
        raise MeasureError("the sink does not fall as the pass current rises")
    gain = -slope
    threshold = intercept / gain

    # A sweep that starts inside the fade would give its first point as the clamp. There the
    # fitted law is no higher than the sink; in a clamped sweep it lies well above it.
    law = gain * (threshold - pass_current[0])
    if law < (1 + CLAMP_MARGIN) * clamp:
        raise MeasureError(
            f"the sweep starts at {pass_current[0] * 1e6:.3f} uA, where the fitted law gives {law * 1e6:.3f} uA "
            f"against {clamp * 1e6:.3f} uA sunk: it starts inside the fade and never reaches the clamp"
        )

    # The pass current settles where it carries the divider and the floor's sink.
    surplus = pass_current - sink - DIVIDER
    above = np.flatnonzero(surplus > 0)
    if above.size == 0 or above[0] == 0:
        raise MeasureError("the sweep does not reach the floor's no-load point")
    no_load = crossing(pass_current, surplus, above[0], 0.0)
    return {
        "clamp_ua": clamp * 1e6,
        "threshold_ua": threshold * 1e6,
        "gain": gain,
        "no_load_pass_ua": no_load * 1e6,
        "light_sink_na": sink_at(pass_current, sink, LIGHT_LOAD + DIVIDER) * 1e9,
    }


def preset_figures(t, sink, mng, clamp):
    """Time from MN's gate rising until the sink reaches 90% of its clamp, and the sink before."""
    level = 0.5 * mng.max()
    if level <= 0:
        raise MeasureError("MN's gate never rises")
    if mng[0] > level:
        raise MeasureError(f"MN's gate is above {level:.3f} V from the start of the record, so its rise is not in it")
    rise = np.argmax(mng > level)
    start = crossing(t, mng, rise, level)
    reached = np.flatnonzero((t > start) & (sink >= SETTLED * clamp))
    if reached.size == 0:
        raise MeasureError(f"the sink never reaches {SETTLED:.0%} of its {clamp * 1e6:.3f} uA clamp")
    k = reached[0]
    if sink[k - 1] >= SETTLED * clamp:
        raise MeasureError(f"the sink is at {SETTLED:.0%} of its clamp already when MN's gate rises")
    return {
        "preset_us": (crossing(t, sink, k, SETTLED * clamp) - start) * 1e6,
        "rest_sink_na": sink[:rise].max() * 1e9,
    }
