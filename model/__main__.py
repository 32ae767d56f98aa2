import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from measure.rawfile import MeasureError
from measure.release import release_zero_figures
from measure.step import step_figures

from . import blocks, grid, parameters
from .regulator import ModelError, Regulator, pulse, release_zero

SPEC_STEP = {"light": 10e-6, "heavy": 10e-3, "edge": 1e-6}


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def model_step(values, vin, sink=True):
    time, vout, load = pulse(values, vin, SPEC_STEP["light"], SPEC_STEP["heavy"], SPEC_STEP["edge"], sink)
    figures, failures, notes = step_figures(time, vout, load)
    if failures:
        raise ModelError("model step: " + "; ".join(failures))
    for note in notes:
        print(f"model step: note: {note}", file=sys.stderr)
    return figures, time, vout, load


def model_release_zero(values, vin):
    """The release-to-no-load bench's load on the model, read by that bench's measure."""
    time, vout, load = release_zero(values, vin)
    figures, notes = release_zero_figures(time, vout, load)
    for note in notes:
        print(f"model release_zero: note: {note}", file=sys.stderr)
    return figures, time, vout, load


def bench(arguments):
    """The command bench: block runs, fit, model step and transistor step at one corner."""
    simulator = blocks.Simulator()
    vdd = float(blocks.required("SIGNOFF_VDD"))
    corner = blocks.required("SIGNOFF_CORNER")

    fitted = parameters.measure(simulator, vdd, corner)
    path = simulator.directory / "parameters.json"
    parameters.save(fitted, path)
    values = parameters.load(path)

    # MODEL
    figures, time, vout, load = model_step(values, vdd)
    without = model_step(values, vdd, sink=False)[0]
    zero, zero_time, zero_vout, zero_load = model_release_zero(values, vdd)
    regulator = Regulator(values, vdd)
    levels = parameters.thresholds(values, vdd)
    _, _, balanced = regulator.static(1e-3)

    write_waveforms(simulator.directory / "model_step.csv", time, vout, load)
    write_waveforms(simulator.directory / "model_release_zero.csv", zero_time, zero_vout, zero_load)
    print_figure("recovery_us", figures["release_us"])
    print_figure("overshoot_mv", figures["overshoot_mv"])
    print_figure("undershoot_mv", figures["undershoot_mv"])
    print_figure("recovery_without_sink_us", without["release_us"])
    print_figure("high_threshold_ratio", levels["sink"] / balanced)
    print_figure("pullup_threshold_ratio", levels["up"] / balanced)
    print_figure("low_threshold_ratio", levels["low"] / balanced)

    # PASS-CURRENT FLOOR
    # Its law as fitted, and the release to no load with the figures of release_zero.
    floor = values["floor"]
    print_figure("floor_gain", floor["gain"])
    print_figure("floor_threshold_ua", floor["threshold"] * 1e6)
    print_figure("floor_clamp_ua", floor["clamp"] * 1e6)
    print_figure("floor_pole_khz", 1e-3 / (2 * math.pi * floor["lag"]))
    print_figure("floor_preset_us", floor["preset"] * 1e6)
    for name in ("release_10ma_us", "release_1ma_us", "tail_10ma_mv", "tail_1ma_mv"):
        print_figure(f"zero_{name}", zero[name])
    print_figure("zero_up_mv", zero["up_from_zero_mv"])

    # TRANSISTORS
    # The same step on the transistors. Where its waveform can't be read (a VOUT that has not
    # settled before a step), the transistor figures and the model's error are left out, so
    # the rows that use them have no value and fail, and the figures above still stand.
    try:
        transistor, notes = blocks.transistor_step(simulator)[:2]
    except blocks.UnsettledStep as error:
        print(f"model: {error}; the transistor figures and recovery_error_pct are not given",
              file=sys.stderr)
        return
    print_figure("transistor_recovery_us", transistor["release_us"])
    print_figure("transistor_overshoot_mv", transistor["overshoot_mv"])
    print_figure("transistor_undershoot_mv", transistor["undershoot_mv"])
    if any(note.startswith("release_us") for note in notes):
        print("model: recovery_error_pct is not given, as the transistor release is only a lower bound",
              file=sys.stderr)
    else:
        error = abs(figures["release_us"] - transistor["release_us"]) / transistor["release_us"] * 100
        print_figure("recovery_error_pct", error)


