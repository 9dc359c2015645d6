import sys
from pathlib import Path

import klayout.db as db
import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(LAYOUT))
import drains  # noqa: E402

STACK = [drains.CONT, drains.METAL1, drains.VIA1, drains.METAL2, drains.VIA2, drains.METAL3,
         drains.VIA3, drains.METAL4]


GATE = 0.5  # um, channel length of every drawn device
SOURCE = 0.34  # um, source diffusion beyond the gate
LINES = {"pb": 100.0, "c": 102.0, "d": 104.0}  # Metal4 line of each net


def device(kind, net, drain, gate_left):
    """A device drawn as source, gate and drain, with a stack of contact, vias and metals from its drain
    up to the Metal4 line of net (none where net is None, as for a dummy).

    drain is the drain piece's box; gate_left puts the gate on the drain's left, so that the drain
    faces right.
    """
    x1, y1, x2, y2 = drain
    if gate_left:
        gate, outer = (x1 - GATE, x1), x1 - GATE - SOURCE
        activ = (outer, y1, x2, y2)
    else:
        gate, outer = (x2, x2 + GATE), x2 + GATE + SOURCE
        activ = (x1, y1, outer, y2)
    boxes = [(drains.ACTIV, activ), (drains.GATPOLY, (gate[0], y1 - 0.5, gate[1], y2 + 0.5))]
    if kind == "p":
        boxes.append((drains.PSD, (activ[0] - 0.1, y1 - 0.1, activ[2] + 0.1, y2 + 0.1)))
    if net is not None:
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        boxes += [(layer, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)) for layer in STACK]
        boxes.append((drains.METAL3, (x - 0.08, y, x + 0.08, LINES[net] + 0.08)))
        boxes.append((drains.VIA3, (x - 0.08, LINES[net] - 0.08, x + 0.08, LINES[net] + 0.08)))
    return boxes


def facing(kind, left, right, gap=drains.FACING_GAP, left_length=5.0, right_length=5.0, x=0.0, y=0.0):
    """Two drains face to face gap apart, each with its gate on its far side."""
    first = (x, y, x + 0.34, y + left_length)
    second = (x + 0.34 + gap, y, x + 0.68 + gap, y + right_length)
    return device(kind, left, first, True) + device(kind, right, second, False)


