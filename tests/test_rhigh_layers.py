import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rhigh_layers  # noqa: E402


def cell_with(shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bias_core")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def test_resistor_gets_nsd_and_extblock_over_its_own_psd():
    layout, cell = cell_with([(rhigh_layers.POLYRES, (0, 0, 500, 10000)),
                              (rhigh_layers.PSD, (-200, -500, 700, 10500)),
                              (rhigh_layers.PSD, (5000, 0, 6000, 1000)),  # a PMOS's implant elsewhere
                              (rhigh_layers.ACTIV, (5100, 100, 5900, 900))])
    assert rhigh_layers.add_layers(layout, cell) == 1
    for layer in (rhigh_layers.NSD, rhigh_layers.EXTBLOCK):
        assert (region(layout, cell, layer) ^ db.Region(db.Box(-200, -500, 700, 10500))).is_empty()


def test_no_resistor_fails():
    layout, cell = cell_with([(rhigh_layers.PSD, (0, 0, 100, 100))])
    with pytest.raises(ValueError):
        rhigh_layers.add_layers(layout, cell)


def test_implant_running_into_diffusion_fails():
    layout, cell = cell_with([(rhigh_layers.POLYRES, (0, 0, 500, 10000)),
                              (rhigh_layers.PSD, (-200, -500, 2000, 10500)),
                              (rhigh_layers.ACTIV, (1000, 0, 1500, 500))])
    with pytest.raises(ValueError):
        rhigh_layers.add_layers(layout, cell)
