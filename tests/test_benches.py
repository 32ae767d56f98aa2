from pathlib import Path

import pytest

from netlist import logical_lines, spice_number

REPOSITORY = Path(__file__).resolve().parents[1]
LEAF_CELLS = {
    "fs_bias", "fs_softstart", "fs_ota", "fs_trte", "fs_comp", "fs_pass", "fs_limit", "fs_floor", "fs_divider",
    "fs_cout",
}
MACRO = "funnel_sink"


def instances(text):
    """Leaf-cell instances as {cell: [nets]}, with the top level's vss written as 0."""
    found = {}
    for line in logical_lines(text):
        words = line.split()
        if words[0].startswith("x") and words[-1] in LEAF_CELLS:
            assert words[-1] not in found, f"{words[-1]} is instantiated twice"
            found[words[-1]] = ["0" if net == "vss" else net for net in words[1:-1]]
    return found


def macro_instances(text):
    """Nets of each instance of the whole regulator."""
    return [line.split()[1:-1] for line in logical_lines(text) if line.startswith("x") and line.split()[-1] == MACRO]


def ports(name):
    """Ports of a subcircuit, from its file in cells/."""
    for line in logical_lines((REPOSITORY / "cells" / f"{name}.spice").read_text()):
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"cells/{name}.spice defines no subcircuit {name}")


def zero_volt_sources(text):
    """Voltage sources of 0 V as {name: (plus, minus)}."""
    found = {}
    for line in logical_lines(text):
        words = line.split()
        if not words[0].startswith("v") or len(words) < 4:
            continue
        value = words[4] if words[3] == "dc" and len(words) > 4 else words[3]
        try:
            if spice_number(value) == 0:
                found[words[0]] = (words[1], words[2])
        except ValueError:
            continue
    return found


def top_level():
    text = (REPOSITORY / "cells" / "funnel_sink.spice").read_text()
    found = instances(text)
    assert set(found) == LEAF_CELLS
    return found


def bench_text(name):
    return (REPOSITORY / "benches" / name).read_text()


def bench(name):
    return instances(bench_text(name))


def sensed(expected, text, cell, port, net, source, plus, minus):
    """Expected wiring with one port of a cell moved onto a sense net, after checking that the
    bench joins that net to the one it replaces by a 0 V source, polarised as plus, minus so
    that the measure reads the current with the sign it expects, and that nothing else
    touches the sense net."""
    original = expected[cell][port]
    assert {plus, minus} == {original, net}, (cell, port, original, net)
    assert zero_volt_sources(text).get(source) == (plus, minus), f"no {source} {plus} {minus} 0"
    touching = [line.split()[0] for line in logical_lines(text) if net in line.split()[1:]]
    assert len(touching) == 2, f"{net} is on {touching}, not only on the cell and {source}"
    expected = {name: list(nets) for name, nets in expected.items()}
    expected[cell][port] = net
    return expected


# The benches below wire the leaf cells themselves, to put a probe or 0 V sources in the
# loop. Each sense is a 0 V source between a cell pin and the net it belongs on, so apart
# from those the wiring must match the top level. Each current reads positive in the
# direction the measure expects: MN's and the floor's sink into the cell, the pass and sense
# currents out of fs_pass.
MN_SENSE = ("fs_trte", 2, "sink", "vmn", "vout", "sink")
FLOOR_SENSE = ("fs_floor", 2, "floor", "vfloor", "vout", "floor")
PASS_SENSE = ("fs_pass", 2, "pass_out", "vpass", "pass_out", "vout")
SENSE_FINGER = ("fs_pass", 3, "sense_pass", "vsense", "sense_pass", "sense")


def expected_with(text, *senses):
    expected = top_level()
    for sense in senses:
        expected = sensed(expected, text, *sense)
    return expected


def test_top_level_wires_every_port_of_every_cell():
    # A port added to a cell (fs_limit's tap, fs_trte's mng) must be wired at the top level.
    for cell, nets in top_level().items():
        assert len(nets) == len(ports(cell)), cell


def test_floor_shares_the_tap_and_mn_gate_at_the_top_level():
    expected = top_level()
    floor = dict(zip(ports("fs_floor"), expected["fs_floor"]))
    limit = dict(zip(ports("fs_limit"), expected["fs_limit"]))
    trte = dict(zip(ports("fs_trte"), expected["fs_trte"]))
    assert floor["tap"] == limit["tap"]
    assert floor["mng"] == trte["mng"]
    assert floor["vout"] == limit["vout"] == trte["vout"] == "vout"


# The loop benches wire the leaf cells themselves, so that the probe can sit between vout
# and the divider. Apart from that break and the pass current's sense they must match the
# top level.


def test_loop_bench_wiring_matches_top_level():
    text = bench_text("loop.sp")
    expected = expected_with(text, PASS_SENSE)
    expected["fs_divider"][0] = "x"
    assert bench("loop.sp") == expected


def test_a_rewired_cell_is_caught():
    text = (REPOSITORY / "benches" / "loop.sp").read_text()
    wrong = text.replace("Xcomp vout gate trte_in 0 fs_comp", "Xcomp vout gate copy 0 fs_comp")
    assert wrong != text
    expected = expected_with(text, PASS_SENSE)
    expected["fs_divider"][0] = "x"
    assert instances(wrong) != expected


