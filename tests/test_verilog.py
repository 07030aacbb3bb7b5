import itertools
import os
import subprocess
from pathlib import Path

import pytest

from stiltra.views.verilog import SUPPLIES, ModelError, load_functions, model, subckt_ports, to_verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "verilog"
NETLIST = CASES / "adder.spice"
FUNCTIONS = CASES / "functions.toml"
ADDER = "stiltra_case__adder"
ADDER_PORTS = ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]
INPUTS = ["A", "B", "CIN"]


def compile_model(path, *flags):
    return subprocess.run(["iverilog", "-o", os.devnull, *flags, str(path)],
                          capture_output=True, text=True)


def run_bench(tmp_path, source, bench):
    binary = tmp_path / "bench.vvp"
    build = subprocess.run(["iverilog", "-o", str(binary), str(source), str(bench)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)


def simulate(tmp_path, cell, ports, functions):
    """Each input vector of the model, applied in counting order, with the outputs it gives."""
    outputs = [p for p in ports if p in functions]
    inputs = [p for p in ports if p not in functions and p not in SUPPLIES]
    source = tmp_path / f"{cell}.v"
    source.write_text(model(cell, ports, functions))
    bench = tmp_path / "bench.v"
    connections = ", ".join(f".{p}({p})" for p in inputs + outputs)
    bench.write_text("\n".join([
        "module bench;",
        f"    reg {', '.join(inputs)};",
        f"    wire {', '.join(outputs)};",
        "    integer vector;",
        f"    {cell} device ({connections});",
        "    initial for (vector = 0; vector < %d; vector = vector + 1) begin" % 2 ** len(inputs),
        f"        {{{', '.join(inputs)}}} = vector;",
        f'        #1 $display("%b %b", {{{", ".join(inputs)}}}, {{{", ".join(outputs)}}});',
        "    end",
        "endmodule",
        "",
    ]))
    run = run_bench(tmp_path, source, bench)
    table = {}
    for line in run.stdout.splitlines():
        given, got = line.split()
        table[tuple(map(int, given))] = tuple(map(int, got))
    assert len(table) == 2 ** len(inputs), run.stdout
    return table


# Subcircuit ports

def test_ports_follow_continuation_lines():
    assert subckt_ports(NETLIST, ADDER) == ADDER_PORTS
    assert subckt_ports(NETLIST, "stiltra_case__inv") == ["A", *SUPPLIES, "Y"]


def test_missing_subckt():
    with pytest.raises(ModelError, match="no .subckt stiltra_case__nand2"):
        subckt_ports(NETLIST, "stiltra_case__nand2")


# Function translation

@pytest.mark.parametrize("function, expected", [
    ("!A", "~A"),
    ("A&B", "A & B"),
    ("A | B", "A | B"),
    ("A^B^CIN", "A ^ B ^ CIN"),
    ("!(A|B)&CIN", "~(A | B) & CIN"),
    ("(A&B) | (CIN&(A^B))", "(A & B) | (CIN & (A ^ B))"),
    ("A B", "A & B"),
    ("A+B*CIN", "A | (B & CIN)"),
    ("A'", "~A"),
    ("1", "1'b1"),
    ("0", "1'b0"),
    ("!0", "~1'b0"),
    ("A&1", "A & 1'b1"),
])
def test_translation(function, expected):
    assert to_verilog(function, INPUTS) == expected


@pytest.mark.parametrize("function, message", [
    ("A&D", "names D, which is no input"),
    ("((A&B)", "unbalanced parentheses"),
    ("(A&B))", "unbalanced parentheses"),
    (")A(", "unbalanced parentheses"),
    ("", "empty function"),
    ("   ", "empty function"),
    ("A%B", "can't read"),
    ("A&", "an operand is missing"),
    ("A&B;", "can't read"),
    ("2", "can't read"),
    ("10", "can't read"),
    ("1A", "can't read"),
])
def test_translation_refuses(function, message):
    with pytest.raises(ModelError, match=message):
        to_verilog(function, INPUTS)


# Generated models

def test_model_compiles(tmp_path):
    source = tmp_path / f"{ADDER}.v"
    source.write_text(model(ADDER, ADDER_PORTS, load_functions(FUNCTIONS, ADDER)))
    for flags in ([], ["-DUSE_POWER_PINS"]):
        run = compile_model(source, *flags)
        assert run.returncode == 0, run.stderr


@pytest.mark.parametrize("ports", [["VGND", "VPWR"], list(SUPPLIES)], ids=["tap", "fill"])
def test_model_without_signals_compiles(tmp_path, ports):
    source = tmp_path / "stiltra_case__spacer.v"
    source.write_text(model("stiltra_case__spacer", ports, {}))
    header = "module stiltra_case__spacer (\n`ifdef USE_POWER_PINS\n    " + ", ".join(ports) + "\n`endif\n);"
    assert header in source.read_text()
    for flags in ([], ["-DUSE_POWER_PINS"]):
        run = compile_model(source, *flags)
        assert run.returncode == 0, run.stderr


def test_full_adder_simulates(tmp_path):
    table = simulate(tmp_path, ADDER, ADDER_PORTS, load_functions(FUNCTIONS, ADDER))
    for a, b, carry in itertools.product((0, 1), repeat=3):
        total = a + b + carry
        assert table[a, b, carry] == (total // 2, total % 2), (a, b, carry)


def test_liberty_precedence_kept(tmp_path):
    table = simulate(tmp_path, "stiltra_case__mix", ["A", "B", "CIN", "Y"], {"Y": "A&B^CIN"})
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert table[a, b, c] == (a & (b ^ c),), (a, b, c)


def test_tie_simulates(tmp_path):
    cell = "stiltra_case__tie"
    source = tmp_path / f"{cell}.v"
    source.write_text(model(cell, ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"], {"HI": "1", "LO": "0"}))
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join([
        "module bench;",
        "    wire HI, LO;",
        f"    {cell} device (.HI(HI), .LO(LO));",
        '    initial #1 $display("%b %b", HI, LO);',
        "endmodule",
        "",
    ]))
    run = run_bench(tmp_path, source, bench)
    assert run.stdout.split() == ["1", "0"]


def test_function_for_no_port():
    with pytest.raises(ModelError, match=r"functions for \['Z'\], which are no ports"):
        model(ADDER, ADDER_PORTS, {"SUM": "A^B^CIN", "Z": "A"})


def test_function_not_text():
    with pytest.raises(ModelError, match="is not text"):
        model(ADDER, ADDER_PORTS, {"SUM": 1})


# Function table

def test_load_functions():
    assert load_functions(FUNCTIONS, "stiltra_case__inv") == {"Y": "!A"}


@pytest.mark.parametrize("path, cell, message", [
    (CASES / "absent.toml", ADDER, "no such file"),
    (CASES / "garbled.toml", ADDER, "not readable as TOML"),
    (FUNCTIONS, "stiltra_case__nand2", "no entry for stiltra_case__nand2"),
])
def test_load_functions_refuses(path, cell, message):
    with pytest.raises(ModelError, match=message):
        load_functions(path, cell)


def test_missing_entry_shows_one():
    with pytest.raises(ModelError) as refused:
        load_functions(FUNCTIONS, "stiltra_case__nand2")
    assert str(refused.value).endswith(
        'Add a section [stiltra_case__nand2] with a line for each output in Liberty\'s syntax, such as '
        'Y = "!A" for an inverter, or leave it empty for a cell without outputs, like a tap\'s.')


def test_missing_entry_shows_the_tables_empty_section():
    with pytest.raises(ModelError, match=r"like \[stiltra_sc8__tap_1\]\.$"):
        load_functions(ROOT / "cells" / "sc8" / "functions.toml", "stiltra_sc8__nand2_1")
