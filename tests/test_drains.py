import sys
from pathlib import Path

import klayout.db as db
import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))
import drains  # noqa: E402

STACK = [drains.CONT, drains.METAL1, drains.VIA1, drains.METAL2, drains.VIA2, drains.METAL3,
         drains.VIA3, drains.METAL4]


def piece(kind, x1, y1, x2, y2, net_point=None):
    """A diffusion piece, with a stack of contact, vias and metals up to Metal4 at its centre."""
    boxes = [(drains.ACTIV, (x1, y1, x2, y2))]
    if kind == "p":
        boxes.append((drains.PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)))
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    boxes += [(layer, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)) for layer in STACK]
    return boxes


def write(folder, boxes, points, top="bias_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    gds = folder / "test.gds"
    layout.write(str(gds))
    nets = folder / "test.nets"
    nets.write_text("".join(f"{name} {x} {y}\n" for name, (x, y) in points.items()))
    return gds, nets


def centre(x1, y1, x2, y2):
    return ((x1 + x2) / 2, (y1 + y2) / 2)


# An NMOS pair on pb and d, 0.3 um apart, well to the right. Each piece reaches its net's Metal4
# line through a Metal3 line, which crosses the other nets' lines without touching them.
def layout_with(p_pieces, n_gap=0.3):
    boxes = []
    lines = {"pb": 100.0, "c": 102.0, "d": 104.0}
    pieces = list(p_pieces) + [("n", "pb", (10, 50, 10.34, 55)),
                               ("n", "d", (10.34 + n_gap, 50, 10.68 + n_gap, 55))]
    for kind, net, box in pieces:
        boxes += piece(kind, *box)
        x, y = centre(*box)
        boxes.append((drains.METAL3, (x - 0.08, y, x + 0.08, lines[net] + 0.08)))
        boxes.append((drains.VIA3, (x - 0.08, lines[net] - 0.08, x + 0.08, lines[net] + 0.08)))
    for net, y in lines.items():
        boxes.append((drains.METAL4, (-20, y - 0.2, 20, y + 0.2)))
    points = {net: (-19.5, y) for net, y in lines.items()}
    return boxes, points


def run(tmp_path, p_pieces, **keywords):
    boxes, points = layout_with(p_pieces, **keywords)
    gds, nets = write(tmp_path, boxes, points)
    return drains.measure(gds, nets)


def spacing(pairs, kind):
    return [pair["spacing"] for pair in pairs if pair["kind"] == kind]


# KNOWN ANSWERS

@pytest.mark.parametrize("partner_left", [False, True])
def test_facing_pair_reads_its_gap(tmp_path, partner_left):
    core, partner = (0, 0, 0.34, 5), (0.55, 0, 0.89, 10)
    if partner_left:
        core, partner = (0.55, 0, 0.89, 5), (0, 0, 0.34, 10)
    pairs = run(tmp_path, [("p", "pb", core), ("p", "c", partner)])
    assert spacing(pairs, "p") == [pytest.approx(0.21, abs=1e-6)]
    assert spacing(pairs, "n") == [pytest.approx(0.3, abs=1e-6)]
    assert all(pair["facing"] for pair in pairs)
    p_pair = next(pair for pair in pairs if pair["kind"] == "p")
    assert p_pair["width"] == pytest.approx(10) and p_pair["core_width"] == pytest.approx(5)


@pytest.mark.parametrize("near_left", [False, True])
def test_nearest_core_drain_is_taken(tmp_path, near_left):
    partner = (1.0, 0, 1.34, 5)
    near, far = (1.64, 0, 1.98, 5), (0, 0, 0.4, 5)
    if near_left:
        near, far = (0.36, 0, 0.7, 5), (1.94, 0, 2.28, 5)
    pairs = run(tmp_path, [("p", "c", partner), ("p", "pb", near), ("p", "pb", far)])
    assert spacing(pairs, "p") == [pytest.approx(0.3, abs=1e-6)]


@pytest.mark.parametrize("wide_first", [False, True])
def test_worst_partner_is_printed(tmp_path, capsys, wide_first):
    gaps = [0.5, 0.21] if wide_first else [0.21, 0.5]
    pieces = []
    for row, gap in enumerate(gaps):
        y = 10 * row
        pieces += [("p", "pb", (0, y, 0.34, y + 5)), ("p", "c", (0.34 + gap, y, 0.68 + gap, y + 5))]
    boxes, points = layout_with(pieces)
    gds, nets = write(tmp_path, boxes, points)
    assert drains.main([str(gds), str(nets)]) == 0
    out = capsys.readouterr().out
    assert "pb_c_um = 0.500" in out
    assert "pb_d_um = 0.300" in out
    assert "partner_drains = 3" in out
    assert "unfaced_drains = 0" in out


# DRAINS THAT DO NOT FACE

def test_gate_between_is_not_facing(tmp_path, capsys):
    # a partner drain facing the core's source, with the core's gate between it and the core drain
    boxes, points = layout_with([("p", "pb", (0, 0, 0.34, 10)), ("p", "c", (5.14, 0, 5.48, 10))])
    boxes += [(drains.ACTIV, (0.34, 0, 4.68, 10)), (drains.GATPOLY, (0.34, -0.5, 4.34, 10.5)),
              (drains.PSD, (0.24, -0.1, 4.78, 10.1))]
    gds, nets = write(tmp_path, boxes, points)
    assert drains.main([str(gds), str(nets)]) == 1
    out = capsys.readouterr().out
    assert "does not face pb" in out
    assert "unfaced_drains = 1" in out


def test_core_drain_of_other_type_is_not_a_match(tmp_path):
    pairs = run(tmp_path, [("p", "c", (0, 0, 0.34, 5)), ("n", "pb", (0.55, 0, 0.89, 5))])
    p_pair = next(pair for pair in pairs if pair["kind"] == "p")
    assert p_pair["spacing"] is None and not p_pair["facing"]


def test_offset_pieces_do_not_face(tmp_path):
    pairs = run(tmp_path, [("p", "pb", (0, 0, 0.34, 5)), ("p", "c", (0.55, 6, 0.89, 11))])
    p_pair = next(pair for pair in pairs if pair["kind"] == "p")
    assert not p_pair["facing"]


# MISSING OR GARBLED INPUT

def good_files(tmp_path):
    boxes, points = layout_with([("p", "pb", (0, 0, 0.34, 5)), ("p", "c", (0.55, 0, 0.89, 5))])
    return write(tmp_path, boxes, points)


def test_missing_gds_fails(tmp_path):
    _, nets = good_files(tmp_path)
    assert drains.main([str(tmp_path / "none.gds"), str(nets)]) == 1


def test_garbled_gds_fails(tmp_path):
    _, nets = good_files(tmp_path)
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    assert drains.main([str(garbled), str(nets)]) == 1


def test_missing_net_file_fails(tmp_path):
    gds, _ = good_files(tmp_path)
    assert drains.main([str(gds), str(tmp_path / "none.nets")]) == 1


@pytest.mark.parametrize("text", ["pb -19.5 100\nc -19.5\nd -19.5 104\n",
                                  "pb -19.5 100\nc x y\nd -19.5 104\n",
                                  "pb -19.5 100\nd -19.5 104\n"])
def test_garbled_net_file_fails(tmp_path, text):
    gds, nets = good_files(tmp_path)
    nets.write_text(text)
    with pytest.raises(drains.DrainsError):
        drains.measure(gds, nets)


def test_net_point_off_metal_fails(tmp_path):
    gds, nets = good_files(tmp_path)
    nets.write_text("pb -19.5 100\nc -30 102\nd -19.5 104\n")
    with pytest.raises(drains.DrainsError, match="no Metal4"):
        drains.measure(gds, nets)


def test_no_partner_drain_fails(tmp_path):
    boxes, points = layout_with([("p", "pb", (0, 0, 0.34, 5))])
    gds, nets = write(tmp_path, boxes, points)
    with pytest.raises(drains.DrainsError, match="no p\\+ drain on c"):
        drains.measure(gds, nets)


def test_wrong_top_cell_fails(tmp_path):
    gds, nets = good_files(tmp_path)
    assert drains.main([str(gds), str(nets), "--top", "other"]) == 1


def test_netlist_without_the_cell_fails(tmp_path):
    gds, nets = good_files(tmp_path)
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    assert drains.main([str(gds), str(nets), "--netlist", str(netlist)]) == 1
    netlist.write_text(".subckt bias_core a b\n.ends\n")
    assert drains.main([str(gds), str(nets), "--netlist", str(netlist)]) == 0
