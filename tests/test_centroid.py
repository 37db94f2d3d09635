import os

import klayout.db as db
import pytest

from layout import centroid, rules

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)

WIDTH = 2.0
LENGTH = 0.5
PITCH = LENGTH + 0.6


def pad(x, y, net):
    return [
        (CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08)),
        (METAL1, (x - 0.15, y - 0.15, x + 0.15, y + 0.15)),
        (METAL1_TEXT, (x, y, net)),
    ]


def device(x, y, gates, strips):
    """One diffusion at (x, y) with a finger for each gate net, strips named left to right."""
    assert len(strips) == len(gates) + 1
    shapes = [(ACTIV, (x, y, x + 0.6 + len(gates) * PITCH, y + WIDTH))]
    for index, net in enumerate(strips):
        shapes += pad(x + 0.3 + index * PITCH, y + WIDTH / 2, net)
    for index, net in enumerate(gates):
        middle = gate_x(x, index)
        shapes.append((GATPOLY, (middle - LENGTH / 2, y - 0.5, middle + LENGTH / 2, y + WIDTH + 1.0)))
        shapes += pad(middle, y + WIDTH + 0.7, net)
    return shapes


def gate_x(x, index):
    return x + 0.3 + (index + 0.5) * PITCH


def write_gds(folder, shapes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, item in shapes:
        target = top.shapes(layout.layer(*layer))
        if isinstance(item[-1], str):
            x, y, text = item
            target.insert(db.DText(text, db.DTrans(db.DVector(x, y))))
        else:
            target.insert(db.DBox(*item))
    path = os.path.join(str(folder), name)
    layout.write(path)
    return path


def fingers_of(folder, shapes):
    layout, cell = rules.read_layout(write_gds(folder, shapes))
    nets = centroid.Nets(layout, cell)
    return nets, nets.fingers(), layout.dbu


def pair(left_shift, right_shift):
    # inp at 0 and 10, inn at 3 and 7 moved right by the shift
    return (
        device(0, 0, ["inp"], ["drain_p", "tail"])
        + device(10, 0, ["inp"], ["drain_p", "tail"])
        + device(3 + left_shift, 0, ["inn"], ["drain_n", "tail"])
        + device(7 + right_shift, 0, ["inn"], ["drain_n", "tail"])
    )


# Input pair


@pytest.mark.parametrize("shift", [0.0, 0.2])
def test_pair_centroid(tmp_path, shift):
    _, fingers, dbu = fingers_of(tmp_path, pair(shift, shift))
    distance = centroid.pair_centroid_um(fingers, dbu)
    assert distance == pytest.approx(shift, abs=1e-3)
    assert (distance <= 0.1) == (shift == 0.0)


def test_pair_centroid_vertical(tmp_path):
    # One inn unit 0.4 um higher moves the inn centroid by half of that
    shapes = (
        device(0, 0, ["inp"], ["drain_p", "tail"])
        + device(10, 0, ["inp"], ["drain_p", "tail"])
        + device(3, 0, ["inn"], ["drain_n", "tail"])
        + device(7, 0.4, ["inn"], ["drain_n", "tail"])
    )
    _, fingers, dbu = fingers_of(tmp_path, shapes)
    assert centroid.pair_centroid_um(fingers, dbu) == pytest.approx(0.2, abs=1e-3)


def test_pair_side_missing(tmp_path):
    _, fingers, dbu = fingers_of(tmp_path, device(0, 0, ["inp"], ["drain_p", "tail"]))
    with pytest.raises(centroid.CentroidError, match="inn"):
        centroid.pair_centroid_um(fingers, dbu)


# Mirrors


def mirror(x, gate, drain_a, drain_b, shift):
    # A fingers at x and x + 10, B fingers at x + 3 and x + 7 moved by the shift
    return (
        device(x, 20, [gate], [drain_a, "vss"])
        + device(x + 10, 20, [gate], ["vss", drain_a])
        + device(x + 3 + shift, 20, [gate], [drain_b, "vss"])
        + device(x + 7 + shift, 20, [gate], ["vss", drain_b])
    )


MIRRORS = [("gate_one", "a_one", "b_one"), ("gate_two", "a_two", "b_two")]


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_mirror_worst(tmp_path, first, second):
    shapes = mirror(0, *MIRRORS[0], first) + mirror(20, *MIRRORS[1], second)
    _, fingers, dbu = fingers_of(tmp_path, shapes)
    distances = centroid.mirror_centroids_um(fingers, dbu, MIRRORS)
    assert distances["gate_one"] == pytest.approx(first, abs=1e-3)
    assert distances["gate_two"] == pytest.approx(second, abs=1e-3)
    assert max(distances.values()) == pytest.approx(0.3, abs=1e-3)


def test_mirror_shared_diffusion(tmp_path):
    # A dummy, A B B A and a dummy on one diffusion, with shared strips
    shapes = device(0, 0, ["vss", "gate", "gate", "gate", "gate", "vss"], ["vss", "a", "vss", "b", "vss", "a", "vss"])
    _, fingers, dbu = fingers_of(tmp_path, shapes)
    assert centroid.mirror_centroids_um(fingers, dbu, [("gate", "a", "b")])["gate"] == pytest.approx(0, abs=1e-6)

    # Three A fingers then one B finger put the halves two pitches apart
    shapes = device(0, 0, ["gate"] * 4, ["a", "vss", "a", "vss", "b"])
    _, fingers, dbu = fingers_of(tmp_path, shapes)
    distance = centroid.mirror_centroids_um(fingers, dbu, [("gate", "a", "b")])["gate"]
    assert distance == pytest.approx(2 * PITCH, abs=1e-3)


def test_mirror_finger_between_halves(tmp_path):
    shapes = device(0, 0, ["gate"] * 2, ["a", "b", "vss"])
    _, fingers, dbu = fingers_of(tmp_path, shapes)
    with pytest.raises(centroid.CentroidError, match="both"):
        centroid.mirror_centroids_um(fingers, dbu, [("gate", "a", "b")])


def test_mirror_half_missing(tmp_path):
    _, fingers, dbu = fingers_of(tmp_path, device(0, 0, ["gate"], ["a", "vss"]))
    with pytest.raises(centroid.CentroidError, match="b"):
        centroid.mirror_centroids_um(fingers, dbu, [("gate", "a", "b")])


# Metal over the pair's gates


@pytest.mark.parametrize("covered", [0, 1])
def test_gate_metal_worst(tmp_path, covered):
    # A 0.4 um Metal3 line across one unit's gate (0.8 um2) and Metal4 over the
    # whole gate of the other (1.0 um2), in both places
    units = [0, 10]
    wire = gate_x(units[covered], 0)
    cover = gate_x(units[1 - covered], 0)
    shapes = (
        device(units[0], 0, ["inp"], ["drain_p", "tail"])
        + device(units[1], 0, ["inn"], ["drain_n", "tail"])
        + [(METAL3, (wire - 0.2, -2, wire + 0.2, 5))]
        + [(METAL4, (cover - 1, -1, cover + 1, 4))]
    )
    nets, fingers, _ = fingers_of(tmp_path, shapes)
    areas = centroid.pair_gate_metal_um2(nets, fingers)
    assert sorted(areas.values()) == pytest.approx([0.8, 1.0], abs=1e-3)
    assert max(areas.values()) == pytest.approx(1.0, abs=1e-3)


def test_gate_metal_beside_the_gate(tmp_path):
    # Metal2 over the drain strip only and Metal1 everywhere count nothing
    shapes = device(0, 0, ["inp"], ["drain_p", "tail"]) + [
        (METAL2, (0.1, -1, 0.5, 3)),
        (METAL1, (-1, 2.2, 2, 2.5)),
    ]
    nets, fingers, _ = fingers_of(tmp_path, shapes)
    assert list(centroid.pair_gate_metal_um2(nets, fingers).values()) == [0]


def test_gate_metal_sums_layers(tmp_path):
    middle = gate_x(0, 0)
    shapes = device(0, 0, ["inp"], ["drain_p", "tail"]) + [
        (METAL2, (middle - 0.2, -1, middle + 0.2, 3)),
        (METAL3, (middle - 0.25, -1, middle + 0.25, 1)),
    ]
    nets, fingers, _ = fingers_of(tmp_path, shapes)
    assert list(centroid.pair_gate_metal_um2(nets, fingers).values()) == [pytest.approx(0.8 + 0.5, abs=1e-3)]


# The whole script


def ota_like():
    shapes = []
    for row, names in enumerate([["inp", "inn", "inn", "inp"], ["inn", "inp", "inp", "inn"]]):
        for column, name in enumerate(names):
            drain = "drain_p" if name == "inp" else "drain_n"
            shapes += device(column * 4, row * 6, [name, name], [drain, "tail", drain])
    for index, (gate, drain_a, drain_b) in enumerate(centroid.MIRRORS):
        rail = "vdda" if gate == "turn" else "vss"
        strips = [rail, drain_a, rail, drain_b, rail, drain_a, rail]
        shapes += device(index * 10, 20, [rail, gate, gate, gate, gate, rail], strips)
    return shapes


def run_main(argv, capsys):
    status = centroid.main(argv)
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return status, figures, output.err


def test_main_prints_figures(tmp_path, capsys):
    path = write_gds(tmp_path, ota_like())
    status, figures, _ = run_main([path], capsys)
    assert status == 0
    assert figures["pair_centroid_um"] == pytest.approx(0, abs=1e-6)
    assert figures["mirror_centroid_worst_um"] == pytest.approx(0, abs=1e-6)
    assert figures["pair_units"] == 8
    assert figures["pair_gate_metal_um2"] == 0


def test_main_missing_file(tmp_path, capsys):
    status, figures, error = run_main([str(tmp_path / "none.gds")], capsys)
    assert status == 1
    assert figures == {}
    assert "no such file" in error


def test_main_missing_cell(tmp_path, capsys):
    path = write_gds(tmp_path, ota_like())
    status, figures, error = run_main([path, "--cell", "ota"], capsys)
    assert status == 1
    assert "no cell named ota" in error


def test_main_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all")
    status, _, error = run_main([str(path)], capsys)
    assert status == 1
    assert "unreadable" in error


def test_main_missing_mirror_net(tmp_path, capsys):
    # Without the turn mirror's labels the script cannot find its halves
    shapes = [item for item in ota_like() if not (len(item[1]) == 3 and item[1][2] == "turn_p_source")]
    status, _, error = run_main([write_gds(tmp_path, shapes)], capsys)
    assert status == 1
    assert "turn_p_source" in error


def test_netlist_without_cell(tmp_path, capsys, monkeypatch):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt ota inp inn out\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    status, _, error = run_main([write_gds(tmp_path, ota_like())], capsys)
    assert status == 1
    assert "not a subcircuit" in error