GRID_POINTS = (  # VIN, light and heavy load, away from the specification's step
    (3.3, 10e-6, 1e-3),
    (1.6, 100e-6, 3e-3),
    (2.5, 1e-3, 10e-3),
)


def points(arguments):
    """Three grid points on the model and on the transistors at the corner that signoff gives."""
    simulator = blocks.Simulator()
    vdd = float(blocks.required("SIGNOFF_VDD"))
    fitted = parameters.measure(simulator, vdd, blocks.required("SIGNOFF_CORNER"))
    path = simulator.directory / "parameters.json"
    parameters.save(fitted, path)
    values = parameters.load(path)

    def transistors(index):
        vin, light, heavy = GRID_POINTS[index]
        figures, notes = blocks.transistor_step(simulator, vin, light, heavy, name=f"point{index + 1}")[:2]
        if any(note.startswith("release_us") for note in notes):
            raise blocks.SimulationError(f"point {index + 1}: the transistor release is only a lower bound")
        return figures

    with ThreadPoolExecutor(max_workers=len(GRID_POINTS)) as pool:
        measured = list(pool.map(transistors, range(len(GRID_POINTS))))

    for index, ((vin, light, heavy), transistor) in enumerate(zip(GRID_POINTS, measured), start=1):
        time, vout, load = pulse(values, vin, light, heavy, SPEC_STEP["edge"])
        model, failures, notes = step_figures(time, vout, load)
        if failures:
            raise ModelError(f"point {index}: " + "; ".join(failures))
        for note in notes:
            print(f"point {index}: note: {note}", file=sys.stderr)
        for name in ("undershoot_mv", "overshoot_mv", "rise_us", "release_us"):
            print_figure(f"point{index}_{name}", model[name])
            print_figure(f"point{index}_transistor_{name}", transistor[name])
        error = abs(model["release_us"] - transistor["release_us"]) / transistor["release_us"] * 100
        print_figure(f"point{index}_release_error_pct", error)


def write_waveforms(path, time, vout, load):
    with open(path, "w") as handle:
        handle.write("time_s,vout_v,load_a\n")
        for t, v, i in zip(time, vout, load):
            handle.write(f"{t:.9g},{v:.7g},{i:.7g}\n")


def step(arguments):
    values = parameters.load(arguments.parameters)
    figures = model_step(values, arguments.vin, sink=not arguments.without_sink)[0]
    for name, value in figures.items():
        print_figure(name, value)


def no_load_release(arguments):
    values = parameters.load(arguments.parameters)
    for name, value in model_release_zero(values, arguments.vin)[0].items():
        print_figure(name, value)


def static(arguments):
    values = parameters.load(arguments.parameters)
    for name, value in grid.static_errors(values).items():
        print_figure(name, value)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="fit the model at the corner that signoff gives and compare it with the transistors")

    commands.add_parser("points", help="three grid points on the model and on the transistors")

    command = commands.add_parser("step", help="the specification's load step on the model")
    command.add_argument("parameters")
    command.add_argument("--vin", type=float, default=1.8)
    command.add_argument("--without-sink", action="store_true", help="MN's gate tied low")

    command = commands.add_parser("release_zero", help="the releases to no load of benches/release_zero.sp on the model")
    command.add_argument("parameters")
    command.add_argument("--vin", type=float, default=1.8)

    command = commands.add_parser("static", help="offset, line and load regulation")
    command.add_argument("parameters")

    command = commands.add_parser("grid", help="load-step grids over loads, VIN and corners")
    command.add_argument("parameters", nargs="+")
    command.add_argument("--output", required=True)
    command.add_argument("--command-line", required=True, help="the command that made the grid, for the record")
    command.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))

    arguments = parser.parse_args()
    handlers = {"bench": bench, "points": points, "step": step, "release_zero": no_load_release, "static": static, "grid": grid.main}
    try:
        handlers[arguments.command](arguments)
    except (ModelError, MeasureError, blocks.SimulationError, blocks.UnsettledStep) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
