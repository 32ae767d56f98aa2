import os
import re
import sys
import subprocess
from pathlib import Path

import numpy as np

from measure.rawfile import Raw
from measure.step import step_figures

DECKS = Path(__file__).parent / "decks"
STEP_BENCH = Path(__file__).parent.parent / "benches" / "step.sp"
FLOOR_BENCH = Path(__file__).parent.parent / "benches" / "blocks" / "fs_floor.sp"
VIN_GRID = (1.6, 1.8, 2.5, 3.3)

# SWEEP GRIDS
# They must match the dc lines of the decks.
OTA_VFB = np.round(np.arange(0.7, 1.3 + 1e-9, 0.004), 6)
TRTE_INPUT = np.round(np.arange(0.0, 4e-6 + 1e-15, 0.04e-6), 12)
OTA_VSG = np.round(np.arange(0.0, 1.6 + 1e-9, 0.05), 6)
TRTE_VSG = np.round(np.arange(0.0, 1.6 + 1e-9, 0.1), 6)
PASS_VSG = np.round(np.arange(0.0, 1.6 + 1e-9, 0.02), 6)
PASS_VSD = np.round(np.arange(0.0, 2.1 + 1e-9, 0.02), 6)
CAP_POINTS = 17  # VSG 0 to 1.6 V in the foreach of pass.sp


class UnsettledStep(Exception):
    """The transistor step ran, but its measure can't read the waveform (for example a VOUT
    that has not settled before a step): a figure of the circuit, not a failed simulation."""


class SimulationError(Exception):
    pass


