import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from stiltra import library

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "schematics" / "netlist.sh"
SOURCES = ROOT / "schematics" / "sc8"
CELLS = library.cells(ROOT / "signoff" / "sc8.toml")
FUNCTIONS = tomllib.loads((ROOT / "cells" / "sc8" / "functions.toml").read_text())

SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]
DEVICES = {
    "stiltra_sc8__inv_1": 2,
    "stiltra_sc8__inv_2": 2,
    "stiltra_sc8__buf_1": 4,
    "stiltra_sc8__buf_2": 4,
    "stiltra_sc8__tie_1": 2,
    "stiltra_sc8__tap_1": 0,
    "stiltra_sc8__fa28_1": 28,
    "stiltra_sc8__ha_1": 14,
    "stiltra_sc8__fatg_1": 24,
}


def kit_port_order(cell):
    """Inputs, supplies, then outputs, each group in alphabetical order, as
    the kit's cells have them. A cell with no outputs has the rails alone."""
    outputs = sorted(FUNCTIONS[cell])
    if not outputs:
        return ["VGND", "VPWR"]
    inputs = set()
    for function in FUNCTIONS[cell].values():
        inputs.update(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", function))
    return sorted(inputs) + SUPPLIES + outputs

# fa28 columns in layout order: gate, N diffusion nets, P diffusion nets
FA28_COLUMNS = """
cn  COUT VGND COUT VPWR
B   VGND n1   VPWR p1
A   n1   cn   p1   cn
CIN cn   n2   cn   p2
A   n2   VGND p2   VPWR
B   VGND n2   VPWR p2
A   VGND n3   VPWR p3
B   n3   VGND p3   VPWR
CIN VGND n3   VPWR p3
cn  n3   sn   p3   sn
CIN sn   n4   sn   p4
B   n4   n5   p4   p5
A   n5   VGND p5   VPWR
sn  VGND SUM  VPWR SUM
"""

# ha columns in layout order, the same way
HA_COLUMNS = """
cn COUT VGND VPWR COUT
A  cn   n1   VPWR cn
B  n1   VGND VPWR cn
cn n2   VGND VPWR sn
B  sn   n2   p2   sn
A  sn   n2   VPWR p2
sn SUM  VGND VPWR SUM
"""

# fatg columns in layout order. A transmission gate column has one gate net
# in N and another in P, so each row gives both: N gate, N nets, P gate, P
# nets.
FATG_COLUMNS = """
cn  cb   VGND cn  cb   VPWR
CIN VGND cn   CIN VPWR cn
x   cn   SUM  xn  cn   SUM
xn  SUM  cb   x   SUM  cb
x   cb   COUT xn  cb   COUT
xn  COUT ab   x   COUT ab
an  ab   VGND an  ab   VPWR
A   VGND an   A   VPWR an
B   an   x    bn  an   x
bn  x    ab   B   x    ab
x   xn   VGND x   xn   VPWR
B   VGND bn   B   VPWR bn
"""


def run_netlist(schematic, output):
    return subprocess.run([str(SCRIPT), str(schematic), str(output)],
                          capture_output=True, text=True)


def read_subcircuit(path):
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    header = next(line.split() for line in lines if line.lower().startswith(".subckt"))
    devices = {}
    # xschem writes each kit device as a subcircuit call, XMN1 for MN1
    for line in lines:
        if line.startswith("X"):
            words = line.split()
            params = dict(word.split("=", 1) for word in words if "=" in word)
            devices[words[0][1:]] = (words[1:5], words[5], params)
    return header[1], header[2:], devices


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    found = {}
    for name in CELLS:
        result = run_netlist(SOURCES / f"{name}.sch", folder / f"{name}.spice")
        assert result.returncode == 0, result.stderr
        found[name] = read_subcircuit(folder / f"{name}.spice")
    return found


@pytest.mark.parametrize("name", CELLS)
def test_subcircuit_ports_and_devices(netlists, name):
    assert name in DEVICES, f"state the device count of {name} in DEVICES"
    cell, found_ports, devices = netlists[name]
    assert cell == name
    assert found_ports == kit_port_order(name)
    assert len(devices) == DEVICES[name]


def test_device_counts_are_for_listed_cells():
    assert sorted(set(DEVICES) - set(CELLS)) == []


def check_columns(devices, columns, output_columns):
    rows = columns.split("\n")[1:-1]
    assert len(devices) == 2 * len(rows)
    for column, row in enumerate(rows, start=1):
        words = row.split()
        if len(words) == 5:
            gate, n_one, n_two, p_one, p_two = words
            n_gate = p_gate = gate
        else:
            n_gate, n_one, n_two, p_gate, p_one, p_two = words
        output_stage = column in output_columns
        for kind, gate, pair, body, model, width in (
                ("MN", n_gate, {n_one, n_two}, "VNB", "sky130_fd_pr__nfet_01v8",
                 0.65 if output_stage else 0.42),
                ("MP", p_gate, {p_one, p_two}, "VPB", "sky130_fd_pr__pfet_01v8_hvt",
                 1.00 if output_stage else 0.63)):
            (drain, found_gate, source, found_body), found_model, params = devices[f"{kind}{column}"]
            assert (found_gate, {drain, source}, found_body, found_model) == (gate, pair, body, model)
            assert float(params["W"]) == pytest.approx(width)
            assert float(params["L"]) == pytest.approx(0.15)
            assert (params["nf"], params["m"]) == ("1", "1")


def test_fa28_widths_and_nets(netlists):
    _, _, devices = netlists["stiltra_sc8__fa28_1"]
    check_columns(devices, FA28_COLUMNS, (1, 14))


def test_ha_widths_and_nets(netlists):
    _, _, devices = netlists["stiltra_sc8__ha_1"]
    check_columns(devices, HA_COLUMNS, (1, 7))


def test_fatg_widths_and_nets(netlists):
    _, _, devices = netlists["stiltra_sc8__fatg_1"]
    check_columns(devices, FATG_COLUMNS, ())


# Row cells: each device with its gate, the nets on its two diffusion ends
# and its width. A two-finger output is one device of the whole width, as
# LVS merges the drawn fingers.
SMALL_CELLS = {
    "stiltra_sc8__inv_2": """
MN1 A Y VGND 1.30
MP1 A Y VPWR 2.00
""",
    "stiltra_sc8__buf_1": """
MN1 A  an VGND 0.52
MP1 A  an VPWR 0.79
MN2 an X  VGND 0.52
MP2 an X  VPWR 0.79
""",
    "stiltra_sc8__buf_2": """
MN1 A  an VGND 0.65
MP1 A  an VPWR 1.00
MN2 an X  VGND 1.30
MP2 an X  VPWR 2.00
""",
    "stiltra_sc8__tie_1": """
MN1 HI LO VGND 0.42
MP1 LO HI VPWR 0.63
""",
}


@pytest.mark.parametrize("name", sorted(SMALL_CELLS))
def test_row_cell_devices(netlists, name):
    _, _, devices = netlists[name]
    rows = [row.split() for row in SMALL_CELLS[name].strip().splitlines()]
    assert sorted(devices) == sorted(row[0] for row in rows)
    for device, gate, one, two, width in rows:
        (drain, found_gate, source, body), model, params = devices[device]
        if device.startswith("MN"):
            expected = ("VNB", "sky130_fd_pr__nfet_01v8")
        else:
            expected = ("VPB", "sky130_fd_pr__pfet_01v8_hvt")
        assert (found_gate, {drain, source}, (body, model)) == (gate, {one, two}, expected)
        assert float(params["W"]) == pytest.approx(float(width))
        assert float(params["L"]) == pytest.approx(0.15)
        assert (params["nf"], params["m"]) == ("1", "1")


def test_missing_schematic_fails(tmp_path):
    output = tmp_path / "stiltra_sc8__nothing_1.spice"
    # A netlist from an earlier run must not survive a failed one.
    output.write_text(".subckt stiltra_sc8__nothing_1 A\n.ends\n")
    result = run_netlist(SOURCES / "stiltra_sc8__nothing_1.sch", output)
    assert result.returncode != 0
    assert not output.exists()
