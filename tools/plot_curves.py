import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.ground import FADED, LOADS, ground_figures  # noqa: E402
from measure.limit import limit_ma  # noqa: E402
from measure.line import line_figures  # noqa: E402
from measure.loop import margins, phase_degrees, read_loop_gain  # noqa: E402
from measure.rawfile import MeasureError, Raw  # noqa: E402
from measure.static import TARGET, TOLERANCE, rising_edge, startup  # noqa: E402
from measure.step import step_figures  # noqa: E402

VIEW = "extracted core (fs_ota, fs_trte, fs_comp), other blocks schematic"
SIZE = (6, 3.5)  # in
DPI = 100
LINE = 1.0
STEP_WINDOW_US = (125, 180)
LINE_WINDOW_US = (95, 190)
STARTUP_WINDOW_US = (0, 80)
REMAINING_LOAD = 10e-6  # A, Irest of benches/limit.sp
LIMIT_SWEEP = "res-sweep"
GROUND_SWEEP = "v(v-sweep)"
GROUND_LINEAR_UA = 20  # uA, the end of the linear panel
GROUND_LOG_UA = (1, 1e4)  # uA, the span of the log panel


class PlotError(Exception):
    pass


# FIGURE

def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, sharex=True, figsize=SIZE)
    axes = np.atleast_1d(axes)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    return fig, axes


def case_of(path):
    """The run folder's name, such as tt_iload_1m, which names the corner and conditions."""
    path = Path(path)
    return path.name if path.is_dir() else path.parent.name


def save(fig, png, run, view, cases):
    caption = f"{run} [{', '.join(cases)}]; {view}"
    fig.text(0.01, 0.01, caption, fontsize=6, color="dimgray", ha="left", va="bottom", wrap=True)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=DPI)
    plt.close(fig)


def label(axis, text):
    axis.set_ylabel(text, fontsize=8)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def open_raw(path, scale):
    """A raw file read by measure.rawfile.Raw, checked to be of the analysis the curve needs.

    scale is the name of the first vector: time for a transient, frequency for AC and
    noise, v(v-sweep) for a DC sweep of a source.
    """
    raw = Raw(path)
    first = next(iter(raw.vectors))
    if first.lower() != scale:
        raise PlotError(f"{raw.path}: its sweep is {first}, not {scale}, so it is another analysis's file")
    values = raw.vector(first, complex_values=True).real
    if scale == "time" and np.any(np.diff(values) < 0):
        raise PlotError(f"{raw.path}: time runs backwards")
    if scale == "frequency" and (np.any(values <= 0) or np.any(np.diff(values) <= 0)):
        raise PlotError(f"{raw.path}: the frequencies must be positive and rising")
    return raw


def level_crossing(x, y, level):
    """x where y first falls to level, x in the order given, linearly interpolated."""
    below = np.flatnonzero(y <= level)
    if below.size == 0 or below[0] == 0:
        raise PlotError(f"the curve never falls to {level:.4g} within the sweep")
    k = below[0]
    return x[k - 1] + (level - y[k - 1]) / (y[k] - y[k - 1]) * (x[k] - x[k - 1])


def at_frequency(frequency, values, f):
    if not frequency[0] <= f <= frequency[-1]:
        raise PlotError(f"{f:.4g} Hz is outside the sweep")
    return float(np.interp(np.log10(f), np.log10(frequency), values))


# CURVES

