import math

import pytest

from measure.floor import floor_figures, preset_figures
from measure.rawfile import MeasureError, Raw
from simulation import run_measure, simulate

FIGURES = {"clamp_ua", "threshold_ua", "gain", "no_load_pass_ua", "light_sink_na", "preset_us", "rest_sink_na"}
DIVIDER = 0.67e-6  # A, the divider's current at 1.2 V
LIGHT = 10e-6 + DIVIDER  # A, the pass current at the specification's light load
FALLING = {"istart": 20e-6, "istop": 0.0, "istep": -0.05e-6}


def sink(deck, current):
    return min(deck["clamp"], deck["gain"] * max(0.0, deck["ithreshold"] - current))


def expected_sweep(deck):
    """Figures of the synthetic law in closed form."""
    clamp, gain, threshold = deck["clamp"], deck["gain"], deck["ithreshold"]
    # At no load the pass current carries the divider and the sink: I = K (I_T - I) + divider,
    # which the parameter sets below put inside the fade.
    no_load = (gain * threshold + DIVIDER) / (1 + gain)
    assert threshold - clamp / gain < no_load < threshold
    return {
        "clamp_ua": clamp * 1e6,
        "threshold_ua": threshold * 1e6,
        "gain": gain,
        "no_load_pass_ua": no_load * 1e6,
        "light_sink_na": sink(deck, LIGHT) * 1e9,
    }


def expected_preset(sweep, preset):
    """Time from MN's gate passing half its swing until the sink reaches 90% of the clamp."""
    reach = (preset["top"] - preset["rest"]) / (preset["top"] - 0.9 * sweep["clamp"])
    return {
        "preset_us": (preset["delay"] + preset["tau"] * math.log(reach)) * 1e6,
        "rest_sink_na": preset["rest"] * 1e9,
    }


def floor_block(folder):
    """Figures from the command, checked against the functions on the same files."""
    code, printed, diagnostics = run_measure("floor_block", signoff_dir=folder)
    assert code == 0, diagnostics
    sweep = Raw(folder / "floor_block.raw")
    figures = floor_figures(sweep.vector("i(vpass)"), sweep.vector("i(vfloor)"))
    preset = Raw(folder / "floor_preset.raw")
    figures.update(
        preset_figures(preset.vector("time"), preset.vector("i(vfloor)"), preset.vector("v(mng)"), figures["clamp_ua"] * 1e-6)
    )
    assert printed == pytest.approx(figures, rel=1e-5, abs=1e-9)
    assert printed.keys() == FIGURES
    return printed


def fails(folder, *words):
    code, printed, diagnostics = run_measure("floor_block", signoff_dir=folder)
    assert code != 0
    assert printed == {}
    for word in words:
        assert word in diagnostics
    return diagnostics


# KNOWN ANSWERS
# With ithreshold 12 uA the light load's pass current lies inside the fade, so light_sink_na
# is read off the law rather than being zero.

LAWS = [
    {},
    {"clamp": 10e-6, "gain": 4, "ithreshold": 12e-6},
]


@pytest.mark.parametrize("law", LAWS, ids=["nominal", "light_load_in_the_fade"])
@pytest.mark.parametrize("order", [{}, FALLING], ids=["rising", "falling"])
def test_known_law_and_preset(tmp_path, law, order):
    sweep = simulate("floor_block.sp", tmp_path, ["floor_block.raw"], **law, **order)
    preset = simulate("floor_preset.sp", tmp_path, ["floor_preset.raw"], top=sweep["clamp"])
    figures = floor_block(tmp_path)
    expected = {**expected_sweep(sweep), **expected_preset(sweep, preset)}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-4, abs=1e-6), name
    if law:
        assert figures["light_sink_na"] > 1000


@pytest.mark.parametrize("law", LAWS, ids=["nominal", "light_load_in_the_fade"])
def test_both_sweep_orders_give_the_same_answer(tmp_path, law):
    answers = []
    for name, order in [("rising", {}), ("falling", FALLING)]:
        folder = tmp_path / name
        simulate("floor_block.sp", folder, ["floor_block.raw"], **law, **order)
        simulate("floor_preset.sp", folder, ["floor_preset.raw"], top=law.get("clamp", 12e-6))
        answers.append(floor_block(folder))
    currents = Raw(tmp_path / "falling" / "floor_block.raw").vector("i(vpass)")
    assert currents[0] > currents[-1]
    assert answers[0] == pytest.approx(answers[1], rel=1e-9, abs=1e-9)


def test_doubled_gain_is_caught(tmp_path):
    sweep = simulate("floor_block.sp", tmp_path, ["floor_block.raw"], gain=12)
    simulate("floor_preset.sp", tmp_path, ["floor_preset.raw"])
    figures = floor_block(tmp_path)
    assert figures["gain"] == pytest.approx(12, rel=1e-4)
    assert figures["no_load_pass_ua"] == pytest.approx(expected_sweep(sweep)["no_load_pass_ua"], rel=1e-4)


def test_slower_preset_is_measured(tmp_path):
    sweep = simulate("floor_block.sp", tmp_path, ["floor_block.raw"])
    preset = simulate("floor_preset.sp", tmp_path, ["floor_preset.raw"], tau=1.6e-6, delay=0.5e-6, rest=40e-9)
    figures = floor_block(tmp_path)
    assert figures["preset_us"] == pytest.approx(expected_preset(sweep, preset)["preset_us"], rel=1e-3)
    assert figures["preset_us"] > 4
    assert figures["rest_sink_na"] == pytest.approx(40, rel=1e-4)


