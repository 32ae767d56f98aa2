import math

import pytest

from measure.rawfile import MeasureError, Raw
from measure.step import step_figures
from simulation import deck_parameters, run_measure, simulate

FIGURES = ["undershoot_mv", "overshoot_mv", "release_us", "rise_us", "mean_recovery_us"]
TOLERANCE = 0.02


def close(measured, expected):
    return abs(measured / expected - 1) <= TOLERANCE


def recovery_us(tau, excess, final):
    """Time for excess*exp(-t/tau) to fall to 1% of final."""
    return tau * math.log(excess / (0.01 * final)) * 1e6


def measure(folder):
    """Figures from the command, checked against the functions on the same file."""
    code, printed, diagnostics = run_measure("step", signoff_dir=folder)
    raw = Raw(folder / "step.raw")
    figures, failures, _ = step_figures(raw.vector("time"), raw.vector("v(vout)"), raw.vector("i(vload)"))
    assert printed == pytest.approx(figures, rel=1e-5)
    assert (code != 0) == bool(failures), diagnostics
    return code, printed


def expected(deck):
    return {
        "undershoot_mv": (deck["vlight"] - deck["vheavy"] + deck["under1"]) * 1e3,
        "overshoot_mv": deck["over1"] * 1e3,
        "rise_us": recovery_us(deck["taurise"], deck["under1"], deck["vheavy"]),
        "release_us": recovery_us(deck["taurelease"], deck["over1"], deck["vlight"]),
    }


# EXPONENTIAL RECOVERY


def test_exponential_recovery_both_polarities(tmp_path):
    deck = simulate("step.sp", tmp_path, ["step.raw"])
    code, figures = measure(tmp_path)
    assert code == 0
    assert figures.keys() == set(FIGURES)

    answer = expected(deck)
    for name, value in answer.items():
        assert close(figures[name], value), (name, figures[name], value)
    mean = (answer["rise_us"] + answer["release_us"]) / 2
    assert close(figures["mean_recovery_us"], mean)


def test_vout_moving_with_the_first_load_change(tmp_path):
    # VOUT leaves its settled value where the load edge begins, before the 1% point.
    deck = simulate("step.sp", tmp_path, ["step.raw"], tlead=0)
    code, figures = measure(tmp_path)
    assert code == 0
    for name, value in expected(deck).items():
        assert close(figures[name], value), (name, figures[name], value)


def test_doubled_tau_is_caught(tmp_path):
    deck = deck_parameters("step.sp")
    nominal = expected(deck)
    doubled = simulate(
        "step.sp",
        tmp_path,
        ["step.raw"],
        taurise=2 * deck["taurise"],
        taurelease=2 * deck["taurelease"],
    )
    code, figures = measure(tmp_path)
    assert code == 0

    for name in ["rise_us", "release_us"]:
        assert not close(figures[name], nominal[name])
        assert close(figures[name], expected(doubled)[name])
        assert figures[name] / nominal[name] == pytest.approx(2, rel=TOLERANCE)


@pytest.mark.parametrize(
    "swap",
    [
        {"ilight": 10e-3, "iheavy": 10e-6},
        {"polarity": -1},
    ],
    ids=["release_first", "load_inverted"],
)
def test_swapped_edge_is_caught(tmp_path, swap):
    simulate("step.sp", tmp_path, ["step.raw"], **swap)
    code, printed, diagnostics = run_measure("step", signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}
    assert "load current" in diagnostics

    raw = Raw(tmp_path / "step.raw")
    with pytest.raises(MeasureError):
        step_figures(raw.vector("time"), raw.vector("v(vout)"), raw.vector("i(vload)"))


# SLOW TAILS


def test_rise_tail_is_not_settled(tmp_path):
    # VOUT recovers from the dip but keeps creeping by 2 mV/us up to the release.
    deck = simulate("step.sp", tmp_path, ["step.raw"], creep=2e3)
    code, figures = measure(tmp_path)
    assert code != 0
    assert "rise_us" not in figures
    assert "mean_recovery_us" not in figures
    assert close(figures["release_us"], expected(deck)["release_us"])


def test_release_tail_sets_recovery(tmp_path):
    deck = simulate("step.sp", tmp_path, ["step.raw"], tail=0.04, tailslope=1.5e3)
    code, figures = measure(tmp_path)
    assert code == 0

    def excess(x):
        return (
            deck["over1"] * math.exp(-x / deck["taurelease"])
            + deck["tail"]
            - deck["tailslope"] * x
            - 0.01 * deck["vlight"]
        )

    low, high = 0.0, deck["tail"] / deck["tailslope"]
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    assert close(figures["release_us"], low * 1e6)
    assert figures["release_us"] > 3 * expected(deck)["release_us"]
    assert close(figures["overshoot_mv"], (deck["over1"] + deck["tail"]) * 1e3)


