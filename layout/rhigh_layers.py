import argparse
import sys

import klayout.db as db

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
NSD = (7, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)


# Magic writes rhigh without nSD and EXTBlock. Both are given the outline of the resistor's own pSD,
# as the kit's PCell draws them, so that the deck and Magic's own GDS reader see an rhigh. Every poly
# resistor in the cell is taken to be an rhigh.
def add_layers(layout, cell):
    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    bodies = region(POLYRES)
    if bodies.is_empty():
        raise ValueError("no poly resistor")
    implant = region(PSD).merged().interacting(bodies)
    if not implant.interacting(region(ACTIV)).is_empty():
        raise ValueError("the pSD of a resistor runs into diffusion")
    for layer in (NSD, EXTBLOCK):
        cell.shapes(layout.layer(*layer)).insert(implant)
    return implant.count()


def main():
    parser = argparse.ArgumentParser(description="nSD and EXTBlock over the rhigh resistors of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", default="bias_core")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.top)
    if cell is None:
        sys.exit(f"{args.gds}: no cell named {args.top}")
    try:
        count = add_layers(layout, cell)
    except ValueError as error:
        sys.exit(f"{args.gds}: {error}")
    layout.write(args.gds)
    print(f"rhigh layers added over {count} resistor(s)")


if __name__ == "__main__":
    main()
