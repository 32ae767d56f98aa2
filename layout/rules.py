import math
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
DIGISUB = (60, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# RULES
LU_B_REACH = 20.0  # um, LU.b
WIDE_SPACE = [  # kit rule, layer, wider than, run above, space (um)
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
]
for number, layer in enumerate((METAL2, METAL3, METAL4, METAL5), start=2):
    WIDE_SPACE += [
        (f"M{number}.e", layer, 0.39, 1.0, 0.24),
        (f"M{number}.f", layer, 10.0, 10.0, 0.6),
    ]
WIDE_SPACE.append(("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0))

DISC_VERTICES = 128
RESOLUTION = 0.01  # um, of the worst tie distance


def region(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disc(radius):
    # Vertices are truncated toward the centre, so the disc never reaches past its radius.
    points = []
    for k in range(DISC_VERTICES):
        angle = 2 * math.pi * k / DISC_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def lu_b(cell):
    """Violating N+ areas, their places and the farthest distance from N+ to a tie (um)."""
    dbu = cell.layout().dbu
    activ = region(cell, ACTIV)
    psd = region(cell, PSD)
    digisub = region(cell, DIGISUB)

    # N+ and tie as the kit's deck derives them
    pwell = db.Region(cell.bbox()) - region(cell, PWELL_BLOCK) - region(cell, NWELL)
    pwell -= digisub - digisub.sized(-round(0.001 / dbu))
    n_plus = ((activ - psd - region(cell, NSD_BLOCK)) & pwell).merged()
    ties = activ & psd & pwell

    if n_plus.is_empty():
        return 0, [], None
    if ties.is_empty():
        return n_plus.count(), [area.bbox().center() for area in n_plus.each()], math.inf

    # The kit's LU.b grows the tie in octagon steps and passes an N+ area that touches
    # the grown tie at all. Every part is held to a Euclidean 20 um here, which is stricter.
    def beyond(distance):
        return n_plus - ties.minkowski_sum(disc(distance))

    outside = n_plus.interacting(beyond(round(LU_B_REACH / dbu)))

    # farthest distance by bisection
    low, high = 0, 2 * round(math.hypot(cell.bbox().width(), cell.bbox().height())) + 1
    while (high - low) * dbu > RESOLUTION:
        middle = (low + high) // 2
        if beyond(middle).is_empty():
            high = middle
        else:
            low = middle
    return outside.count(), [area.bbox().center() for area in outside.each()], high * dbu


def wide_space(cell):
    """Violations, their places and the least margin found within twice each rule's space."""
    dbu = cell.layout().dbu
    violations = []
    worst = None
    for rule, layer, width, run, space in WIDE_SPACE:
        metal = region(cell, layer)
        if metal.is_empty():
            continue
        lines = metal - region(cell, IND) if layer == TOPMETAL2 else metal

        # wide part, opened as the kit's deck does
        half = round(width / 2 / dbu)
        wide = lines.sized(-half).sized(half)

        # Shielding is off, because the coincident edges of a line and its own wide part
        # would hide the space between two wide lines (the kit's deck misses that case).
        pairs = metal.separation_check(
            wide, round(2 * space / dbu), False, db.Region.Euclidian, None,
            round((run + 0.001) / dbu), None, False)

        close = db.EdgePairs()
        for pair in pairs.each():
            distance = pair.distance() * dbu
            if worst is None or distance - space < worst[0] - worst[2]:
                worst = (distance, rule, space)
            if pair.distance() < round(space / dbu):
                close.insert(pair)
        for marker in close.polygons().merged().each():
            violations.append((rule, marker.bbox().center()))
    return violations, worst


def report(cell):
    """Prints the figures of one top cell, and returns its count of violations."""
    name = cell.name
    dbu = cell.layout().dbu

    # LU.b
    areas, places, farthest = lu_b(cell)
    for place in places:
        print(f"{name} LU.b N+ area beyond {LU_B_REACH:g} um of a substrate tie at "
              f"({place.x * dbu:.2f}, {place.y * dbu:.2f})")
    print(f"{name} lu_b_violations = {areas}")
    if farthest is None:
        print(f"{name} lu_b_worst_um = none (no N+ area outside a well)")
    elif math.isinf(farthest):
        print(f"{name} lu_b_worst_um = inf (no substrate tie)")
    else:
        print(f"{name} lu_b_worst_um = {farthest:.2f}")

    # wide-line space
    violations, worst = wide_space(cell)
    for rule, place in violations:
        print(f"{name} {rule} space at ({place.x * dbu:.3f}, {place.y * dbu:.3f})")
    print(f"{name} wide_space_violations = {len(violations)}")
    if worst is None:
        print(f"{name} wide_space_worst_um = none (no wide line within twice its space)")
    else:
        distance, rule, space = worst
        print(f"{name} wide_space_worst_um = {distance:.3f} ({rule}, limit {space:g})")

    return areas + len(violations)


def main(paths):
    if not paths:
        print("usage: rules.py GDS ...", file=sys.stderr)
        return 2

    errors = []
    violations = 0
    for path in paths:
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            errors.append(str(error))
            continue
        if not layout.top_cells():
            errors.append(f"{path}: no top cell")
        for cell in layout.top_cells():
            if cell.bbox().empty():
                errors.append(f"{path}: top cell {cell.name} has no shapes")
            else:
                violations += report(cell)

    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    if errors:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
