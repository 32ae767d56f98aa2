import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]
UNITS = {"", "V", "mV", "uV", "A", "mA", "uA", "nA", "pA", "s", "ms", "us", "ns", "dB", "deg", "%", "Hz", "kHz", "MHz", "pF", "fF"}
NETLISTS = {"schematic", "layout", "configured"}
SPICE_PREFIXES = {"f": "f", "p": "p", "n": "n", "u": "u", "m": "m", "k": "k", "meg": "M", "g": "G"}
SCALES = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9}
GROUPS = [("locked", "Locked rows"), ("project", "Project rows"), ("stretch", "Stretch rows")]
WIDTHS = [30, 18, 8, 8, 8, 5, 11, 10]
CONDITION_ORDER = ["vdd", "iload", "temp"]
HEADER = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Netlist"]


class DatasheetError(Exception):
    pass


@dataclass
class Value:
    corner: str
    conditions: dict
    sample: int | None
    value: float
    netlist: str


@dataclass
class Row:
    name: str
    about: str
    unit: str
    low: float | None
    high: float | None
    group: str
    values: list = field(default_factory=list)


# CONFIGURATION

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such configuration file")
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not readable as TOML ({error})")


def load_configuration(path, root):
    """Corners, rows and drawn cells of a signoff configuration and the files that it includes."""
    corners, rows, drawn = {}, {}, []
    library_cells = []

    def visit(file, seen):
        if file in seen:
            raise DatasheetError(f"{file}: included twice")
        seen = seen | {file}
        data = read_toml(file)
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            visit(root / name, seen)

        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        library = data.get("library", {})
        library_cells.extend(library.get("cells", []))
        if any(key in library for key in ("layout", "extracted", "parasitics", "netlist")):
            drawn.extend(library.get("cells", []))
        for cell in data.get("cell", []):
            if any(key in cell for key in ("layout", "extracted", "parasitics", "netlist")):
                drawn.append(cell["name"])

        for spec in data.get("spec", []):
            name = spec.get("name")
            if not name:
                raise DatasheetError(f"{file}: a [[spec]] row has no name")
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"{file}: row {name} has neither min nor max")
            if spec.get("stretch"):
                group = "stretch"
            elif file.name.endswith(".limits.toml"):
                group = "locked"
            else:
                group = "project"
            rows[name] = Row(name, spec.get("about", ""), spec.get("unit", ""), spec.get("min"), spec.get("max"), group)

    visit(Path(path), frozenset())
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] defined")
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] row defined")
    for row in rows.values():
        if row.unit not in UNITS:
            raise DatasheetError(f"{path}: row {row.name} has the unknown unit {row.unit!r}")
    return corners, rows, list(dict.fromkeys(drawn)), list(dict.fromkeys(library_cells))


# VALUES

def parse_where(where, corners, line):
    tokens = where.split()
    if not tokens or tokens[0] not in corners:
        raise DatasheetError(f"line {line}: where {where!r} does not start with a configured corner")
    conditions, sample = {}, None
    position = 1
    while position < len(tokens):
        token = tokens[position]
        if token == "sample" and position + 1 < len(tokens) and tokens[position + 1].isdigit():
            sample = int(tokens[position + 1])
            position += 2
            continue
        name, equals, setting = token.partition("=")
        if not (name and equals and setting):
            raise DatasheetError(f"line {line}: where {where!r} has the unreadable part {token!r}")
        conditions[name] = setting
        position += 1
    return tokens[0], conditions, sample


