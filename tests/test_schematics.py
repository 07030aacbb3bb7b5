import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from stiltra import library, template

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "schematics" / "netlist.sh"
CASES = ROOT / "tests" / "cases" / "schematics"
TEMPLATES = ("sc8", "sc16")
CELLS = [cell for name in TEMPLATES for cell in library.cells(ROOT / "signoff" / f"{name}.toml")]
SC16_CELLS = library.cells(ROOT / "signoff" / "sc16.toml")
FUNCTION_TABLES = [tomllib.loads((ROOT / "cells" / name / "functions.toml").read_text()) for name in TEMPLATES]
FUNCTIONS = {cell: outputs for table in FUNCTION_TABLES for cell, outputs in table.items()}
RETARGET = template.load(ROOT / "templates" / "sc16.toml").retarget_cells()

SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]

# Ports of the cells with no outputs, by kind. A tap's wells are its rails'
# nets, and a filler carries all four supplies like the kit's fill_1.
RAILS_ONLY = {"tap": ["VGND", "VPWR"], "fill": SUPPLIES}

# Sources drawn without a schematic
DRAWN_ONLY = {"stiltra_sc8__fill_1": SUPPLIES}

# Device count of each cell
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
    "stiltra_sc16__inv_2": 2,
    "stiltra_sc16__inv_4": 2,
    "stiltra_sc16__buf_2": 4,
    "stiltra_sc16__buf_4": 4,
    "stiltra_sc16__tie_2": 2,
    "stiltra_sc16__tap_1": 0,
    "stiltra_sc16__fill_1": 0,
}


def template_of(cell):
    return cell.split("__")[0].removeprefix("stiltra_")


def schematic_of(cell):
    return ROOT / "schematics" / template_of(cell) / f"{cell}.sch"


