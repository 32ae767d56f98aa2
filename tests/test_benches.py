from pathlib import Path

from netlist import logical_lines

REPOSITORY = Path(__file__).resolve().parents[1]
LEAF_CELLS = {"fs_bias", "fs_softstart", "fs_ota", "fs_trte", "fs_comp", "fs_pass", "fs_limit", "fs_divider", "fs_cout"}


def instances(text):
    """Leaf-cell instances as {cell: [nets]}, with the top level's vss written as 0."""
    found = {}
    for line in logical_lines(text):
        words = line.split()
        if words[0].startswith("x") and words[-1] in LEAF_CELLS:
            assert words[-1] not in found, f"{words[-1]} is instantiated twice"
            found[words[-1]] = ["0" if net == "vss" else net for net in words[1:-1]]
    return found


def top_level():
    text = (REPOSITORY / "cells" / "funnel_sink.spice").read_text()
    found = instances(text)
    assert set(found) == LEAF_CELLS
    return found


def bench(name):
    return instances((REPOSITORY / "benches" / name).read_text())


# The loop benches wire the leaf cells themselves, so that the probe can sit between vout
# and the divider. Apart from that break they must match the top level.


def test_loop_bench_wiring_matches_top_level():
    expected = top_level()
    expected["fs_divider"][0] = "x"
    assert bench("loop.sp") == expected


def test_a_rewired_cell_is_caught():
    text = (REPOSITORY / "benches" / "loop.sp").read_text()
    wrong = text.replace("Xcomp vout gate trte_in 0 fs_comp", "Xcomp vout gate copy 0 fs_comp")
    assert wrong != text
    expected = top_level()
    expected["fs_divider"][0] = "x"
    assert instances(wrong) != expected


def test_benches_with_the_sink_sense_match_top_level():
    # These benches read MN's current in a 0 V source between vout and fs_trte's vout pin.
    expected = top_level()
    expected["fs_trte"][2] = "sink"
    for name in ["static.sp", "disabled.sp"]:
        assert bench(name) == expected, name


def test_step_bench_wiring_matches_top_level_with_both_senses():
    # The step bench also reads the sense finger's current in a 0 V source before fs_limit.
    expected = top_level()
    expected["fs_trte"][2] = "sink"
    expected["fs_pass"][3] = "sense_pass"
    assert bench("step.sp") == expected


def test_trte_loop_bench_wiring_matches_top_level_with_the_sense():
    expected = top_level()
    expected["fs_divider"][0] = "x"
    expected["fs_pass"][1] = "vin"
    expected["fs_limit"][3] = "vin"
    expected["fs_trte"][2] = "sink"
    assert bench("trte_loop.sp") == expected
