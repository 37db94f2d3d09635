#!/usr/bin/env python3
"""Common-centroid measures of the drawn OTA, from the gates and nets of its GDS."""

import argparse
import math
import os
import sys

import klayout.db as db

from layout import rules

# GDS layer and datatype, as in the kit's KLayout deck
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
CONDUCTORS = [
    ("metal1", (8, 0)),
    ("via1", (19, 0)),
    ("metal2", (10, 0)),
    ("via2", (29, 0)),
    ("metal3", (30, 0)),
    ("via3", (49, 0)),
    ("metal4", (50, 0)),
    ("via4", (66, 0)),
    ("metal5", (67, 0)),
    ("topvia1", (125, 0)),
    ("topmetal1", (126, 0)),
    ("topvia2", (133, 0)),
    ("topmetal2", (134, 0)),
]
UPPER_METALS = ["metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]

PAIR = ("inp", "inn")

# Gate net, drain of A, drain of B, as named in circuits/ota.sp
MIRRORS = [
    ("drain_p", "source_p", "sink_source"),
    ("drain_n", "source_n", "turn_source"),
    ("turn", "turn_p_source", "source_source"),
]

DEFAULT_GDS = "build/layout/ota.gds"


class CentroidError(rules.RuleError):
    pass


class Nets:
    """Flat connectivity from diffusion and poly up to TopMetal2, named by the top cell's labels."""

    def __init__(self, layout, cell):
        def region(layer):
            return rules.flat_region(layout, cell, layer)

        self.dbu = layout.dbu
        self.activ = region(ACTIV)
        self.poly = region(GATPOLY)
        self.gates = self.activ & self.poly
        self.layers = {"diffusion": self.activ - self.poly, "poly": self.poly, "contact": region(CONT)}
        for name, layer in CONDUCTORS:
            self.layers[name] = region(layer)

        self.extractor = db.LayoutToNetlist(cell.name, layout.dbu)
        for name, shapes in self.layers.items():
            self.extractor.register(shapes, name)
            self.extractor.connect(shapes)
        self.extractor.connect(self.layers["diffusion"], self.layers["contact"])
        self.extractor.connect(self.layers["poly"], self.layers["contact"])
        self.extractor.connect(self.layers["contact"], self.layers["metal1"])
        chain = [name for name, _ in CONDUCTORS]
        for lower, upper in zip(chain, chain[1:]):
            self.extractor.connect(self.layers[lower], self.layers[upper])
        self.extractor.extract_netlist()

        # Only the top cell's own labels count, because the kit's device cells
        # carry labels such as G and D on their own Metal1.
        metal_of = {layer[0]: name for name, layer in CONDUCTORS if name.startswith(("metal", "topmetal"))}
        self.names = {}
        for index in layout.layer_indexes():
            metal = metal_of.get(layout.get_info(index).layer)
            if metal is None:
                continue
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    continue
                point = db.DPoint(shape.text.x * self.dbu, shape.text.y * self.dbu)
                net = self.extractor.probe_net(self.layers[metal], point)
                if net is None:
                    continue
                text = shape.text.string
                known = self.names.setdefault(net.cluster_id, text)
                if known != text:
                    raise CentroidError(f"one net is labelled both {known} and {text}")

    def name_at(self, layer, point):
        net = self.extractor.probe_net(self.layers[layer], db.DPoint(point[0] * self.dbu, point[1] * self.dbu))
        if net is None:
            return None
        return self.names.get(net.cluster_id, f"${net.cluster_id}")

    def fingers(self):
        """Every gate with its centre (dbu), area (dbu2), gate net, the nets on both sides and its diffusion."""
        diffusions = list(self.activ.each())
        found = []
        for gate in self.gates.each():
            box = gate.bbox()
            center = ((box.left + box.right) / 2, (box.bottom + box.top) / 2)
            # Source and drain lie on the two sides where the diffusion goes on
            across = [(box.left - 5, center[1]), (box.right + 5, center[1])]
            along = [(center[0], box.bottom - 5), (center[0], box.top + 5)]
            sides = [self.name_at("diffusion", point) for point in across]
            if None in sides:
                sides = [self.name_at("diffusion", point) for point in along]
            if None in sides:
                raise CentroidError(f"gate at {box.center().to_dtype(self.dbu)} has no diffusion on two sides")
            probe = db.Point(round(center[0]), round(center[1]))
            diffusion = next((index for index, shape in enumerate(diffusions) if shape.inside(probe)), None)
            if diffusion is None:
                raise CentroidError(f"gate at {box.center().to_dtype(self.dbu)} is not a plain rectangle")
            found.append(
                {
                    "center": center,
                    "area": gate.area(),
                    "box": box,
                    "gate": self.name_at("poly", center),
                    "sides": set(sides),
                    "diffusion": diffusion,
                }
            )
        return found


def centroid(fingers):
    area = sum(finger["area"] for finger in fingers)
    x = sum(finger["center"][0] * finger["area"] for finger in fingers) / area
    y = sum(finger["center"][1] * finger["area"] for finger in fingers) / area
    return x, y


def distance_um(first, second, dbu):
    return math.hypot(first[0] - second[0], first[1] - second[1]) * dbu


def pair_centroid_um(fingers, dbu, pair=PAIR):
    sides = []
    for name in pair:
        chosen = [finger for finger in fingers if finger["gate"] == name]
        if not chosen:
            raise CentroidError(f"no gate on net {name}")
        sides.append(centroid(chosen))
    return distance_um(*sides, dbu)


def mirror_centroids_um(fingers, dbu, mirrors=MIRRORS):
    """Distance between the A and B centroids of each mirror, keyed by its gate net."""
    distances = {}
    for gate, drain_a, drain_b in mirrors:
        for finger in fingers:
            if finger["gate"] == gate and {drain_a, drain_b} <= finger["sides"]:
                raise CentroidError(f"mirror on {gate}: a finger lies between {drain_a} and {drain_b}, so it is in both halves")
        halves = []
        for drain in (drain_a, drain_b):
            chosen = [finger for finger in fingers if finger["gate"] == gate and drain in finger["sides"]]
            if not chosen:
                raise CentroidError(f"mirror on {gate}: no finger with its gate there and a side on {drain}")
            halves.append(centroid(chosen))
        distances[gate] = distance_um(*halves, dbu)
    return distances


def pair_gate_metal_um2(nets, fingers, pair=PAIR):
    """Area of metal above Metal1 over each input-pair unit's gates, summed over the layers, by diffusion."""
    units = {}
    for finger in fingers:
        if finger["gate"] in pair:
            units.setdefault(finger["diffusion"], db.Region()).insert(finger["box"])
    if not units:
        raise CentroidError("no input-pair gates")
    areas = {}
    for unit, gates in units.items():
        area = sum((nets.layers[metal] & gates).area() for metal in UPPER_METALS)
        areas[unit] = area * nets.dbu * nets.dbu
    return areas


def measure(path, cell_name=None, pair=PAIR, mirrors=MIRRORS):
    layout, cell = rules.read_layout(path, cell_name)
    nets = Nets(layout, cell)
    fingers = nets.fingers()
    if not fingers:
        raise CentroidError(f"{path}: no gates in {cell.name}")
    mirror_distances = mirror_centroids_um(fingers, layout.dbu, mirrors)
    metal = pair_gate_metal_um2(nets, fingers, pair)
    return {
        "cell": cell.name,
        "pair_centroid_um": pair_centroid_um(fingers, layout.dbu, pair),
        "mirrors": mirror_distances,
        "mirror_centroid_worst_um": max(mirror_distances.values()),
        "pair_units": len(metal),
        "pair_gate_metal_um2": max(metal.values()),
    }


def check_netlist(netlist, cell_name):
    """The measured cell must be a subcircuit of the netlist that signoff gives the bench."""
    try:
        with open(netlist) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise CentroidError(f"{netlist}: {error.strerror}") from None
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell_name.lower():
            return
    raise CentroidError(f"cell {cell_name} of the GDS is not a subcircuit of {netlist}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the input pair's and the mirrors' centroids on a GDS.")
    parser.add_argument("gds", nargs="?", default=DEFAULT_GDS)
    parser.add_argument("--cell", help="cell to measure, if the file has several top cells")
    arguments = parser.parse_args(argv)

    try:
        figures = measure(arguments.gds, arguments.cell)
        if os.environ.get("SIGNOFF_NETLIST"):
            check_netlist(os.environ["SIGNOFF_NETLIST"], figures["cell"])
    except rules.RuleError as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 1

    print(f"pair_centroid_um = {figures['pair_centroid_um']:.4f}")
    for gate, distance in figures["mirrors"].items():
        print(f"mirror_{gate}_centroid_um = {distance:.4f}")
    print(f"mirror_centroid_worst_um = {figures['mirror_centroid_worst_um']:.4f}")
    print(f"pair_units = {figures['pair_units']}")
    print(f"pair_gate_metal_um2 = {figures['pair_gate_metal_um2']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
