import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

import rules

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)

CORE_NET = "pb"
PARTNER_NETS = {"p": "c", "n": "d"}  # the partner's drain net for each diffusion type
NETS = [CORE_NET, *PARTNER_NETS.values()]
FACING_GAP = 0.21  # um, the least Activ space (Act.b)
SIGHT = 2.0  # um, how far a facing side looks for the nearest drain of its paired net


class DrainsError(Exception):
    pass


def paired_net(kind, net):
    """The net whose drains of the same kind must face a drain of kind on net, or None."""
    if net == CORE_NET:
        return PARTNER_NETS[kind]
    if PARTNER_NETS.get(kind) == net:
        return CORE_NET
    return None


def read_points(path):
    path = Path(path)
    if not path.is_file():
        raise DrainsError(f"{path}: no such net file")
    points = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            name, x, y = fields
            points[name] = (float(x), float(y))
        except ValueError:
            raise DrainsError(f"{path}:{number}: expected 'net x y', read '{line}'") from None
    for name in NETS:
        if name not in points:
            raise DrainsError(f"{path}: no point for net {name}")
    return points


def load(path, top):
    path = Path(path)
    if not path.is_file():
        raise DrainsError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DrainsError(f"{path}: unreadable: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        raise DrainsError(f"{path}: no cell named {top}")
    return layout, cell


# CONNECTIVITY
# Source and drain pieces are the diffusion outside the gates, joined through the contacts and
# metals up to Metal4, where the net points sit.
def extract(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(spec, name):
        return l2n.make_polygon_layer(layout.layer(*spec), name)

    activ = layer(ACTIV, "activ")
    gate = layer(GATPOLY, "gatpoly")
    psd = layer(PSD, "psd")
    stack = [layer(spec, name) for spec, name in [
        (CONT, "cont"), (METAL1, "metal1"), (VIA1, "via1"), (METAL2, "metal2"),
        (VIA2, "via2"), (METAL3, "metal3"), (VIA3, "via3"), (METAL4, "metal4")]]
    pieces = activ - gate
    l2n.register(pieces, "pieces")

    l2n.connect(pieces)
    previous = pieces
    for level in stack:
        l2n.connect(level)
        l2n.connect(previous, level)
        previous = level
    l2n.extract_netlist()
    return l2n, pieces, stack[-1], activ, gate, psd


# GEOMETRY
# A side is (axis, position, low, high, normal): a straight stretch of a piece's outline, vertical
# (axis "x", at x = position from y = low to high) or horizontal, with its outward normal (+1 or -1).

def sides(polygon):
    found = []
    for edge in polygon.each_edge():
        if edge.dx() != 0 and edge.dy() != 0:
            raise DrainsError(f"a drain piece at {polygon.bbox()} has an edge that is not Manhattan")
        if edge.dx() == 0:
            axis, position, low, high = "x", edge.p1.x, min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y)
            probe = db.Point(position + 1, (low + high) // 2)
        else:
            axis, position, low, high = "y", edge.p1.y, min(edge.p1.x, edge.p2.x), max(edge.p1.x, edge.p2.x)
            probe = db.Point((low + high) // 2, position + 1)
        normal = -1 if polygon.inside(probe) else 1
        found.append((axis, position, low, high, normal))
    return found


def sweep(side, depth):
    """The box that side sweeps outwards over depth (dbu)."""
    axis, position, low, high, normal = side
    near, far = sorted((position, position + normal * depth))
    return db.Box(near, low, far, high) if axis == "x" else db.Box(low, near, high, far)


def spans(side, boxes):
    """The stretches of side (low, high) covered by the projections of boxes."""
    axis = side[0]
    found = []
    for box in boxes:
        low, high = (box.bottom, box.top) if axis == "x" else (box.left, box.right)
        low, high = max(low, side[2]), min(high, side[3])
        if high > low:
            found.append((low, high))
    merged = []
    for low, high in sorted(found):
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def subtract(stretches, cuts):
    found = []
    for low, high in stretches:
        pieces = [(low, high)]
        for cut_low, cut_high in cuts:
            pieces = [part for start, end in pieces
                      for part in ((start, min(end, cut_low)), (max(start, cut_high), end)) if part[1] > part[0]]
        found += pieces
    return found


def distance(side, box):
    axis, position, _, _, normal = side
    near = (box.left if normal > 0 else box.right) if axis == "x" else (box.bottom if normal > 0 else box.top)
    return abs(near - position)


def facing_sides(polygon, gates):
    """The sides of a drain piece away from its gate, and whether the piece lies between two gates.

    A side touches a gate where the box it sweeps over one database unit meets a gate. The facing
    side is every side whose normal is opposite to the gate's, so that a strip whose gate is split
    by a notch still has one facing side along its whole length.
    """
    found = sides(polygon)
    normals = {(side[0], side[4]) for side in found if not (gates & db.Region(sweep(side, 1))).is_empty()}
    if not normals:
        raise DrainsError(f"the piece at {polygon.bbox()} on a drain net touches no gate")
    if len(normals) > 1:
        return [], True
    axis, normal = normals.pop()
    return [side for side in found if side[0] == axis and side[4] == -normal], False


# MEASURE

def measure(gds, nets, top="bias_core"):
    """Every drain piece on pb, c and d, with the length of its facing side that a drain of its paired net
    of the same type faces across FACING_GAP or less of bare ground, and the rest, which is unfaced.

    A piece between two gates has no facing side, so its whole length is unfaced. Pieces of a type
    that has no paired net on their net (the mirror diodes, n+ on c and p+ on d) are listed with no
    paired net.
    """
    points = read_points(nets)
    layout, cell = load(gds, top)
    l2n, pieces, metal4, activ, gate, psd = extract(layout, cell)
    unit = layout.dbu
    gates = activ & gate

    clusters = {}
    for name, (x, y) in points.items():
        net = l2n.probe_net(metal4, db.DPoint(x, y))
        if net is None:
            raise DrainsError(f"{gds}: no Metal4 at the point of net {name} ({x}, {y})")
        clusters[name] = net.cluster_id

    found = []
    for polygon in pieces.merged().each():
        inside = polygon.decompose_trapezoids()[0].bbox().center()
        net = l2n.probe_net(pieces, inside)
        if net is None:
            continue
        names = [name for name, cluster in clusters.items() if net.cluster_id == cluster]
        if not names:
            continue
        kind = "p" if not psd.interacting(db.Region(polygon)).is_empty() else "n"
        found.append({"kind": kind, "net": names[0], "polygon": polygon})
    for kind, partner in PARTNER_NETS.items():
        for name in (CORE_NET, partner):
            if not any(piece["kind"] == kind and piece["net"] == name for piece in found):
                raise DrainsError(f"{gds}: no {kind}+ drain on {name}")

    depth = round(FACING_GAP / unit) + 1
    reach = round(SIGHT / unit)
    results = []
    for piece in sorted(found, key=lambda item: (item["net"], item["kind"], item["polygon"].bbox().left,
                                                  item["polygon"].bbox().bottom)):
        polygon, kind, net = piece["polygon"], piece["kind"], piece["net"]
        box = polygon.bbox()
        other = paired_net(kind, net)
        row = {"kind": kind, "net": net, "paired": other, "x": box.center().x * unit, "y": box.center().y * unit,
               "length": 0.0, "faced": 0.0, "unfaced": 0.0, "spacing": None, "between": False}
        results.append(row)
        facing, between_gates = facing_sides(polygon, gates)
        if between_gates:
            length = sum(side[3] - side[2] for side in sides(polygon)
                         if not (gates & db.Region(sweep(side, 1))).is_empty()) / 2
            row.update(length=length * unit, unfaced=length * unit, between=True)
            continue
        row["length"] = sum(side[3] - side[2] for side in facing) * unit
        if other is None:
            continue
        partners = db.Region([item["polygon"] for item in found if item["kind"] == kind and item["net"] == other])
        faced = 0
        for side in facing:
            near = db.Region(sweep(side, depth))
            blockers = (near & (activ + gate)) - partners
            covered = subtract(spans(side, [shape.bbox() for shape in (near & partners).each_merged()]),
                               spans(side, [shape.bbox() for shape in blockers.each()]))
            faced += sum(high - low for low, high in covered)
            seen = [distance(side, shape.bbox()) for shape in (db.Region(sweep(side, reach)) & partners).each()]
            if seen:
                spacing = min(seen) * unit
                row["spacing"] = spacing if row["spacing"] is None else min(row["spacing"], spacing)
        row["faced"] = faced * unit
        row["unfaced"] = row["length"] - row["faced"]
    return results


def totals(results):
    """The unfaced length (um) on each net and in all, and the widest space of a facing pair of each type."""
    figures = {f"unfaced_{net}_um": 0.0 for net in NETS}
    for row in results:
        if row["paired"] is not None:
            figures[f"unfaced_{row['net']}_um"] += row["unfaced"]
    figures["unfaced_um"] = sum(figures[f"unfaced_{net}_um"] for net in NETS)
    figures["unfaced_drains"] = sum(1 for row in results if row["paired"] is not None and row["unfaced"] > 0.0005)
    for kind, partner in PARTNER_NETS.items():
        spaced = [row["spacing"] for row in results if row["kind"] == kind and row["paired"] is not None
                  and row["spacing"] is not None]
        if spaced:
            figures[f"{CORE_NET}_{partner}_um"] = max(spaced)
    return figures


# REPORT
# One line a piece, which the strike benches read back.

LINE = re.compile(r"^(?P<kind>[pn])\+ (?P<net>\w+) (?P<length>[\d.]+) um at \((?P<x>-?[\d.]+), (?P<y>-?[\d.]+)\)"
                  r"(?: faced by (?P<paired>\w+) (?P<faced>[\d.]+) um, unfaced (?P<unfaced>[\d.]+) um"
                  r"(?:, nearest at (?P<spacing>[\d.]+) um)?| between gates, unfaced (?P<between>[\d.]+) um"
                  r"| with no paired net)$")


def report_line(row):
    where = f"{row['kind']}+ {row['net']} {row['length']:.2f} um at ({row['x']:.2f}, {row['y']:.2f})"
    if row["between"]:
        return f"{where} between gates, unfaced {row['unfaced']:.2f} um"
    if row["paired"] is None:
        return f"{where} with no paired net"
    text = f"{where} faced by {row['paired']} {row['faced']:.2f} um, unfaced {row['unfaced']:.2f} um"
    if row["spacing"] is not None:
        text += f", nearest at {row['spacing']:.3f} um"
    return text


def read_report(text):
    """The pieces of a printed report, as measure gives them (lengths rounded as printed)."""
    results = []
    for line in text.splitlines():
        if not re.match(r"^[pn]\+ ", line):
            continue
        match = LINE.match(line)
        if match is None:
            raise DrainsError(f"unreadable drain line {line!r}")
        kind, net = match["kind"], match["net"]
        if net not in NETS:
            raise DrainsError(f"drain line {line!r} names a net other than {NETS}")
        row = {"kind": kind, "net": net, "paired": paired_net(kind, net), "x": float(match["x"]),
               "y": float(match["y"]), "length": float(match["length"]), "faced": 0.0, "unfaced": 0.0,
               "spacing": None, "between": match["between"] is not None}
        if row["between"]:
            row["unfaced"] = float(match["between"])
        elif match["faced"] is not None:
            if match["paired"] != row["paired"]:
                raise DrainsError(f"drain line {line!r} pairs {net} with {match['paired']}")
            row["faced"], row["unfaced"] = float(match["faced"]), float(match["unfaced"])
            row["spacing"] = float(match["spacing"]) if match["spacing"] else None
        elif row["paired"] is not None:
            raise DrainsError(f"drain line {line!r} gives no faced length for a {kind}+ drain on {net}")
        results.append(row)
    if not results:
        raise DrainsError("the report lists no drain")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="facing length of every drain on pb, c and d")
    parser.add_argument("gds")
    parser.add_argument("nets", help="lines of 'net x y', a point on Metal4 of pb, c and d")
    parser.add_argument("--top", default="bias_core")
    parser.add_argument("--strict", action="store_true", help="exit 1 where any length is unfaced")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist that must define the top cell (default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)

    try:
        if args.netlist:
            rules.check_netlist(args.netlist, args.top)
        results = measure(args.gds, args.nets, args.top)
    except (DrainsError, rules.RulesError) as error:
        print(f"drains: {error}", file=sys.stderr)
        return 1

    for row in results:
        print(report_line(row))
    figures = totals(results)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if name.endswith("_um") else f"{name} = {value}")
    print(f"drain_pieces = {len(results)}")
    return 1 if args.strict and figures["unfaced_drains"] else 0


if __name__ == "__main__":
    sys.exit(main())
