import atexit
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes preprocessed copies of its modules under fixed names in the
# temporary folder and removes them after loading, so two draws side by side (the copies of
# the planted faults are built at once) delete each other's files. Each draw has its own folder.
tempfile.tempdir = tempfile.mkdtemp(prefix="funnel-sink-draw-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python", KIT + "/sg13g2_pycell_lib"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUT = "build/layout"

# DEVICES
# MOS: kind, drain, gate, source, total w, l, fingers (um). Bulks are vss (n) and vin (p).

OTA = {
    "XM0": ("n", "tail", "nbias", "vss", 40, 2, 40),
    "XM1": ("n", "gate", "vref", "tail", 10, 1, 2),
    "XM2": ("n", "mir", "vfb", "tail", 10, 1, 2),
    "XM3": ("p", "mir", "mir", "vin", 8, 2, 4),
    "XM4": ("p", "gate", "mir", "vin", 8, 2, 4),
    "XM5": ("p", "copy", "mir", "vin", 4, 2, 2),
    "XMIP": ("p", "enable_n", "disable", "vin", 1, 0.5, 1),
    "XMIN": ("n", "enable_n", "disable", "vss", 0.5, 0.6, 1),
    "XMPG": ("p", "gate", "enable_n", "vin", 20, 0.5, 4),
    "XMPM": ("p", "mir", "enable_n", "vin", 1, 0.5, 1),
}

TRTE = {
    "XMI0": ("n", "trte_in", "trte_in", "vss", 3, 6, 2),
    "XMI1": ("n", "hi", "trte_in", "vss", 3, 6, 2),
    "XMI2": ("n", "lo", "trte_in", "vss", 3, 6, 2),
    "XMI3": ("n", "hs", "trte_in", "vss", 3, 6, 2),
    "XMT1": ("p", "hi", "pbias", "vin", 12, 4, 3),
    "XMT2": ("p", "lo", "pbias", "vin", 4, 4, 1),
    "XMT3": ("p", "hs", "pbias", "vin", 12, 4, 3),
    "XMPHU": ("p", "hi", "hi", "vin", 0.5, 1, 1),
    "XMUS": ("p", "pullup", "pbias", "vin", 28, 1, 7),
    "XMUW": ("p", "gate", "hi", "pullup", 100, 0.5, 20),
    "XMED": ("p", "edge", "edge", "vin", 1, 1, 1),
    "XMEB": ("n", "edge", "nbias", "vss", 1, 2, 1),
    "XMUE": ("p", "pullup", "edge", "vin", 16, 1, 4),
    "XMA": ("p", "rail", "rail", "vin", 1, 1, 1),
    "XMR": ("p", "fallref", "fallref", "rail", 2, 1, 1),
    "XMRB": ("n", "fallref", "nbias", "vss", 1, 2, 1),
    "XMF": ("p", "fall", "fallref", "edge", 1, 1, 1),
    "XMFK": ("n", "fall", "nbias", "vss", 1, 2, 1),
    "XMFD": ("n", "fall", "fall", "vss", 1, 1, 1),
    "XMLF": ("n", "gate", "fall", "vss", 16, 1, 4),
    "XMPH": ("p", "hs", "hs", "vin", 1, 0.5, 1),
    "XMIS": ("p", "starve", "pbias", "vin", 12, 1, 2),
    "XMIW": ("p", "mng", "hs", "starve", 12, 0.5, 3),
    "XMD": ("n", "mng", "mng", "vss", 1, 1, 1),
    "XMK": ("n", "mng", "nbias", "vss", 1, 2, 1),
    "XMN": ("n", "vout", "mng", "vss", 40, 1, 40),
    "XMLWA": ("n", "gate", "lo", "pulldowna", 2, 0.6, 1),
    "XMLSA": ("n", "pulldowna", "nbias", "vss", 110, 2, 11),
    "XMLSB": ("n", "gate", "nbias", "pulldownb", 110, 2, 11),
    "XMLWB": ("n", "pulldownb", "lo", "vss", 4, 0.6, 1),
    "XMHP": ("p", "enable", "disable", "vin", 1, 0.5, 1),
    "XMHN": ("n", "enable", "disable", "vss", 1, 0.6, 1),
    "XMHH": ("p", "hi", "enable", "vin", 1, 0.5, 1),
    "XMHS": ("p", "hs", "enable", "vin", 1, 0.5, 1),
    "XMHL": ("n", "lo", "disable", "vss", 1, 0.6, 1),
    "XMHT": ("n", "trte_in", "disable", "vss", 1, 0.6, 1),
    "XMHE": ("p", "edge", "enable", "vin", 1, 0.5, 1),
    "XMHF": ("n", "fall", "disable", "vss", 1, 0.6, 1),
    "XMHM": ("n", "mng", "disable", "vss", 1, 0.6, 1),
}

# MIM: top plate, bottom plate, w, l. Rz: plus, minus, w, l.
TRTE_MIMS = [("pbias", "vin", 36, 36), ("edge", "vss", 36, 36)]  # XCP, XCE
COMP_CC = ("cz", "vout", 30, 30)  # 9 units
COMP_CFF_G = ("gate", "vout", 30, 30)  # 13 units
COMP_CFF_T = ("trte_in", "vout", 18, 18)
COMP_RZ = ("gate", "cz", 1, 77)

# PLACEMENT
# Rows run bottom to top. "XM0/4" is one of four equal parts of XM0, and "~XM1/2" is a
# shorted dummy of that size on the row's rail. Each row's channel lists its tracks in order.
# The mirrors of fs_ota (XM3 to XM5) and of fs_trte (XMI0 to XMI3) fill two rows each, the
# second in the reverse order of the first. The parts of every device are then placed
# point-symmetric about the centre of the two rows, where the diode's centroid lies too.

OTA_ROWS = [
    ("XM0/4", "vss nbias tail"),
    ("XM0/4", "vss nbias tail"),
    ("XM0/4", "vss nbias tail"),
    ("XM0/4", "vss nbias tail"),
    ("~XM1/2 XM1/2 XM2/2 XM2/2 XM1/2 ~XM1/2 XMIN", "vss tail vref vfb gate mir disable enable_n"),
    ("~XM3/4 XM4/4 XM3/4 XM5/2 XM4/4 XM3/4 ~XM3/4 XMPM XMIP XMPG", "vin mir gate copy enable_n disable"),
    ("~XM3/4 XM3/4 XM4/4 XM5/2 XM3/4 XM4/4 ~XM3/4", "vin mir gate copy"),
]
OTA_SPINES = "vss vin nbias tail gate mir copy disable enable_n"
OTA_PROBES = "tail mir"

TRTE_ROWS = [
    ("XMN/2 XMD XMK XMHM", "vss mng vout disable nbias"),
    ("XMN/2 XMHN XMHT", "vss mng vout enable disable trte_in"),
    ("XMLSA XMEB XMRB XMFK", "vss nbias pulldowna edge fallref fall"),
    ("XMLSB XMFD XMLF XMHF", "vss nbias pulldownb gate fall disable"),
    ("XMLWA XMLWB", "gate pulldowna pulldownb vss lo"),
    ("~XMI0/2 XMI1/2 XMI0/2 XMI2/2 XMI3/2 ~XMI0/2 XMHL", "hi hs trte_in disable vss lo"),
    ("~XMI0/2 XMI3/2 XMI2/2 XMI0/2 XMI1/2 ~XMI0/2", "hi hs trte_in vss lo"),
    ("~XMT2 XMT1/3 XMT3/3 XMT3/3 XMT2 XMT1/3 XMT1/3 XMT3/3 ~XMT2", "hs hi pbias vin lo"),
    ("XMUS XMUE XMUW XMED", "vin pbias edge pullup gate hi"),
    ("XMA XMR XMF XMHE", "vin rail fallref edge fall enable"),
    ("XMPHU XMPH XMIS XMIW XMHP XMHH XMHS", "vin hi hs pbias starve mng enable disable"),
]
TRTE_SPINES = "lo vss vout mng nbias disable enable trte_in pulldowna pulldownb gate edge fall fallref hi hs pbias vin"
TRTE_PROBES = "hi hs lo mng"

# MIM array of fs_comp, top row first: C is Cc, G is Cff_g, T is Cff_t
COMP_ARRAY = [
    "GGGGG.",
    "GGGGGG",
    "CCCCGG",
    "CCCCCT",
]
COMP_PORTS = {"gate": "G", "trte_in": "T"}  # port labels on the top plate of the last such unit

# RULES (um)
TRACK = 0.8
SPINE = 0.6
SLOT_GAP = 0.6
MIM_GAP = 3.2

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
PIN_PURPOSE = 2
TEXT_PURPOSE = 25
METAL_NAMES = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5", "tm1": "TopMetal1"}


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, pcell, params, x, y):
        device = self.layout.create_cell(pcell, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))
        return device

    def via(self, name, x, y):
        below, above = {"via1": ("m1", "m2"), "via2": ("m2", "m3"), "via3": ("m3", "m4"), "via4": ("m4", "m5")}[name]
        self.box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(below, x - 0.145, y - 0.105, x + 0.145, y + 0.105)
        self.box(above, x - 0.145, y - 0.105, x + 0.145, y + 0.105)

    def stack(self, x, y):
        # The Metal2 island between the two vias is drawn to its minimum area (M2.d).
        self.via("via1", x, y)
        self.via("via2", x, y)
        self.box("m2", x - 0.24, y - 0.15, x + 0.24, y + 0.15)

    def kit_stack(self, bottom, top, x, y):
        params = {"b_layer": METAL_NAMES[bottom], "t_layer": METAL_NAMES[top]}
        self.place("via_stack", params, x, y)

    def label(self, layer, net, x, y, port=True):
        spec = (LAYERS[layer][0], PIN_PURPOSE if port else TEXT_PURPOSE)
        index = self.layout.layer(*spec)
        if port:
            self.cell.shapes(index).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.cell.shapes(index).insert(db.DText(net, db.DTrans(x, y)))


