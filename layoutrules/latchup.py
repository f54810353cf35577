import math

import klayout.db as db

from .gds import LayoutError
from .layers import ACTIV, CONT, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK

LIMIT_UM = 20.0
STEP_UM = 0.01
SIDES = 128


def disk(radius):
    # Vertices are truncated towards the centre, so the polygon lies inside the circle and whatever
    # the grown ties cover is within the radius of a tie.
    points = []
    for index in range(SIDES):
        angle = 2 * math.pi * index / SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def regions(cell):
    activ = cell.region(ACTIV, required=True)
    psd = cell.region(PSD)
    wells = cell.region(NWELL) + cell.region(PWELL_BLOCK)

    nplus = activ - psd - cell.region(NSD_BLOCK) - wells
    ties = ((activ & psd) - wells).overlapping(cell.region(CONT))
    return nplus, ties


def uncovered(nplus, ties, radius):
    return nplus - ties.minkowski_sum(disk(radius))


def measure(cell):
    nplus, ties = regions(cell)
    if nplus.is_empty():
        return {"max_tie_distance_um": 0.0, "lub_violations": 0}
    if ties.is_empty():
        raise LayoutError(f"cell {cell.name} has N+ active outside N-well and no contacted substrate tie")

    # bisection on a grid of STEP_UM
    step = cell.units(STEP_UM)
    box = nplus.bbox() + ties.bbox()
    reach = math.hypot(box.width(), box.height()) / math.cos(math.pi / SIDES)
    low, high = 0, math.ceil(reach / step) + 1
    if not uncovered(nplus, ties, high * step).is_empty():
        raise LayoutError(f"cell {cell.name}: grown ties do not cover the N+ area at {cell.microns(high * step)} um")
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle * step).is_empty():
            high = middle
        else:
            low = middle

    beyond = uncovered(nplus, ties, cell.units(LIMIT_UM))
    return {
        "max_tie_distance_um": cell.microns(high * step),
        "lub_violations": nplus.overlapping(beyond).count(),
    }
