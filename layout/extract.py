#!/usr/bin/env python3
"""Flat capacitance extraction of a drawn cell, with its parallel MOS fingers merged."""

import argparse
import os
import pathlib
import subprocess
import sys

from analysis.spice import SpiceError, number

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
AREAS = {"d": ("ad", "pd"), "s": ("as", "ps")}

MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
flatten flat
load flat
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o flat.spice
quit -noprompt
"""


class ExtractionError(SpiceError):
    pass


def node_name(name):
    # Magic joins hierarchy with '.', which ngspice reads as its own separator
    return name.replace(".", "_").replace("/", "_")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        # Magic marks substrate capacitances with a trailing '$' comment
        line = raw.partition(" $")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_netlist(text):
    """Ports, devices and capacitors of Magic's flat netlist of one subcircuit."""
    ports = None
    devices = []
    capacitors = []
    ended = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise ExtractionError("more than one subcircuit")
            ports = [node_name(word) for word in words[2:]]
        elif head == ".ends":
            ended = True
        elif head == ".end":
            continue
        elif ports is None or ended:
            raise ExtractionError(f"statement outside the subcircuit: {line!r}")
        elif head.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, setting = word.partition("=")
                    parameters[key.lower()] = setting
            if len(positional) < 2 or positional != words[1:len(positional) + 1]:
                raise ExtractionError(f"unparsed device: {line!r}")
            devices.append({"name": words[0], "nets": [node_name(net) for net in positional[:-1]],
                            "model": positional[-1], "parameters": parameters})
        elif head.startswith("c"):
            if len(words) != 4:
                raise ExtractionError(f"unparsed capacitor: {line!r}")
            capacitors.append((words[0], node_name(words[1]), node_name(words[2]), number(words[3])))
        else:
            raise ExtractionError(f"unexpected statement: {line!r}")
    if ports is None or not ended:
        raise ExtractionError("no complete subcircuit")
    return ports, devices, capacitors


def shorted(device):
    return device["model"] in MOS_MODELS and len(set(device["nets"])) == 1


def laid_out(device):
    """An extraction carries the layout's parasitics, so the kit's pre-layout estimate is off."""
    if device["model"] not in MOS_MODELS:
        return device
    return {**device, "parameters": {**device["parameters"], "pre_layout": "0"}}


def merge_parallel(devices):
    """Joins MOS devices that share all four nets and every size but their diffusion.

    Drain and source may be swapped between fingers. Each net keeps the sum of
    its fingers' diffusion areas and perimeters, written per unit beside m, and a
    device with all four terminals on one net is dropped."""
    groups = {}
    for device in devices:
        if shorted(device):
            continue
        if device["model"] not in MOS_MODELS:
            groups[("other", device["name"])] = [device]
            continue
        drain, gate, source, bulk = device["nets"]
        sizes = tuple(sorted((key, setting) for key, setting in device["parameters"].items()
                             if key not in ("ad", "as", "pd", "ps", "m", "pre_layout")))
        key = (device["model"], gate, bulk, tuple(sorted((drain, source))), sizes)
        groups.setdefault(key, []).append(device)

    result = []
    for entry, fingers in groups.items():
        if entry[0] == "other":
            result.append(fingers[0])
            continue
        model, gate, bulk, (first, second), sizes = entry
        count = 0.0
        totals = {"ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
        zero = {key: set() for key in totals}
        for finger in fingers:
            units = number(finger["parameters"].get("m", "1"))
            count += units
            drain = finger["nets"][0]
            sides = ("d", "s") if drain == first else ("s", "d")
            for side, target in zip(sides, ("d", "s")):
                for size, total in zip(AREAS[side], AREAS[target]):
                    totals[total] += units * number(finger["parameters"].get(size, "0"))
                    zero[total].add(number(finger["parameters"].get(size, "0")) == 0)
        # The kit computes a diffusion given as 0 from its own formula, so such a
        # finger cannot be summed with a drawn one.
        mixed = [key for key, seen in zero.items() if len(seen) > 1]
        if mixed:
            raise ExtractionError(f"{fingers[0]['name']}: {', '.join(mixed)} given on some fingers only")
        if count != round(count):
            raise ExtractionError(f"{fingers[0]['name']}: fractional multiplier {count}")
        parameters = dict(sizes)
        for key, total in totals.items():
            parameters[key] = f"{total / count:.6g}"
        parameters["m"] = str(int(round(count)))
        parameters["pre_layout"] = "0"
        result.append({"name": fingers[0]["name"], "nets": [first, gate, second, bulk],
                       "model": model, "parameters": parameters})
    return result


def schematic_ports(path, cell):
    for line in logical_lines(pathlib.Path(path).read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return words[2:]
    raise ExtractionError(f"{path}: no subcircuit {cell}")


def write_netlist(cell, ports, devices, capacitors, note):
    lines = [f"* {cell}, {note}", f".subckt {cell} {' '.join(ports)}"]
    for device in devices:
        settings = " ".join(f"{key}={setting}" for key, setting in device["parameters"].items())
        lines.append(f"{device['name']} {' '.join(device['nets'])} {device['model']} {settings}".rstrip())
    for name, first, second, capacitance in capacitors:
        lines.append(f"{name} {first} {second} {capacitance:.6g}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def extract(gds, cell, folder):
    """Runs Magic on the flattened cell in its own folder and returns its netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*"):
        old.unlink()
    (folder / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds=gds.resolve(), cell=cell))
    rcfile = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    with open(folder / "extract.log", "w") as log:
        status = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                                cwd=folder, stdin=subprocess.DEVNULL, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    netlist = folder / "flat.spice"
    if status != 0 or not netlist.is_file():
        raise ExtractionError(f"Magic failed on {gds} (exit {status}), see {folder / 'extract.log'}")
    return netlist.read_text()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--schematic", type=pathlib.Path, required=True)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--per-finger", action="store_true",
                        help="keep every finger apart, for comparison runs")
    args = parser.parse_args()

    try:
        text = extract(args.gds, args.cell, args.out.parent / f"{args.cell}.extract")
        ports, devices, capacitors = read_netlist(text)
        wanted = schematic_ports(args.schematic, args.cell)
        missing = [port for port in wanted if port not in ports]
        if missing or len(set(ports)) != len(ports):
            raise ExtractionError(f"layout ports {ports} do not give {wanted}")
        names = [net for device in devices for net in device["nets"]]
        if len({name for name in names}) != len({name.lower() for name in names}):
            raise ExtractionError("net names differ only in case")
        mos = sum(device["model"] in MOS_MODELS for device in devices)
        if args.per_finger:
            kept = [laid_out(device) for device in devices]
            note = f"extracted by Magic from {args.gds.name}, every finger apart"
        else:
            kept = merge_parallel(devices)
            note = (f"extracted by Magic from {args.gds.name}, parallel MOS merged by "
                    "layout/extract.py")
        kept_mos = sum(device["model"] in MOS_MODELS for device in kept)
        args.out.write_text(write_netlist(args.cell, wanted, kept, capacitors, note))
    except (SpiceError, OSError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: {mos} MOS extracted, {kept_mos} written, "
          f"{len(capacitors)} capacitors ({sum(c[3] for c in capacitors) * 1e15:.1f} fF)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
