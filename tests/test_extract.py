import os
import pathlib
import re
import shutil

import pytest

from analysis import spice
from layout import extract

ROOT = pathlib.Path(__file__).resolve().parent.parent


def netlist(*body, ports="a b vss"):
    return "\n".join(["* NGSPICE file created from flat.ext", f".subckt flat {ports}", *body, ".ends"]) + "\n"


def device(name, nets, model="sg13_hv_pmos", sizes="w=8u l=1u", diffusion="ad=1p pd=2u as=3p ps=4u"):
    return f"{name} {nets} {model} {diffusion} {sizes}"


def merged(*lines, ports="a b vss"):
    _, devices, _ = extract.read_netlist(netlist(*lines, ports=ports))
    return extract.merge_parallel(devices)


def test_numbers_with_suffixes():
    assert spice.number("1.52p") == pytest.approx(1.52e-12)
    assert spice.number("0.60608m") == pytest.approx(6.0608e-4)
    assert spice.number("2meg") == pytest.approx(2e6)
    assert spice.number("3.5u") == pytest.approx(3.5e-6)
    assert spice.number("4e-15") == pytest.approx(4e-15)
    assert spice.number("12") == 12.0
    for text in ("1.5q", "u", "", "1.2.3p"):
        with pytest.raises(spice.SpiceError):
            spice.number(text)


def test_parallel_fingers_become_one_device_with_summed_diffusion():
    result = merged(device("X0", "a g b vss", diffusion="ad=1p pd=2u as=2p ps=3u"),
                    device("X1", "b g a vss", diffusion="ad=3p pd=5u as=7p ps=11u"),
                    ports="a b g vss")
    assert len(result) == 1
    parameters = result[0]["parameters"]
    assert result[0]["nets"] == ["a", "g", "b", "vss"]
    assert parameters["m"] == "2"
    assert parameters["pre_layout"] == "0"
    # net a: 1p as drain of X0 and 7p as source of X1, net b: 2p and 3p
    assert spice.number(parameters["ad"]) == pytest.approx(4e-12)
    assert spice.number(parameters["as"]) == pytest.approx(2.5e-12)
    assert spice.number(parameters["pd"]) == pytest.approx(6.5e-6)
    assert spice.number(parameters["ps"]) == pytest.approx(4e-6)


def test_source_side_first_orders_the_merged_device_the_same():
    result = merged(device("X0", "b g a vss", diffusion="ad=1p pd=2u as=2p ps=3u"),
                    device("X1", "b g a vss", diffusion="ad=1p pd=2u as=2p ps=3u"),
                    ports="a b g vss")
    assert result[0]["nets"] == ["a", "g", "b", "vss"]
    assert spice.number(result[0]["parameters"]["ad"]) == pytest.approx(2e-12)
    assert spice.number(result[0]["parameters"]["as"]) == pytest.approx(1e-12)


def test_devices_on_different_nets_or_sizes_stay_apart():
    result = merged(device("X0", "drain_p inp tail tail"), device("X1", "drain_n inn tail tail"),
                    device("X2", "drain_p inp tail vdda"), device("X3", "drain_p inp tail tail", sizes="w=4u l=1u"),
                    device("X4", "drain_p inp tail tail", sizes="w=8u l=2u"),
                    device("X5", "drain_p inp tail tail", model="sg13_hv_nmos"),
                    ports="drain_p drain_n inp inn tail vdda")
    assert [entry["name"] for entry in result] == ["X0", "X1", "X2", "X3", "X4", "X5"]
    assert all(entry["parameters"]["m"] == "1" for entry in result)


def test_shorted_dummy_is_dropped_and_other_devices_and_capacitors_kept():
    text = netlist(device("X0", "vss vss vss vss", model="sg13_hv_nmos"),
                   "X1 a vss cap_cmim l=12.86u w=12.86u", "C0 a b 1.5f", "C1 a vss 0.54752f $ **FLOATING")
    _, devices, capacitors = extract.read_netlist(text)
    result = extract.merge_parallel(devices)
    assert [entry["name"] for entry in result] == ["X1"]
    assert result[0]["parameters"] == {"l": "12.86u", "w": "12.86u"}
    assert [(name, first, second) for name, first, second, _ in capacitors] == [("C0", "a", "b"), ("C1", "a", "vss")]
    assert sum(entry[3] for entry in capacitors) == pytest.approx(2.04752e-15)


