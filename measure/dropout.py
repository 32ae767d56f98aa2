import numpy as np

from .rawfile import MeasureError
from .step import crossing

DROP = 0.98  # of the regulated value
MINIMUM_POINTS = 10


def dropout_mv(vin, vout):
    if len(vin) < MINIMUM_POINTS:
        raise MeasureError(f"the sweep has {len(vin)} points, fewer than {MINIMUM_POINTS}")

    order = np.argsort(-vin, kind="stable")
    vin, vout = vin[order], vout[order]
    if vout[0] <= 0:
        raise MeasureError(f"VOUT at the highest VIN is {vout[0]:.4f} V, so nothing is regulated")
    target = DROP * vout[0]

    below = np.flatnonzero(vout <= target)
    if below.size == 0:
        raise MeasureError(
            f"VOUT never falls to {target:.4f} V (98% of {vout[0]:.4f} V) "
            f"down to VIN {vin[-1]:.3f} V"
        )
    return (crossing(vin, vout, below[0], target) - target) * 1e3
