"""Measures two of the kit's rules on a drawn layout: LU.b and the spacing beside wide metal lines.

    python3 layout/rules.py LAYOUT.gds [--cell NAME] [--require LAYER ...]

LU.b: every part of an N+ area outside NWell lies within 20 um of a substrate tie (p+ Activ outside NWell).
Spacing: metal beside a line wider than a threshold keeps a larger space where the two run side by side
for more than a given length. Exits 1 with the reasons on a violation, a missing layer or an unreadable file.
"""

import argparse
import sys
from bisect import bisect_left, bisect_right
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

TIE_REACH = 20.0
# (metal, wider than, space, parallel run above), in um
WIDE_SPACING = [
    ("Metal1", 0.3, 0.22, 1.0),
    ("Metal1", 10.0, 0.6, 10.0),
    *((metal, 0.39, 0.24, 1.0) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")),
    *((metal, 10.0, 0.6, 10.0) for metal in ("Metal2", "Metal3", "Metal4", "Metal5")),
    ("TopMetal2", 5.0, 5.0, 50.0),
]
EPSILON = 0.001
PRECISION = 1e-4


class Refused(Exception):
    pass


def read(path, cell_name):
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain errors on a bad file
        raise Refused(f"cannot read {path}: {error}")
    tops = library.top_level()
    if cell_name:
        tops = [cell for cell in library.cells if cell.name == cell_name]
    if len(tops) != 1:
        raise Refused(f"{path} has {len(tops)} top cells named {cell_name or 'anything'}, one is needed")
    found = defaultdict(list)
    for polygon in tops[0].get_polygons():
        found[(polygon.layer, polygon.datatype)].append(polygon)
    return found


def merged(polygons):
    return gdstk.boolean(polygons, [], "or", precision=PRECISION) if polygons else []


def tie_reach(shapes, layers):
    """The N+ areas outside NWell that lie more than 20 um from every substrate tie."""
    activ, psd, nwell = (shapes.get(layers[name], []) for name in ("Activ", "pSD", "NWell"))
    blocked = psd + nwell + shapes.get(layers.get("nSD.block", (-1, -1)), [])
    nplus = gdstk.boolean(activ, blocked, "not", precision=PRECISION)
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and", precision=PRECISION), nwell, "not", precision=PRECISION)
    reach = gdstk.offset(ties, TIE_REACH, join="round", tolerance=0.005, precision=PRECISION) if ties else []
    far = gdstk.boolean(nplus, reach, "not", precision=PRECISION)
    return [polygon for polygon in far if polygon.area() > EPSILON ** 2]


def edges(polygons):
    """Manhattan edges with the metal on their left: (axis, coordinate, low, high, facing)."""
    found = []
    for polygon in polygons:
        points = polygon.points
        for (x0, y0), (x1, y1) in zip(points, [*points[1:], points[0]]):
            if abs(x0 - x1) < EPSILON and abs(y0 - y1) < EPSILON:
                continue
            if abs(y0 - y1) < EPSILON:
                # horizontal: metal above when running right (counterclockwise outline)
                facing = -1 if x1 > x0 else 1
                found.append(("y", y0, min(x0, x1), max(x0, x1), facing))
            elif abs(x0 - x1) < EPSILON:
                facing = 1 if y1 > y0 else -1
                found.append(("x", x0, min(y0, y1), max(y0, y1), facing))
            else:
                raise Refused(f"an edge from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) is not Manhattan")
    return found


def oriented(polygons):
    """The polygons turned counterclockwise, so that their metal lies left of each edge."""
    return [polygon if _signed(polygon) > 0 else gdstk.Polygon(polygon.points[::-1]) for polygon in polygons]


def _signed(polygon):
    points = polygon.points
    return sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, [*points[1:], points[0]]))