class Mos:
    """A kit MOS with a gate strap above, a source bar below and a drain strap across."""

    def __init__(self, table, token, rail):
        self.dummy = token.startswith("~")
        name, _, parts = token.lstrip("~").partition("/")
        kind, drain, gate, source, w, l, ng = table[name]
        parts = int(parts or 1)
        if ng % parts:
            sys.exit(f"draw: {name} has {ng} fingers, which do not split into {parts}")
        self.name, self.kind, self.l, self.ng = name, kind, l, ng // parts
        self.w = w / parts
        self.nets = {"d": drain, "g": gate, "s": source}
        if self.dummy:
            self.nets = {"d": rail, "g": rail, "s": rail}
        self.finger = self.w / self.ng
        self.pitch = l + 0.38
        self.width = max(0.3 + self.ng * self.pitch, 1.7)

    def draw(self, cell, x, y):
        finger, pitch = self.finger, self.pitch
        pcell = {"n": "nmosHV", "p": "pmosHV"}[self.kind]
        cell.place(pcell, {"w": f"{self.w:.4g}u", "l": f"{self.l:g}u", "ng": str(self.ng)}, x, y)
        stripes = [x + 0.15 + i * pitch for i in range(self.ng + 1)]
        left, right = x, x + self.width
        middle = y + finger / 2

        # gate strap
        cell.box("poly", x + 0.34, y + finger + 0.10, x + 0.34 + (self.ng - 1) * pitch + self.l, y + finger + 0.52)
        for i in range(self.ng):
            centre = x + 0.34 + i * pitch + self.l / 2
            cell.box("cont", centre - 0.08, y + finger + 0.29, centre + 0.08, y + finger + 0.45)
        cell.box("m1", left, y + finger + 0.22, right, y + finger + 0.52)

        # source bar
        for stripe in stripes[0::2]:
            cell.box("m1", stripe - 0.08, y - 0.40, stripe + 0.08, y)
        cell.box("m1", left, y - 0.70, right, y - 0.40)

        # drain strap
        for stripe in stripes[1::2]:
            cell.box("m1", stripe - 0.105, middle - 0.145, stripe + 0.105, middle + 0.145)
            cell.box("via1", stripe - 0.095, middle - 0.095, stripe + 0.095, middle + 0.095)
        cell.box("m2", left, middle - 0.13, right, middle + 0.13)

        # riser feet
        self.feet = {
            "s": (left + 0.25, y - 0.55),
            "g": ((left + right) / 2, y + finger + 0.37),
            "d": (right - 0.25, middle),
        }
        cell.stack(*self.feet["s"])
        cell.stack(*self.feet["g"])
        cell.via("via2", *self.feet["d"])
        self.top = y + finger + 0.52


