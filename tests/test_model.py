import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from model import parameters
from model.regulator import FIRING, ModelError, Regulator, Table1, Table2, first_order_time, ramp_load

VIN = 1.8
COUT = 100e-12
FLOOR_OFF = {"gain": 1.0, "threshold": 1e-15, "clamp": 1e-15, "lag": 1e-6, "preset": 1e-8}


def synthetic(pass_conductance=0.0, sink=0.0, copy=1e-6, floor=FLOOR_OFF):
    """A parameter set whose regulator reduces to Cout with a linear pass device and a fixed sink.

    The pass-current floor is off unless another floor is given.
    """
    vsg = [0.0, 0.8, 1.6]
    vsd = [0.0, 1.0, 2.1]
    vfb = [0.7, 1.0, 1.3]
    inputs = [0.0, 2e-6, 4e-6]
    vins = [1.6, 3.3]
    return {
        "corner": "tt",
        "vref": 1.0,
        "vin_grid": vins,
        "passives": {
            "beta": 5 / 6, "rdiv": 1e18, "cout": COUT, "cff": 1e-15, "cc": 1e-15,
            "rz": 20e3, "cft": 1e-18, "cgate": 1e-12,
        },
        "pass": {
            "vsg": vsg, "vsd": vsd,
            "current": [[pass_conductance * value for value in vsd] for _ in vsg],
            "cap_vsg": vsg, "cgg": [1e-18] * 3, "cgd": [1e-19] * 3,
        },
        "ota": {
            "vfb": vfb, "vsg": vsg,
            "gate": [[[0.0] * 3 for _ in vfb] for _ in vins],
            "copy": [[[copy] * 3 for _ in vfb] for _ in vins],
        },
        "trte": {
            "input": inputs, "vsg": vsg, "middle": 1e-6,
            "gate": [[[0.0] * 3 for _ in inputs] for _ in vins],
            "sink": [[sink] * 3 for _ in vins],
        },
        "delays": {name: 100e-9 for name in parameters.SCALARS["delays"]},
        "floor": dict(floor),
    }


def written(tmp_path, values):
    path = tmp_path / "parameters.json"
    parameters.save(values, path)
    return path


# KNOWN ANSWERS