def wide_spacing(polygons, width, space, run):
    """[(gap, run, x, y)] for every stretch where metal faces a line wider than width closer than space
    over a parallel run above run."""
    metal = oriented(merged(polygons))
    if not metal:
        return []
    half = width / 2 + EPSILON
    core = gdstk.offset(metal, -half, join="miter", precision=PRECISION, use_union=True)
    wide = oriented(gdstk.offset(core, half, join="miter", precision=PRECISION, use_union=True)) if core else []
    if not wide:
        return []
    outline = edges(metal)
    index = defaultdict(list)
    for edge in outline:
        index[edge[0], edge[4]].append(edge)
    for key in index:
        index[key].sort(key=lambda edge: edge[1])
    coordinates = {key: [edge[1] for edge in found] for key, found in index.items()}
    violations = []
    for axis, position, low, high, facing in edges(wide):
        # the wide edge faces outwards along facing; metal in front faces back at it
        key = (axis, -facing)
        found, places = index.get(key, []), coordinates.get(key, [])
        if facing > 0:
            first, last = bisect_right(places, position + EPSILON), bisect_left(places, position + space - EPSILON)
        else:
            first, last = bisect_right(places, position - space + EPSILON), bisect_left(places, position - EPSILON)
        for _, other, other_low, other_high, _ in found[first:last]:
            overlap = min(high, other_high) - max(low, other_low)
            if overlap > run + EPSILON:
                middle = (max(low, other_low) + min(high, other_high)) / 2
                gap = abs(other - position)
                if axis == "x":
                    place = ((position + other) / 2, middle)
                else:
                    place = (middle, (position + other) / 2)
                violations.append((gap, overlap, *place))
    return violations


def check(path, cell_name=None, required=("Activ", "pSD", "Metal1"), layer_map=None):
    """The reasons that the layout fails, empty when it passes."""
    layers = kit.layers(layer_map)
    unknown = [name for name in required if name not in layers]
    if unknown:
        raise Refused(f"the kit's layer map names no {', '.join(unknown)}")
    shapes = read(path, cell_name)
    missing = [name for name in required if not shapes.get(layers[name])]
    if missing:
        raise Refused(f"{path} has nothing on the layers {', '.join(missing)} that the check reads")
    reasons = []
    far = tie_reach(shapes, layers)
    for polygon in far[:10]:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        reasons.append(f"LU.b: N+ Activ from ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f}) lies more than "
                       f"{TIE_REACH:g} um from every substrate tie")
    if len(far) > 10:
        reasons.append(f"LU.b: {len(far) - 10} more N+ areas lie too far from a substrate tie")
    for metal, width, space, run in WIDE_SPACING:
        found = wide_spacing(shapes.get(layers[metal], []), width, space, run)
        for gap, overlap, x, y in found[:10]:
            reasons.append(f"{metal} spacing: {gap:.3f} um beside a line wider than {width:g} um over {overlap:.2f} um "
                           f"at ({x:.3f}, {y:.3f}); the kit asks {space:g} um over a run above {run:g} um")
        if len(found) > 10:
            reasons.append(f"{metal} spacing: {len(found) - 10} more places closer than {space:g} um")
    return reasons


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("layout")
    parser.add_argument("--cell", help="the cell to check (default: the only top cell)")
    parser.add_argument("--require", nargs="+", default=["Activ", "pSD", "Metal1"],
                        help="layers that must hold shapes (default: Activ pSD Metal1)")
    parser.add_argument("--layer-map", help="the kit's KLayout layer properties (default: the kit's sg13g2.lyp)")
    options = parser.parse_args(argv)
    try:
        reasons = check(options.layout, options.cell, options.require, options.layer_map)
    except (Refused, SystemExit) as error:
        print(f"rules: FAIL {error}")
        return 1
    for reason in reasons:
        print(f"rules: FAIL {reason}")
    if reasons:
        return 1
    print(f"rules: PASS {options.layout}: LU.b and the spacing beside wide lines on every metal drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main())