@pytest.mark.parametrize("slope", [0.0, 965.5], ids=["never", "last_half_microsecond"])
def test_release_tail_unsettled_at_end(tmp_path, slope):
    # With a slope of 965.5 V/s VOUT enters the band 0.5 us before the end of the record.
    # The record runs 29.5 us past the peak, so the release is given as a lower bound: the
    # time from the peak to the record's last microsecond, with a note that says so.
    deck = simulate("step.sp", tmp_path, ["step.raw"], tail=0.04, tailslope=slope)
    code, printed, diagnostics = run_measure("step", signoff_dir=tmp_path)
    assert code == 0, diagnostics
    bound = (deck["tstop"] - 1e-6 - deck["trel"] - deck["tramp"]) * 1e6
    assert close(printed["release_us"], bound)
    assert printed["release_us"] > 5
    assert "lower bound" in diagnostics
    assert close(printed["mean_recovery_us"], (printed["rise_us"] + printed["release_us"]) / 2)


def test_release_unsettled_in_short_record(tmp_path):
    # A record that ends 14.5 us after the peak is too short for a bound that is sure to
    # exceed the specification's 5 us, so the release is not measured.
    simulate("step.sp", tmp_path, ["step.raw"], tail=0.04, tailslope=0.0, tstop=55e-6)
    code, figures = measure(tmp_path)
    assert code != 0
    assert "release_us" not in figures
    assert "mean_recovery_us" not in figures
    assert "rise_us" in figures


# TWO EXTREMES


@pytest.mark.parametrize("first_larger", [True, False], ids=["first_larger", "second_larger"])
def test_two_extremes(tmp_path, first_larger):
    large, small = 0.2, 0.08
    first, second = (large, small) if first_larger else (small, large)
    deck = simulate("step.sp", tmp_path, ["step.raw"], under1=first, under2=second, over1=first, over2=second)
    code, figures = measure(tmp_path)
    assert code == 0

    gap = deck["gap"]
    dip = second + first * math.exp(-gap / deck["taurise"])
    peak = second + first * math.exp(-gap / deck["taurelease"])
    rise = recovery_us(deck["taurise"], dip, deck["vheavy"])
    release = recovery_us(deck["taurelease"], peak, deck["vlight"])
    if first_larger:
        undershoot, overshoot = first, first
        rise += gap * 1e6
        release += gap * 1e6
    else:
        undershoot, overshoot = dip, peak

    assert close(figures["undershoot_mv"], (deck["vlight"] - deck["vheavy"] + undershoot) * 1e3)
    assert close(figures["overshoot_mv"], overshoot * 1e3)
    assert close(figures["rise_us"], rise)
    assert close(figures["release_us"], release)


# DAMAGED INPUT


@pytest.fixture(scope="module")
def good_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("step_good")
    simulate("step.sp", folder, ["step.raw"])
    return (folder / "step.raw").read_bytes()


@pytest.mark.parametrize("cut", [0.5, 0.999, 0.02], ids=["half", "last_byte", "header"])
def test_truncated_raw_fails(tmp_path, good_raw, cut):
    (tmp_path / "step.raw").write_bytes(good_raw[: int(len(good_raw) * cut)])
    code, printed, diagnostics = run_measure("step", signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}
    assert diagnostics
    with pytest.raises(MeasureError):
        Raw(tmp_path / "step.raw").vector("v(vout)")


def test_garbled_header_fails(tmp_path, good_raw):
    (tmp_path / "step.raw").write_bytes(good_raw.replace(b"No. Points:", b"No. Pints:", 1))
    code, printed, _ = run_measure("step", signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}
    with pytest.raises(MeasureError):
        Raw(tmp_path / "step.raw")


def test_missing_file_fails(tmp_path):
    code, printed, diagnostics = run_measure("step", signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}
    assert "no such file" in diagnostics
    with pytest.raises(MeasureError):
        Raw(tmp_path / "step.raw")


def test_missing_vector_fails(tmp_path, good_raw):
    (tmp_path / "step.raw").write_bytes(good_raw)
    code, printed, diagnostics = run_measure("step", "--vout", "v(out)", signoff_dir=tmp_path)
    assert code != 0
    assert printed == {}
    assert "no vector v(out)" in diagnostics
    with pytest.raises(MeasureError):
        Raw(tmp_path / "step.raw").vector("v(out)")


def test_renamed_vectors_and_explicit_path(tmp_path, good_raw):
    (tmp_path / "bench.raw").write_bytes(good_raw)
    code, printed, _ = run_measure(
        "step", str(tmp_path / "bench.raw"), "--vout", "VOUT", "--load", "I(VLoad)",
        signoff_dir=tmp_path / "elsewhere",
    )
    assert code == 0
    assert printed.keys() == set(FIGURES)
    raw = Raw(tmp_path / "bench.raw")
    assert raw.vector("VOUT") == pytest.approx(raw.vector("v(vout)"))
    assert raw.vector("I(VLoad)") == pytest.approx(raw.vector("i(vload)"))
