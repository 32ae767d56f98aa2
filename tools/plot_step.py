import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from spicelib import RawRead

WINDOW_US = (75, 130)


def trace(raw, name):
    for candidate in (name, f"i({name})"):
        if candidate in raw.get_trace_names():
            return np.real(raw.get_trace(candidate).get_wave())
    sys.exit(f"plot_step: {name} is not in the raw file")


def main(raw_path, png_path):
    raw = RawRead(raw_path, verbose=False)
    time = trace(raw, "time") * 1e6
    vout = trace(raw, "v(vout)")
    gate = trace(raw, "v(gate)")
    sink = trace(raw, "i(vmn)") * 1e6
    load = trace(raw, "i(vload)") * 1e3

    shown = time >= WINDOW_US[0]
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 7))
    for axis, values, label in zip(axes, (load, vout, gate, sink),
                                   ("load (mA)", "VOUT (V)", "gate (V)", "MN (uA)")):
        axis.plot(time[shown], values[shown], linewidth=1)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)

    # 1% BAND AROUND THE LIGHT-LOAD VALUE
    light = vout[np.searchsorted(time, WINDOW_US[0])]
    for edge in (0.99 * light, 1.01 * light):
        axes[1].axhline(edge, color="grey", linewidth=0.5, linestyle="--")
    axes[-1].set_xlabel("time (us)")
    axes[-1].set_xlim(*WINDOW_US)
    figure.tight_layout()
    figure.savefig(png_path, dpi=80)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
