import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .dropout import dropout_mv
from .floor import floor_figures, preset_figures
from .ground import ground_figures
from .limit import block_figures, limit_ma, short_figures
from .line import line_figures
from .loop import margins, read_loop_gain
from .rawfile import MeasureError, Raw
from .release import release_zero_figures
from .static import no_load_figures, static_figures, tied_figures
from .step import sense_figures, step_figures


SINK = "i(vmn)"


def signoff_path(argument, name):
    if argument:
        return Path(argument)
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("no path given and SIGNOFF_DIR is not set")
    return Path(directory) / name


def step(arguments):
    raw = Raw(signoff_path(arguments.raw, "step.raw"))
    time = raw.vector("time")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{raw.path}: time runs backwards")
    figures, failures, notes = step_figures(time, raw.vector(arguments.vout), raw.vector(arguments.load))
    if arguments.sense:
        try:
            figures.update(sense_figures(time, raw.vector(arguments.load), raw.vector(arguments.sense)))
        except MeasureError as error:
            failures.append(f"sense_peak_ua, sense_peak_ratio: {error}")
    for note in notes:
        print(f"measure step: note: {note}", file=sys.stderr)
    return figures, failures


def line(arguments):
    raw = Raw(signoff_path(arguments.raw, "line.raw"))
    return line_figures(raw.vector("time"), raw.vector(arguments.vin), raw.vector(arguments.vout)), []


def dropout(arguments):
    raw = Raw(signoff_path(arguments.raw, "dropout.raw"))
    return {"dropout_mv": dropout_mv(raw.vector(arguments.vin), raw.vector(arguments.vout))}, []


def loop(arguments):
    directory = signoff_path(arguments.directory, "")
    figures, notes = margins(*read_loop_gain(directory, arguments.node, arguments.probe))
    for note in notes:
        print(f"measure loop: {note}", file=sys.stderr)
    return figures, []


def static(arguments):
    raw = Raw(signoff_path(arguments.raw, "static.raw"))
    sink = sum(raw.vector(name) for name in arguments.sink.split(","))
    figures = static_figures(
        raw.vector("time"),
        raw.vector(arguments.vout),
        raw.vector(arguments.enable),
        -raw.vector(arguments.supply),
        raw.vector(arguments.load),
        sink,
        raw.vector(arguments.floor) if arguments.floor else None,
    )
    return figures, []


def limit(arguments):
    raw = Raw(signoff_path(arguments.raw, "limit.raw"))
    return {"limit_ma": limit_ma(raw.vector(arguments.load), raw.vector(arguments.vout))}, []


def limit_short(arguments):
    raw = Raw(signoff_path(arguments.raw, "limit_short.raw"))
    time = raw.vector("time")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{raw.path}: time runs backwards")
    figures = short_figures(
        time,
        raw.vector(arguments.vout),
        raw.vector(arguments.load),
        raw.vector(arguments.short),
        raw.vector(arguments.heavy),
    )
    return figures, []


def limit_block(arguments):
    raw = Raw(signoff_path(arguments.raw, "limit_block.raw"))
    offset = raw.vector("v(sense)") - raw.vector("v(vout)")
    figures = block_figures(raw.vector("i(vsense)"), -raw.vector("i(vsg)"), offset, raw.vector("i(vpass)"))
    return figures, []


def floor_block(arguments):
    directory = signoff_path(arguments.directory, "")
    sweep = Raw(directory / "floor_block.raw")
    figures = floor_figures(sweep.vector("i(vpass)"), sweep.vector("i(vfloor)"))
    preset = Raw(directory / "floor_preset.raw")
    figures.update(preset_figures(
        preset.vector("time"), preset.vector("i(vfloor)"), preset.vector("v(mng)"), figures["clamp_ua"] * 1e-6
    ))
    return figures, []


def release_zero(arguments):
    raw = Raw(signoff_path(arguments.raw, "release_zero.raw"))
    figures, notes = release_zero_figures(raw.vector("time"), raw.vector(arguments.vout), raw.vector(arguments.load))
    for note in notes:
        print(f"measure release_zero: note: {note}", file=sys.stderr)
    return figures, []


def ground_curve(arguments):
    raw = Raw(signoff_path(arguments.raw, "ground_curve.raw"))
    figures = ground_figures(
        raw.vector(arguments.load), -raw.vector(arguments.supply), raw.vector(arguments.floor)
    )
    return figures, []


def no_load(arguments):
    raw = Raw(signoff_path(arguments.raw, "no_load.raw"))
    return no_load_figures(raw.vector("time"), raw.vector(arguments.vout), -raw.vector(arguments.supply)), []


def tied(arguments):
    raw = Raw(signoff_path(arguments.raw, "tied_enable.raw"))
    return tied_figures(raw.vector("time"), raw.vector(arguments.vout), raw.vector(arguments.bias)), []


