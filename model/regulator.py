import math
from bisect import bisect_right

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq


FIRING = 1e-6  # A of MN or window current that marks a threshold; MN above it sets the floor's preset


class ModelError(Exception):
    pass


class Table1:
    """Piecewise-linear function on a rising grid, held flat beyond its ends."""

    def __init__(self, x, y):
        self.x = [float(value) for value in x]
        self.y = [float(value) for value in y]

    def __call__(self, x):
        grid = self.x
        if x <= grid[0]:
            return self.y[0]
        if x >= grid[-1]:
            return self.y[-1]
        k = bisect_right(grid, x) - 1
        share = (x - grid[k]) / (grid[k + 1] - grid[k])
        return self.y[k] + share * (self.y[k + 1] - self.y[k])


class Table2:
    """Bilinear function on a rising grid in each axis, held flat beyond its edges."""

    def __init__(self, x, y, z):
        self.x = [float(value) for value in x]
        self.y = [float(value) for value in y]
        self.z = np.asarray(z, dtype=float)

    @staticmethod
    def locate(grid, value):
        if value <= grid[0]:
            return 0, 0.0
        if value >= grid[-1]:
            return len(grid) - 2, 1.0
        k = bisect_right(grid, value) - 1
        return k, (value - grid[k]) / (grid[k + 1] - grid[k])

    def __call__(self, x, y):
        i, p = self.locate(self.x, x)
        j, q = self.locate(self.y, y)
        z = self.z
        low = z[i, j] + q * (z[i, j + 1] - z[i, j])
        high = z[i + 1, j] + q * (z[i + 1, j + 1] - z[i + 1, j])
        return float(low + p * (high - low))


def at_vin(grids, tables, vin):
    """Linear interpolation between the tables simulated at the neighbouring VIN."""
    grids = list(grids)
    if not grids[0] <= vin <= grids[-1]:
        raise ModelError(f"VIN {vin} V lies outside the simulated {grids[0]} to {grids[-1]} V")
    k = min(max(bisect_right(grids, vin) - 1, 0), len(grids) - 2)
    share = (vin - grids[k]) / (grids[k + 1] - grids[k])
    return (1 - share) * np.asarray(tables[k], dtype=float) + share * np.asarray(tables[k + 1], dtype=float)