def plot_step(arguments):
    """(a) Load step 10 uA to 10 mA and back with 1 us edges: load current and VOUT."""
    raw = open_raw(arguments.raw[0], "time")
    time, vout, load = raw.vector("time"), raw.vector("v(vout)"), raw.vector("i(vload)")
    figures, failures, notes = step_figures(time, vout, load)
    for failure in failures + notes:
        print(f"plot_curves step: {failure}", file=sys.stderr)
    shown = (time * 1e6 >= STEP_WINDOW_US[0]) & (time * 1e6 <= STEP_WINDOW_US[1])

    fig, (top, bottom) = figure(2)
    top.plot(time[shown] * 1e6, load[shown] * 1e3, linewidth=LINE)
    label(top, "load (mA)")
    bottom.plot(time[shown] * 1e6, vout[shown], linewidth=LINE)
    light = vout[np.searchsorted(time, STEP_WINDOW_US[0] * 1e-6)]
    for edge in (0.99 * light, 1.01 * light):
        bottom.axhline(edge, color="grey", linewidth=0.5, linestyle="--")
    label(bottom, "VOUT (V)")
    bottom.set_xlabel("time (us)", fontsize=8)
    bottom.set_xlim(*STEP_WINDOW_US)
    text = ", ".join(
        f"{name} {figures[key]:.3g} {unit}"
        for key, name, unit in (("undershoot_mv", "undershoot", "mV"), ("overshoot_mv", "overshoot", "mV"),
                                ("rise_us", "rise", "us"), ("release_us", "release", "us"))
        if key in figures
    )
    top.set_title(f"Load step 10 uA to 10 mA and back, 1 us edges, VIN 1.8 V\n{text}", fontsize=8)
    save(fig, arguments.png, arguments.run, arguments.view, [case_of(arguments.raw[0])])
    report(figures)


def plot_line(arguments):
    """(b) Line steps 1.8 to 3.3 V and back with 1 us edges at 1 mA: VIN and VOUT."""
    raw = open_raw(arguments.raw[0], "time")
    time, vin, vout = raw.vector("time"), raw.vector("v(vin)"), raw.vector("v(vout)")
    figures = line_figures(time, vin, vout)
    shown = (time * 1e6 >= LINE_WINDOW_US[0]) & (time * 1e6 <= LINE_WINDOW_US[1])

    fig, (top, bottom) = figure(2)
    top.plot(time[shown] * 1e6, vin[shown], linewidth=LINE)
    label(top, "VIN (V)")
    bottom.plot(time[shown] * 1e6, vout[shown], linewidth=LINE)
    label(bottom, "VOUT (V)")
    bottom.set_xlabel("time (us)", fontsize=8)
    bottom.set_xlim(*LINE_WINDOW_US)
    top.set_title(
        f"Line steps at 1 mA: rise +{figures['line_rise_mv']:.0f} mV, fall -{figures['line_fall_mv']:.0f} mV, "
        f"re-rise +{figures['line_rerise_mv']:.0f} mV\nrecoveries {figures['line_rise_us']:.1f}, "
        f"{figures['line_fall_us']:.1f} and {figures['line_rerise_us']:.1f} us",
        fontsize=7,
    )
    save(fig, arguments.png, arguments.run, arguments.view, [case_of(arguments.raw[0])])
    report(figures)


def spectrum(arguments, scale, frequency, values, ylabel, title):
    """One curve against frequency, marked at 1 kHz and 100 kHz."""
    fig, (axis,) = figure()
    getattr(axis, scale)(frequency, values, linewidth=LINE)
    for f in (1e3, 1e5):
        axis.plot(f, at_frequency(frequency, values, f), "o", markersize=3, color="C1")
    label(axis, ylabel)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_title(title, fontsize=8)
    save(fig, arguments.png, arguments.run, arguments.view, [case_of(arguments.raw[0])])


def plot_psrr(arguments):
    """(c) Supply rejection against frequency, -vdb(vout) with 1 V AC on VIN."""
    raw = open_raw(arguments.raw[0], "frequency")
    frequency = raw.vector("frequency", complex_values=True).real
    gain_db = raw.vector("vdb(vout)", complex_values=True).real
    psrr = -gain_db
    figures = {
        "psrr_10_db": at_frequency(frequency, psrr, 10),
        "psrr_1k_db": at_frequency(frequency, psrr, 1e3),
        "psrr_10k_db": at_frequency(frequency, psrr, 1e4),
        "psrr_100k_db": at_frequency(frequency, psrr, 1e5),
        "psrr_1meg_db": at_frequency(frequency, psrr, 1e6),
        "psrr_min_db": psrr.min(),
        "psrr_min_hz": frequency[np.argmin(psrr)],
    }

    title = (f"Supply rejection: {figures['psrr_10_db']:.1f} dB at 10 Hz, {figures['psrr_1k_db']:.1f} dB at 1 kHz, "
             f"{figures['psrr_100k_db']:.1f} dB at 100 kHz")
    spectrum(arguments, "semilogx", frequency, psrr, "PSRR (dB)", title)
    report(figures)


