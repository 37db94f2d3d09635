import os

import klayout.db as db
import pytest

from layout import rules

ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def tie(x1, y1, x2, y2):
    middle_x = (x1 + x2) / 2
    middle_y = (y1 + y2) / 2
    return [
        (ACTIV, (x1, y1, x2, y2)),
        (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)),
        (CONT, (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)),
    ]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (NSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


# Shapes that every case needs besides its own, far from everything else
ANCHOR_METAL = [(METAL1, (-100, -100, -99.8, -99))]
ANCHOR_DEVICE = nplus(-100, 100, -99, 101) + tie(-97, 100, -96, 101)


def write_gds(folder, shapes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = os.path.join(str(folder), name)
    layout.write(path)
    return path


def lu_b(folder, shapes):
    return rules.measure(write_gds(folder, shapes + ANCHOR_METAL))


def shortfalls(folder, shapes):
    return rules.measure(write_gds(folder, shapes + ANCHOR_DEVICE + ANCHOR_METAL))


def run_main(argv, capsys):
    status = rules.main(argv)
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, output.err


# LU.b


@pytest.mark.parametrize("distance", [19.0, 21.0])
def test_tie_distance(tmp_path, distance):
    # The far edge of the N+ area sets the worst distance
    figures = lu_b(tmp_path, nplus(0, 0, 1, 1) + tie(distance, -1, distance + 1, 2))
    assert figures["lu_b_worst_um"] == pytest.approx(distance, abs=0.005)
    assert (figures["lu_b_worst_um"] <= 20) == (distance < 20)


@pytest.mark.parametrize("left, right", [(12, 19), (19, 12)])
def test_worst_of_two_areas(tmp_path, left, right):
    shapes = tie(0, -1, 2, 2) + nplus(-left, 0, -left + 1, 1) + nplus(2 + right - 1, 0, 2 + right, 1)
    figures = lu_b(tmp_path, shapes)
    assert figures["lu_b_worst_um"] == pytest.approx(19, abs=0.005)
    worst_x = figures["lu_b_worst_at"][0]
    assert (worst_x < 0) == (left > right)


def test_every_part_of_a_long_area_counts(tmp_path):
    # The near end touches the tie's reach, the far end is 26 um out
    figures = lu_b(tmp_path, tie(-2, -1, 0, 2) + nplus(1, 0, 26, 1))
    assert figures["lu_b_worst_um"] == pytest.approx(26, abs=0.005)


def test_worst_point_inside_an_area(tmp_path):
    # Ties at both ends put the worst point in the middle, far from every corner
    figures = lu_b(tmp_path, tie(-2, -1, 0, 2) + nplus(0.5, 0, 30.5, 1) + tie(31, -1, 33, 2))
    assert figures["lu_b_worst_um"] == pytest.approx(15.5, abs=0.005)


def test_distance_is_euclidean(tmp_path):
    # Far corner at (9, 12) from the tie corner: 15 um, not 21 or 12
    figures = lu_b(tmp_path, tie(-2, -2, 0, 0) + nplus(8, 11, 9, 12))
    assert figures["lu_b_worst_um"] == pytest.approx(15, abs=0.005)


def test_what_is_not_nplus_or_a_tie(tmp_path):
    shapes = tie(0, -1, 2, 2) + nplus(-10, 0, -9, 1)
    # N+ inside an n-well is a well tap
    shapes += nplus(40, 0, 41, 1) + [(NWELL, (39, -1, 42, 2))]
    # P+ active without a contact ties nothing
    shapes += [(ACTIV, (-30, 0, -29, 1)), (PSD, (-30.1, -0.1, -28.9, 1.1))]
    shapes += nplus(-28, 0, -27, 1)
    figures = lu_b(tmp_path, shapes)
    assert figures["lu_b_worst_um"] == pytest.approx(28, abs=0.005)


def test_subcell_shapes_count(tmp_path):
    # The N+ area sits in a placed subcell, as the ota does in the integrator
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    for layer, box in nplus(0, 0, 1, 1):
        child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for layer, box in tie(0, -1, 1, 2) + ANCHOR_METAL:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(-17, 0))))
    path = str(tmp_path / "hierarchy.gds")
    layout.write(path)
    assert rules.measure(path)["lu_b_worst_um"] == pytest.approx(17, abs=0.005)


def test_no_nplus_is_an_error(tmp_path, capsys):
    path = write_gds(tmp_path, tie(0, 0, 1, 1) + ANCHOR_METAL)
    status, figures, message = run_main([path], capsys)
    assert status != 0
    assert figures == {}
    assert "no N+" in message


def test_no_tie_is_an_error(tmp_path, capsys):
    path = write_gds(tmp_path, nplus(0, 0, 1, 1) + ANCHOR_METAL)
    status, figures, message = run_main([path], capsys)
    assert status != 0
    assert figures == {}
    assert "tie" in message


# Wide-line spacing


