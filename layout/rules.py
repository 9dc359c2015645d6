import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

# LAYERS (GDS layer, datatype)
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

# LU.B
TIE_REACH_UM = 20.0
TIE_STEP_UM = 0.5
OCTAGON = 1  # Region.sized mode, the DRC deck's octagon_limit

# WIDE-METAL SPACING
# rule, layer, space, width above which a line is wide, parallel run above which the space applies (um)
WIDE_RULES = [
    ("m1_e", METAL1, 0.22, 0.3, 1.0),
    ("m1_f", METAL1, 0.6, 10.0, 10.0),
    *[(f"m{n}_{rule}", layer, space, width, run)
      for n, layer in [(2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)]
      for rule, space, width, run in [("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0)]],
    ("tm2_br", TOPMETAL2, 5.0, 5.0, 50.0),
]


class RulesError(Exception):
    pass


def load(path, top):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: unreadable: {error}") from None
    cell = layout.cell(top)
    if cell is None:
        raise RulesError(f"{path}: no cell named {top}")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def dbu(layout, microns):
    return round(microns / layout.dbu)


# LU.B
# The kit's deck flags only N+ areas that miss the grown ties altogether. The rule text asks that
# every portion of N+ lie within reach, so here any part outside the grown ties is a violation.
def latchup(layout, cell):
    def get(layer):
        return shapes(layout, cell, layer)

    digisub = get(DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(1, dbu(layout, 0.001)))
    pwell = db.Region(cell.bbox()) - get(PWELL_BLOCK) - get(NWELL) - digisub_gap

    activ = get(ACTIV)
    psd = get(PSD)
    nplus = (activ - (psd + get(NSD_BLOCK))) & pwell
    ptap = (activ & psd) & pwell

    # Grow the ties in 0.5 um octagonal steps, as the kit's deck does.
    reach = ptap.dup()
    grown = 0.0
    while grown < TIE_REACH_UM:
        reach = reach.sized(dbu(layout, TIE_STEP_UM), OCTAGON)
        grown += TIE_STEP_UM

    beyond = nplus - reach
    return {
        "lub_violations": nplus.interacting(beyond).count(),
        "lub_beyond_um2": beyond.area() * layout.dbu ** 2,
        "nplus_areas": nplus.count(),
        "ptap_areas": ptap.count(),
    }


# WIDE-METAL SPACING
# A wide line is what survives shrinking and regrowing by half the width, and the run is the
# projection of one edge on the other, as in the kit's deck. Shielding is off because a wide line's
# own edges would otherwise hide its gap to another wide line, which the kit's deck misses. Each
# merged marker counts once, so a gap between two wide lines is one violation.
def wide_spacing(layout, cell):
    counts = {}
    for rule, layer, space, width, run in WIDE_RULES:
        metal = shapes(layout, cell, layer).merged()
        half = dbu(layout, width / 2)
        wide = metal
        if layer == TOPMETAL2:
            wide = metal - shapes(layout, cell, IND)
        wide = wide.sized(-half).sized(half)
        pairs = metal.separation_check(
            wide, dbu(layout, space),
            metrics=db.Metrics.Euclidian,
            min_projection=dbu(layout, run + 0.001),
            shielded=False,
        )
        counts[f"{rule}_violations"] = pairs.polygons().merged().count()
    return counts


def check_netlist(path, top):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RulesError(f"{path}: unreadable netlist: {error}") from None
    if not re.search(rf"(?im)^\s*\.subckt\s+{re.escape(top)}(\s|$)", text):
        raise RulesError(f"{path}: no subcircuit {top}, so the GDS is not the cell being signed off")


def check(path, top):
    layout, cell = load(path, top)
    if shapes(layout, cell, ACTIV).is_empty() or shapes(layout, cell, METAL1).is_empty():
        raise RulesError(f"{path}: {top} has no Activ ({ACTIV[0]}/{ACTIV[1]}) or no Metal1 "
                         f"({METAL1[0]}/{METAL1[1]}), so its layer map is not the kit's")
    figures = latchup(layout, cell)
    metal = wide_spacing(layout, cell)
    figures["metal_space_violations"] = sum(metal.values())
    figures.update(metal)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds", nargs="?", default="build/gds/bias_core.gds")
    parser.add_argument("--top", default="bias_core")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist that must define the top cell (default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)

    try:
        if args.netlist:
            check_netlist(args.netlist, args.top)
        figures = check(args.gds, args.top)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
