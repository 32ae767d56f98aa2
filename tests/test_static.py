import math

import pytest

from measure.rawfile import MeasureError, Raw
from measure.static import no_load_figures, startup_fall, static_figures, tied_figures
from simulation import run_measure, simulate

SINK = ["--sink", "i(vsink)"]


def startup_us(tau):
    """Time for vfinal*(1 - exp(-t/tau)) to come within 3% of 1.2 V."""
    return tau * math.log(1 / 0.03) * 1e6


def static(folder):
    code, printed, diagnostics = run_measure("static", *SINK, signoff_dir=folder)
    raw = Raw(folder / "static.raw")
    figures = static_figures(
        raw.vector("time"), raw.vector("v(vout)"), raw.vector("v(en)"),
        -raw.vector("i(vin)"), raw.vector("i(vload)"), raw.vector("i(vsink)"),
    )
    assert code == 0, diagnostics
    assert printed == pytest.approx(figures, rel=1e-5)
    return printed


# KNOWN ANSWERS


def test_startup_and_operating_point(tmp_path):
    deck = simulate("static.sp", tmp_path, ["static.raw"])
    figures = static(tmp_path)
    assert figures["vout"] == pytest.approx(deck["vfinal"], abs=1e-4)
    assert figures["ignd_ua"] == pytest.approx(deck["ignd"] * 1e6, rel=0.01)
    assert figures["imn_na"] == pytest.approx((deck["sinkrest"] + deck["spike1"]) * 1e9, rel=0.01)
    assert figures["startup_us"] == pytest.approx(startup_us(deck["tau"]), rel=0.02)


def test_doubled_tau_is_caught(tmp_path):
    simulate("static.sp", tmp_path, ["static.raw"], tau=20e-6)
    figures = static(tmp_path)
    assert figures["startup_us"] == pytest.approx(startup_us(20e-6), rel=0.02)
    assert figures["startup_us"] > 1.5 * startup_us(10e-6)


@pytest.mark.parametrize("larger", ["positive", "negative"])
def test_largest_sink_current_either_sign(tmp_path, larger):
    # A spike of each sign in the settled window: the larger one is the figure in both orders.
    spikes = {"spike1": 5e-9, "spike2": 9e-9} if larger == "negative" else {"spike1": 9e-9, "spike2": 5e-9}
    deck = simulate("static.sp", tmp_path, ["static.raw"], sinkrest=0, **spikes)
    figures = static(tmp_path)
    assert figures["imn_na"] == pytest.approx(max(spikes.values()) * 1e9, rel=0.01)


def test_output_out_of_band_fails(tmp_path):
    simulate("static.sp", tmp_path, ["static.raw"], vfinal=1.1)
    code, printed, diagnostics = run_measure("static", *SINK, signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}
    assert "outside" in diagnostics


def test_late_startup_fails(tmp_path):
    # Still rising into the band within the averaging window.
    simulate("static.sp", tmp_path, ["static.raw"], tau=80e-6)
    code, printed, diagnostics = run_measure("static", *SINK, signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}


# START-UP FALL


def test_monotonic_rise_has_no_fall(tmp_path):
    simulate("static.sp", tmp_path, ["static.raw"])
    figures = static(tmp_path)
    assert figures["startup_fall_mv"] == pytest.approx(0, abs=1e-6)


def test_dip_during_rise_is_measured(tmp_path):
    # A 45 mV dip 30 us after the edge, where VOUT is still below the band. The exponential rises
    # by a little over 1 mV during the dip's 200 ns descent, which the expected value takes off.
    deck = simulate("static.sp", tmp_path, ["static.raw"], tbump1=35.05e-6, bump1=-0.045)
    figures = static(tmp_path)
    start, tau, final = deck["ten"] + deck["tedge"] / 2, deck["tau"], deck["vfinal"]
    rise = final * (math.exp(-(deck["tbump1"] - 200e-9 - start) / tau) - math.exp(-(deck["tbump1"] - start) / tau))
    assert final * (1 - math.exp(-(deck["tbump1"] - start) / tau)) < 1.164
    assert figures["startup_fall_mv"] == pytest.approx((0.045 - rise) * 1e3, abs=0.2)
    assert figures["startup_fall_mv"] > 43