@pytest.mark.parametrize("wide_on_left", [True, False])
@pytest.mark.parametrize("space, expected", [(0.23, 1), (0.25, 0)])
def test_wide_metal2_space(tmp_path, wide_on_left, space, expected):
    wide = (0, 0, 1, 5)
    neighbour = (1 + space, 1, 1 + space + 0.2, 3)
    if not wide_on_left:
        wide, neighbour = (1.2 + space, 0, 2.2 + space, 5), (1, 1, 1.2, 3)
    figures = shortfalls(tmp_path, [(METAL2, wide), (METAL2, neighbour)])
    assert figures["shortfalls"]["metal2"][0] == expected
    assert figures["wide_spacing_shortfalls"] == expected


@pytest.mark.parametrize("width, expected", [(0.39, 0), (0.4, 1)])
def test_metal2_width_threshold(tmp_path, width, expected):
    shapes = [(METAL2, (0, 0, width, 5)), (METAL2, (width + 0.22, 0, width + 0.42, 5))]
    assert shortfalls(tmp_path, shapes)["wide_spacing_shortfalls"] == expected


@pytest.mark.parametrize("run, expected", [(0.8, 0), (2, 1)])
def test_metal1_parallel_run(tmp_path, run, expected):
    shapes = [(METAL1, (0, 0, 0.5, 5)), (METAL1, (0.71, 1, 0.91, 1 + run))]
    figures = shortfalls(tmp_path, shapes)
    assert figures["shortfalls"]["metal1"][0] == expected
    assert figures["wide_spacing_shortfalls"] == expected


@pytest.mark.parametrize("space, run, expected", [(0.5, 12, 1), (0.61, 12, 0), (0.5, 8, 0)])
def test_ten_micron_rule(tmp_path, space, run, expected):
    shapes = [(METAL3, (0, 0, 12, 14)), (METAL3, (12 + space, 1, 12.5 + space, 1 + run))]
    figures = shortfalls(tmp_path, shapes)
    assert figures["shortfalls"]["metal3"][0] == expected
    if expected:
        assert [rule for rule, _ in figures["shortfalls"]["metal3"][1]] == ["Mn.f"]


@pytest.mark.parametrize("space, expected", [(4, 1), (5, 0)])
def test_topmetal2(tmp_path, space, expected):
    shapes = [(TOPMETAL2, (0, 0, 6, 70)), (TOPMETAL2, (6 + space, 5, 8 + space, 65))]
    assert shortfalls(tmp_path, shapes)["shortfalls"]["topmetal2"][0] == expected


def test_one_polygon_is_no_shortfall(tmp_path):
    # A wide line with a narrow arm, and a lone wide line
    shapes = [(METAL2, (0, 0, 2, 5)), (METAL2, (2, 2, 6, 2.2)), (METAL2, (10, 0, 12, 5))]
    assert shortfalls(tmp_path, shapes)["wide_spacing_shortfalls"] == 0


def test_two_wide_lines_count_once(tmp_path):
    shapes = [(METAL2, (0, 0, 1, 5)), (METAL2, (1.23, 0, 2.23, 5))]
    assert shortfalls(tmp_path, shapes)["wide_spacing_shortfalls"] == 1


# Command line


def test_printed_figures_and_report(tmp_path, capsys, monkeypatch):
    shapes = nplus(0, 0, 1, 1) + tie(19, -1, 20, 2) + ANCHOR_METAL
    shapes += [(METAL2, (0, 10, 1, 15)), (METAL2, (1.23, 11, 1.43, 13))]
    path = write_gds(tmp_path, shapes)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n.SUBCKT TOP a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    status, figures, _ = run_main([path], capsys)
    assert status == 0
    assert figures["lu_b_worst_um"] == pytest.approx(19, abs=0.005)
    assert figures["wide_spacing_shortfalls"] == 1
    assert figures["metal2_wide_shortfalls"] == 1
    assert "Mn.e" in (tmp_path / "rules.txt").read_text()


def test_gds_of_another_cell_fails(tmp_path, capsys, monkeypatch):
    path = write_gds(tmp_path, nplus(0, 0, 1, 1) + tie(5, 0, 6, 1) + ANCHOR_METAL)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt integrator a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    status, figures, message = run_main([path], capsys)
    assert status != 0
    assert figures == {}
    assert "not a subcircuit" in message


def test_missing_gds_fails(tmp_path, capsys):
    status, figures, message = run_main([str(tmp_path / "absent.gds")], capsys)
    assert status != 0
    assert figures == {}
    assert "no such file" in message


@pytest.mark.parametrize("damage", ["truncated", "garbage"])
def test_unreadable_gds_fails(tmp_path, capsys, damage):
    path = write_gds(tmp_path, nplus(0, 0, 1, 1) + tie(5, 0, 6, 1) + ANCHOR_METAL)
    with open(path, "rb") as stream:
        data = stream.read()
    data = data[: len(data) // 2] if damage == "truncated" else bytes(range(256)) * 4
    with open(path, "wb") as stream:
        stream.write(data)
    status, figures, message = run_main([path], capsys)
    assert status != 0
    assert figures == {}
    assert "unreadable" in message


def test_layout_without_metal_fails(tmp_path, capsys):
    path = write_gds(tmp_path, nplus(0, 0, 1, 1) + tie(5, 0, 6, 1))
    status, figures, message = run_main([path], capsys)
    assert status != 0
    assert figures == {}