def kit_port_order(cell):
    """Inputs, supplies, then outputs, each group in alphabetical order, as
    the kit's cells have them. A cell with no outputs has the ports of its
    kind in RAILS_ONLY."""
    outputs = sorted(FUNCTIONS[cell])
    if not outputs:
        return RAILS_ONLY[cell.split("__")[1].rsplit("_", 1)[0]]
    inputs = set()
    for function in FUNCTIONS[cell].values():
        inputs.update(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", function))
    return sorted(inputs) + SUPPLIES + outputs

# fa28 columns in layout order, each row a gate, the N diffusion nets and the
# P diffusion nets.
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

# ha columns in layout order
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
# in N and another in P, so each row gives the N gate, the N nets, the P gate
# and the P nets.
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
    # Continuation lines joined
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    header = next(line.split() for line in lines if line.lower().startswith(".subckt"))
    devices = {}
    # xschem writes each kit device as a subcircuit call, XMN1 for MN1.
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
        result = run_netlist(schematic_of(name), folder / f"{name}.spice")
        assert result.returncode == 0, result.stderr
        found[name] = read_subcircuit(folder / f"{name}.spice")
    return found


# Ports and device counts

@pytest.mark.parametrize("name", CELLS)
def test_subcircuit_ports_and_devices(netlists, name):
    assert name in DEVICES, f"state the device count of {name} in DEVICES"
    cell, found_ports, devices = netlists[name]
    assert cell == name
    assert found_ports == kit_port_order(name)
    assert len(devices) == DEVICES[name]


def test_device_counts_are_for_listed_cells():
    assert sorted(set(DEVICES) - set(CELLS)) == []


# Adders column by column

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


# Row cells

# Each device with its gate, the nets on its two diffusion ends and its
# width. A two-finger output is one device of the whole width, as LVS merges
# the drawn fingers.
SMALL_CELLS = {
    "stiltra_sc8__inv_1": """
MN1 A Y VGND 0.65
MP1 A Y VPWR 1.00
""",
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
    "stiltra_sc16__inv_2": """
MN1 A Y VGND 1.30
MP1 A Y VPWR 2.00
""",
    "stiltra_sc16__inv_4": """
MN1 A Y VGND 2.60
MP1 A Y VPWR 4.00
""",
    "stiltra_sc16__buf_2": """
MN1 A  an VGND 1.04
MP1 A  an VPWR 1.58
MN2 an X  VGND 1.04
MP2 an X  VPWR 1.58
""",
    "stiltra_sc16__buf_4": """
MN1 A  an VGND 1.30
MP1 A  an VPWR 2.00
MN2 an X  VGND 2.60
MP2 an X  VPWR 4.00
""",
    "stiltra_sc16__tie_2": """
MN1 HI LO VGND 0.84
MP1 LO HI VPWR 1.26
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


# Missing schematic

def test_missing_schematic_fails(tmp_path):
    output = tmp_path / "stiltra_sc8__nothing_1.spice"
    # A netlist from an earlier run must not survive a failed one.
    output.write_text(".subckt stiltra_sc8__nothing_1 A\n.ends\n")
    result = run_netlist(ROOT / "schematics" / "sc8" / "stiltra_sc8__nothing_1.sch", output)
    assert result.returncode != 0
    assert not output.exists()


# Retargeted cells

# The retargeter names each drawn sc16 device after its sc8 instance and
# takes its width from the sc16 instance of the same name, so an sc16
# schematic has its source's instances on the same nets at twice the width.
def retarget_faults(target, source):
    """Each way in which the subcircuit TARGET is not SOURCE at twice the width."""
    _, target_ports, target_devices = target
    _, source_ports, source_devices = source
    faults = []
    if target_ports != source_ports:
        faults.append(f"ports {' '.join(target_ports)}, the source has {' '.join(source_ports)}")
    faults += [f"{name} is missing" for name in sorted(set(source_devices) - set(target_devices))]
    faults += [f"{name} is not in the source" for name in sorted(set(target_devices) - set(source_devices))]
    for name in sorted(set(source_devices) & set(target_devices)):
        (drain, gate, source_net, body), model, params = target_devices[name]
        (was_drain, was_gate, was_source, was_body), source_model, source_params = source_devices[name]
        if (gate, {drain, source_net}, body) != (was_gate, {was_drain, was_source}, was_body):
            faults.append(f"{name} is on other nets than in the source")
        if model != source_model:
            faults.append(f"{name} is {model}, the source {source_model}")
        sizes = {}
        for key in ("W", "L", "nf", "m"):
            try:
                sizes[key] = (float(params[key]), float(source_params[key]))
            except KeyError:
                faults.append(f"{name} has no {key}")
            except ValueError:
                faults.append(f"{name} has {key}={params[key]}, which is no number")
        if "W" in sizes and abs(sizes["W"][0] - 2 * sizes["W"][1]) > 1e-6:
            faults.append(f"{name} has W={params['W']}, twice the source is {2 * sizes['W'][1]:.2f}")
        for key in ("L", "nf", "m"):
            if key in sizes and sizes[key][0] != sizes[key][1]:
                faults.append(f"{name} has {key}={params[key]}, the source {source_params[key]}")
    return faults


def source_subcircuit(netlists, cell):
    source = RETARGET[cell]["source"]
    if source in DRAWN_ONLY:
        return source, DRAWN_ONLY[source], {}
    assert source in netlists, f"{cell}: the source {source} is neither listed nor in DRAWN_ONLY"
    return netlists[source]


@pytest.mark.parametrize("name", SC16_CELLS)
def test_sc16_is_its_source_doubled(netlists, name):
    assert name in RETARGET, f"templates/sc16.toml names no source for {name}"
    assert retarget_faults(netlists[name], source_subcircuit(netlists, name)) == []


@pytest.mark.parametrize("source", sorted(DRAWN_ONLY))
def test_drawn_only_sources(source):
    # A source that gains a schematic is compared with it instead.
    assert not schematic_of(source).exists(), f"{source} has a schematic; take it off DRAWN_ONLY"
    drawing = (ROOT / "cells" / template_of(source) / f"{source}.tcl").read_text()
    # draw::supply_ports labels VGND, VNB, VPB and VPWR in that order.
    assert DRAWN_ONLY[source] == SUPPLIES and "draw::supply_ports 1" in drawing
    assert "draw::device" not in drawing and "draw::gate_column" not in drawing


def test_retarget_case_clean(netlists):
    case = read_subcircuit(CASES / "buf_2.spice")
    assert case == netlists["stiltra_sc16__buf_2"]
    assert retarget_faults(case, netlists["stiltra_sc8__buf_1"]) == []


@pytest.mark.parametrize("case, expected", [
    ("renamed", ["MN2 is missing", "MN3 is not in the source"]),
    ("narrow", ["MP2 has W=0.79, twice the source is 1.58"]),
    ("wide", ["MN1 has W=1.05, twice the source is 1.04"]),
    ("model", ["MP1 is sky130_fd_pr__pfet_01v8, the source sky130_fd_pr__pfet_01v8_hvt"]),
    ("length", ["MN2 has L=0.30, the source 0.15"]),
    ("rewired", ["MN2 is on other nets than in the source"]),
    ("ports", ["ports X A VGND VNB VPB VPWR, the source has A VGND VNB VPB VPWR X"]),
    ("no_width", ["MP1 has no W"]),
    ("garbled_width", ["MP1 has W=wide, which is no number"]),
])
def test_retarget_case_faults(netlists, case, expected):
    found = read_subcircuit(CASES / f"buf_2_{case}.spice")
    assert retarget_faults(found, netlists["stiltra_sc8__buf_1"]) == expected