def plot_dropout(arguments):
    """(d) VOUT against VIN at 10 mA, VIN swept down."""
    raw = open_raw(arguments.raw[0], "v(v-sweep)")
    vin, vout = raw.vector("v(vin)"), raw.vector("v(vout)")
    order = np.argsort(-vin, kind="stable")
    vin, vout = vin[order], vout[order]
    regulated = vout[0]
    figures = {"vout_top": regulated}
    for percent in (1, 2):
        level = (1 - percent / 100) * regulated
        at = level_crossing(vin, vout, level)
        figures[f"vin_{percent}pct"] = at
        figures[f"dropout_{percent}pct_mv"] = (at - level) * 1e3

    fig, (axis,) = figure()
    axis.plot(vin, vout, linewidth=LINE, label="VOUT")
    axis.plot(vin, vin, linewidth=0.6, color="grey", linestyle=":", label="VOUT = VIN")
    axis.axhline(0.99 * regulated, color="grey", linewidth=0.5, linestyle="--")
    axis.plot(figures["vin_1pct"], 0.99 * regulated, "o", markersize=3, color="C1",
              label=f"1% low at VIN {figures['vin_1pct']:.3f} V")
    axis.plot(figures["vin_2pct"], 0.98 * regulated, "s", markersize=3, color="C2",
              label=f"2% low at VIN {figures['vin_2pct']:.3f} V")
    label(axis, "VOUT (V)")
    axis.set_xlabel("VIN (V)", fontsize=8)
    axis.set_xlim(vin.min(), vin.max())
    axis.set_ylim(min(vout.min(), 1.0), regulated + 0.05)
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title(
        f"Dropout at 10 mA: {figures['dropout_1pct_mv']:.0f} mV at 1% low, "
        f"{figures['dropout_2pct_mv']:.0f} mV at 2% low",
        fontsize=8,
    )
    save(fig, arguments.png, arguments.run, arguments.view, [case_of(arguments.raw[0])])
    report(figures)


def condition(folder):
    """'10 uA, VIN 1.8 V' from a run folder named like tt_iload_10u_vdd_1.8."""
    name = Path(folder).name
    load = re.search(r"iload_([0-9.]+)(u|m)", name)
    vdd = re.search(r"vdd_([0-9.]+)", name)
    words = []
    if load:
        words.append(f"{load.group(1)} {'uA' if load.group(2) == 'u' else 'mA'}")
    if vdd:
        words.append(f"VIN {vdd.group(1)} V")
    return ", ".join(words) or name