class Simulator:
    """Runs the model's decks on the blocks that signoff netlisted for this corner."""

    def __init__(self, directory=None, header=None, netlist=None):
        self.directory = Path(directory or required("SIGNOFF_DIR"))
        self.header = Path(header or required("SIGNOFF_HEADER"))
        self.netlist = Path(netlist or required("SIGNOFF_NETLIST"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")

    def run(self, name, text, parameters=None):
        """Runs one deck in its own folder and returns that folder and ngspice's output."""
        lines = text.splitlines()
        deck = [lines[0], f".include {self.header}", f".include {self.netlist}"]
        deck += [f".param {key}={value}" for key, value in (parameters or {}).items()]
        deck += lines[1:]

        folder = self.directory / name
        folder.mkdir(parents=True, exist_ok=True)
        for stale in folder.glob("*.raw"):
            stale.unlink()
        path = folder / f"{name}.sp"
        path.write_text("\n".join(deck) + "\n")
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / f"{name}.log").write_text(log)

        errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
        if result.returncode != 0 or errors or "simulation interrupted" in log.lower():
            detail = "; ".join(errors[:3]) or f"exit {result.returncode}"
            raise SimulationError(f"{name}: ngspice failed ({detail}), see {folder / (name + '.log')}")
        return folder, log

    def deck(self, name, parameters=None, tag=None):
        return self.run(tag or name, (DECKS / f"{name}.sp").read_text(), parameters)


def required(variable):
    value = os.environ.get(variable)
    if not value:
        raise SimulationError(f"{variable} is not set, so this must run as a signoff command bench")
    return value


def grid(raw, name, inner, outer):
    values = raw.vector(name)
    if values.size != inner.size * outer.size:
        raise SimulationError(f"{raw.path}: {name} holds {values.size} points, not {inner.size} x {outer.size}")
    return values.reshape(outer.size, inner.size)


def echoed(log, key, columns):
    """Rows of numbers that a deck echoed after key."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == key:
            if len(fields) != columns + 1:
                raise SimulationError(f"unreadable line from the deck: {line!r}")
            rows.append([float(field) for field in fields[1:]])
    if not rows:
        raise SimulationError(f"the deck echoed no {key} lines")
    return np.array(rows)


# BLOCK BENCHES

def pass_device(simulator):
    folder, log = simulator.deck("pass")
    raw = Raw(folder / "pass_dc.raw")
    current = -grid(raw, "i(vsd)", PASS_VSG, PASS_VSD).T
    capacitance = echoed(log, "pass_ac", 3)
    if len(capacitance) != CAP_POINTS:
        raise SimulationError(f"the pass deck echoed {len(capacitance)} capacitance points, not {CAP_POINTS}")
    return {
        "vsg": PASS_VSG.tolist(),
        "vsd": PASS_VSD.tolist(),
        "current": current.tolist(),
        "cap_vsg": capacitance[:, 0].tolist(),
        "cgg": capacitance[:, 1].tolist(),
        "cgd": capacitance[:, 2].tolist(),
    }


def passives(simulator):
    _, log = simulator.deck("passives")
    values = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "passive":
            values[fields[1]] = float(fields[2])
    missing = {"beta", "rdiv", "cgate_low", "ctrte", "cout", "cgate_high", "gz", "cgate_total"} - set(values)
    if missing:
        raise SimulationError(f"passives deck printed no {', '.join(sorted(missing))}")

    # Above the Miller zero the Cc branch is Rz alone, so 100 MHz gives Cff_g and Rz.
    cff = values["cgate_high"]
    return {
        "beta": values["beta"],
        "rdiv": values["rdiv"],
        "cout": values["cout"],
        "cff": cff,
        "cc": values["cgate_low"] - cff,
        "rz": 1 / values["gz"],
        "cft": values["ctrte"],
        "cgate": values["cgate_total"] - values["cgate_low"],
    }


def ota(simulator, vin):
    folder, _ = simulator.deck("ota", {"vin": vin}, tag=f"ota_{vin:g}")
    raw = Raw(folder / "ota.raw")
    return {
        "gate": (-grid(raw, "i(vsg)", OTA_VFB, OTA_VSG).T).tolist(),
        "copy": grid(raw, "i(vcopy)", OTA_VFB, OTA_VSG).T.tolist(),
    }


def trte(simulator, vin):
    folder, _ = simulator.deck("trte", {"vin": vin}, tag=f"trte_{vin:g}")
    raw = Raw(folder / "trte.raw")
    return {
        "gate": (-grid(raw, "i(vsg)", TRTE_INPUT, TRTE_VSG).T).tolist(),
        "sink": grid(raw, "i(vmn)", TRTE_INPUT, TRTE_VSG).T.mean(axis=1).tolist(),
    }


EDGE_TIMES = {"up": 5e-6, "up_release": 10e-6, "down": 15e-6, "down_release": 20e-6}
EDGE_LENGTH = 10e-9


def trte_edges(simulator, vin, rest, high, vsg):
    parameters = {"vin": vin, "rest": f"{rest:.4g}", "high": f"{high:.4g}", "vsg": vsg}
    folder, _ = simulator.deck("trte_edges", parameters, tag="trte_edges")
    raw = Raw(folder / "trte_edges.raw")
    return {
        "time": raw.vector("time"),
        "gate": -raw.vector("i(vsg)"),
        "sink": raw.vector("i(vmn)"),
    }


def floor_block(simulator):
    """The floor's block bench of signoff, as it stands: its sweep of the pass gate and its preset."""
    folder, _ = simulator.run("floor_block", FLOOR_BENCH.read_text())
    sweep = Raw(folder / "floor_block.raw")
    preset = Raw(folder / "floor_preset.raw")
    return (
        {"vsg": sweep.vector("v(v-sweep)"), "pass": sweep.vector("i(vpass)"), "sink": sweep.vector("i(vfloor)")},
        {"time": preset.vector("time"), "sink": preset.vector("i(vfloor)"), "mng": preset.vector("v(mng)")},
    )


def floor_pole(simulator, vin, vsg):
    """Frequency and the floor's sink over the pass current, with a small drive on the pass gate at vsg."""
    folder, _ = simulator.deck("floor_pole", {"vin": vin, "vsg": f"{vsg:.6g}"})
    raw = Raw(folder / "floor_pole.raw")
    frequency = np.real(raw.vector("frequency", complex_values=True))
    return frequency, raw.vector("i(vfloor)", complex_values=True) / raw.vector("i(vpass)", complex_values=True)


# TRANSISTOR STEP

SPEC_LOAD = "Iload load 0 pwl(0 0 10u 0 11u 10u 130u 10u 131u 10m 151u 10m 152u 10u)"
SPEC_SUPPLY = "Vin vin 0 {vdd}"
RECORD_START = 60e-6


def transistor_step(simulator, vin=None, light=None, heavy=None, name="step"):
    """The step bench of the locked rows, on the same netlist, read by the same measure.

    With vin, light and heavy given, its supply and load levels are replaced, edges and
    timing kept.
    """
    text = STEP_BENCH.read_text()
    if vin is not None:
        for line in (SPEC_LOAD, SPEC_SUPPLY):
            if text.count(line) != 1:
                raise SimulationError(f"{STEP_BENCH} no longer holds {line!r} once")
        text = text.replace(SPEC_SUPPLY, f"Vin vin 0 {vin:g}")
        text = text.replace(SPEC_LOAD, f"Iload load 0 pwl(0 0 10u 0 11u {light:g} 130u {light:g} 131u {heavy:g} "
                                       f"151u {heavy:g} 152u {light:g})")
    lines = [line for line in text.splitlines() if not line.lower().startswith(".include")]
    folder, _ = simulator.run(name, "\n".join(lines))
    raw = Raw(folder / "step.raw")

    # The record is read from 60 us on, after the light load has ramped in, because a
    # light load of more than 1% of the step would otherwise count as the up-step.
    time = raw.vector("time")
    kept = time >= RECORD_START
    time, vout, load = time[kept], raw.vector("v(vout)")[kept], raw.vector("i(vload)")[kept]
    figures, failures, notes = step_figures(time, vout, load)
    if failures:
        raise UnsettledStep(f"transistor step {name}: " + "; ".join(failures))
    for note in notes:
        print(f"transistor step {name}: note: {note}", file=sys.stderr)
    return figures, notes, time, vout, load
