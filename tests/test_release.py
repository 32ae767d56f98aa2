import math

import pytest

from measure.rawfile import MeasureError, Raw
from measure.release import release_zero_figures
from simulation import deck_parameters, run_measure, simulate

FIGURES = {
    "release_1ma_us", "release_10ma_us", "release_zero_us", "tail_1ma_mv", "tail_10ma_mv", "tail_zero_mv",
    "up_from_zero_mv",
}
TOLERANCE = 0.01


def recovery_us(tau, excess, final):
    """Time for excess*exp(-t/tau) to fall to 1% of final."""
    return tau * math.log(excess / (0.01 * final)) * 1e6


def measure(folder):
    """Figures from the command, checked against the function on the same file."""
    code, printed, diagnostics = run_measure("release_zero", signoff_dir=folder)
    assert code == 0, diagnostics
    raw = Raw(folder / "release_zero.raw")
    figures, _ = release_zero_figures(raw.vector("time"), raw.vector("v(vout)"), raw.vector("i(vload)"))
    assert printed == pytest.approx(figures, rel=1e-5, abs=1e-6)
    assert printed.keys() == FIGURES
    return printed


def fails(folder, *words):
    code, printed, diagnostics = run_measure("release_zero", signoff_dir=folder)
    assert code != 0
    assert printed == {}
    for word in words:
        assert word in diagnostics
    raw = Raw(folder / "release_zero.raw")
    with pytest.raises(MeasureError):
        release_zero_figures(raw.vector("time"), raw.vector("v(vout)"), raw.vector("i(vload)"))
    return diagnostics


def expected(deck):
    """Figures of the synthetic record in closed form, without ripple. The final value at no
    load is vzero; the up-step's dip bottoms out under the 10 mA level of rout*ihigh."""
    release_1ma = recovery_us(deck["tau1"], deck["over1"], deck["vzero"])
    release_10ma = recovery_us(deck["tau10"], deck["over10"], deck["vzero"])
    return {
        "release_1ma_us": release_1ma,
        "release_10ma_us": release_10ma,
        "release_zero_us": max(release_1ma, release_10ma),
        "tail_1ma_mv": 0.0,
        "tail_10ma_mv": 0.0,
        "tail_zero_mv": 0.0,
        "up_from_zero_mv": (deck["rout"] * deck["ihigh"] + deck["under"]) * 1e3,
    }


def check(figures, answer):
    for name, value in answer.items():
        if value:
            assert figures[name] == pytest.approx(value, rel=TOLERANCE), name
        else:
            assert figures[name] == pytest.approx(0, abs=1e-6), name


# KNOWN ANSWERS


def test_known_recoveries_and_undershoot(tmp_path):
    deck = simulate("release_zero.sp", tmp_path, ["release_zero.raw"])
    figures = measure(tmp_path)
    check(figures, expected(deck))
    assert figures["release_zero_us"] == figures["release_1ma_us"]


def test_slower_release_from_10_ma_sets_the_figure(tmp_path):
    deck = simulate("release_zero.sp", tmp_path, ["release_zero.raw"], tau10=2e-6)
    figures = measure(tmp_path)
    check(figures, expected(deck))
    assert figures["release_zero_us"] == figures["release_10ma_us"]


def test_doubled_tau_is_caught(tmp_path):
    nominal = expected(deck_parameters("release_zero.sp"))
    deck = simulate("release_zero.sp", tmp_path, ["release_zero.raw"], tau1=1.6e-6, tau10=1e-6)
    figures = measure(tmp_path)
    check(figures, expected(deck))
    for name in ["release_1ma_us", "release_10ma_us"]:
        assert figures[name] / nominal[name] == pytest.approx(2, rel=TOLERANCE)


def test_deeper_dip_in_the_up_step_is_caught(tmp_path):
    deck = simulate("release_zero.sp", tmp_path, ["release_zero.raw"], under=0.45, rout=1)
    figures = measure(tmp_path)
    check(figures, expected(deck))
    assert figures["up_from_zero_mv"] == pytest.approx(460, rel=TOLERANCE)


@pytest.mark.parametrize(
    "window, start, periods",
    [("10ma", 340e-6, 25), ("1ma", 211e-6, 20)],
    ids=["after_10ma", "after_1ma"],
)
def test_tail_ripple_is_measured(tmp_path, window, start, periods):
    # A sine of 1.5 mV amplitude runs through the last 20 us at no load after one release. Its
    # mean is zero there, so the other figures stay as they were.
    deck = simulate(
        "release_zero.sp", tmp_path, ["release_zero.raw"], ripple=1.5e-3, tripple=start, nripple=periods
    )
    figures = measure(tmp_path)
    answer = expected(deck)
    answer[f"tail_{window}_mv"] = answer["tail_zero_mv"] = 3.0
    check(figures, answer)


def test_ripple_before_the_tail_window_is_not_counted(tmp_path):
    # Twenty periods from 290 us, after VOUT has recovered from the release, end 33 us before
    # the last window begins.
    deck = simulate("release_zero.sp", tmp_path, ["release_zero.raw"], ripple=1.5e-3, tripple=290e-6, nripple=20)
    check(measure(tmp_path), expected(deck))


def test_record_a_rounding_error_short_is_measured(tmp_path):
    # ngspice may end the record a few ulp before tstop, and may fall short of 100 us at no load
    # by up to the measure's 1 ns allowance.
    deck = simulate("release_zero.sp", tmp_path, ["release_zero.raw"], tstop=383e-6 - 0.5e-9)
    t = Raw(tmp_path / "release_zero.raw").vector("time")
    assert t[-1] < 383e-6
    check(measure(tmp_path), expected(deck))


# RECORDS THAT CANNOT BE MEASURED


@pytest.mark.parametrize(
    "change, level, observed",
    [({"tstop": 370e-6}, "10", "87.0"), ({"tup": 240e-6}, "1", "89.0")],
    ids=["record_ends", "load_returns"],
)
def test_less_than_100_us_after_a_release_fails(tmp_path, change, level, observed):
    simulate("release_zero.sp", tmp_path, ["release_zero.raw"], **change)
    fails(tmp_path, f"release from {level} mA is followed by {observed} us")


def test_one_release_fails(tmp_path):
    # The 10 mA load is never released within the record.
    simulate("release_zero.sp", tmp_path, ["release_zero.raw"], trel10=400e-6)
    fails(tmp_path, "1 releases")


def test_output_not_settled_before_the_release_fails(tmp_path):
    # VOUT is still starting up when the 1 mA load is released and shows no overshoot, so its
    # highest point is the end of the window: a release time of zero would be read from it.
    simulate("release_zero.sp", tmp_path, ["release_zero.raw"], taustart=60e-6, over1=0)
    fails(tmp_path, "before the release from 1 mA", "not settled")


# DAMAGED INPUT


def test_missing_file_fails(tmp_path):
    code, printed, diagnostics = run_measure("release_zero", signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}
    assert "no such file" in diagnostics


def test_missing_vector_fails(tmp_path):
    simulate("release_zero.sp", tmp_path, ["release_zero.raw"])
    code, printed, diagnostics = run_measure("release_zero", "--load", "i(vsink)", signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}
    assert "no vector i(vsink)" in diagnostics


def test_truncated_raw_fails(tmp_path):
    simulate("release_zero.sp", tmp_path, ["release_zero.raw"])
    path = tmp_path / "release_zero.raw"
    path.write_bytes(path.read_bytes()[:-8])
    code, printed, diagnostics = run_measure("release_zero", signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}
    with pytest.raises(MeasureError):
        Raw(path)