def test_benches_with_the_sink_sense_match_top_level():
    # These benches read MN's current in a 0 V source between vout and fs_trte's vout pin.
    for name in ["static.sp", "disabled.sp"]:
        text = bench_text(name)
        senses = [MN_SENSE, FLOOR_SENSE] if name == "static.sp" else [MN_SENSE]
        assert bench(name) == expected_with(text, *senses), name


def test_step_bench_wiring_matches_top_level_with_both_senses():
    # The step bench also reads the sense finger's current in a 0 V source before fs_limit.
    text = bench_text("step.sp")
    assert bench("step.sp") == expected_with(text, MN_SENSE, SENSE_FINGER, FLOOR_SENSE)


def test_trte_loop_bench_wiring_matches_top_level_with_the_sense():
    text = bench_text("trte_loop.sp")
    expected = expected_with(text, MN_SENSE)
    expected["fs_divider"][0] = "x"
    expected["fs_pass"][1] = "vin"
    expected["fs_limit"][3] = "vin"
    assert bench("trte_loop.sp") == expected


# THE FLOOR'S SENSE
# The static and step benches read the floor's sink in Vfloor, between vout and fs_floor's
# vout pin; the static measure takes i(vfloor) as the sink, positive out of vout.


def test_ground_curve_bench_wiring_matches_top_level_with_the_floor_sense():
    text = bench_text("ground_curve.sp")
    assert bench("ground_curve.sp") == expected_with(text, FLOOR_SENSE)


@pytest.mark.parametrize("name", ["static.sp", "step.sp", "ground_curve.sp"])
def test_floor_sense_sits_between_vout_and_the_floor(name):
    text = bench_text(name)
    assert zero_volt_sources(text)["vfloor"] == ("vout", "floor")
    assert bench(name)["fs_floor"][2] == "floor"


@pytest.mark.parametrize(
    "old, new",
    [
        ("Vfloor vout floor 0", "Vfloor floor vout 0"),
        ("Vfloor vout floor 0", "Vfloor vout floor 1m"),
        ("Xfloor vin 0 floor tap mng", "Xfloor vin 0 floor tap 0"),
        ("Xfloor vin 0 floor tap mng", "Xfloor vin 0 vout tap mng"),
    ],
    ids=["reversed", "not_zero", "mng_grounded", "sense_bypassed"],
)
def test_a_miswired_floor_sense_is_caught(old, new):
    text = bench_text("static.sp")
    wrong = text.replace(old, new)
    assert wrong != text
    try:
        expected = expected_with(wrong, MN_SENSE, FLOOR_SENSE)
    except AssertionError:
        return
    assert instances(wrong) != expected


def test_a_shunted_sense_net_is_caught():
    text = bench_text("static.sp")
    wrong = text.replace("Vfloor vout floor 0", "Vfloor vout floor 0\nRleak floor 0 1meg")
    with pytest.raises(AssertionError, match="not only on"):
        expected_with(wrong, MN_SENSE, FLOOR_SENSE)


# BENCHES OF THE WHOLE REGULATOR
# The other benches instantiate the macro once, on nets of the same names as its ports.

MACRO_BENCHES = [
    "dropout.sp", "limit.sp", "limit_op.sp", "limit_short.sp", "line.sp", "no_load.sp", "noise.sp", "psrr.sp",
    "release_zero.sp", "tied_enable.sp", "vin_ramp.sp",
]
LEAF_BENCHES = ["loop.sp", "static.sp", "disabled.sp", "step.sp", "trte_loop.sp", "ground_curve.sp"]


def test_every_bench_is_checked():
    benches = {path.name for path in (REPOSITORY / "benches").glob("*.sp")}
    assert benches == set(MACRO_BENCHES) | set(LEAF_BENCHES)


@pytest.mark.parametrize("name", MACRO_BENCHES)
def test_macro_bench_wiring_matches_the_macro_ports(name):
    text = bench_text(name)
    assert bench(name) == {}, "a bench of the whole regulator instantiates no leaf cell"
    found = macro_instances(text)
    assert len(found) == 1, f"{len(found)} instances of {MACRO}"
    expected = ["0" if port == "vss" else port for port in ports(MACRO)]
    assert found[0] == expected
    assert any(line.startswith(".include") and line.endswith(f"cells/{MACRO}.spice") for line in logical_lines(text))


def test_release_zero_bench_reads_the_load_it_releases():
    # The release measure finds the load's edges in i(vload), so the load must flow through
    # Vload from vout.
    text = bench_text("release_zero.sp")
    assert zero_volt_sources(text)["vload"] == ("vout", "load")
    assert macro_instances(text)[0][2] == "vout"


def test_a_swapped_macro_pin_is_caught():
    text = bench_text("release_zero.sp")
    wrong = text.replace("Xreg vin 0 vout vref ibias en funnel_sink", "Xreg vin 0 vout ibias vref en funnel_sink")
    assert wrong != text
    assert macro_instances(wrong)[0] != ["0" if port == "vss" else port for port in ports(MACRO)]