def test_dip_after_the_band_is_not_counted(tmp_path):
    simulate("static.sp", tmp_path, ["static.raw"], tbump1=100e-6, bump1=-0.045)
    figures = static(tmp_path)
    assert figures["startup_fall_mv"] == pytest.approx(0, abs=1e-6)


def test_rise_that_never_reaches_the_band_fails(tmp_path):
    simulate("static.sp", tmp_path, ["static.raw"], vfinal=1.15)
    raw = Raw(tmp_path / "static.raw")
    with pytest.raises(MeasureError, match="never reaches"):
        startup_fall(raw.vector("time"), raw.vector("v(vout)"), 5.05e-6)
    code, printed, _ = run_measure("static", *SINK, signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}


# NO LOAD


def no_load(folder):
    code, printed, diagnostics = run_measure("no_load", signoff_dir=folder)
    assert code == 0, diagnostics
    raw = Raw(folder / "no_load.raw")
    figures = no_load_figures(raw.vector("time"), raw.vector("v(vout)"), -raw.vector("i(vin)"))
    assert printed == pytest.approx(figures, rel=1e-5, abs=1e-9)
    return printed


def test_quiet_output_and_supply_current(tmp_path):
    deck = simulate("static.sp", tmp_path, ["no_load.raw"])
    figures = no_load(tmp_path)
    assert figures["vout"] == pytest.approx(deck["vfinal"], abs=1e-4)
    assert figures["ripple_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["ivin_ua"] == pytest.approx((deck["iload"] + deck["ignd"]) * 1e6, rel=0.01)


def test_cycle_in_the_last_window_is_caught(tmp_path):
    simulate("static.sp", tmp_path, ["no_load.raw"], tbump1=285e-6, bump1=0.1, tbump2=292e-6, bump2=-0.05)
    figures = no_load(tmp_path)
    assert figures["ripple_mv"] == pytest.approx(150, abs=0.5)


def test_cycle_before_the_last_window_is_not_counted(tmp_path):
    simulate("static.sp", tmp_path, ["no_load.raw"], tbump1=250e-6, bump1=0.1)
    figures = no_load(tmp_path)
    assert figures["ripple_mv"] == pytest.approx(0, abs=1e-3)


def test_short_no_load_record_fails(tmp_path):
    simulate("static.sp", tmp_path, ["no_load.raw"], tstop=15e-6)
    code, printed, diagnostics = run_measure("no_load", signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}
    assert "shorter" in diagnostics


# TIED ENABLE


@pytest.mark.parametrize("first_larger", [True, False])
def test_tied_early_output_and_startup(tmp_path, first_larger):
    bumps = {"bump1": 0.15, "bump2": 0.08} if first_larger else {"bump1": 0.08, "bump2": 0.15}
    deck = simulate("static.sp", tmp_path, ["tied_enable.raw"], ten=50.45e-6, **bumps)
    code, printed, diagnostics = run_measure("tied", signoff_dir=tmp_path)
    assert code == 0, diagnostics
    assert printed["vout_early_mv"] == pytest.approx(150, rel=0.01)
    assert printed["startup_us"] == pytest.approx(startup_us(deck["tau"]), rel=0.02)

    raw = Raw(tmp_path / "tied_enable.raw")
    figures = tied_figures(raw.vector("time"), raw.vector("v(vout)"), raw.vector("i(vbias_sense)"))
    assert printed == pytest.approx(figures, rel=1e-5)


def test_tied_output_before_bias_is_reported(tmp_path):
    # VOUT rising before the bias current is the fault the bench looks for.
    simulate("static.sp", tmp_path, ["tied_enable.raw"])
    code, printed, _ = run_measure("tied", signoff_dir=tmp_path)
    assert code == 0
    assert printed["vout_early_mv"] > 1000


# DAMAGED INPUTS


@pytest.mark.parametrize(
    "command, raw", [("static", "static.raw"), ("tied", "tied_enable.raw"), ("no_load", "no_load.raw")]
)
def test_truncated_raw_fails(tmp_path, command, raw):
    simulate("static.sp", tmp_path, [raw])
    path = tmp_path / raw
    path.write_bytes(path.read_bytes()[:-8])
    code, printed, diagnostics = run_measure(command, *(SINK if command == "static" else []), signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}
    assert diagnostics
    with pytest.raises(MeasureError):
        Raw(path)


@pytest.mark.parametrize("command", ["static", "tied", "no_load"])
def test_missing_file_fails(tmp_path, command):
    code, printed, diagnostics = run_measure(command, signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}
    assert "no such file" in diagnostics


def test_missing_sink_vector_fails(tmp_path):
    simulate("static.sp", tmp_path, ["static.raw"])
    code, printed, diagnostics = run_measure("static", signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}
    assert "no vector" in diagnostics


# START-UP PEAK


@pytest.mark.parametrize("first_larger", [True, False])
def test_startup_peak_either_order(tmp_path, first_larger):
    bumps = {"bump1": 0.3, "bump2": 0.1} if first_larger else {"bump1": 0.1, "bump2": 0.3}
    deck = simulate("static.sp", tmp_path, ["static.raw"], tbump1=150e-6, tbump2=170e-6, **bumps)
    figures = static(tmp_path)
    assert figures["vout_peak"] == pytest.approx(deck["vfinal"] + 0.3, abs=2e-3)


def test_peak_before_enable_is_not_counted(tmp_path):
    deck = simulate("static.sp", tmp_path, ["static.raw"], tbump1=2e-6, bump1=2.0)
    figures = static(tmp_path)
    assert figures["vout_peak"] == pytest.approx(deck["vfinal"], abs=2e-3)


# FLOOR SINK
# The static bench reads the pass-current floor's sink in Vfloor; floor_na is its mean over
# the last 50 us, here 250 to 300 us.

FLOOR = ["--floor", "i(vfloor)"]


def static_with_floor(folder):
    code, printed, diagnostics = run_measure("static", *SINK, *FLOOR, signoff_dir=folder)
    assert code == 0, diagnostics
    raw = Raw(folder / "static.raw")
    figures = static_figures(
        raw.vector("time"), raw.vector("v(vout)"), raw.vector("v(en)"),
        -raw.vector("i(vin)"), raw.vector("i(vload)"), raw.vector("i(vsink)"), raw.vector("i(vfloor)"),
    )
    assert printed == pytest.approx(figures, rel=1e-5)
    return printed


@pytest.mark.parametrize("slope", [0.0, 100e-6, -50e-6], ids=["flat", "rising", "falling"])
def test_floor_sink_is_the_mean_of_the_last_50_us(tmp_path, slope):
    # A ramp's mean over the window is its value in the middle, at 275 us, which neither end
    # of the window nor the end of the record gives.
    deck = simulate("static.sp", tmp_path, ["static.raw"], floorrest=20e-9, floorslope=slope)
    figures = static_with_floor(tmp_path)
    assert figures["floor_na"] == pytest.approx((deck["floorrest"] + slope * 275e-6) * 1e9, rel=1e-4)
    without = static(tmp_path)
    assert "floor_na" not in without
    assert without == pytest.approx({name: value for name, value in figures.items() if name != "floor_na"})


@pytest.mark.parametrize("when, counted", [(260e-6, True), (200e-6, False)], ids=["inside", "before"])
def test_floor_spike_counts_by_its_area_inside_the_window(tmp_path, when, counted):
    # A 1 uA triangle 400 ns wide adds 1 uA * 200 ns / 50 us = 4 nA to the mean inside the
    # window and nothing before it.
    deck = simulate("static.sp", tmp_path, ["static.raw"], floorslope=0, floorspike=1e-6, tfloorspike=when)
    figures = static_with_floor(tmp_path)
    expected = deck["floorrest"] + (1e-6 * 200e-9 / 50e-6 if counted else 0)
    assert figures["floor_na"] == pytest.approx(expected * 1e9, abs=0.05)


def test_missing_floor_vector_fails(tmp_path):
    simulate(
        "static.sp",
        tmp_path,
        ["static.raw"],
        edits=[("i(vsink) i(vfloor)", "i(vsink)")],
    )
    code, printed, diagnostics = run_measure("static", *SINK, *FLOOR, signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}
    assert "no vector i(vfloor)" in diagnostics
    code, printed, diagnostics = run_measure("static", *SINK, signoff_dir=tmp_path)
    assert code == 0, diagnostics
    assert "floor_na" not in printed
