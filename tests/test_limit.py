import numpy as np
import pytest

from measure.rawfile import MeasureError, Raw
from measure.step import sense_figures
from simulation import run_measure, simulate


def expected_short(deck):
    """Figures of the synthetic short in closed form."""
    threshold = 1.5 * deck["ilim"]
    rise = 0.3e-6 * (threshold - 10e-6) / (deck["ipeak"] - 10e-6)
    fall = 0.3e-6 * (deck["ipeak"] - threshold) / (deck["ipeak"] - deck["ilim"])
    band = 0.01 * deck["vreg"]
    recovered = 3e-6 + 6e-6 * (deck["over"] - band) / deck["over"]
    return {
        "short_ma": deck["ilim"] * 1e3,
        "onset_peak_ma": deck["ipeak"] * 1e3,
        "onset_us": (0.3e-6 - rise + fall) * 1e6,
        "short_ripple_mv": deck["ripple"] * 1e3,
        "removal_overshoot_mv": deck["over"] * 1e3,
        "removal_peak_v": deck["vreg"] + deck["over"],
        "removal_recovery_us": recovered * 1e6,
        "heavy_ripple_mv": deck["ripple"] * 1e3,
    }


TOLERANCE = {
    "short_ma": 0.05,
    "onset_peak_ma": 0.05,
    "onset_us": 0.01,
    "short_ripple_mv": 0.01,
    "removal_overshoot_mv": 0.6,
    "removal_peak_v": 0.6e-3,
    "removal_recovery_us": 0.08,
    "heavy_ripple_mv": 0.01,
}


# LOAD SWEEP


@pytest.mark.parametrize(
    "sweep, ilim",
    [({}, 20e-3), ({"ilim": 10e-3}, 10e-3), ({"rstart": 30, "rstop": 120, "rstep": 0.1}, 20e-3)],
    ids=["nominal", "halved", "rising_resistance"],
)
def test_known_limit(tmp_path, sweep, ilim):
    simulate("limit.sp", tmp_path, ["limit.raw"], **sweep)
    code, figures, diagnostics = run_measure("limit", signoff_dir=tmp_path)
    assert code == 0, diagnostics
    assert figures["limit_ma"] == pytest.approx(ilim * 1e3, abs=0.05)


def test_sweep_that_never_falls_fails(tmp_path):
    simulate("limit.sp", tmp_path, ["limit.raw"], ilim=1)
    code, figures, diagnostics = run_measure("limit", signoff_dir=tmp_path)
    assert code != 0
    assert figures == {}
    assert "never falls" in diagnostics


def test_short_sweep_fails(tmp_path):
    simulate("limit.sp", tmp_path, ["limit.raw"], rstop=119.2)
    code, figures, _ = run_measure("limit", signoff_dir=tmp_path)
    assert code != 0
    assert figures == {}


# SHORT AND HEAVY LOAD


@pytest.mark.parametrize(
    "changes",
    [{}, {"over": 0.2}, {"ripple": 2e-3}, {"ipeak": 90e-3}],
    ids=["nominal", "doubled_overshoot", "doubled_ripple", "doubled_peak"],
)
def test_known_short(tmp_path, changes):
    deck = simulate("limit_short.sp", tmp_path, ["limit_short.raw"], **changes)
    code, figures, diagnostics = run_measure("limit_short", signoff_dir=tmp_path)
    assert code == 0, diagnostics
    expected = expected_short(deck)
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=TOLERANCE[name]), name


def test_output_below_the_regulated_value_is_no_overshoot(tmp_path):
    simulate("limit_short.sp", tmp_path, ["limit_short.raw"], over=-0.05)
    code, figures, diagnostics = run_measure("limit_short", signoff_dir=tmp_path)
    assert code != 0 or figures["removal_overshoot_mv"] < 0.6, diagnostics


def test_short_never_removed_fails(tmp_path):
    simulate("limit_short.sp", tmp_path, ["limit_short.raw"], tremove=300e-6)
    code, figures, diagnostics = run_measure("limit_short", signoff_dir=tmp_path)
    assert code != 0
    assert figures == {}
    assert "not on and off once" in diagnostics