def plot_loop(arguments):
    """(e) Loop gain and phase by Tian's method, one curve for each run folder."""
    fig, (top, bottom) = figure(2)
    figures = {}
    styles = ["-", "--", "-.", ":"]
    for index, folder in enumerate(arguments.raw):
        folder = Path(folder)
        if not folder.is_dir():
            raise PlotError(f"{folder}: no such folder (it should hold loop_v.raw and loop_i.raw)")
        frequency, loop_gain = read_loop_gain(folder)
        found, notes = margins(frequency, loop_gain)
        for note in notes:
            print(f"plot_curves loop: {folder.name}: {note}", file=sys.stderr)
        name = condition(folder)
        key = folder.name
        for figure_name, value in found.items():
            figures[f"{key}.{figure_name}"] = value
        colour = f"C{index % 2}" if len(arguments.raw) > 2 else f"C{index}"
        style = styles[(index // 2) % len(styles)] if len(arguments.raw) > 2 else "-"
        text = f"{name}: {found['ugf_hz'] / 1e3:.0f} kHz, PM {found['pm_deg']:.0f} deg"
        top.semilogx(frequency, 20 * np.log10(np.abs(loop_gain)), linewidth=LINE, color=colour,
                     linestyle=style, label=text)
        bottom.semilogx(frequency, phase_degrees(loop_gain), linewidth=LINE, color=colour, linestyle=style)
    top.axhline(0, color="grey", linewidth=0.5)
    bottom.axhline(-180, color="grey", linewidth=0.5)
    label(top, "|T| (dB)")
    label(bottom, "phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)", fontsize=8)
    bottom.set_xlim(frequency[0], frequency[-1])
    bottom.set_ylim(-270, 45)
    bottom.set_yticks([-270, -180, -90, 0])
    top.set_ylim(-60, None)
    top.legend(fontsize=6, loc="upper right")
    top.set_title("Loop gain T by Tian's method, unity-gain frequency and phase margin", fontsize=8)
    save(fig, arguments.png, arguments.run, arguments.view, [Path(folder).name for folder in arguments.raw])
    report(figures)


def plot_startup(arguments):
    """(f) Start-up from enable: v(en) and v(vout)."""
    raw = open_raw(arguments.raw[0], "time")
    time, vout, enable = raw.vector("time"), raw.vector("v(vout)"), raw.vector("v(en)")
    edge = rising_edge(time, enable, "en")
    figures = {"startup_us": startup(time, vout, edge) * 1e6, "en_edge_us": edge * 1e6}
    shown = (time * 1e6 >= STARTUP_WINDOW_US[0]) & (time * 1e6 <= STARTUP_WINDOW_US[1])

    fig, (axis,) = figure()
    axis.plot(time[shown] * 1e6, enable[shown], linewidth=LINE, color="C1", label="en")
    axis.plot(time[shown] * 1e6, vout[shown], linewidth=LINE, color="C0", label="VOUT")
    for edge_value in ((1 - TOLERANCE) * TARGET, (1 + TOLERANCE) * TARGET):
        axis.axhline(edge_value, color="grey", linewidth=0.5, linestyle="--")
    settled = edge * 1e6 + figures["startup_us"]
    axis.axvline(settled, color="C2", linewidth=0.6, linestyle=":",
                 label=f"within 1.2 V +-3% at {settled:.1f} us")
    label(axis, "voltage (V)")
    axis.set_xlabel("time (us)", fontsize=8)
    axis.set_xlim(*STARTUP_WINDOW_US)
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title(f"Start-up from en: VOUT within 1.2 V +-3% {figures['startup_us']:.1f} us after en rises",
                   fontsize=8)
    save(fig, arguments.png, arguments.run, arguments.view, [case_of(arguments.raw[0])])
    report(figures)


def plot_noise(arguments):
    """(g) Output noise density from benches/noise.sp."""
    raw = open_raw(arguments.raw[0], "frequency")
    frequency = raw.vector("frequency", complex_values=True).real
    density = raw.vector("onoise_spectrum")
    if np.any(density <= 0):
        raise PlotError(f"{raw.path}: the noise density is not positive everywhere")
    band = (frequency >= 10) & (frequency <= 1e5)
    if frequency[0] > 10 or frequency[-1] < 1e5:
        raise PlotError(f"{raw.path}: the sweep does not cover 10 Hz to 100 kHz")
    figures = {
        "density_1k_nv": at_frequency(frequency, density, 1e3) * 1e9,
        "density_100k_nv": at_frequency(frequency, density, 1e5) * 1e9,
        # Trapezoids of the power on the sweep's own points, 20 a decade.
        "noise_10_100k_uv": np.sqrt(np.trapezoid(density[band] ** 2, frequency[band])) * 1e6,
        "noise_10_10meg_uv": np.sqrt(np.trapezoid(density ** 2, frequency)) * 1e6,
    }

    title = (f"Output noise at 1 mA: {figures['density_1k_nv']:.0f} nV/rtHz at 1 kHz, "
             f"{figures['density_100k_nv']:.0f} at 100 kHz; {figures['noise_10_100k_uv']:.1f} uV rms 10 Hz-100 kHz")
    spectrum(arguments, "loglog", frequency, density * 1e9, "output noise (nV/sqrt(Hz))", title)
    report(figures)


def plot_limit(arguments):
    """Output current and VOUT against load resistance, one curve for each run folder."""
    fig, (top, bottom) = figure(2)
    figures = {}
    for index, folder in enumerate(arguments.raw):
        folder = Path(folder)
        if not folder.is_dir():
            raise PlotError(f"{folder}: no such folder (it should hold limit.raw)")
        raw = open_raw(folder / "limit.raw", LIMIT_SWEEP)
        resistance = raw.vector(LIMIT_SWEEP)
        vout, load = raw.vector("v(vout)"), raw.vector("i(vload)")
        if np.any(np.diff(resistance) >= 0):
            raise PlotError(f"{raw.path}: the load resistance must fall along the sweep")
        limit = limit_ma(load, vout)
        output = (load + REMAINING_LOAD) * 1e3
        name = condition(folder)
        figures[f"{case_of(folder)}.limit_ma"] = limit
        top.plot(resistance, output, linewidth=LINE, color=f"C{index}", label=f"{name}: limit {limit:.1f} mA")
        bottom.plot(resistance, vout, linewidth=LINE, color=f"C{index}")
        bottom.axhline(0.9 * vout[0], color=f"C{index}", linewidth=0.5, linestyle="--")
    label(top, "output current (mA)")
    label(bottom, "VOUT (V)")
    bottom.set_xlabel("load resistance (Ohm)", fontsize=8)
    bottom.invert_xaxis()
    top.legend(fontsize=7, loc="lower right")
    top.set_title("Current limit: output current and VOUT against load resistance, 10 uA remaining\n"
                  "limit read where VOUT has fallen 10%", fontsize=8)
    save(fig, arguments.png, arguments.run, arguments.view, [case_of(folder) for folder in arguments.raw])
    report(figures)


def plot_ground(arguments):
    """Ground current and the floor's sink against load, linear near no load and log above."""
    raw = open_raw(arguments.raw[0], GROUND_SWEEP)
    load, supply, sink = raw.vector("i(vload)"), -raw.vector("i(vin)"), raw.vector("i(vfloor)")
    figures = ground_figures(load, supply, sink)
    load_ua, ground_ua, sink_ua = load * 1e6, (supply - load) * 1e6, sink * 1e6

    fig, (near, wide) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": (2, 3)})
    for axis in (near, wide):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
        axis.set_xlabel("load current (uA)", fontsize=8)
    near.set_xlim(0, GROUND_LINEAR_UA)
    wide.set_xlim(*GROUND_LOG_UA)
    wide.set_xscale("log")

    shown = load_ua <= GROUND_LINEAR_UA
    near.plot(load_ua[shown], ground_ua[shown], linewidth=LINE, color="C0", label="ground current")
    near.plot(load_ua[shown], sink_ua[shown], linewidth=LINE, color="C1", label="floor's sink")
    shown = (load_ua >= GROUND_LOG_UA[0]) & (load_ua <= GROUND_LOG_UA[1])
    wide.plot(load_ua[shown], ground_ua[shown], linewidth=LINE, color="C0")
    wide.plot(load_ua[shown], sink_ua[shown], linewidth=LINE, color="C1")

    for name, level in LOADS.items():
        axis = near if level * 1e6 <= GROUND_LINEAR_UA else wide
        axis.plot(level * 1e6, figures[f"ignd_{name}_ua"], "o", markersize=3, color="C0", clip_on=False)
    near.plot(0, figures["sink_0_na"] * 1e-3, "o", markersize=3, color="C1", clip_on=False)
    near.axvline(figures["faded_load_ua"], color="grey", linewidth=0.5, linestyle="--",
                 label=f"sink below {FADED * 1e9:.0f} nA from {figures['faded_load_ua']:.2f} uA")
    near.set_ylim(0, None)
    wide.set_ylim(0, None)
    label(near, "current (uA)")
    near.legend(fontsize=6, loc="upper right")
    near.set_title("near no load", fontsize=8)
    wide.set_title("to 10 mA", fontsize=8)
    fig.suptitle(
        f"Ground current and the floor's sink against load, {condition(case_of(arguments.raw[0]))}\n"
        f"ground current {figures['ignd_0_ua']:.1f} uA at no load, {figures['ignd_10u_ua']:.1f} at 10 uA, "
        f"{figures['ignd_1m_ua']:.1f} at 1 mA, {figures['ignd_10m_ua']:.1f} at 10 mA",
        fontsize=8,
    )
    save(fig, arguments.png, arguments.run, arguments.view, [case_of(arguments.raw[0])])
    report(figures)


def model_waveform(path):
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: unreadable model waveform ({error})") from error
    if data.shape[1] != 3 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: not a table of time, VOUT and load")
    return data[:, 0], data[:, 1], data[:, 2]


def release_foot(time, load):
    """Start of the load release, where the load first falls below 99% of its plateau."""
    top = load.max()
    after = np.flatnonzero(load >= 0.99 * top)
    falling = np.flatnonzero(load[after[0]:] < 0.99 * top)
    if falling.size == 0:
        raise PlotError("the load is never released")
    return time[after[0] + falling[0]]


def plot_model(arguments):
    """The model's and the transistors' VOUT after the release, from one model bench run."""
    folder = Path(arguments.raw[0])
    raw = open_raw(folder / "step" / "step.raw", "time")
    time, vout, load = raw.vector("time"), raw.vector("v(vout)"), raw.vector("i(vload)")
    transistor = step_figures(time, vout, load)[0]
    model_time, model_vout, model_load = model_waveform(folder / "model_step.csv")
    model = step_figures(model_time, model_vout, model_load)[0]
    origin, model_origin = release_foot(time, load), release_foot(model_time, model_load)

    fig, (axis,) = figure(1)
    for t, v, origin_s, name, figures in ((time, vout, origin, "transistors", transistor),
                                          (model_time, model_vout, model_origin, "model", model)):
        shown = (t >= origin_s - 1e-6) & (t <= origin_s + 8e-6)
        axis.plot((t[shown] - origin_s) * 1e6, v[shown], linewidth=LINE,
                  label=f"{name}: overshoot {figures['overshoot_mv']:.0f} mV, release {figures['release_us']:.2f} us")
    label(axis, "VOUT (V)")
    axis.set_xlabel("time from the start of the release (us)", fontsize=8)
    axis.legend(fontsize=7)
    error = abs(model["release_us"] - transistor["release_us"]) / transistor["release_us"] * 100
    axis.set_title(f"Release 10 mA to 10 uA in 1 us, VIN 1.8 V: model against transistors, "
                   f"recovery error {error:.1f}%", fontsize=8)
    save(fig, arguments.png, arguments.run, arguments.view, [folder.name])
    report({"model_release_us": model["release_us"], "transistor_release_us": transistor["release_us"],
            "recovery_error_pct": error})


CURVES = {
    "step": (plot_step, "load step, from step.raw"),
    "line": (plot_line, "line steps, from line.raw"),
    "psrr": (plot_psrr, "supply rejection, from psrr.raw"),
    "dropout": (plot_dropout, "VOUT against VIN at 10 mA, from dropout.raw"),
    "loop": (plot_loop, "loop gain and phase, from run folders with loop_v.raw and loop_i.raw"),
    "startup": (plot_startup, "start-up from enable, from static.raw"),
    "noise": (plot_noise, "output noise density, from noise.raw"),
    "limit": (plot_limit, "output current against load resistance, from run folders with limit.raw"),
    "model": (plot_model, "model against transistors, from a model bench run folder"),
    "ground": (plot_ground, "ground current and the floor's sink against load, from ground_curve.raw"),
}


def parser():
    commands = argparse.ArgumentParser(prog="plot_curves.py", description="the datasheet's curves from signoff sim raw files")
    subcommands = commands.add_subparsers(dest="curve", required=True)
    for name, (run, help_text) in CURVES.items():
        command = subcommands.add_parser(name, help=help_text)
        what = {"loop": "run folders", "limit": "run folders", "model": "run folder"}.get(name, "raw file")
        command.add_argument("raw", nargs="+" if name in ("loop", "limit") else 1, help=what)
        command.add_argument("--png", required=True, help="PNG to write")
        command.add_argument("--run", required=True, help="the signoff sim command that made the raw files")
        command.add_argument("--view", default=VIEW, help=f"which views were simulated (default: {VIEW})")
        command.set_defaults(draw=run)
    return commands


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.draw(arguments)
    except (MeasureError, PlotError) as error:
        print(f"plot_curves {arguments.curve}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
