import math

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)

# Every figure is in um. A line pair is (width, length, space), drawn as two vertical lines.
# An optional fourth value gives the second line its own width, and a fifth shifts it along
# the first, which shortens the run.
CLEAN = {
    "tie_in_nwell": False,
    "n_plus_right": 15.0,  # from the tie to the far edge of the N+ area
    "n_plus_left": None,
    "n_plus_strip": None,  # (near edge, far edge)
    "n_plus_diagonal": None,  # (distance, degrees) from the tie's corner to the far corner
    "well_n_plus_covered": True,  # N+ area 60 um from the tie, inside an NWell
    "metal1_wide": (0.5, 2.0, 0.25),
    "metal1_second": None,
    "metal1_narrow": (0.28, 5.0, 0.18),
    "metal2_narrow": (0.38, 5.0, 0.21),
    "metal3_very_wide": (10.5, 12.0, 0.7),
    "topmetal2_wide": (6.0, 60.0, 6.0),
    "inductor_over_topmetal2": False,
}

# PLACES
PAIR_ORIGINS = {
    "metal1_wide": (METAL1, 0.0, 30.0),
    "metal1_second": (METAL1, 10.0, 30.0),
    "metal1_narrow": (METAL1, 20.0, 30.0),
    "metal2_narrow": (METAL2, 0.0, 40.0),
    "metal3_very_wide": (METAL3, 0.0, 50.0),
    "topmetal2_wide": (TOPMETAL2, 0.0, 70.0),
}


def box(cell, layer, left, bottom, right, top):
    layout = cell.layout()
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def write(path, name="sample", **changes):
    unknown = set(changes) - set(CLEAN)
    if unknown:
        raise KeyError(f"unknown layout parameters {sorted(unknown)}")
    spec = {**CLEAN, **changes}

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    # substrate tie, 2 um square at the origin
    box(cell, ACTIV, 0, 0, 2, 2)
    box(cell, PSD, -0.2, -0.2, 2.2, 2.2)
    if spec["tie_in_nwell"]:
        box(cell, NWELL, -1, -1, 3, 3)

    # N+ areas, 2 um wide, level with the tie
    if spec["n_plus_right"] is not None:
        far = 2 + spec["n_plus_right"]
        box(cell, ACTIV, far - 2, 0, far, 2)
    if spec["n_plus_left"] is not None:
        far = -spec["n_plus_left"]
        box(cell, ACTIV, far, 0, far + 2, 2)
    if spec["n_plus_strip"] is not None:
        near, far = spec["n_plus_strip"]
        box(cell, ACTIV, 0, 2 + near, 2, 2 + far)

    if spec["n_plus_diagonal"] is not None:
        distance, degrees = spec["n_plus_diagonal"]
        right = 2 + distance * math.cos(math.radians(degrees))
        top = 2 + distance * math.sin(math.radians(degrees))
        box(cell, ACTIV, right - 0.2, top - 0.2, right, top)

    box(cell, ACTIV, 60, 0, 62, 2)
    if spec["well_n_plus_covered"]:
        box(cell, NWELL, 59, -1, 63, 3)

    # line pairs
    for key, (layer, x, y) in PAIR_ORIGINS.items():
        if spec[key] is None:
            continue
        pair = spec[key]
        width, length, space = pair[:3]
        other = pair[3] if len(pair) > 3 and pair[3] else width
        shift = pair[4] if len(pair) > 4 else 0.0
        box(cell, layer, x, y, x + width, y + length)
        box(cell, layer, x + width + space, y + shift, x + width + space + other, y + shift + length)

    if spec["inductor_over_topmetal2"]:
        box(cell, IND, -1, 69, 30, 131)

    layout.write(str(path))
    return path