class Regulator:
    """Large-signal model of the regulator at one corner and one VIN.

    States: VOUT, the pass gate, the node between Rz and Cc, the input current as each of
    the three TRTE comparators sees it after its own turn-on or turn-off delay, and the sink
    of the pass-current floor.
    """

    def __init__(self, parameters, vin, sink=True):
        self.vin = vin
        self.sink_enabled = sink
        p = parameters
        self.vref = p["vref"]

        passives = p["passives"]
        self.beta = passives["beta"]
        self.rdiv = passives["rdiv"]
        self.cout = passives["cout"]
        self.cc = passives["cc"]
        self.cff = passives["cff"]
        self.rz = passives["rz"]
        self.cft = passives["cft"]
        self.cgate = passives["cgate"]

        pass_device = p["pass"]
        self.pass_current = Table2(pass_device["vsg"], pass_device["vsd"], pass_device["current"])
        self.cgg = Table1(pass_device["cap_vsg"], pass_device["cgg"])
        self.cgd = Table1(pass_device["cap_vsg"], pass_device["cgd"])

        ota = p["ota"]
        self.ota_gate = Table2(ota["vfb"], ota["vsg"], at_vin(p["vin_grid"], ota["gate"], vin))
        self.ota_copy = Table2(ota["vfb"], ota["vsg"], at_vin(p["vin_grid"], ota["copy"], vin))

        trte = p["trte"]
        self.trte_gate = Table2(trte["input"], trte["vsg"], at_vin(p["vin_grid"], trte["gate"], vin))
        self.sink_current = Table1(trte["input"], at_vin(p["vin_grid"], trte["sink"], vin))
        self.middle = trte["middle"]

        self.delays = p["delays"]

        floor = p["floor"]
        self.floor_gain = floor["gain"]
        self.floor_threshold = floor["threshold"]
        self.floor_clamp = floor["clamp"]
        self.floor_lag = floor["lag"]
        self.floor_preset = floor["preset"]

    # STATIC CURRENTS

    def mn(self, drive):
        return self.sink_current(drive) if self.sink_enabled else 0.0

    def floor_law(self, pass_current):
        """The floor's sink once its lag has settled: K (I_T - I_pass), clipped to 0 and I_clamp."""
        return min(max(self.floor_gain * (self.floor_threshold - pass_current), 0.0), self.floor_clamp)

    def preset(self, sink_drive):
        """The floor's fast-on preset, on while MN's gate is on (so never with MN's gate tied low)."""
        return self.mn(sink_drive) > FIRING

    def floor_target(self, pass_current, sink_drive):
        """Where the floor's sink heads: its clamp under the preset, otherwise its law."""
        return self.floor_clamp if self.preset(sink_drive) else self.floor_law(pass_current)

    def window(self, up_drive, low_drive, vsg):
        """Gate current of the pull-up and pull-down, each from its own comparator's input."""
        rest = self.trte_gate(self.middle, vsg)
        pull_up = self.trte_gate(max(up_drive, self.middle), vsg) - rest
        pull_down = self.trte_gate(min(low_drive, self.middle), vsg) - rest
        return rest + pull_up + pull_down

    def gate_current(self, vout, gate, up_drive, low_drive):
        vsg = self.vin - gate
        return self.ota_gate(self.beta * vout, vsg) + self.window(up_drive, low_drive, vsg)

    def output_current(self, vout, gate, sink_drive, floor, load):
        pass_current = self.pass_current(self.vin - gate, self.vin - vout)
        return pass_current - load - vout / self.rdiv - self.mn(sink_drive) - floor

    # STATIC SOLUTION

    def floor_static(self, vout, gate, copy):
        """The floor's sink where it has settled, with the pass device at this gate and VOUT."""
        return self.floor_target(self.pass_current(self.vin - gate, self.vin - vout), copy)

    def gate_for(self, vout, load, copy_guess=None):
        """Gate voltage at which the pass device carries the load, the divider, MN and the floor.

        The floor's sink never rises with the pass current, so the surplus still rises with it
        and has one root.
        """

        def excess(gate):
            copy = self.ota_copy(self.beta * vout, self.vin - gate) if copy_guess is None else copy_guess
            return self.output_current(vout, gate, copy, self.floor_static(vout, gate, copy), load)

        low, high = max(self.vin - 1.6, 0.0), self.vin
        if excess(low) < 0:
            raise ModelError(f"the pass device cannot carry {load * 1e3:.3g} mA at VIN {self.vin} V")
        return brentq(excess, low, high, xtol=1e-9)

    def static(self, load):
        """VOUT, gate and copy current where the OTA, the window and the pass device balance."""

        def balance(vout):
            gate = self.gate_for(vout, load)
            copy = self.ota_copy(self.beta * vout, self.vin - gate)
            return self.gate_current(vout, gate, copy, copy)

        vout = brentq(balance, 0.9, min(1.5, self.vin - 1e-3), xtol=1e-9)
        gate = self.gate_for(vout, load)
        return vout, gate, self.ota_copy(self.beta * vout, self.vin - gate)

    # TRANSIENT

    def lag(self, state, target, on, off, fires_rising):
        rising = target > state
        tau = self.delays[on] if rising == fires_rising else self.delays[off]
        return (target - state) / tau

    def derivatives(self, time, state, load):
        vout, gate, zero_node, up_drive, sink_drive, low_drive, floor = state
        vsg = self.vin - gate
        cgd = self.cgd(vsg)
        cgs = self.cgg(vsg) - cgd
        coupled = cgd + self.cff

        # NODE EQUATIONS
        # C dV/dt = I at the gate, the Rz-Cc node and VOUT, with the coupling capacitors
        # between them. trte_in is a diode node, so Cff_t is taken to a fixed voltage.
        rz_current = (gate - zero_node) / self.rz
        matrix = np.array([
            [cgs + self.cgate + coupled, 0.0, -coupled],
            [0.0, self.cc, -self.cc],
            [-coupled, -self.cc, self.cout + coupled + self.cc + self.cft],
        ])
        currents = np.array([
            self.gate_current(vout, gate, up_drive, low_drive) - rz_current,
            rz_current,
            self.output_current(vout, gate, sink_drive, floor, load(time)),
        ])
        dgate, dzero, dvout = np.linalg.solve(matrix, currents)

        # PASS-CURRENT FLOOR
        # A first-order lag towards its law, with the floor's own slow pole. While MN's gate
        # is on the preset drives it to its clamp, with the preset's own short time constant.
        if self.preset(sink_drive):
            dfloor = (self.floor_clamp - floor) / self.floor_preset
        else:
            dfloor = (self.floor_law(self.pass_current(vsg, self.vin - vout)) - floor) / self.floor_lag

        # TRTE INPUT
        copy = self.ota_copy(self.beta * vout, vsg) + self.cft * dvout
        return [
            dvout,
            dgate,
            dzero,
            self.lag(up_drive, copy, "up_on", "up_off", True),
            self.lag(sink_drive, copy, "sink_on", "sink_off", True),
            self.lag(low_drive, copy, "down_on", "down_off", False),
            dfloor,
        ]

    def transient(self, load, stop, initial_load=None, step=5e-9, state=None):
        """States from the static point at initial_load, or from the given state, to stop."""
        if state is None:
            vout, gate, copy = self.static(initial_load)
            state = [vout, gate, gate, copy, copy, copy, self.floor_static(vout, gate, copy)]
        times = np.linspace(0.0, stop, round(stop / step) + 1)
        solution = solve_ivp(
            self.derivatives, (0.0, stop), state, method="LSODA", t_eval=times,
            args=(load,), rtol=1e-6, atol=[1e-7, 1e-7, 1e-7, 1e-12, 1e-12, 1e-12, 1e-12], max_step=50e-9,
        )
        if not solution.success:
            raise ModelError(f"the transient failed: {solution.message}")
        return solution.t, solution.y


