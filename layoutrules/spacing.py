import klayout.db as db

from .layers import METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2

METALX = (METAL2, METAL3, METAL4, METAL5)

# figure, layers, width above, run above, least space (um)
RULES = (
    ("spacing_m1_wide", (METAL1,), 0.3, 1.0, 0.22),
    ("spacing_m1_10um", (METAL1,), 10.0, 10.0, 0.6),
    ("spacing_mx_wide", METALX, 0.39, 1.0, 0.24),
    ("spacing_mx_10um", METALX, 10.0, 10.0, 0.6),
    ("spacing_tm2_wide", (TOPMETAL2,), 5.0, 50.0, 5.0),
)


def wide_edges(metal, half_width):
    wide = metal.sized(-half_width).sized(half_width) & metal
    return wide.edges() & metal.edges()


def markers(metal, width, run, space):
    # indexed copy of the metal for local look-ups
    scratch = db.Layout()
    shapes = scratch.create_cell("metal").shapes(scratch.layer())
    shapes.insert(metal)

    found = db.Region()
    for edge in wide_edges(metal, width // 2).each():
        start = edge.p1
        length = edge.length()
        along = ((edge.p2.x - start.x) / length, (edge.p2.y - start.y) / length)
        outward = (-along[1], along[0])  # polygon interiors lie right of their edges

        def point(t, s):
            return db.Point(round(start.x + along[0] * t + outward[0] * s),
                            round(start.y + along[1] * t + outward[1] * s))

        halo = db.Polygon([point(0, 0), point(length, 0), point(length, space), point(0, space)])
        near = [shape.polygon for shape in shapes.each_overlapping(halo.bbox())]
        if not near:
            continue

        for piece in (db.Region(halo) & db.Region(near)).each():
            offsets = [((p.x - start.x) * along[0] + (p.y - start.y) * along[1],
                        (p.x - start.x) * outward[0] + (p.y - start.y) * outward[1])
                       for p in piece.each_point_hull()]
            first = min(t for t, _ in offsets)
            last = max(t for t, _ in offsets)
            gap = min(s for _, s in offsets)
            # A piece that touches the edge is the same metal turning a corner, not a neighbour.
            if gap < 0.5 or last - first <= run + 0.5:
                continue
            found.insert(db.Polygon([point(first, 0), point(last, 0), point(last, gap), point(first, gap)]))
    return found.merged()


def measure(cell):
    # each metal is read and merged once, though two rules look at it
    metals = {layer: cell.region(layer) for _, layers, *_ in RULES for layer in layers}
    figures = {}
    for figure, layers, width, run, space in RULES:
        count = 0
        for layer in layers:
            metal = metals[layer]
            if not metal.is_empty():
                count += markers(metal, cell.units(width), cell.units(run), cell.units(space)).count()
        figures[figure] = count
    figures["spacing_violations"] = sum(figures.values())
    return figures