def parser():
    commands = argparse.ArgumentParser(prog="python3 -m measure")
    subcommands = commands.add_subparsers(dest="name", required=True)

    command = subcommands.add_parser("step", help="undershoot, overshoot and recovery of a load step")
    command.add_argument("raw", nargs="?", help="transient raw file (default $SIGNOFF_DIR/step.raw)")
    command.add_argument("--vout", default="v(vout)", help="output voltage vector")
    command.add_argument("--load", default="i(vload)", help="load current vector, positive out of vout")
    command.add_argument("--sense", help="sense finger's current vector, positive into fs_limit")
    command.set_defaults(run=step)

    command = subcommands.add_parser("line", help="excursion and recovery of VOUT after VIN steps")
    command.add_argument("raw", nargs="?", help="transient raw file (default $SIGNOFF_DIR/line.raw)")
    command.add_argument("--vin", default="v(vin)", help="input voltage vector")
    command.add_argument("--vout", default="v(vout)", help="output voltage vector")
    command.set_defaults(run=line)

    command = subcommands.add_parser("dropout", help="dropout voltage from a DC sweep of VIN")
    command.add_argument("raw", nargs="?", help="DC sweep raw file (default $SIGNOFF_DIR/dropout.raw)")
    command.add_argument("--vin", default="v(vin)", help="input voltage vector")
    command.add_argument("--vout", default="v(vout)", help="output voltage vector")
    command.set_defaults(run=dropout)

    command = subcommands.add_parser("limit", help="output current at which VOUT has fallen 10%%")
    command.add_argument("raw", nargs="?", help="DC sweep raw file (default $SIGNOFF_DIR/limit.raw)")
    command.add_argument("--vout", default="v(vout)", help="output voltage vector")
    command.add_argument("--load", default="i(vload)", help="load current vector, positive out of vout")
    command.set_defaults(run=limit)

    command = subcommands.add_parser("limit_short", help="onset, limit and removal of a short, and a heavy load")
    command.add_argument("raw", nargs="?", help="transient raw file (default $SIGNOFF_DIR/limit_short.raw)")
    command.add_argument("--vout", default="v(vout)", help="output voltage vector")
    command.add_argument("--load", default="i(vload)", help="load current vector, positive out of vout")
    command.add_argument("--short", default="v(short)", help="conductance of the short, in S")
    command.add_argument("--heavy", default="v(heavy)", help="conductance of the heavy load, in S")
    command.set_defaults(run=limit_short)

    command = subcommands.add_parser("limit_block", help="threshold, gain and ceiling of fs_limit alone")
    command.add_argument("raw", nargs="?", help="DC sweep raw file (default $SIGNOFF_DIR/limit_block.raw)")
    command.set_defaults(run=limit_block)

    command = subcommands.add_parser("floor_block", help="clamp, threshold, gain and preset of the pass-current floor")
    command.add_argument("directory", nargs="?", help="folder with floor_block.raw and floor_preset.raw (default $SIGNOFF_DIR)")
    command.set_defaults(run=floor_block)

    command = subcommands.add_parser("release_zero", help="release to no load, the tail at no load and the step up from it")
    command.add_argument("raw", nargs="?", help="transient raw file (default $SIGNOFF_DIR/release_zero.raw)")
    command.add_argument("--vout", default="v(vout)")
    command.add_argument("--load", default="i(vload)")
    command.set_defaults(run=release_zero)

    command = subcommands.add_parser("static", help="operating point and start-up time from enable")
    command.add_argument("raw", nargs="?", help="transient raw file (default $SIGNOFF_DIR/static.raw)")
    command.add_argument("--vout", default="v(vout)", help="output voltage vector")
    command.add_argument("--enable", default="v(en)", help="enable pin vector")
    command.add_argument("--supply", default="i(vin)", help="current of the VIN source, negative when it supplies")
    command.add_argument("--load", default="i(vload)", help="load current vector, positive out of vout")
    command.add_argument("--sink", default=SINK, help="vectors that add up to MN's drain current, comma separated")
    command.add_argument("--floor", help="the floor's sink current vector, positive out of vout")
    command.set_defaults(run=static)

    command = subcommands.add_parser("ground_curve", help="ground current and the floor's sink against load")
    command.add_argument("raw", nargs="?", help="DC sweep raw file (default $SIGNOFF_DIR/ground_curve.raw)")
    command.add_argument("--supply", default="i(vin)", help="current of the VIN source, negative when it supplies")
    command.add_argument("--load", default="i(vload)", help="load current vector, positive out of vout")
    command.add_argument("--floor", default="i(vfloor)", help="the floor's sink current vector, positive out of vout")
    command.set_defaults(run=ground_curve)

    command = subcommands.add_parser("no_load", help="VOUT, its ripple and the VIN current with no load")
    command.add_argument("raw", nargs="?", help="transient raw file (default $SIGNOFF_DIR/no_load.raw)")
    command.add_argument("--vout", default="v(vout)", help="output voltage vector")
    command.add_argument("--supply", default="i(vin)", help="current of the VIN source, negative when it supplies")
    command.set_defaults(run=no_load)

    command = subcommands.add_parser("tied", help="start-up with en tied to vin and the bias late")
    command.add_argument("raw", nargs="?", help="transient raw file (default $SIGNOFF_DIR/tied_enable.raw)")
    command.add_argument("--vout", default="v(vout)", help="output voltage vector")
    command.add_argument("--bias", default="i(vbias_sense)", help="bias current vector, positive into the ibias pin")
    command.set_defaults(run=tied)

    command = subcommands.add_parser("loop", help="phase and gain margin by Tian's method")
    command.add_argument("directory", nargs="?", help="folder with loop_v.raw and loop_i.raw (default $SIGNOFF_DIR)")
    command.add_argument("--node", default="v(x)", help="voltage of the node that the current source drives")
    command.add_argument("--probe", default="i(vprobe)", help="current of the probe voltage source")
    command.set_defaults(run=loop)
    return commands


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        figures, failures = arguments.run(arguments)
    except MeasureError as error:
        print(f"measure {arguments.name}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for failure in failures:
        print(f"measure {arguments.name}: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
