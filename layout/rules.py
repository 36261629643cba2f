# ==========================================================================
# rules.py: latch-up tie reach and wide-metal spacing on a GDS
# ==========================================================================

import math
import sys

import klayout.db as db

# --------------------------------------------------------------------------
# Layers and limits
# --------------------------------------------------------------------------

ACTIV       = (1, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH    = 20.0
CIRCLE_SIDES = 256

# Width above, parallel run above, least space (um)
LOWER_METAL = [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]
WIDE_RULES = [
    ("Metal1",    (8, 0),   [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)]),
    ("Metal2",    (10, 0),  LOWER_METAL),
    ("Metal3",    (30, 0),  LOWER_METAL),
    ("Metal4",    (50, 0),  LOWER_METAL),
    ("Metal5",    (67, 0),  LOWER_METAL),
    ("TopMetal2", (134, 0), [(5.0, 50.0, 5.00)]),
]

GDS_HEADER = b"\x00\x06\x00\x02"


class CannotRun(Exception):
    pass


# --------------------------------------------------------------------------
# Layout access
# --------------------------------------------------------------------------

def load(path, top_name):
    try:
        with open(path, "rb") as stream:
            start = stream.read(4)
    except OSError as error:
        raise CannotRun(f"cannot read {path}: {error.strerror}")

    # KLayout guesses the format from the content, so a stray text file
    # could load as another format. Only GDS is accepted.
    if start != GDS_HEADER:
        raise CannotRun(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}")

    if top_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = " ".join(sorted(cell.name for cell in tops)) or "none"
            raise CannotRun(f"{path} has top cells {names}, name one")
        return layout, tops[0]

    cell = layout.cell(top_name)
    if cell is None:
        raise CannotRun(f"{path} has no cell {top_name}")
    return layout, cell


def shapes(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def dbu(layout, value):
    return int(round(value / layout.dbu))


def position(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"


# --------------------------------------------------------------------------
# LU.b tie reach
# --------------------------------------------------------------------------

def segment_distance(point, edge):
    x, y = point.x, point.y
    x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = x2 - x1, y2 - y1
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length))
    return math.hypot(x - x1 - t * dx, y - y1 - t * dy)


def farthest_corner(nplus, ties):
    tie_edges = list(ties.edges().each())
    worst, where = -1.0, None
    for polygon in nplus.each():
        for point in polygon.each_point_hull():
            distance = min(segment_distance(point, edge) for edge in tie_edges)
            if distance > worst:
                worst, where = distance, point
    return worst, where


def latchup(layout, regions):
    activ = regions[ACTIV]
    psd = regions[PSD]
    nsd_block = regions[NSD_BLOCK]
    no_pwell = regions[NWELL] + regions[PWELL_BLOCK]

    # N+ and P+ as the kit's deck derives them. Activ outside pSD and
    # nSD:block is N+ whatever nSD says, because N+ is the default implant,
    # and the channel under GatPoly stays in as the deck keeps it. The deck's
    # 1 nm DigiSub seam is left out, since it only splits the PWell into nets.
    nplus = activ - psd - nsd_block - no_pwell
    ties = (activ & psd) - no_pwell

    if nplus.is_empty():
        print("lu_b: no N+ Activ in the PWell, nothing to judge")
        print("lu_b_violations = 0")
        return 0

    if ties.is_empty():
        count = nplus.count()
        print(f"lu_b_violations = {count} farthest none (no substrate tie)")
        return count

    # The corners are truncated toward the centre, so the circle lies inside
    # the true reach. It can flag a point up to 3 nm short of the limit but
    # never pass one beyond it.
    radius = dbu(layout, TIE_REACH)
    angles = [2 * math.pi * k / CIRCLE_SIDES for k in range(CIRCLE_SIDES)]
    circle = db.Polygon([db.Point(int(radius * math.cos(a)), int(radius * math.sin(a))) for a in angles])
    reach = ties.minkowski_sum(circle)
    outside = (nplus - reach).merged()

    worst, where = farthest_corner(nplus, ties)
    print(f"lu_b_violations = {outside.count()} farthest {worst * layout.dbu:.3f} um"
          f" at {position(layout, where)}")
    return outside.count()


# --------------------------------------------------------------------------
# Wide-metal spacing
# --------------------------------------------------------------------------

def wide_space(layout, regions):
    count = 0
    worst = None
    for name, spec, rules in WIDE_RULES:
        metal = regions[spec]
        if metal.is_empty():
            print(f"wide_space: no {name}, nothing to judge")
            continue

        # A gap that breaks both rules of a metal counts once
        gaps = db.Region()
        for width, run, space in rules:

            # Sizing down and up by half the width keeps only the parts wider
            # than the width, since a part exactly that wide shrinks to nothing.
            half = dbu(layout, width) // 2
            wide = metal.sized(-half).sized(half)

            # Shielding is off. With it on, the line's own outline hides a wide
            # neighbour, so two wide lines facing each other pass at any space.
            # The kit's deck checks with shielding and misses that case.
            pairs = metal.separation_check(wide, dbu(layout, space), False, db.Metrics.Euclidian,
                                           None, dbu(layout, run) + 1, None, False)
            gaps += pairs.polygons()
            for pair in pairs.each():
                key = (pair.distance(), -space)
                if worst is None or key < worst[0]:
                    worst = (key, name, space, pair.bbox().center())
        count += gaps.merged().count()

    if worst is None:
        print("wide_space_violations = 0")
        return 0
    (distance, _), name, space, center = worst
    print(f"wide_space_violations = {count} worst {distance * layout.dbu:.3f} um on {name}"
          f" ({space:.3f} um required) at {position(layout, center)}")
    return count


# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

def main(arguments):
    if len(arguments) not in (1, 2):
        raise CannotRun("usage: rules.py GDS [TOPCELL]")
    layout, cell = load(arguments[0], arguments[1] if len(arguments) == 2 else None)

    layers = [ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK] + [spec for _, spec, _ in WIDE_RULES]
    regions = {spec: shapes(layout, cell, spec) for spec in layers}
    if all(region.is_empty() for region in regions.values()):
        raise CannotRun(f"cell {cell.name} holds no shape on Activ, the wells or the metals")

    print(f"rules: {arguments[0]} cell {cell.name}")
    violations = latchup(layout, regions)
    violations += wide_space(layout, regions)
    return 1 if violations else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CannotRun as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(2)