def test_missing_heavy_load_fails(tmp_path):
    simulate(
        "limit_short.sp",
        tmp_path,
        ["limit_short.raw"],
        edits=[("vheavy heavy 0 pwl(0 0 230u 0 231u 25m)", "vheavy heavy 0 dc 0")],
    )
    code, figures, diagnostics = run_measure("limit_short", signoff_dir=tmp_path)
    assert code != 0
    assert figures == {}
    assert "never switched on" in diagnostics


# FS_LIMIT ALONE


@pytest.mark.parametrize("gain, ratio", [(22, 200), (44, 200), (22, 400)])
def test_known_block(tmp_path, gain, ratio):
    deck = simulate("limit_block.sp", tmp_path, ["limit_block.raw"], gain=gain, ratio=ratio)
    code, figures, diagnostics = run_measure("limit_block", signoff_dir=tmp_path)
    assert code == 0, diagnostics
    threshold = deck["ithreshold"]
    assert figures["threshold_ua"] == pytest.approx((threshold + 1e-6 / gain) * 1e6, abs=0.01)
    assert figures["gain"] == pytest.approx(gain, rel=1e-3)
    assert figures["ceiling_ua"] == pytest.approx(deck["ceiling"] * 1e6, abs=0.01)
    assert figures["budget_ma"] == pytest.approx(1000 * (threshold + 24e-6 / gain) * 1e3, abs=0.01)
    assert figures["budget_fall_ma"] == pytest.approx(1000 * (threshold + 70e-6 / gain) * 1e3, abs=0.01)
    assert figures["servo_offset_mv"] == pytest.approx(deck["offset"] * 1e3, abs=0.01)
    assert figures["sense_ratio"] == pytest.approx(ratio, rel=1e-4)


def test_ceiling_below_the_pull_down_fails(tmp_path):
    simulate("limit_block.sp", tmp_path, ["limit_block.raw"], ceiling=20e-6)
    code, figures, diagnostics = run_measure("limit_block", signoff_dir=tmp_path)
    assert code != 0
    assert figures == {}
    assert "never rises" in diagnostics


# BROKEN INPUT


@pytest.mark.parametrize("command", ["limit", "limit_short", "limit_block"])
def test_truncated_raw_fails(tmp_path, command):
    simulate(f"{command}.sp", tmp_path, [f"{command}.raw"])
    raw = tmp_path / f"{command}.raw"
    raw.write_bytes(raw.read_bytes()[:-8])
    code, figures, diagnostics = run_measure(command, signoff_dir=tmp_path)
    assert code != 0
    assert figures == {}
    with pytest.raises(MeasureError):
        Raw(raw)


@pytest.mark.parametrize("command", ["limit", "limit_short", "limit_block"])
def test_missing_file_fails(tmp_path, command):
    code, figures, diagnostics = run_measure(command, signoff_dir=tmp_path)
    assert code != 0
    assert figures == {}
    assert "no such file" in diagnostics


# SENSED CURRENT IN THE UP-STEP


def spike(t, start, height):
    return np.interp(t, [start, start + 0.5e-6, start + 1e-6], [0, height, 0], left=0, right=0)


def step_record(peak, first_larger=True):
    t = np.linspace(0, 60e-6, 6001)
    load = np.interp(t, [0, 10e-6, 11e-6, 30e-6, 31e-6, 60e-6], [10e-6, 10e-6, 10e-3, 10e-3, 10e-6, 10e-6])
    sense = load / 200
    larger, smaller = (12e-6, 20e-6) if first_larger else (20e-6, 12e-6)
    sense = sense + spike(t, larger, peak - 50e-6) + spike(t, smaller, (peak - 50e-6) / 2)
    # A larger spike after the release lies outside the up-step and must not count.
    sense = sense + spike(t, 40e-6, 3 * peak)
    return t, load, sense


@pytest.mark.parametrize("peak, first_larger", [(60e-6, True), (120e-6, True), (60e-6, False)])
def test_sense_peak_in_the_up_step(peak, first_larger):
    figures = sense_figures(*step_record(peak, first_larger))
    assert figures["sense_peak_ua"] == pytest.approx(peak * 1e6, rel=1e-3)
    assert figures["sense_peak_ratio"] == pytest.approx(peak / 100e-6, rel=1e-3)


def test_sense_without_a_release_fails():
    t, load, sense = step_record(60e-6)
    with pytest.raises(MeasureError, match="never released"):
        sense_figures(t, np.where(t > 10e-6, 10e-3, 10e-6), sense)
