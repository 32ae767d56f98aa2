from pathlib import Path

import pytest

from netlist import logical_lines, spice_number

REPOSITORY = Path(__file__).resolve().parents[1]
GEOMETRY = ("w", "l", "ng", "as", "ad", "ps", "pd")


def devices(text):
    """Instances as {name: (nets, parameters)}, with subcircuit definitions flattened into one namespace."""
    found = {}
    for line in logical_lines(text):
        words = line.split()
        if not words[0].startswith("x"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        found[words[0]] = (nets, parameters)
    return found


def subcircuit_ports(text, name):
    for line in logical_lines(text):
        words = line.split()
        if words[:2] == [".subckt", name]:
            return words[2:]
    raise AssertionError(f"no subcircuit {name}")


def cell(name):
    return (REPOSITORY / "cells" / f"{name}.spice").read_text()


def bench(name):
    return (REPOSITORY / "benches" / "blocks" / name).read_text()


def geometry(parameters):
    return {key: spice_number(parameters[key]) for key in GEOMETRY if key in parameters}


# Each bench device stands for one device of a cell (a replica or a next-stage load), so
# its size must follow that device when the cell is resized.
COPIES = [
    ("fs_ota.sp", "xrgate_side", "fs_ota", "xm1"),
    ("fs_ota.sp", "xrdiode_side", "fs_ota", "xm2"),
    ("fs_ota.sp", "xrtail", "fs_ota", "xm0"),
    ("fs_ota.sp", "xmndiode", "fs_bias", "xmndiode"),
    ("fs_ota.sp", "xmi0", "fs_trte", "xmi0"),
    ("fs_trte.sp", "xltail", "fs_ota", "xm0"),
]


@pytest.mark.parametrize("deck, copy, cell_name, original", COPIES)
def test_bench_device_has_the_size_of_its_cell_device(deck, copy, cell_name, original):
    bench_devices = devices(bench(deck))
    cell_devices = devices(cell(cell_name))
    expected = geometry(cell_devices[original][1])
    assert set(expected) == set(GEOMETRY)
    assert geometry(bench_devices[copy][1]) == expected
    assert bench_devices[copy][0][-1] == cell_devices[original][0][-1]


def test_replicas_carry_no_mismatch_of_their_own():
    for name, (_, parameters) in devices(bench("fs_ota.sp")).items():
        if name.startswith("xr"):
            assert parameters.get("mm_ok") == "0", name


@pytest.mark.parametrize(
    "deck, instances",
    [
        ("fs_ota.sp", {"xdut": "fs_ota", "xpass": "fs_pass", "xdiv": "fs_divider"}),
        ("fs_trte.sp", {"xdut": "fs_trte", "xbias": "fs_bias"}),
        ("fs_limit.sp", {"xdut": "fs_limit", "xbias": "fs_bias", "xpass": "fs_pass"}),
        ("fs_floor.sp", {"xdut": "fs_floor", "xbias": "fs_bias", "xpass": "fs_pass", "xlimit": "fs_limit"}),
    ],
)
def test_cells_are_instantiated_with_all_their_ports(deck, instances):
    bench_devices = devices(bench(deck))
    for instance, name in instances.items():
        nets = bench_devices[instance][0]
        assert nets[-1] == name
        assert len(nets) - 1 == len(subcircuit_ports(cell(name), name))


def test_a_resized_cell_device_is_caught():
    text = cell("fs_ota").replace("XM1 gate vref tail vss sg13_hv_nmos w=10u", "XM1 gate vref tail vss sg13_hv_nmos w=12u")
    assert text != cell("fs_ota")
    replica = geometry(devices(bench("fs_ota.sp"))["xrgate_side"][1])
    assert replica != geometry(devices(text)["xm1"][1])


def test_a_missing_geometry_key_is_caught():
    text = cell("fs_ota").replace(" ng=40 as=7.9p", " as=7.9p")
    assert text != cell("fs_ota")
    assert set(geometry(devices(text)["xm0"][1])) != set(GEOMETRY)