def read_values(path, corners, rows):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such values file")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None:
            raise DatasheetError(f"{path}: empty file, no header")
        missing = [column for column in COLUMNS if column not in reader.fieldnames]
        if missing:
            raise DatasheetError(f"{path}: header lacks the columns {', '.join(missing)}")

        seen = set()
        count = 0
        for record in reader:
            line = reader.line_num
            if None in record or any(record[column] is None for column in COLUMNS):
                raise DatasheetError(f"{path}: line {line} does not have the header's {len(reader.fieldnames)} fields")
            name = record["row"]
            if name not in rows:
                raise DatasheetError(f"{path}: line {line}: row {name!r} is not defined in the configuration")
            row = rows[name]
            if record["unit"] not in UNITS:
                raise DatasheetError(f"{path}: line {line}: unknown unit {record['unit']!r}")
            if record["unit"] != row.unit:
                raise DatasheetError(f"{path}: line {line}: unit {record['unit']!r} of row {name} "
                                     f"differs from the configured {row.unit!r}")
            if record["netlist"] not in NETLISTS:
                raise DatasheetError(f"{path}: line {line}: unknown netlist {record['netlist']!r}")
            try:
                number = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}: line {line}: value {record['value']!r} is not a number")
            if not math.isfinite(number):
                raise DatasheetError(f"{path}: line {line}: value {record['value']!r} is not finite")
            if (name, record["where"]) in seen:
                raise DatasheetError(f"{path}: line {line}: row {name} at {record['where']!r} appears twice")
            seen.add((name, record["where"]))

            try:
                corner, conditions, sample = parse_where(record["where"], corners, line)
            except DatasheetError as error:
                raise DatasheetError(f"{path}: {error}")
            row.values.append(Value(corner, conditions, sample, number, record["netlist"]))
            count += 1
    if count == 0:
        raise DatasheetError(f"{path}: header only, no values")


# FIGURES

def typical_corner(corners):
    typical = [name for name, corner in corners.items() if corner.get("process") == "tt"]
    if len(typical) != 1:
        raise DatasheetError(f"expected exactly one corner of process tt, found {len(typical)}")
    if "vdd" not in corners[typical[0]]:
        raise DatasheetError(f"corner {typical[0]} has no vdd")
    return typical[0]


def typical(row, corner):
    at_corner = [value for value in row.values if value.corner == corner["name"]]
    nominal = [value.value for value in at_corner
               if value.sample is None and math.isclose(magnitude(value.conditions.get("vdd", str(corner["vdd"]))), corner["vdd"])]
    if len(nominal) == 1:
        return nominal[0]
    if at_corner:
        return statistics.median(value.value for value in at_corner)
    return None


def met(row):
    return all((row.low is None or value.value >= row.low) and (row.high is None or value.value <= row.high)
               for value in row.values)


# TEXT

def escape(text):
    return re.sub(r"([\\*`_|])", r"\\\1", text)


def cell_text(text):
    text = escape(text)
    # A leading dash or a cell of punctuation alone would read as a list or a section adornment.
    return "\\" + text if text and (text[0] in "-+#" or not any(character.isalnum() for character in text)) else text


def figure(number):
    if number is None:
        return ""
    if number == 0:
        return "0"
    text = f"{number:.4g}"
    mantissa, exponent, power = text.partition("e")
    return f"{mantissa}e{int(power)}" if exponent else text


def limit_number(number):
    return f"{number:g}"


def limit_text(row):
    if row.low is not None and row.high is not None:
        text = f"{limit_number(row.low)} to {limit_number(row.high)}"
    elif row.low is not None:
        text = f"≥ {limit_number(row.low)}"
    else:
        text = f"≤ {limit_number(row.high)}"
    if row.values and not met(row):
        text += ", missed"
    return text


def short_about(row):
    if not row.about:
        return ""
    about = row.about.split(". ")[0].rstrip(".")
    return re.sub(r"\s*\((transistors|extracted core|schematic)\)$", "", about)


def spice_number(setting):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", setting, re.I)
    if not match:
        return None
    try:
        mantissa = float(match.group(1))
    except ValueError:
        return None
    return mantissa, SPICE_PREFIXES[match.group(2).lower()] if match.group(2) else ""


def quantity(setting, base):
    number = spice_number(setting)
    return f"{number[0]:g} {number[1]}{base}" if number else setting


def magnitude(setting):
    number = spice_number(setting)
    return number[0] * SCALES[number[1]] if number else math.inf


