import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from measure.floor import SETTLED, floor_figures, preset_figures

from . import blocks
from .regulator import FIRING, ModelError, Table1, Table2, at_vin, first_order_time

VREF = 1.0  # V at the OTA's vref input
EDGE_VSG = 0.6  # V, the pass gate near light load
OVERDRIVE = 1.25  # of a threshold, the least step of the edge deck


class ParameterError(ModelError):
    pass


# FIT FROM THE BLOCK BENCHES

def measure(simulator, vdd, corner):
    vin_grid = sorted({*blocks.VIN_GRID, round(vdd, 6)})
    otas = [blocks.ota(simulator, vin) for vin in vin_grid]
    trtes = [blocks.trte(simulator, vin) for vin in vin_grid]
    parameters = {
        "corner": corner,
        "vref": VREF,
        "vin_grid": vin_grid,
        "passives": blocks.passives(simulator),
        "pass": blocks.pass_device(simulator),
        "ota": {
            "vfb": blocks.OTA_VFB.tolist(),
            "vsg": blocks.OTA_VSG.tolist(),
            "gate": [table["gate"] for table in otas],
            "copy": [table["copy"] for table in otas],
        },
        "trte": {
            "input": blocks.TRTE_INPUT.tolist(),
            "vsg": blocks.TRTE_VSG.tolist(),
            "gate": [table["gate"] for table in trtes],
            "sink": [table["sink"] for table in trtes],
        },
    }
    levels = thresholds(parameters, vdd)
    parameters["trte"]["middle"] = (levels["up"] + levels["low"]) / 2

    # The steps of the edge deck go from the middle of the window to the copy's largest
    # value, or past the sink's threshold where the copy cannot reach it.
    ota = parameters["ota"]
    top = Table2(ota["vfb"], ota["vsg"], at_vin(vin_grid, ota["copy"], vdd))(ota["vfb"][-1], EDGE_VSG)
    high = max(top, OVERDRIVE * levels["sink"], OVERDRIVE * levels["up"])
    if high > parameters["trte"]["input"][-1]:
        raise ModelError(f"a threshold of {max(levels['sink'], levels['up']):.3g} A lies beyond the swept inputs")
    edges = blocks.trte_edges(simulator, vdd, parameters["trte"]["middle"], high, EDGE_VSG)
    parameters["delays"] = delays(parameters, vdd, edges, high)
    parameters["floor"] = floor(simulator, vdd)
    return parameters


def static_functions(parameters, vin):
    trte = parameters["trte"]
    gate = Table2(trte["input"], trte["vsg"], at_vin(parameters["vin_grid"], trte["gate"], vin))
    sink = Table1(trte["input"], at_vin(parameters["vin_grid"], trte["sink"], vin))
    return (lambda current: gate(current, EDGE_VSG)), sink


def crossing_input(function, level, start, end):
    """Input current between start and end at which function passes level."""
    try:
        return brentq(lambda current: function(current) - level, min(start, end), max(start, end), xtol=1e-12)
    except ValueError as error:
        raise ModelError(f"no input from {start:.3g} to {end:.3g} A gives {level:.3g} A") from error


def thresholds(parameters, vin):
    """Input currents at which MN, the pull-up and the pull-down carry 1 uA."""
    gate, sink = static_functions(parameters, vin)
    top = parameters["trte"]["input"][-1]
    up = crossing_input(gate, FIRING, 0.0, top)
    return {
        "sink": crossing_input(sink, FIRING, 0.0, top),
        "up": up,
        "low": crossing_input(gate, -FIRING, 0.0, up),
    }


def delays(parameters, vin, edges, top):
    """First-order time constants that give each comparator's measured half-way time."""
    gate, sink = static_functions(parameters, vin)
    base = parameters["trte"]["middle"]
    time = edges["time"]
    up, up_release = blocks.EDGE_TIMES["up"], blocks.EDGE_TIMES["up_release"]
    down, down_release = blocks.EDGE_TIMES["down"], blocks.EDGE_TIMES["down_release"]

    def fit(signal, function, edge, start, end):
        before = float(np.interp(edge - 0.1e-6, time, signal))
        after = float(np.interp(edge + 4.5e-6, time, signal))
        level = (before + after) / 2
        inside = np.flatnonzero(time > edge)
        beyond = inside[np.sign(signal[inside] - level) == np.sign(after - level)]
        if beyond.size == 0 or abs(after - before) < FIRING:
            raise ModelError(f"the edge at {edge * 1e6:g} us moves the output by {abs(after - before):.3g} A only")
        delay = time[beyond[0]] - edge - blocks.EDGE_LENGTH / 2
        return first_order_time(delay, start, end, crossing_input(function, level, start, end))

    return {
        "up_on": fit(edges["gate"], gate, up, base, top),
        "up_off": fit(edges["gate"], gate, up_release, top, base),
        "sink_on": fit(edges["sink"], sink, up, base, top),
        "sink_off": fit(edges["sink"], sink, up_release, top, base),
        "down_on": fit(edges["gate"], gate, down, base, 0.0),
        "down_off": fit(edges["gate"], gate, down_release, 0.0, base),
    }