def write(folder, boxes, top="bias_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    boxes = boxes + [(drains.METAL4, (-20, y - 0.2, 40, y + 0.2)) for y in LINES.values()]
    for layer, box in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    gds = folder / "test.gds"
    layout.write(str(gds))
    nets = folder / "test.nets"
    nets.write_text("".join(f"{name} -19.5 {y}\n" for name, y in LINES.items()))
    return gds, nets


# A faced NMOS pair on pb and d stands well to the right of every case, which draws PMOS drains.
def run(tmp_path, boxes):
    gds, nets = write(tmp_path, boxes + facing("n", "pb", "d", x=20))
    return drains.measure(gds, nets)


def rows_of(results, kind, net):
    return [row for row in results if row["kind"] == kind and row["net"] == net]


def figures(results):
    return drains.totals(results)


# FACED PAIR

@pytest.mark.parametrize("core_left", [True, False])
def test_faced_pair_has_nothing_unfaced(tmp_path, core_left):
    left, right = ("pb", "c") if core_left else ("c", "pb")
    results = run(tmp_path, facing("p", left, right))
    for net in ("pb", "c"):
        (row,) = rows_of(results, "p", net)
        assert row["length"] == pytest.approx(5) and row["faced"] == pytest.approx(5)
        assert row["unfaced"] == pytest.approx(0) and row["spacing"] == pytest.approx(0.21, abs=1e-6)
    found = figures(results)
    assert found["unfaced_um"] == pytest.approx(0) and found["unfaced_drains"] == 0
    assert found["pb_c_um"] == pytest.approx(0.21, abs=1e-6) and found["pb_d_um"] == pytest.approx(0.21, abs=1e-6)


@pytest.mark.parametrize("core_left", [True, False])
def test_wider_gap_is_unfaced_and_reported(tmp_path, core_left):
    left, right = ("pb", "c") if core_left else ("c", "pb")
    found = figures(run(tmp_path, facing("p", left, right, gap=0.3)))
    assert found["unfaced_pb_um"] == pytest.approx(5) and found["unfaced_c_um"] == pytest.approx(5)
    assert found["pb_c_um"] == pytest.approx(0.3, abs=1e-6)


# DRAIN ON PB FACING A DUMMY (W1)

@pytest.mark.parametrize("dummy_left", [True, False])
def test_pb_drain_facing_a_dummy_is_unfaced(tmp_path, dummy_left):
    left, right = (None, "pb") if dummy_left else ("pb", None)
    # a faced pair above gives the partner net a drain of its own
    results = run(tmp_path, facing("p", left, right) + facing("p", "pb", "c", x=5, y=10))
    found = figures(results)
    assert found["unfaced_pb_um"] == pytest.approx(5) and found["unfaced_c_um"] == pytest.approx(0)
    assert found["unfaced_um"] == pytest.approx(5) and found["unfaced_drains"] == 1
    lonely = next(row for row in rows_of(results, "p", "pb") if row["y"] < 5)
    assert lonely["faced"] == pytest.approx(0) and lonely["spacing"] is None


# PARTNER LONGER THAN ITS CORE DRAIN (W2)

@pytest.mark.parametrize("core_left", [True, False])
def test_partner_longer_than_its_core_drain(tmp_path, core_left):
    if core_left:
        boxes = facing("p", "pb", "c", left_length=5, right_length=10)
    else:
        boxes = facing("p", "c", "pb", left_length=10, right_length=5)
    results = run(tmp_path, boxes)
    (partner,) = rows_of(results, "p", "c")
    assert partner["length"] == pytest.approx(10) and partner["faced"] == pytest.approx(5)
    assert partner["unfaced"] == pytest.approx(5)
    found = figures(results)
    assert found["unfaced_c_um"] == pytest.approx(5) and found["unfaced_pb_um"] == pytest.approx(0)


@pytest.mark.parametrize("core_left", [True, False])
def test_core_drain_longer_than_its_partner(tmp_path, core_left):
    if core_left:
        boxes = facing("p", "pb", "c", left_length=10, right_length=5)
    else:
        boxes = facing("p", "c", "pb", left_length=5, right_length=10)
    found = figures(run(tmp_path, boxes))
    assert found["unfaced_pb_um"] == pytest.approx(5) and found["unfaced_c_um"] == pytest.approx(0)


# WHAT DOES NOT FACE

def test_drain_of_the_other_type_is_no_partner(tmp_path):
    # an n+ drain on pb faces a p+ drain on c, and the p+ drain on pb stands alone
    boxes = device("n", "pb", (0, 0, 0.34, 5), True) + device("p", "c", (0.55, 0, 0.89, 5), False)
    boxes += device("p", "pb", (5, 0, 5.34, 5), True)
    found = figures(run(tmp_path, boxes))
    assert found["unfaced_c_um"] == pytest.approx(5) and found["unfaced_pb_um"] == pytest.approx(10)


def test_offset_drains_face_only_where_they_overlap(tmp_path):
    boxes = device("p", "pb", (0, 0, 0.34, 5), True) + device("p", "c", (0.55, 2, 0.89, 7), False)
    results = run(tmp_path, boxes)
    assert rows_of(results, "p", "pb")[0]["faced"] == pytest.approx(3)
    assert figures(results)["unfaced_um"] == pytest.approx(4)


def test_gate_between_is_not_facing(tmp_path):
    # a partner drain behind the core device's own gate and source faces nothing
    boxes = device("p", "pb", (0, 0, 0.34, 5), False) + device("p", "c", (1.39, 0, 1.73, 5), False)
    found = figures(run(tmp_path, boxes))
    assert found["unfaced_pb_um"] == pytest.approx(5) and found["unfaced_c_um"] == pytest.approx(5)


def test_drain_between_two_gates_is_wholly_unfaced(tmp_path):
    boxes = facing("p", "pb", "c") + [(drains.ACTIV, (2, 0, 3.18, 5)), (drains.GATPOLY, (2.34, -0.5, 2.84, 5.5)),
                                      (drains.PSD, (1.9, -0.1, 3.28, 5.1))]
    boxes += device("p", "pb", (3.18, 0, 3.52, 5), True)
    # the second device's drain is also bounded by a third gate on its right
    boxes += [(drains.ACTIV, (3.52, 0, 4.36, 5)), (drains.GATPOLY, (3.52, -0.5, 4.02, 5.5)),
              (drains.PSD, (3.42, -0.1, 4.46, 5.1))]
    results = run(tmp_path, boxes)
    between = [row for row in rows_of(results, "p", "pb") if row["between"]]
    assert len(between) == 1 and between[0]["unfaced"] == pytest.approx(5)


def test_report_reads_back(tmp_path, capsys):
    gds, nets = write(tmp_path, facing("p", "pb", "c", left_length=5, right_length=10) + facing("n", "pb", "d", x=20))
    assert drains.main([str(gds), str(nets), "--strict"]) == 1
    out = capsys.readouterr().out
    assert "unfaced_c_um = 5.000" in out and "unfaced_um = 5.000" in out
    rows = drains.read_report(out)
    assert [(row["kind"], row["net"], row["unfaced"]) for row in rows] == [
        ("p", "c", 5.0), ("n", "d", 0.0), ("n", "pb", 0.0), ("p", "pb", 0.0)]


def test_drawn_cases_read_back():
    old = drains.read_report((CASES / "drains_old_drawing.txt").read_text())
    assert drains.totals(old)["unfaced_um"] == pytest.approx(39.4)
    new = drains.read_report((CASES / "drains_new_drawing.txt").read_text())
    assert drains.totals(new)["unfaced_um"] == 0


@pytest.mark.parametrize("line", ["p+ pb 5.00 um at (1.00, 2.00) faced by d 5.00 um, unfaced 0.00 um",
                                  "p+ pb 5.00 um at (1.00, 2.00) with no paired net",
                                  "p+ x 5.00 um at (1.00, 2.00) with no paired net",
                                  "p+ pb five um at (1.00, 2.00) faced by c 5.00 um, unfaced 0.00 um"])
def test_garbled_report_fails(line):
    with pytest.raises(drains.DrainsError):
        drains.read_report(line + "\n")


# MISSING OR GARBLED INPUT

def good_files(tmp_path):
    return write(tmp_path, facing("p", "pb", "c") + facing("n", "pb", "d", x=20))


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
    gds, nets = write(tmp_path, device("p", "pb", (0, 0, 0.34, 5), True) + facing("n", "pb", "d", x=20))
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
