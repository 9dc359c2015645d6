import argparse
import math
import os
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


class DrainsError(Exception):
    pass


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
    for name in [CORE_NET, *PARTNER_NETS.values()]:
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


def gap(a, b):
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return dx, dy


# The space between two facing pieces, across the stretch where their sides overlap
def between(a, b):
    if a.right <= b.left or b.right <= a.left:
        low, high = max(a.bottom, b.bottom), min(a.top, b.top)
        if low >= high:
            return None
        left, right = (a.right, b.left) if a.right <= b.left else (b.right, a.left)
        return db.Box(left, low, right, high)
    low, high = max(a.left, b.left), min(a.right, b.right)
    if low >= high:
        return None
    bottom, top = (a.top, b.bottom) if a.top <= b.bottom else (b.top, a.bottom)
    return db.Box(low, bottom, high, top)


def measure(gds, nets, top="bias_core"):
    points = read_points(nets)
    layout, cell = load(gds, top)
    l2n, pieces, metal4, activ, gate, psd = extract(layout, cell)

    clusters = {}
    for name, (x, y) in points.items():
        net = l2n.probe_net(metal4, db.DPoint(x, y))
        if net is None:
            raise DrainsError(f"{gds}: no Metal4 at the point of net {name} ({x}, {y})")
        clusters[name] = net.cluster_id

    # pieces on the nets of interest
    found = {}
    for polygon in pieces.merged().each():
        box = polygon.bbox()
        inside = polygon.decompose_trapezoids()[0].bbox().center()
        net = l2n.probe_net(pieces, inside)
        if net is None:
            continue
        kind = "p" if not psd.interacting(db.Region(polygon)).is_empty() else "n"
        for name, cluster in clusters.items():
            if net.cluster_id == cluster:
                found.setdefault((name, kind), []).append(box)

    unit = layout.dbu
    pairs = []
    for kind, partner_net in PARTNER_NETS.items():
        partners = found.get((partner_net, kind), [])
        cores = found.get((CORE_NET, kind), [])
        if not partners:
            raise DrainsError(f"{gds}: no {kind}+ drain on {partner_net}")
        for partner in sorted(partners, key=lambda box: (box.left, box.bottom)):
            best = None
            for core in cores:
                dx, dy = gap(partner, core)
                distance = math.hypot(dx, dy) * unit
                if best is None or distance < best[0]:
                    best = (distance, core)
            facing = False
            if best is not None:
                space = between(partner, best[1])
                if space is not None and space.width() > 0 and space.height() > 0:
                    facing = ((activ + gate) & db.Region(space)).is_empty()
            pairs.append({
                "kind": kind,
                "net": partner_net,
                "x": partner.center().x * unit,
                "y": partner.center().y * unit,
                "width": partner.height() * unit,
                "core_width": best[1].height() * unit if best else None,
                "spacing": best[0] if best else None,
                "facing": facing,
            })
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(description="spacing of each partner drain to the core drain it faces")
    parser.add_argument("gds")
    parser.add_argument("nets", help="lines of 'net x y', a point on Metal4 of pb, c and d")
    parser.add_argument("--top", default="bias_core")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist that must define the top cell (default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)

    try:
        if args.netlist:
            rules.check_netlist(args.netlist, args.top)
        pairs = measure(args.gds, args.nets, args.top)
    except (DrainsError, rules.RulesError) as error:
        print(f"drains: {error}", file=sys.stderr)
        return 1

    unfaced = 0
    for pair in pairs:
        where = f"{pair['kind']}+ {pair['net']} {pair['width']:.2f} um at ({pair['x']:.2f}, {pair['y']:.2f})"
        if pair["spacing"] is None:
            print(f"{where}: no {pair['kind']}+ drain on {CORE_NET}")
        else:
            state = "faces" if pair["facing"] else "does not face"
            print(f"{where} {state} {CORE_NET} {pair['core_width']:.2f} um at {pair['spacing']:.3f} um")
        unfaced += not pair["facing"]
    for kind, net in PARTNER_NETS.items():
        spaced = [pair["spacing"] for pair in pairs if pair["kind"] == kind and pair["facing"]]
        if spaced:
            print(f"{CORE_NET}_{net}_um = {max(spaced):.3f}")
    print(f"partner_drains = {len(pairs)}")
    print(f"unfaced_drains = {unfaced}")
    return 1 if unfaced else 0


if __name__ == "__main__":
    sys.exit(main())