def floor(simulator, vdd):
    """Sink law, slow lag and preset of the pass-current floor at VIN vdd, used at every VIN.

    The law (K, I_T and the clamp) and the preset come from the floor's block bench, read
    by its own measure: the preset's time constant is the lag that reaches 90% of the clamp
    as late as the bench's sink does. The slow lag is the floor's pole, where its sink over
    the pass current has fallen by 3 dB, at the no-load point of the same sweep.
    """
    sweep, preset = blocks.floor_block(simulator)
    law = floor_figures(sweep["pass"], sweep["sink"])
    clamp = law["clamp_ua"] * 1e-6
    timing = preset_figures(preset["time"], preset["sink"], preset["mng"], clamp)

    # Near VSG 0 the pass current is a few pA of leakage that need not be monotonic, so the
    # no-load point is looked up in the sweep sorted by pass current.
    order = np.argsort(sweep["pass"], kind="stable")
    vsg = float(np.interp(law["no_load_pass_ua"] * 1e-6, sweep["pass"][order], sweep["vsg"][order]))
    frequency, response = blocks.floor_pole(simulator, vdd, vsg)
    return {
        "gain": float(law["gain"]),
        "threshold": float(law["threshold_ua"]) * 1e-6,
        "clamp": float(clamp),
        "lag": 1 / (2 * math.pi * pole(frequency, np.abs(response))),
        "preset": first_order_time(timing["preset_us"] * 1e-6, 0.0, clamp, SETTLED * clamp),
    }


def pole(frequency, magnitude):
    """Frequency at which a first-order response has fallen 3 dB below its value at the lowest one."""
    level = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if below.size == 0 or below[0] == 0:
        raise ModelError(f"the response never falls 3 dB from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    k = below[0]
    share = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    return float(frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share)


# PARAMETER FILE

SCALARS = {
    "passives": ("beta", "rdiv", "cout", "cff", "cc", "rz", "cft", "cgate"),
    "delays": ("up_on", "up_off", "sink_on", "sink_off", "down_on", "down_off"),
    "floor": ("gain", "threshold", "clamp", "lag", "preset"),
}
POSITIVE = {"rdiv", "cout", "cff", "cc", "rz", "cft", "beta", "gain", "threshold", "clamp", "lag", "preset"}


def save(parameters, path):
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        parameters = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not a parameter file ({error})") from error
    try:
        check(parameters)
    except (KeyError, TypeError, ValueError) as error:
        raise ParameterError(f"{path}: missing or malformed entry ({error!r})") from error
    return parameters


def array(values, shape, name):
    values = np.asarray(values, dtype=float)
    if values.shape != shape:
        raise ParameterError(f"{name} has shape {values.shape}, not {shape}")
    if not np.all(np.isfinite(values)):
        raise ParameterError(f"{name} is not finite everywhere")
    return values


def rising(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.diff(values) > 0):
        raise ParameterError(f"{name} is not a rising grid")
    return values.size


def check(parameters):
    for group, names in SCALARS.items():
        for name in names:
            value = float(parameters[group][name])
            if not math.isfinite(value) or (group == "delays" or name in POSITIVE) and value <= 0:
                raise ParameterError(f"{group}.{name} = {value} is out of range")
    float(parameters["vref"])
    vins = rising(parameters["vin_grid"], "vin_grid")

    device = parameters["pass"]
    shape = (rising(device["vsg"], "pass.vsg"), rising(device["vsd"], "pass.vsd"))
    array(device["current"], shape, "pass.current")
    points = rising(device["cap_vsg"], "pass.cap_vsg")
    array(device["cgg"], (points,), "pass.cgg")
    array(device["cgd"], (points,), "pass.cgd")

    ota = parameters["ota"]
    shape = (vins, rising(ota["vfb"], "ota.vfb"), rising(ota["vsg"], "ota.vsg"))
    array(ota["gate"], shape, "ota.gate")
    array(ota["copy"], shape, "ota.copy")

    trte = parameters["trte"]
    inputs = rising(trte["input"], "trte.input")
    array(trte["gate"], (vins, inputs, rising(trte["vsg"], "trte.vsg")), "trte.gate")
    array(trte["sink"], (vins, inputs), "trte.sink")
    float(trte["middle"])