def mos_cell(layout, name, table, rows, spines, probes, ports, mims=()):
    cell = Cell(layout, name)
    y = 0.0
    channels = []
    right_edge = 0.0

    for devices, tracks in rows:
        tokens = devices.split()
        kind = None
        for token in tokens:
            kind = kind or table[token.lstrip("~").partition("/")[0]][0]
        rail = "vss" if kind == "n" else "vin"
        row = [Mos(table, token, rail) for token in tokens]
        if any(mos.kind != kind for mos in row):
            sys.exit(f"draw: {name} row '{devices}' mixes NMOS and PMOS")
        width = sum(mos.width for mos in row) + SLOT_GAP * (len(row) - 1)
        tallest = max(mos.finger for mos in row)

        # substrate or well tie
        if kind == "n":
            tie_bottom = y + 0.3
            cell.place("ptap1", {"w": f"{width + 1.6:.3f}u", "l": "0.78u"}, -1.6, tie_bottom)
            foot = (-1.0, tie_bottom + 0.39)
            base = tie_bottom + 0.78 + 1.2
            well_top = None
        else:
            tie_bottom = y + 0.9
            cell.place("ntap1", {"w": f"{width + 1.6:.3f}u", "l": "1u"}, -1.6, tie_bottom)
            foot = (-1.0, tie_bottom + 0.5)
            base = tie_bottom + 1.0 + 1.0
            well_top = base + tallest + 0.8
        cell.stack(*foot)

        # devices
        x = 0.0
        for mos in row:
            mos.draw(cell, x, base)
            x += mos.width + SLOT_GAP
        top = max(mos.top for mos in row)
        cell.box("tgo", -2.3, tie_bottom - 0.6, width + 0.8, (well_top or top + 0.3))
        if kind == "p":
            cell.box("nwell", -2.3, y, width + 0.8, well_top)
            cell.box("psd", -0.18, base - 0.4, width + 0.18, base + tallest + 0.4)
        right_edge = max(right_edge, width + 0.8)

        # channel
        names = tracks.split()
        bottom = (well_top or top) + 0.6
        levels = {net: bottom + 0.3 + k * TRACK for k, net in enumerate(names)}
        reach = {net: [] for net in names}
        feet = [(rail, foot)] + [(mos.nets[t], mos.feet[t]) for mos in row for t in "sgd"]
        for net, (fx, fy) in feet:
            if net not in levels:
                sys.exit(f"draw: {name} has no track for {net} above row '{devices}'")
            cell.box("m3", fx - 0.1, fy - 0.105, fx + 0.1, levels[net] + 0.105)
            cell.via("via2", fx, levels[net])
            reach[net].append(fx)
        channels.append((levels, reach))
        y = bottom + TRACK * len(names) + 1.0

    # spines and tracks
    spine_x = {net: right_edge + 1.0 + k * SPINE for k, net in enumerate(spines.split())}
    for levels, reach in channels:
        for net, level in levels.items():
            xs = reach[net] + ([spine_x[net]] if net in spine_x else [])
            if len(xs) < 2 and net not in ports:
                sys.exit(f"draw: {name} track {net} at {level:.2f} connects nothing")
            cell.box("m2", min(xs) - 0.15, level - 0.1, max(max(xs), min(xs) + 0.5) + 0.15, level + 0.1)
            if net in spine_x:
                cell.via("via2", spine_x[net], level)

    # MIMs above the rows, their plates reached on Metal4 from the spines
    extra = {}
    y0 = y + 1.0
    for top, bottom, w, l in mims:
        x0 = min(spine_x.values()) - 4.0 - w
        cell.place("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, x0, y0)
        for net, level, metal in ((bottom, y0 + 4.0, "m5"), (top, y0 + 10.0, "tm1")):
            extra[net] = max(extra.get(net, level), level)
            cell.via("via3", spine_x[net], level)
            cell.box("m4", x0 + w + 2.0, level - 0.15, spine_x[net] + 0.145, level + 0.15)
            cell.kit_stack("m4", metal, x0 + w + 2.0, level)
            cell.box(metal, x0 + w - 3.0, level - 1.0, x0 + w + 2.0, level + 1.0)
        y0 += l + 4.0

    for net, x in spine_x.items():
        levels = [channel[0][net] for channel in channels if net in channel[0]]
        if not levels:
            sys.exit(f"draw: {name} spine {net} meets no track")
        levels += [extra[net]] if net in extra else []
        cell.box("m3", x - 0.1, min(levels) - 0.4, x + 0.1, max(levels) + 0.4)
    for net in {n for levels, _ in channels for n in levels} - set(spine_x):
        if sum(net in levels for levels, _ in channels) > 1:
            sys.exit(f"draw: {name} net {net} lies in several channels without a spine")

    # labels
    for net in ports + probes.split():
        port = net in ports
        if net in spine_x:
            levels = [channel[0][net] for channel in channels if net in channel[0]]
            cell.label("m3", net, spine_x[net], max(levels), port)
        else:
            levels, reach = next(channel for channel in channels if net in channel[0])
            cell.label("m2", net, min(reach[net]), levels[net], port)
    return cell


def comp_cell(layout):
    cell = Cell(layout, "fs_comp")
    kinds = {"C": COMP_CC, "G": COMP_CFF_G, "T": COMP_CFF_T}
    rows = len(COMP_ARRAY)
    slot = max(unit[2] for unit in kinds.values())
    pitch = slot + MIM_GAP
    plates = {}

    # MIM units, bottom plates joined on Metal5
    for r, line in enumerate(COMP_ARRAY):
        for c, symbol in enumerate(line):
            if symbol == ".":
                continue
            top, bottom, w, l = kinds[symbol]
            x = c * pitch + (slot - w) / 2
            y = (rows - 1 - r) * pitch + (slot - l) / 2
            cell.place("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, x, y)
            plates[(r, c)] = (symbol, x, y, w, l)

    for (r, c), (symbol, x, y, w, l) in plates.items():
        cx, cy = x + w / 2, y + l / 2
        for dr, dc in ((0, 1), (1, 0)):
            other = plates.get((r + dr, c + dc))
            if other is None:
                continue
            ox, oy = other[1] + other[3] / 2, other[2] + other[4] / 2
            if dc:
                cell.box("m5", cx, cy - 1.5, ox, cy + 1.5)
            else:
                cell.box("m5", cx - 1.5, cy, cx + 1.5, oy)
            if kinds[other[0]][0] == kinds[symbol][0]:
                if dc:
                    cell.box("tm1", cx, cy - 2.0, ox, cy + 2.0)
                else:
                    cell.box("tm1", cx - 2.0, cy, cx + 2.0, oy)

    # Rz beside the array, gate end up
    plus, minus, w, l = COMP_RZ
    rz_x, rz_y = -8.0, 8.0
    cell.place("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": "0"}, rz_x, rz_y)
    ends = {minus: rz_y - 0.28, plus: rz_y + l + 0.28}
    for net, end in ends.items():
        outward = -1 if net == minus else 1
        stack_y = end + outward * 1.6
        cell.box("m1", rz_x + 0.02, end, rz_x + w - 0.02, stack_y)
        cell.kit_stack("m1", "tm1", rz_x + w / 2, stack_y)
        target = next((r, c) for (r, c), unit in sorted(plates.items(), key=lambda item: item[0][1])
                      if kinds[unit[0]][0] == net and unit[2] <= stack_y <= unit[2] + unit[4])
        _, ux, _, uw, _ = plates[target]
        cell.box("tm1", rz_x + w / 2 - 0.82, stack_y - 2.0, ux + uw / 2, stack_y + 2.0)

    # substrate tie for Rz
    cell.place("ptap1", {"w": "2u", "l": "2u"}, rz_x - 4.0, rz_y)
    cell.label("m1", "vss", rz_x - 3.0, rz_y + 1.0)

    # ports
    for net, symbol in COMP_PORTS.items():
        _, x, y, w, l = plates[max(key for key, unit in plates.items() if unit[0] == symbol)]
        cell.label("tm1", net, x + w / 2, y + l / 2)
    _, x, y, w, l = plates[(rows - 1, 0)]
    cell.label("m5", "vout", x - 0.3, y + l / 2)
    return cell


def main():
    os.makedirs(OUT, exist_ok=True)
    drawn = {
        "fs_comp": comp_cell,
        "fs_ota": lambda layout: mos_cell(layout, "fs_ota", OTA, OTA_ROWS, OTA_SPINES, OTA_PROBES,
                                          "vin vss vref vfb nbias disable gate copy".split()),
        "fs_trte": lambda layout: mos_cell(layout, "fs_trte", TRTE, TRTE_ROWS, TRTE_SPINES, TRTE_PROBES,
                                           "vin vss vout gate trte_in nbias pbias disable mng".split(), TRTE_MIMS),
    }
    for name, build in drawn.items():
        layout = db.Layout()
        layout.dbu = 0.001
        build(layout)
        layout.write(os.path.join(OUT, f"{name}.gds"))


if __name__ == "__main__":
    main()
