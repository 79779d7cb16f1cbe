# ------------------------------------------------------------------------------
# rules.py  own measures of LU.b and wide-metal spacing
# ------------------------------------------------------------------------------

import sys

import gdstk

ACTIV = (1, 0)
PSD   = (14, 0)
NWELL = (31, 0)

# layer, name, wide above (um), run above (um), least space (um)
WIDE_RULES = [
    ((8, 0),   "metal1",    0.30, 1.0,  0.22),
    ((8, 0),   "metal1",    10.0, 10.0, 0.60),
    ((10, 0),  "metal2",    0.39, 1.0,  0.24),
    ((10, 0),  "metal2",    10.0, 10.0, 0.60),
    ((30, 0),  "metal3",    0.39, 1.0,  0.24),
    ((30, 0),  "metal3",    10.0, 10.0, 0.60),
    ((50, 0),  "metal4",    0.39, 1.0,  0.24),
    ((50, 0),  "metal4",    10.0, 10.0, 0.60),
    ((67, 0),  "metal5",    0.39, 1.0,  0.24),
    ((67, 0),  "metal5",    10.0, 10.0, 0.60),
    ((134, 0), "topmetal2", 5.0,  50.0, 5.00),
]

LATCH_UP_LIMIT = 20.0
WINDOW         = 12.0


# ------------------------------------------------------------------------------
# Layer access
# ------------------------------------------------------------------------------

def layer(polygons, key):
    chosen = [p for p in polygons if (p.layer, p.datatype) == key]
    return gdstk.boolean(chosen, [], "or") if chosen else []


def flat_polygons(path):
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"rules: {path} has {len(tops)} top cells, expected one")
    return tops[0].get_polygons()


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def latch_up_distance(polygons, steps=16, limit=200.0):
    """Largest distance from N+ outside a well to a substrate tie, um.

    N+ is active without pSD outside NWell, a tie active with pSD outside
    NWell. The distance is found by growing the ties until they cover every
    N+ point, bisected over a fixed number of steps.
    """
    active, implant, well = layer(polygons, ACTIV), layer(polygons, PSD), layer(polygons, NWELL)
    n_plus = gdstk.boolean(gdstk.boolean(active, implant, "not"), well, "not")
    ties = gdstk.boolean(gdstk.boolean(active, implant, "and"), well, "not")
    if not n_plus:
        raise ValueError("no N+ area outside a well")
    if not ties:
        return float("inf")

    def covered(distance):
        grown = gdstk.offset(ties, distance, join="round", tolerance=0.005)
        return not gdstk.boolean(n_plus, grown, "not")

    if not covered(limit):
        return float("inf")
    low, high = 0.0, limit
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def edges(polygon):
    points = polygon.points
    found = []
    for (x0, y0), (x1, y1) in zip(points, list(points[1:]) + [points[0]]):
        if abs(y0 - y1) < 1e-6:
            found.append(("h", y0, min(x0, x1), max(x0, x1)))
        elif abs(x0 - x1) < 1e-6:
            found.append(("v", x0, min(y0, y1), max(y0, y1)))
    return found


def box_gap(a, b):
    (ax0, ay0), (ax1, ay1) = a
    (bx0, by0), (bx1, by1) = b
    return max(bx0 - ax1, ax0 - bx1, by0 - ay1, ay0 - by1, 0.0)


def wide_spacing(shapes, wide, run, window=WINDOW):
    """Least space from a part wider than wide to another shape, over a run above run.

    Returns None when no wide part has a neighbour within window.
    """
    merged = gdstk.boolean(shapes, [], "or")
    boxes = [p.bounding_box() for p in merged]
    least = None
    for index, polygon in enumerate(merged):
        shrink = gdstk.offset(polygon, -(wide / 2 + 0.0005), join="miter")
        if not shrink:
            continue
        parts = gdstk.offset(shrink, wide / 2 + 0.0005, join="miter")
        for part in parts:
            # back to the kit's 5 nm grid, which the two offsets leave by up to 1 nm
            part = gdstk.Polygon([(round(x / 0.005) * 0.005, round(y / 0.005) * 0.005) for x, y in part.points])
            part_edges = edges(part)
            for other, box in enumerate(boxes):
                if other == index or box_gap(part.bounding_box(), box) > window:
                    continue
                for kind, at, low, high in part_edges:
                    for okind, oat, olow, ohigh in edges(merged[other]):
                        if okind != kind:
                            continue
                        gap, overlap = abs(at - oat), min(high, ohigh) - max(low, olow)
                        if gap > 1e-6 and overlap > run and (least is None or gap < least):
                            least = gap
    return least


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def measure(polygons):
    figures = {"lu_b_max_um": latch_up_distance(polygons)}
    for key, name, wide, run, _ in WIDE_RULES:
        shapes = [p for p in polygons if (p.layer, p.datatype) == key]
        tag = f"{name}_w{wide:g}_space_um"
        figures[tag] = wide_spacing(shapes, wide, run) if shapes else None
    return figures


def failures(figures):
    found = []
    if not figures["lu_b_max_um"] <= LATCH_UP_LIMIT:
        found.append(f"LU.b: N+ at {figures['lu_b_max_um']:.2f} um from a tie")
    for _, name, wide, run, space in WIDE_RULES:
        value = figures[f"{name}_w{wide:g}_space_um"]
        if value is not None and value < space - 1e-6:
            found.append(f"{name}: {value:.3f} um beside a line wider than {wide:g} um, "
                         f"run above {run:g} um, needs {space:g} um")
    return found


def margin(figures):
    """Least space beside a wide line less its rule, um.

    A tier with no wide line that has a neighbour within the search window
    counts as the window, so the figure is a lower bound there.
    """
    return min((WINDOW if figures[f"{name}_w{wide:g}_space_um"] is None
                else figures[f"{name}_w{wide:g}_space_um"]) - space
               for _, name, wide, _, space in WIDE_RULES)


def report(path):
    figures = measure(flat_polygons(path))
    print(f"lu_b_max_um = {figures['lu_b_max_um']:.2f}")
    for name, value in figures.items():
        if name == "lu_b_max_um":
            continue
        if value is None:
            print(f"# {name}: no wide line with a neighbour within {WINDOW:g} um")
        else:
            print(f"{name} = {value:.3f}")
    print(f"wide_space_margin_um = {margin(figures):.3f}")
    problems = failures(figures)
    for problem in problems:
        print(f"rule broken: {problem}")
    if problems:
        raise SystemExit(1)
    return figures


if __name__ == "__main__":
    report(sys.argv[1])