def test_device_with_three_terminals_on_one_net_is_kept():
    result = merged(device("X0", "vss vss vss vdda"), ports="vss vdda")
    assert len(result) == 1


def test_hierarchical_names_are_made_plain():
    _, devices, capacitors = extract.read_netlist(
        netlist(device("X0", "ota_0.drain_n a ota_0.x1/n vss"), "C0 ota_0.drain_n vss 1f"))
    assert devices[0]["nets"] == ["ota_0_drain_n", "a", "ota_0_x1_n", "vss"]
    assert capacitors[0][1] == "ota_0_drain_n"


def test_diffusion_given_on_some_fingers_only_fails():
    with pytest.raises(extract.ExtractionError, match="some fingers only"):
        merged(device("X0", "a g b vss"), device("X1", "a g b vss", diffusion="ad=1p pd=2u as=0 ps=0"),
               ports="a b g vss")


@pytest.mark.parametrize("text", [
    "",
    ".subckt flat a\nX0 a a a a sg13_hv_nmos w=1u l=1u\n",
    ".subckt flat a\nC0 a 1f\n.ends\n",
    ".subckt flat a\nR0 a b 1k\n.ends\n",
    ".subckt flat a\n.ends\nC0 a b 1f\n",
    ".subckt flat a\n.ends\n.subckt other b\n.ends\n",
    ".subckt flat a\nX0 a b sg13_hv_nmos w=1u l=1u\n.ends\nX1 a b c d sg13_hv_nmos\n",
    ".subckt flat a\nC0 a b 1.5x\n.ends\n",
    "+ a b\n.subckt flat a\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(spice.SpiceError):
        extract.read_netlist(text)


def test_written_netlist_takes_the_schematic_port_order(tmp_path):
    schematic = tmp_path / "cell.sp"
    schematic.write_text("title\n.subckt cell vss b\n+ a\nr1 a b 1k\n.ends\n")
    ports = extract.schematic_ports(schematic, "cell")
    assert ports == ["vss", "b", "a"]
    _, devices, capacitors = extract.read_netlist(netlist(device("X0", "a vss b vss"), "C0 a b 1f"))
    text = extract.write_netlist("cell", ports, extract.merge_parallel(devices), capacitors, "test")
    lines = text.splitlines()
    assert lines[1] == ".subckt cell vss b a"
    assert lines[2].startswith("X0 a vss b vss sg13_hv_pmos ")
    assert lines[3] == "C0 a b 1e-15"
    assert lines[-1] == ".ends cell"
    with pytest.raises(extract.ExtractionError):
        extract.schematic_ports(schematic, "other")


def test_merged_devices_simulate_as_their_fingers(tmp_path):
    """Current and terminal capacitances of the merged devices that the script writes
    for the fingers of tests/cases/merged_device.sp, which shows that ngspice applies
    the kit's m and that each net keeps its fingers' diffusion."""
    assert shutil.which("ngspice"), "ngspice is needed for this check"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is needed for this check"
    case = (ROOT / "tests" / "cases" / "merged_device.sp").read_text()
    blocks = re.findall(r"(?ms)^\.subckt \w+_fingers .*?^\.ends$", case)
    assert [block.split()[1] for block in blocks] == ["pmos_fingers", "nmos_fingers"]
    merged_cells = []
    for block in blocks:
        ports, devices, capacitors = extract.read_netlist(block)
        name = block.split()[1].replace("_fingers", "_merged")
        result = extract.merge_parallel(devices)
        assert len(result) == 1
        merged_cells.append(extract.write_netlist(name, ports, result, capacitors, "merged"))
    assert "m=4" in merged_cells[0] and "m=2" in merged_cells[1]

    lines = case.splitlines()
    models = f".lib {pdk_root}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt"
    deck = "\n".join([lines[0], models, ".temp 27", *merged_cells, *lines[1:]]) + "\n"
    text = spice.run(tmp_path, deck)
    figures = ["current", "g", "d", "s"]
    names = [f"{kind}_{figure}_{form}" for kind in "pn" for figure in figures
             for form in ("fingers", "merged")]
    values = spice.printed_values(text, names)
    for kind in "pn":
        for figure in figures:
            fingers = values[f"{kind}_{figure}_fingers"]
            assert fingers > 0, f"{kind}_{figure}"
            assert values[f"{kind}_{figure}_merged"] == pytest.approx(fingers, rel=1e-5), f"{kind}_{figure}"
    # a dropped m would leave a quarter of the pmos group's current
    assert values["p_current_fingers"] > 1e-4
