import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "datasheet.py"
RUN = "signoff run signoff/demo.toml of commit 0000000"

specification = importlib.util.spec_from_file_location("datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(specification)
specification.loader.exec_module(datasheet)

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.6
temp = 85

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.3
temp = 85

[[spec]]
name = "gain"
figure = "bench.gain_db"
min = 30
unit = "dB"
about = "loop gain at the lightest load (extracted core)"

[[spec]]
name = "offset"
figure = "bench.offset_mv"
min = -5
max = 5
unit = "mV"
about = "offset over mismatch"
corners = ["tt"]
samples = 4

[[spec]]
name = "headroom"
figure = "bench.headroom_mv"
min = 50
unit = "mV"
corners = ["ss_hot"]

[[spec]]
name = "mean_recovery"
figure = "bench.mean_us"
max = 2
unit = "us"
stretch = true
"""

CONFIGURATION = """
include = "signoff/demo.limits.toml"

[library]
cells = ["fs_ota", "fs_pass"]

[[cell]]
name = "fs_ota"
layout = "build/layout/fs_ota.gds"
parasitics = "c"

[[spec]]
name = "ratio"
figure = "block.ratio"
min = 1.2
max = 1.8
about = "threshold as a multiple of the balanced copy"
"""

HEADER = "row,where,value,unit,netlist"

# Neither the first nor the last line of a row holds its minimum or maximum, and the median
# at tt (41) differs from the nominal tt value (42).
LINES = [
    "gain,tt iload=10u vdd=3.3,41,dB,schematic",
    "gain,ss_hot iload=10u vdd=1.6,35,dB,schematic",
    "offset,tt vdd=1.8 sample 1,2.5,mV,schematic",
    "gain,ff_hot iload=10u vdd=3.3,47,dB,schematic",
    "gain,tt iload=10u vdd=1.6,40,dB,schematic",
    "offset,tt vdd=1.8 sample 2,-1.5,mV,schematic",
    "gain,tt iload=10u vdd=1.8,42,dB,schematic",
    "offset,tt vdd=1.8 sample 3,0.5,mV,schematic",
    "gain,ff_hot iload=1m vdd=1.6,44,dB,schematic",
    "offset,tt vdd=1.8 sample 4,4,mV,schematic",
    "headroom,ss_hot iload=1m vdd=1.3,120,mV,schematic",
    "headroom,ss_hot iload=10u vdd=1.3,80,mV,schematic",
    "ratio,tt,1.5,,schematic",
    "ratio,ss_hot,1.9,,schematic",
    "ratio,ff_hot,1.3,,schematic",
    "mean_recovery,tt vdd=1.8,1.25,us,schematic",
]


def project(folder, lines=LINES, header=HEADER):
    (folder / "signoff").mkdir(exist_ok=True)
    (folder / "signoff" / "demo.limits.toml").write_text(LIMITS)
    (folder / "signoff" / "demo.toml").write_text(CONFIGURATION)
    values = folder / "values.csv"
    values.write_text("\n".join([header, *lines]) + "\n")
    return values


def generate(folder, values, run=RUN, config="signoff/demo.toml"):
    out = folder / "table.rst"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(values), "--config", config, "--root", str(folder), "--run", run, "--out", str(out)],
        capture_output=True, text=True,
    )
    return result, out


def table(text):
    """The cells of every row after its name, keyed by the row's name."""
    rows, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = rows.setdefault(line.split("``")[1], []) if "``" in line else None
        elif line.startswith("     -") and current is not None:
            current.append(line[6:].strip())
        elif line.startswith("       | ") and current is not None:
            current[-1] += " / " + line[9:]
    return rows


def failure(folder, values, words, **options):
    previous = folder / "table.rst"
    previous.write_text("previous table\n")
    result, out = generate(folder, values, **options)
    assert result.returncode != 0
    assert words in result.stderr, result.stderr
    assert out.read_text() == "previous table\n"


# FIGURES

def test_minimum_typical_maximum(tmp_path):
    result, out = generate(tmp_path, project(tmp_path))
    assert result.returncode == 0, result.stderr
    rows = table(out.read_text())

    conditions, minimum, typical, maximum, unit, limit, netlist = rows["gain"]
    assert (minimum, typical, maximum) == ("35", "42", "47")
    assert (unit, limit, netlist) == ("dB", "≥ 30", "core extracted")
    assert conditions == "| every corner / VIN 1.6, 1.8 and 3.3 V / load 10 uA and 1 mA"

    assert rows["offset"][1:4] == [r"\-1.5", "1.5", "4"]
    assert rows["offset"][5] == r"\-5 to 5"
    assert rows["offset"][0].endswith("4 mismatch seeds")
    assert rows["headroom"][1:4] == ["80", "", "120"]
    assert rows["ratio"][1:6] == ["1.3", "1.5", "1.9", "", "1.2 to 1.8, missed"]


def test_typical_is_the_median_without_a_nominal_value(tmp_path):
    values = project(tmp_path)
    corners, rows, drawn, cells = datasheet.load_configuration(tmp_path / "signoff" / "demo.toml", tmp_path)
    datasheet.read_values(values, corners, rows)
    assert datasheet.typical(rows["offset"], corners["tt"]) == pytest.approx(1.5)
    assert datasheet.typical(rows["gain"], corners["tt"]) == 42
    assert datasheet.typical(rows["headroom"], corners["tt"]) is None
    assert drawn == ["fs_ota"]


def test_groups_and_heading(tmp_path):
    result, out = generate(tmp_path, project(tmp_path))
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by tools/datasheet.py from signoff's values.csv")
    assert RUN in first and "must not be edited by hand" in first and "median" in first

    locked, own, stretch = (text.index(title) for title in ("Locked rows", "Project rows", "Stretch rows"))
    assert locked < text.index("``gain``") < text.index("``headroom``") < own < text.index("``ratio``") < stretch
    assert text.index("``mean_recovery``") > stretch
    assert "fs_ota were simulated from their extracted layouts and fs_pass from their schematics" \
        in text.replace("\\", "")


def test_row_without_values_is_not_measured(tmp_path):
    values = project(tmp_path, [line for line in LINES if not line.startswith("headroom")])
    result, out = generate(tmp_path, values)
    assert result.returncode == 0, result.stderr
    assert table(out.read_text())["headroom"] == ["", "", "", "", "mV", "≥ 50", "not measured"]


def test_significant_figures():
    assert datasheet.figure(177.72) == "177.7"
    assert datasheet.figure(1.88643e-05) == "1.886e-5"
    assert datasheet.figure(0.0724) == "0.0724"
    assert datasheet.figure(1.20012) == "1.2"


def test_project_configuration_is_readable(tmp_path):
    corners, rows, drawn, cells = datasheet.load_configuration(ROOT / "signoff" / "funnel_sink.toml", ROOT)
    assert set(corners) == {"tt", "ss_cold", "ss_hot", "ff_hot"}
    assert {"fs_ota", "fs_trte", "fs_comp"} <= set(drawn)
    assert rows["release_recovery"].group == "locked"
    assert rows["psrr_dc"].group == "stretch"
    assert rows["line_rise"].group == "project"


# INPUTS THAT MUST FAIL

def test_missing_values_file(tmp_path):
    project(tmp_path)
    failure(tmp_path, tmp_path / "absent.csv", "no such values file")


def test_missing_configuration(tmp_path):
    failure(tmp_path, project(tmp_path), "no such configuration file", config="signoff/absent.toml")


def test_empty_file(tmp_path):
    values = project(tmp_path)
    values.write_text("")
    failure(tmp_path, values, "empty file")


def test_header_only(tmp_path):
    failure(tmp_path, project(tmp_path, []), "no values")


def test_missing_column(tmp_path):
    lines = [line.rsplit(",", 1)[0] for line in LINES]
    failure(tmp_path, project(tmp_path, lines, "row,where,value,unit"), "lacks the columns netlist")


@pytest.mark.parametrize("garbled, words", [
    ("gain,tt vdd=1.8,42,dB,schematic,extra", "does not have the header's 5 fields"),
    ("gain,tt vdd=1.8", "does not have the header's 5 fields"),
    ("gain,tt vdd=1.8,4x2,dB,schematic", "is not a number"),
    ("gain,tt vdd=1.8,nan,dB,schematic", "is not finite"),
    ("gain,tt vdd,42,dB,schematic", "unreadable part"),
    ("gain,xx_cold vdd=1.8,42,dB,schematic", "does not start with a configured corner"),
    ("gain,ss_hot vdd=1.6,42,dB,drawn", "unknown netlist"),
])
def test_garbled_line(tmp_path, garbled, words):
    lines = list(LINES)
    lines.insert(5, garbled)
    failure(tmp_path, project(tmp_path, lines), words)


def test_unknown_row(tmp_path):
    failure(tmp_path, project(tmp_path, LINES + ["sink_peak,tt,250,uA,schematic"]), "row 'sink_peak' is not defined")


def test_unknown_unit(tmp_path):
    failure(tmp_path, project(tmp_path, LINES + ["gain,ss_hot vdd=3.3,40,furlong,schematic"]), "unknown unit 'furlong'")


def test_unit_other_than_configured(tmp_path):
    failure(tmp_path, project(tmp_path, LINES + ["gain,ss_hot vdd=3.3,40,mV,schematic"]), "differs from the configured 'dB'")


def test_repeated_line(tmp_path):
    failure(tmp_path, project(tmp_path, LINES + [LINES[3]]), "appears twice")


def test_run_must_be_named(tmp_path):
    failure(tmp_path, project(tmp_path), "--run must name the run", run=" ")