def test_constant_sink_discharges_the_capacitor_linearly(tmp_path):
    values = parameters.load(written(tmp_path, synthetic(sink=100e-6)))
    regulator = Regulator(values, VIN)
    state = [1.5, 1.0, 1.0, 1e-6, 1e-6, 1e-6, 0.0]
    time, states = regulator.transient(lambda t: 0.0, 1e-6, state=state)

    # 100 uA into 100 pF is 1 V/us
    assert states[0][-1] == pytest.approx(0.5, abs=0.01)
    assert states[0][len(time) // 2] == pytest.approx(1.0, abs=0.01)


def test_without_sink_the_capacitor_holds(tmp_path):
    values = parameters.load(written(tmp_path, synthetic(sink=100e-6)))
    regulator = Regulator(values, VIN, sink=False)
    time, states = regulator.transient(lambda t: 0.0, 1e-6, state=[1.5, 1.0, 1.0, 1e-6, 1e-6, 1e-6, 0.0])
    assert states[0][-1] == pytest.approx(1.5, abs=1e-3)


def test_first_order_recovery_has_the_known_time_constant(tmp_path):
    conductance = 1e-3  # 1 mS into 100 pF is 100 ns
    tau = COUT / conductance
    values = parameters.load(written(tmp_path, synthetic(pass_conductance=conductance)))
    regulator = Regulator(values, VIN)
    time, states = regulator.transient(lambda t: 0.0, 10 * tau, state=[1.0, 1.0, 1.0, 1e-6, 1e-6, 1e-6, 0.0])
    vout = states[0]

    expected = VIN - (VIN - 1.0) * np.exp(-time / tau)
    assert np.max(np.abs(vout - expected)) < 0.01 * (VIN - 1.0)

    # Time to come within 1% of the 0.8 V step: tau ln(100)
    outside = np.flatnonzero(np.abs(vout - VIN) > 0.01 * (VIN - 1.0))
    assert time[outside[-1] + 1] == pytest.approx(tau * math.log(100), rel=0.05)


# PASS-CURRENT FLOOR
# K = 6, I_T = 8 uA and a 10 uA clamp: the sink fades from its clamp at 8 - 10/6 uA of pass
# current to nothing at 8 uA.
FLOOR = {"gain": 6.0, "threshold": 8e-6, "clamp": 10e-6, "lag": 1e-6, "preset": 10e-9}


def test_floor_law_has_its_threshold_gain_and_clamp(tmp_path):
    regulator = Regulator(parameters.load(written(tmp_path, synthetic(floor=FLOOR))), VIN)
    assert regulator.floor_law(8e-6) == 0.0
    assert regulator.floor_law(20e-6) == 0.0
    assert regulator.floor_law(7.5e-6) == pytest.approx(3e-6)
    assert regulator.floor_law(7e-6) == pytest.approx(6e-6)
    assert regulator.floor_law(8e-6 - 10e-6 / 6) == pytest.approx(10e-6)
    assert regulator.floor_law(0.0) == pytest.approx(10e-6)


def test_no_load_point_is_where_the_pass_current_carries_the_floor(tmp_path):
    # Pass current 10 uA per volt of VSG, whatever VSD: I_pass = K (I_T - I_pass) at no load.
    values = synthetic(floor=FLOOR)
    values["pass"]["current"] = [[10e-6 * vsg] * 3 for vsg in values["pass"]["vsg"]]
    regulator = Regulator(parameters.load(written(tmp_path, values)), VIN)
    gate = regulator.gate_for(1.2, 0.0)
    assert (VIN - gate) * 10e-6 == pytest.approx(6 * 8e-6 / 7, rel=1e-6)
    assert regulator.floor_static(1.2, gate, 1e-6) == pytest.approx(6 * 8e-6 / 7, rel=1e-6)


def floor_run(tmp_path, sink, start):
    """The floor's sink over 3 us from start, with 60 uA in the pass device, above I_T, and
    with MN carrying sink. A 1 uF output barely moves in that time."""
    values = synthetic(pass_conductance=1e-4, sink=sink, floor=FLOOR)
    values["passives"]["cout"] = 1e-6
    regulator = Regulator(parameters.load(written(tmp_path, values)), VIN)
    time, states = regulator.transient(lambda t: 0.0, 3e-6, state=[1.2, 1.0, 1.0, 1e-6, 1e-6, 1e-6, start])
    return time, states[6]


def test_floor_decays_from_its_clamp_with_its_lag(tmp_path):
    time, floor = floor_run(tmp_path, 0.0, 10e-6)
    expected = 10e-6 * np.exp(-time / FLOOR["lag"])
    assert np.max(np.abs(floor - expected)) < 0.01 * 10e-6


def test_preset_takes_the_floor_to_its_clamp_at_once(tmp_path):
    # MN above its firing current: the sink goes to its clamp in a few preset time
    # constants, though the pass current is above the threshold.
    time, floor = floor_run(tmp_path, 10 * FIRING, 0.0)
    assert floor[np.searchsorted(time, FLOOR["preset"])] == pytest.approx(10e-6 * (1 - math.exp(-1)), rel=0.01)
    assert floor[np.searchsorted(time, 0.1e-6)] == pytest.approx(10e-6, rel=1e-3)
    assert floor[-1] == pytest.approx(10e-6, rel=1e-6)

    # MN just below it: no preset, and the sink stays off.
    time, floor = floor_run(tmp_path, 0.5 * FIRING, 0.0)
    assert np.max(np.abs(floor)) < 1e-12


def test_without_sink_there_is_no_preset(tmp_path):
    values = synthetic(pass_conductance=1e-4, sink=100e-6, floor=FLOOR)
    values["passives"]["cout"] = 1e-6
    regulator = Regulator(parameters.load(written(tmp_path, values)), VIN, sink=False)
    assert not regulator.preset(1e-6)
    assert regulator.floor_target(60e-6, 1e-6) == 0.0


def test_pole_of_a_first_order_response():
    frequency = np.logspace(1, 7, 121)
    magnitude = 5 / np.sqrt(1 + (frequency / 1.4e3) ** 2)
    assert parameters.pole(frequency, magnitude) == pytest.approx(1.4e3, rel=0.01)
    with pytest.raises(ModelError):
        parameters.pole(frequency, np.full(frequency.size, 5.0))


def test_first_order_time_inverts_a_lag():
    tau = 200e-9
    level = 1.0 + 2.0 * (1 - math.exp(-50e-9 / tau))
    assert first_order_time(50e-9, 1.0, 3.0, level) == pytest.approx(tau, rel=1e-9)
    assert first_order_time(50e-9, 3.0, 1.0, 4.0 - level) == pytest.approx(tau, rel=1e-9)
    with pytest.raises(ModelError):
        first_order_time(50e-9, 1.0, 3.0, 3.5)


def test_tables_interpolate_and_hold_their_edges():
    line = Table1([0.0, 1.0, 3.0], [0.0, 2.0, 0.0])
    assert line(0.5) == pytest.approx(1.0)
    assert line(2.0) == pytest.approx(1.0)
    assert line(-1.0) == 0.0 and line(5.0) == 0.0

    plane = Table2([0.0, 1.0], [0.0, 2.0], [[0.0, 2.0], [10.0, 12.0]])
    assert plane(0.5, 1.0) == pytest.approx(6.0)
    assert plane(1.0, 0.0) == pytest.approx(10.0)
    assert plane(0.0, 2.0) == pytest.approx(2.0)


def test_load_ramp_has_the_given_edges():
    load = ramp_load([(0.0, 1e-5), (5e-6, 1e-2), (26e-6, 1e-5)], 1e-6)
    assert load(4.9e-6) == pytest.approx(1e-5)
    assert load(5.5e-6) == pytest.approx((1e-5 + 1e-2) / 2)
    assert load(20e-6) == pytest.approx(1e-2)
    assert load(26.25e-6) == pytest.approx(1e-2 - 0.25 * (1e-2 - 1e-5))
    assert load(30e-6) == pytest.approx(1e-5)


def test_vin_outside_the_simulated_range_fails(tmp_path):
    values = parameters.load(written(tmp_path, synthetic()))
    with pytest.raises(ModelError):
        Regulator(values, 3.6)


# PARAMETER FILE

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = written(tmp_path, synthetic())
    path.write_text(path.read_text()[: len(path.read_text()) // 2])
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


@pytest.mark.parametrize("damage", ["missing_group", "missing_scalar", "bad_shape", "not_finite", "negative_cap", "falling_grid",
                                    "missing_floor", "negative_floor_lag"])
def test_damaged_parameter_file_fails(tmp_path, damage):
    values = synthetic()
    if damage == "missing_group":
        del values["delays"]
    elif damage == "missing_scalar":
        del values["passives"]["cout"]
    elif damage == "bad_shape":
        values["pass"]["current"] = values["pass"]["current"][:2]
    elif damage == "not_finite":
        values["trte"]["sink"][0][1] = float("nan")
    elif damage == "negative_cap":
        values["passives"]["cc"] = -1e-12
    elif damage == "falling_grid":
        values["ota"]["vfb"] = [1.3, 1.0, 0.7]
    elif damage == "missing_floor":
        del values["floor"]
    elif damage == "negative_floor_lag":
        values["floor"]["lag"] = -1e-6
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


def test_command_line_fails_on_a_missing_parameter_file(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "model", "step", str(tmp_path / "absent.json")], capture_output=True, text=True
    )
    assert result.returncode != 0
    assert "no such parameter file" in result.stderr


def test_bench_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, "-m", "model", "bench"], capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