def listing(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def condition_lines(row, corners):
    present = [name for name in corners if any(value.corner == name for value in row.values)]
    lines = ["every corner" if len(present) == len(corners) else listing(present)]

    keys = list(dict.fromkeys(key for value in row.values for key in value.conditions))
    keys.sort(key=lambda key: CONDITION_ORDER.index(key) if key in CONDITION_ORDER else len(CONDITION_ORDER))
    for key in keys:
        settings = list(dict.fromkeys(value.conditions[key] for value in row.values if key in value.conditions))
        settings.sort(key=magnitude)
        if key == "vdd":
            lines.append(f"VIN {listing(settings)} V")
        elif key == "iload":
            lines.append(f"load {listing([quantity(setting, 'A') for setting in settings])}")
        elif key == "temp":
            lines.append(f"{listing(settings)} C")
        else:
            lines.append(f"{key} {listing(settings)}")

    samples = {value.sample for value in row.values if value.sample is not None}
    if samples:
        lines.append(f"{len(samples)} mismatch seeds")
    return lines


def netlist_label(row, drawn):
    if not row.values:
        return "not measured"
    labels = []
    for netlist in dict.fromkeys(value.netlist for value in row.values):
        if netlist == "schematic":
            labels.append("core extracted" if drawn else "schematic")
        else:
            labels.append("extracted")
    return ", ".join(dict.fromkeys(labels))


def render(run, corners, rows, drawn, library_cells):
    typical_name = typical_corner(corners)
    corner = corners[typical_name]
    lines = [
        f".. Generated by tools/datasheet.py from signoff's values.csv of the {run}. It must not be edited by "
        f"hand, run make datasheet instead. Typical is the value at {typical_name} without mismatch at VIN {corner['vdd']:g} V, "
        f"or the median at {typical_name} where there are several or none.",
        "",
        f"The figures are those of the {escape(run)}, given to four significant figures. Minimum and "
        f"maximum are taken over every corner, condition and mismatch seed of a row. Typical is the "
        f"value at {typical_name} without mismatch at the corner's VIN of {corner['vdd']:g} V where a row "
        f"has exactly one such value, and otherwise the median of the row's values at {typical_name}.",
    ]

    labels = {netlist_label(row, drawn) for row in rows.values()}
    if "core extracted" in labels:
        others = [cell for cell in library_cells if cell not in drawn]
        sentence = (f"In the netlist column, core extracted means that {listing(drawn)} were simulated from "
                    f"their extracted layouts")
        sentence += f" and {listing(others)} from their schematics." if others else "."
        lines += ["", escape(sentence)]
    if "extracted" in labels:
        lines += ["", "Extracted means that every block was simulated from its extracted layout."]
    if "not measured" in labels:
        lines += ["", "A row marked not measured has no value in the run."]

    for group, title in GROUPS:
        members = [row for row in rows.values() if row.group == group]
        if not members:
            continue
        lines += ["", title, "~" * len(title), "", ".. list-table::", "   :header-rows: 1",
                  "   :widths: " + " ".join(str(width) for width in WIDTHS), ""]
        lines.append("   * - " + HEADER[0])
        lines += [f"     - {heading}" for heading in HEADER[1:]]

        for row in members:
            numbers = [value.value for value in row.values]
            about = short_about(row)
            lines.append(f"   * - ``{row.name}``")
            if about:
                lines += ["", f"       {cell_text(about)}"]
            conditions = condition_lines(row, corners) if row.values else []
            if conditions:
                lines.append(f"     - | {escape(conditions[0])}")
                lines += [f"       | {escape(text)}" for text in conditions[1:]]
            else:
                lines.append("     -")
            cells = [
                figure(min(numbers)) if numbers else "",
                figure(typical(row, corner)) if numbers else "",
                figure(max(numbers)) if numbers else "",
                row.unit,
                limit_text(row),
                netlist_label(row, drawn),
            ]
            lines += [f"     - {cell_text(text)}".rstrip() for text in cells]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py")
    parser.add_argument("values", help="values.csv of a signoff run")
    parser.add_argument("--config", default="signoff/funnel_sink.toml")
    parser.add_argument("--root", default=".", help="the project's root, against which includes are read")
    parser.add_argument("--run", required=True, help="the run that wrote the values, as it is to be named")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if not args.run.strip():
            raise DatasheetError("--run must name the run")
        corners, rows, drawn, library_cells = load_configuration(Path(args.root) / args.config, Path(args.root))
        read_values(args.values, corners, rows)
        text = render(args.run.strip(), corners, rows, drawn, library_cells)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # Written through a temporary file, so a failed run leaves the last table in place.
    out = Path(args.out)
    temporary = out.with_name(out.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
