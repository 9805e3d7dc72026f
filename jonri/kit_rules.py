"""The kit's LU.b and wide-line spacing rules, measured on a GDS with the klayout module."""

import argparse
import math
import os
import pathlib
import re
import sys
import xml.etree.ElementTree as ET

import klayout.db as db

KIT_LYP = pathlib.Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# the limits as the kit's rule tables phrase them (um)
LU_B_REACH = 20.0
DISK_VERTICES = 720

# (rule, layer, wider than, space, run above)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 0.22, 1.0),
    ("M1.f", "Metal1", 10.0, 0.6, 10.0),
] + [
    rule for n in (2, 3, 4, 5) for rule in (
        (f"M{n}.e", f"Metal{n}", 0.39, 0.24, 1.0),
        (f"M{n}.f", f"Metal{n}", 10.0, 0.6, 10.0),
    )
] + [
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

# layers that the wide-part derivation leaves out, per metal
WIDE_EXCLUDED = {"TopMetal2": "IND.drawing"}

LU_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block"]
NEEDED = LU_LAYERS + sorted({f"{layer}.drawing" for _, layer, *_ in WIDE_RULES}) + \
    sorted(set(WIDE_EXCLUDED.values()))

SHOWN = 10  # violations printed per rule


class InputError(Exception):
    """A layer map or GDS that cannot be used: the script fails, it does not pass."""


def kit_layer_map():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set, and no --layers file was given")
    return pathlib.Path(root) / KIT_LYP


def read_layer_map(path):
    """NAME.PURPOSE -> (layer, datatype) from a KLayout layer properties file, for the needed layers."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise InputError(f"layer map {path} is missing")
    try:
        tree = ET.parse(path)
    except ET.ParseError as error:
        raise InputError(f"layer map {path} is not a layer properties file: {error}") from None
    found = {}
    for entry in tree.getroot().iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        match = re.match(r"^(\d+)/(\d+)(@\d+)?$", source)
        if not name or not match:
            continue
        numbers = (int(match.group(1)), int(match.group(2)))
        if name in found and found[name] != numbers:
            raise InputError(f"layer map {path} gives {name} twice: {found[name]} and {numbers}")
        found[name] = numbers
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise InputError(f"layer map {path} lacks {', '.join(missing)}")
    return {name: found[name] for name in NEEDED}


class Design:
    """The flattened shapes of one top cell, by kit layer name."""

    def __init__(self, gds, layers, top=None):
        gds = pathlib.Path(gds)
        if not gds.is_file():
            raise InputError(f"GDS {gds} is missing")
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except Exception as error:  # klayout raises RuntimeError on a broken stream
            raise InputError(f"GDS {gds} cannot be read: {error}") from None
        tops = self.layout.top_cells()
        if top is not None:
            cell = self.layout.cell(top)
            if cell is None:
                raise InputError(f"GDS {gds} has no cell {top}")
        elif len(tops) == 1:
            cell = tops[0]
        else:
            names = ", ".join(c.name for c in tops) or "none"
            raise InputError(f"GDS {gds} has {len(tops)} top cells ({names}): name one with --top")
        self.cell = cell
        self.dbu = self.layout.dbu
        self.layers = layers
        self.shapes = {}

    def dbu_of(self, um):
        return int(round(um / self.dbu))

    def region(self, name):
        """Merged polygons of a kit layer, and the number of shapes they came from."""
        index = self.layout.find_layer(*self.layers[name])
        if index is None:
            self.shapes[name] = 0
            return db.Region()
        raw = db.Region(self.cell.begin_shapes_rec(index))
        self.shapes[name] = raw.count()
        return raw.merged()


def hull(points):
    """Convex hull, counter-clockwise, of integer points (monotone chain)."""
    points = sorted(set(points))
    if len(points) < 3:
        return points

    def half(sequence):
        chain = []
        for p in sequence:
            while len(chain) >= 2 and cross(chain[-2], chain[-1], p) <= 0:
                chain.pop()
            chain.append(p)
        return chain[:-1]

    return half(points) + half(reversed(points))


def cross(o, a, b):
    return (a[0] - o[0]) * (b[1] - o[1]) - (a[1] - o[1]) * (b[0] - o[0])


def disk(radius):
    """The 720-gon of this radius (dbu) on the integer grid, made convex, counter-clockwise."""
    step = 2 * math.pi / DISK_VERTICES
    return hull([(int(math.floor(radius * math.cos(i * step) + 0.5)),
                  int(math.floor(radius * math.sin(i * step) + 0.5))) for i in range(DISK_VERTICES)])


def convex_sum(p, q):
    """Minkowski sum of two convex counter-clockwise polygons (point lists): their edges by angle."""
    def from_lowest(points):
        start = min(range(len(points)), key=lambda i: (points[i][1], points[i][0]))
        return points[start:] + points[:start]

    p, q = from_lowest(p), from_lowest(q)
    p, q = p + p[:2], q + q[:2]
    i = j = 0
    out = []
    while i < len(p) - 2 or j < len(q) - 2:
        out.append((p[i][0] + q[j][0], p[i][1] + q[j][1]))
        turn = ((p[i + 1][0] - p[i][0]) * (q[j + 1][1] - q[j][1])
                - (p[i + 1][1] - p[i][1]) * (q[j + 1][0] - q[j][0]))
        if turn >= 0 and i < len(p) - 2:
            i += 1
        if turn <= 0 and j < len(q) - 2:
            j += 1
    return out


def within(region, radius):
    """Every point within radius (dbu) of the region: its convex pieces, each grown by the disk."""
    shape = disk(radius)
    grown = db.Region()
    for piece in region.decompose_convex_to_region().each():
        corners = hull([(p.x, p.y) for p in piece.each_point_hull()])
        grown.insert(db.Polygon([db.Point(x, y) for x, y in convex_sum(corners, shape)]))
    return grown.merged()


def where(design, box):
    f = design.dbu
    return f"({box.left * f:.3f}, {box.bottom * f:.3f}) to ({box.right * f:.3f}, {box.top * f:.3f}) um"


def check_lu_b(design):
    """LU.b: N+ outside NWell, further than 20 um from every substrate tie."""
    activ = design.region("Activ.drawing")
    psd = design.region("pSD.drawing")
    nsd_block = design.region("nSD.block")
    nwell = design.region("NWell.drawing")
    pwell_block = design.region("PWell.block")
    substrate_out = nwell + pwell_block  # not p-well substrate
    nplus = (activ - (psd + nsd_block)) - substrate_out
    ties = (activ & psd) - substrate_out

    # Ties grow by a round disk rather than the kit deck's octagon, and every part of an N+ area
    # must be covered, not only some part of it. N+ at exactly 20 um passes.
    reach = design.dbu_of(LU_B_REACH)
    if ties.is_empty():
        uncovered, bad = nplus, nplus
    else:
        uncovered = nplus - within(ties, reach)
        bad = nplus.interacting(uncovered)
    result = {
        "rule": "LU.b", "layer": "Activ", "checked": nplus.count(), "ties": ties.count(),
        "violations": bad.count(), "uncovered_um2": uncovered.area() * design.dbu ** 2,
        "where": [where(design, p.bbox()) for p in bad.each()][:SHOWN],
        "farthest_um": None,
    }
    if bad.is_empty() and not nplus.is_empty() and not ties.is_empty():
        # the farthest N+ point from a tie, by bisection to 10 nm (an upper bound)
        low, high = 0, reach
        while high - low > design.dbu_of(0.01):
            middle = (low + high) // 2
            if middle > 0 and (nplus - within(ties, middle)).is_empty():
                high = middle
            else:
                low = middle
        result["farthest_um"] = high * design.dbu
    return result


def check_wide(design, rule, layer, wide_um, space_um, run_um):
    """Space beside a metal part wider than wide_um, over a parallel run above run_um."""
    metal = design.region(f"{layer}.drawing")
    base = metal
    if layer in WIDE_EXCLUDED:
        base = metal - design.region(WIDE_EXCLUDED[layer])
    half = design.dbu_of(wide_um / 2)
    # opening by a square of the limit: a part exactly as wide as the limit vanishes
    wide = base.sized(-half).sized(half) & base
    # the wide parts' sides on the metal's outline (not where a wide part runs on into a narrow one)
    outline = metal.edges()
    wide_sides = wide.edges() & outline
    run = design.dbu_of(run_um) + 1  # more than the run limit

    # Edge pairs rather than polygon pairs, so that a notch within one shape counts too.
    def pairs(distance):
        return outline.separation_check(wide_sides, design.dbu_of(distance), False,
                                        db.Edges.Euclidian, None, run, None)

    markers = pairs(space_um).polygons().merged() if not wide.is_empty() else db.Region()
    closest = None
    if not wide.is_empty():
        window = pairs(space_um + max(1.0, space_um))
        if window.count():
            closest = min(pair.distance() for pair in window.each()) * design.dbu
    return {
        "rule": rule, "layer": layer, "checked": metal.count(), "wide": wide.count(),
        "wide_um": wide_um, "space_um": space_um, "run_um": run_um,
        "violations": markers.count(),
        "where": [where(design, p.bbox()) for p in markers.each()][:SHOWN],
        "closest_um": closest,
    }


def check(gds, layers_path=None, top=None):
    """Every result, or InputError when the inputs cannot be used."""
    layers_path = pathlib.Path(layers_path) if layers_path else kit_layer_map()
    layers = read_layer_map(layers_path)
    design = Design(gds, layers, top)
    results = [check_lu_b(design)]
    results += [check_wide(design, *rule) for rule in WIDE_RULES]
    if not any(design.shapes.values()):
        raise InputError(f"GDS {gds} holds no shape on any checked layer "
                         f"({', '.join(f'{n} {l}/{d}' for n, (l, d) in layers.items())})")
    return design, layers_path, results


def report(design, layers_path, results, out=sys.stdout):
    print(f"kit_rules: cell {design.cell.name}, layers from {layers_path}", file=out)
    shapes = ", ".join(f"{name} {design.layers[name][0]}/{design.layers[name][1]}: {count}"
                       for name, count in design.shapes.items())
    print(f"shapes read: {shapes}", file=out)
    total = 0
    for r in results:
        total += r["violations"]
        if r["rule"] == "LU.b":
            line = (f"LU.b    Activ      {r['checked']} N+ areas outside NWell, {r['ties']} substrate "
                    f"ties; N+ areas with a part beyond {LU_B_REACH:g} um of a tie: {r['violations']}")
            if r["farthest_um"] is not None:
                line += f" (farthest N+ point {r['farthest_um']:.2f} um from a tie)"
            elif r["violations"]:
                line += f" ({r['uncovered_um2']:.3f} um2 of N+ too far)"
        else:
            line = (f"{r['rule']:<7} {r['layer']:<10} {r['checked']} polygons, {r['wide']} parts wider "
                    f"than {r['wide_um']:g} um; spaces under {r['space_um']:g} um over a run above "
                    f"{r['run_um']:g} um: {r['violations']}")
            if r["closest_um"] is not None:
                line += f" (closest {r['closest_um']:.3f} um)"
        print(line, file=out)
        for place in r["where"]:
            print(f"    {r['rule']} at {place}", file=out)
    checked = sum(r["checked"] for r in results)
    verdict = "PASS" if total == 0 else "FAIL"
    print(f"kit_rules: {verdict}, {total} violations over {len(results)} rule checks "
          f"({checked} polygons checked)", file=out)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="the GDS to check, e.g. signoff extract's flat.gds")
    parser.add_argument("--layers", help="KLayout layer properties file of the kit "
                        "(default: $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp)")
    parser.add_argument("--top", help="top cell, when the GDS has more than one")
    args = parser.parse_args(argv)
    try:
        design, layers_path, results = check(args.gds, args.layers, args.top)
    except InputError as error:
        print(f"kit_rules: FAIL: {error}", file=sys.stderr)
        return 2
    return 1 if report(design, layers_path, results) else 0


if __name__ == "__main__":
    sys.exit(main())
