import math

import pytest

from measure.line import line_figures
from measure.rawfile import MeasureError, Raw
from simulation import run_measure, simulate

TOLERANCE = 0.02


def recovery_us(tau, excess, final):
    """Time for excess*exp(-t/tau) to fall to 1% of final."""
    return tau * math.log(excess / (0.01 * final)) * 1e6


def measure(folder):
    code, printed, diagnostics = run_measure("line", signoff_dir=folder)
    assert code == 0, diagnostics
    raw = Raw(folder / "line.raw")
    assert printed == pytest.approx(line_figures(raw.vector("time"), raw.vector("v(vin)"), raw.vector("v(vout)")), rel=1e-5)
    return printed


# KNOWN ANSWERS


def test_exponential_recovery_after_each_edge(tmp_path):
    deck = simulate("line.sp", tmp_path, ["line.raw"])
    figures = measure(tmp_path)
    assert figures["line_rise_mv"] == pytest.approx(deck["peak1"] * 1e3, rel=0.01)
    assert figures["line_fall_mv"] == pytest.approx(deck["dip1"] * 1e3, rel=0.01)
    assert figures["line_rise_us"] == pytest.approx(recovery_us(deck["taurise"], deck["peak1"], deck["vout_high"]), rel=TOLERANCE)
    assert figures["line_fall_us"] == pytest.approx(recovery_us(deck["taufall"], deck["dip1"], deck["vout_low"]), rel=TOLERANCE)
    assert figures["line_rerise_mv"] == pytest.approx(deck["repeak"] * 1e3, rel=0.01)
    assert figures["line_rerise_us"] == pytest.approx(recovery_us(deck["taurerise"], deck["repeak"], deck["vout_high"]), rel=TOLERANCE)


def test_doubled_tau_is_caught(tmp_path):
    deck = simulate("line.sp", tmp_path, ["line.raw"], taurise=2e-6, taufall=1.6e-6)
    figures = measure(tmp_path)
    assert figures["line_rise_us"] == pytest.approx(recovery_us(2e-6, deck["peak1"], deck["vout_high"]), rel=TOLERANCE)
    assert figures["line_fall_us"] == pytest.approx(recovery_us(1.6e-6, deck["dip1"], deck["vout_low"]), rel=TOLERANCE)
    assert figures["line_rise_us"] > 1.5 * recovery_us(1e-6, deck["peak1"], deck["vout_high"])


def test_extremes_before_the_supply_midpoint_are_found(tmp_path):
    # Each extreme lies 0.3 us after the foot of its 1 us edge, before VIN's 50% point.
    deck = simulate(
        "line.sp", tmp_path, ["line.raw"], tramp=0.2e-6,
        tpeak1=20.3e-6, tpeak2=23.3e-6, tdip1=50.3e-6, tdip2=53.3e-6, trepeak=60.3e-6,
    )
    figures = measure(tmp_path)
    assert figures["line_rise_mv"] == pytest.approx(deck["peak1"] * 1e3, rel=0.02)
    assert figures["line_fall_mv"] == pytest.approx(deck["dip1"] * 1e3, rel=0.02)
    assert figures["line_rerise_mv"] == pytest.approx(deck["repeak"] * 1e3, rel=0.02)


def test_references_are_the_settled_values_at_each_supply(tmp_path):
    # A 30 mV line regulation error must not be counted as excursion.
    deck = simulate("line.sp", tmp_path, ["line.raw"], vout_high=1.23)
    figures = measure(tmp_path)
    assert figures["line_rise_mv"] == pytest.approx(deck["peak1"] * 1e3, rel=0.01)
    assert figures["line_fall_mv"] == pytest.approx(deck["dip1"] * 1e3, rel=0.01)


@pytest.mark.parametrize("first_larger", [True, False])
def test_two_extremes(tmp_path, first_larger):
    # The larger of two peaks, and of two dips, is the figure in both orders.
    extremes = {"peak1": 0.25, "peak2": 0.1, "dip1": 0.3, "dip2": 0.12}
    if not first_larger:
        extremes = {"peak1": 0.1, "peak2": 0.25, "dip1": 0.12, "dip2": 0.3}
    deck = simulate("line.sp", tmp_path, ["line.raw"], **extremes)
    figures = measure(tmp_path)
    # The later extreme stands on the tail of the earlier one.
    rise_tail = 0 if first_larger else 0.1 * math.exp(-deck["gap"] / deck["taurise"])
    fall_tail = 0 if first_larger else 0.12 * math.exp(-deck["gap"] / deck["taufall"])
    assert figures["line_rise_mv"] == pytest.approx((0.25 + rise_tail) * 1e3, rel=0.005)
    assert figures["line_fall_mv"] == pytest.approx((0.3 + fall_tail) * 1e3, rel=0.005)


def test_swapped_polarity_is_caught(tmp_path):
    # A dip after the rise is no peak: the figure is the small residue, not the dip.
    simulate("line.sp", tmp_path, ["line.raw"], peak1=-0.25)
    figures = measure(tmp_path)
    assert figures["line_rise_mv"] < 10


# DAMAGED INPUTS


def test_missing_third_edge_fails(tmp_path):
    # Without the rise after the dip VIN ends low, and the bench did not run its last case.
    simulate("line.sp", tmp_path, ["line.raw"], trerise=95e-6)
    code, printed, diagnostics = run_measure("line", signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}
    assert "rise, fall and rise again" in diagnostics


def test_record_ending_unsettled_fails(tmp_path):
    simulate("line.sp", tmp_path, ["line.raw"], taurerise=20e-6)
    code, printed, diagnostics = run_measure("line", signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}


def test_unsettled_before_the_edge_fails(tmp_path):
    # A 50 mV bump half a microsecond before the VIN rise.
    simulate("line.sp", tmp_path, ["line.raw"], peak2=0.05, tpeak2=19.5e-6)
    code, printed, diagnostics = run_measure("line", signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}
    assert "not settled" in diagnostics


def test_truncated_raw_fails(tmp_path):
    simulate("line.sp", tmp_path, ["line.raw"])
    path = tmp_path / "line.raw"
    path.write_bytes(path.read_bytes()[:-8])
    code, printed, diagnostics = run_measure("line", signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}
    with pytest.raises(MeasureError):
        Raw(path)


def test_missing_file_fails(tmp_path):
    code, printed, diagnostics = run_measure("line", signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}
    assert "no such file" in diagnostics


def test_missing_vector_fails(tmp_path):
    simulate("line.sp", tmp_path, ["line.raw"])
    code, printed, diagnostics = run_measure("line", "--vin", "v(supply)", signoff_dir=tmp_path)
    assert code != 0
    assert "no vector" in diagnostics