def ramp_load(levels, edge):
    """Load current through (time, level) corners, with straight edges of the given length."""
    times, values = [], []
    for time, level in levels:
        if values:
            times.append(time)
            values.append(values[-1])
        times.append(time + (edge if values else 0.0))
        values.append(level)
    times = np.array(times)
    values = np.array(values)

    def load(time):
        return float(np.interp(time, times, values))

    return load


def pulse(parameters, vin, light, heavy, edge=1e-6, sink=True, hold=20e-6, settle=28e-6, lead=5e-6):
    """VOUT through light -> heavy -> light, the load pulse of the step bench."""
    regulator = Regulator(parameters, vin, sink)
    release = lead + edge + hold
    load = ramp_load([(0.0, light), (lead, heavy), (release, light)], edge)
    time, states = regulator.transient(load, release + edge + settle, light)
    return time, states[0], np.array([load(t) for t in time])


def release_zero(parameters, vin, first=1e-3, second=10e-3, edge=1e-6, observed=100e-6, held=30e-6, lead=5e-6):
    """VOUT through the load of the release-to-no-load bench from its first release on.

    From the static point at first: released to no load, observed there, stepped up to second,
    held, released to no load and observed again, every edge of the given length. Each stay
    at no load lasts one edge longer than observed, so that the sampled record holds all of it.
    """
    regulator = Regulator(parameters, vin)
    up = lead + edge + observed + edge
    release = up + edge + held
    load = ramp_load([(0.0, first), (lead, 0.0), (up, second), (release, 0.0)], edge)
    time, states = regulator.transient(load, release + edge + observed + edge, first)
    return time, states[0], np.array([load(t) for t in time])


def first_order_time(delay, start, end, level):
    """Time constant of a first-order lag from start to end that passes level after delay."""
    share = (level - start) / (end - start)
    if not 0 < share < 1:
        raise ModelError(f"the half-way input {level:.4g} does not lie between {start:.4g} and {end:.4g}")
    return delay / -math.log(1 - share)