# SWEEPS THAT DO NOT SHOW THE LAW


def test_sweep_that_starts_inside_the_fade_fails(tmp_path):
    # From 6 uA the sink starts at half the clamp. Taken as the clamp it would give 6 uA.
    simulate("floor_block.sp", tmp_path, ["floor_block.raw"], istart=6e-6)
    simulate("floor_preset.sp", tmp_path, ["floor_preset.raw"])
    fails(tmp_path, "never reaches the clamp")
    raw = Raw(tmp_path / "floor_block.raw")
    with pytest.raises(MeasureError, match="never reaches the clamp"):
        floor_figures(raw.vector("i(vpass)"), raw.vector("i(vfloor)"))


def test_sweep_that_just_reaches_the_clamp_is_measured(tmp_path):
    # From 4 uA the sweep holds the clamp for 1 uA, 20 points, before the fade.
    sweep = simulate("floor_block.sp", tmp_path, ["floor_block.raw"], istart=4e-6)
    simulate("floor_preset.sp", tmp_path, ["floor_preset.raw"])
    figures = floor_block(tmp_path)
    for name, value in expected_sweep(sweep).items():
        assert figures[name] == pytest.approx(value, rel=1e-4, abs=1e-6), name


def test_sweep_above_the_threshold_fails(tmp_path):
    simulate("floor_block.sp", tmp_path, ["floor_block.raw"], istart=8e-6)
    simulate("floor_preset.sp", tmp_path, ["floor_preset.raw"])
    fails(tmp_path, "lowest pass current")


def test_sweep_that_stops_in_the_clamp_fails(tmp_path):
    simulate("floor_block.sp", tmp_path, ["floor_block.raw"], istop=4e-6)
    simulate("floor_preset.sp", tmp_path, ["floor_preset.raw"])
    fails(tmp_path, "inside the fade")


def test_too_few_points_fail(tmp_path):
    simulate("floor_block.sp", tmp_path, ["floor_block.raw"], istep=2.5e-6)
    simulate("floor_preset.sp", tmp_path, ["floor_preset.raw"])
    assert len(Raw(tmp_path / "floor_block.raw").vector("i(vpass)")) == 9
    fails(tmp_path, "fewer than 10")


# PRESETS THAT CANNOT BE TIMED


def test_sink_already_at_the_clamp_fails(tmp_path):
    simulate("floor_block.sp", tmp_path, ["floor_block.raw"])
    simulate("floor_preset.sp", tmp_path, ["floor_preset.raw"], rest=11e-6)
    fails(tmp_path, "already")


def test_sink_that_never_reaches_90_percent_fails(tmp_path):
    simulate("floor_block.sp", tmp_path, ["floor_block.raw"])
    simulate("floor_preset.sp", tmp_path, ["floor_preset.raw"], top=0.85 * 12e-6)
    fails(tmp_path, "never reaches 90%")


def test_gate_that_never_rises_fails(tmp_path):
    simulate("floor_block.sp", tmp_path, ["floor_block.raw"])
    simulate("floor_preset.sp", tmp_path, ["floor_preset.raw"], vmng=0)
    fails(tmp_path, "never rises")


def test_gate_high_from_the_start_fails(tmp_path):
    # MN's gate is high at the first sample and falls at 22 us. The rise is not in the record,
    # so there is nothing to time the preset from; the sink rising at 35 us must not be timed
    # from a made-up start.
    simulate(
        "floor_preset.sp",
        tmp_path,
        ["floor_preset.raw"],
        edits=[("pwl(0 0 {trise} 0 {trise+tedge} {vmng}", "pwl(0 {vmng} {trise} {vmng}")],
        delay=15e-6,
    )
    simulate("floor_block.sp", tmp_path, ["floor_block.raw"])
    fails(tmp_path, "from the start of the record")
    raw = Raw(tmp_path / "floor_preset.raw")
    with pytest.raises(MeasureError, match="from the start of the record"):
        preset_figures(raw.vector("time"), raw.vector("i(vfloor)"), raw.vector("v(mng)"), 12e-6)


# DAMAGED INPUT


def test_missing_files_fail(tmp_path):
    fails(tmp_path, "no such file", "floor_block.raw")
    simulate("floor_block.sp", tmp_path, ["floor_block.raw"])
    fails(tmp_path, "no such file", "floor_preset.raw")


@pytest.mark.parametrize(
    "deck, written, vector",
    [
        ("floor_block.sp", "i(vpass) i(vfloor) v(tap)", "i(vfloor)"),
        ("floor_block.sp", "i(vpass) i(vfloor) v(tap)", "i(vpass)"),
        ("floor_preset.sp", "i(vfloor) v(mng)", "v(mng)"),
    ],
)
def test_missing_vector_fails(tmp_path, deck, written, vector):
    raw = deck.replace(".sp", ".raw")
    for name in ["floor_block.sp", "floor_preset.sp"]:
        edits = [(f"{raw} {written}", f"{raw} {written.replace(vector, '').strip()}")] if name == deck else []
        simulate(name, tmp_path, [name.replace(".sp", ".raw")], edits=edits)
    fails(tmp_path, f"no vector {vector}")


def test_truncated_sweep_fails(tmp_path):
    simulate("floor_block.sp", tmp_path, ["floor_block.raw"])
    simulate("floor_preset.sp", tmp_path, ["floor_preset.raw"])
    path = tmp_path / "floor_block.raw"
    path.write_bytes(path.read_bytes()[:-8])
    fails(tmp_path)
    with pytest.raises(MeasureError):
        Raw(path)
