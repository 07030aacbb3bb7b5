import re
import tomllib
from pathlib import Path

from ..netlist import NetlistError, ports

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![0-9A-Za-z_])|([!&|^()*+']))")
CONSTANTS = {"0": "1'b0", "1": "1'b1"}


class ModelError(ValueError):
    pass


def subckt_ports(netlist, cell):
    """Port order of CELL's .subckt line, continuation lines included."""
    try:
        return ports(Path(netlist).read_text(), cell, str(netlist))
    except NetlistError as error:
        raise ModelError(str(error)) from None


def _tokens(function):
    text = function.strip()
    if not text:
        raise ModelError("empty function")
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ModelError(f"can't read {function!r} at {text[position:].strip()!r}")
        name, constant, operator = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("constant", constant))
        else:
            tokens.append(("op", operator))
        position = match.end()
    return tokens


class _Parser:
    """Liberty's function grammar: | and + lowest, then & * or a space, then ^,
    then ! before and ' after an operand."""

    def __init__(self, function, inputs):
        self.function = function
        self.inputs = inputs
        self.tokens = _tokens(function)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        tree = self.either()
        if self.position != len(self.tokens):
            kind, value = self.peek()
            if value == ")":
                raise ModelError(f"unbalanced parentheses in {self.function!r}")
            raise ModelError(f"can't read {self.function!r} at {value!r}")
        return tree

    def either(self):
        terms = [self.both()]
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            terms.append(self.both())
        return terms[0] if len(terms) == 1 else ("|", terms)

    def both(self):
        terms = [self.exclusive()]
        while True:
            kind, value = self.peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self.take()
            elif not (kind in ("name", "constant") or (kind, value) in (("op", "!"), ("op", "("))):
                break
            terms.append(self.exclusive())
        return terms[0] if len(terms) == 1 else ("&", terms)

    def exclusive(self):
        terms = [self.unary()]
        while self.peek() == ("op", "^"):
            self.take()
            terms.append(self.unary())
        return terms[0] if len(terms) == 1 else ("^", terms)

    def unary(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("~", self.unary())
        node = self.operand()
        while self.peek() == ("op", "'"):
            self.take()
            node = ("~", node)
        return node

    def operand(self):
        kind, value = self.take()
        if kind == "name":
            if value not in self.inputs:
                raise ModelError(f"{self.function!r} names {value}, which is no input")
            return value
        if kind == "constant":
            return ("constant", value)
        if value == "(":
            node = self.either()
            if self.take() != ("op", ")"):
                raise ModelError(f"unbalanced parentheses in {self.function!r}")
            return ("()", node)
        if value == ")":
            raise ModelError(f"unbalanced parentheses in {self.function!r}")
        raise ModelError(f"can't read {self.function!r}: an operand is missing")


def _emit(node, parent=None):
    if isinstance(node, str):
        return node
    operator, inner = node
    if operator == "constant":
        return CONSTANTS[inner]
    if operator == "()":
        return _emit(inner, parent)
    if operator == "~":
        text = _emit(inner, "~")
        return f"~{text}"
    text = f" {operator} ".join(_emit(term, operator) for term in inner)
    # Verilog binds & before ^, Liberty the other way, so every operand that
    # is itself an operation gets its own parentheses.
    return text if parent is None else f"({text})"


def to_verilog(function, inputs):
    """Liberty function syntax to a Verilog expression, checking every name."""
    if not isinstance(function, str):
        raise ModelError(f"the function {function!r} is not text")
    return _emit(_Parser(function, inputs).parse())


def model(cell, ports, functions, sources="the cell functions and the schematic's ports"):
    unknown = set(functions) - set(ports)
    if unknown:
        raise ModelError(f"{cell}: functions for {sorted(unknown)}, which are no ports")
    outputs = [port for port in ports if port in functions]
    inputs = [port for port in ports if port not in functions and port not in SUPPLIES]
    supplies = [port for port in ports if port in SUPPLIES]
    signals = outputs + inputs
    lines = [
        f"// Generated by stiltra.verilog from {sources}; do not edit",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        f"module {cell} (" + ", ".join(signals),
    ]
    if supplies:
        lines += [
            "`ifdef USE_POWER_PINS",
            "    " + (", " if signals else "") + ", ".join(supplies),
            "`endif",
        ]
    lines.append(");")

    # Directions
    lines += [f"    output {port};" for port in outputs]
    lines += [f"    input {port};" for port in inputs]
    if supplies:
        lines.append("`ifdef USE_POWER_PINS")
        lines += [f"    inout {port};" for port in supplies]
        lines.append("`endif")

    # Output functions
    for name in outputs:
        lines.append(f"    assign {name} = {to_verilog(functions[name], inputs)};")
    lines += ["endmodule", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def load_functions(path, cell, listed=None):
    """CELL's output functions. With LISTED, the library's cell list, the
    table may name no other cell and CELL must be on the list."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not readable as TOML ({error})") from None
    if listed is not None:
        if cell not in listed:
            raise ModelError(f"{cell} is not on the library's cell list")
        stray = sorted(set(table) - set(listed))
        if stray:
            raise ModelError(f"{path}: functions for {', '.join(stray)}, which the library does not list")
    if cell not in table:
        raise ModelError(f"{path}: no entry for {cell}. {entry_example(cell, table)}")
    return table[cell]


def entry_example(cell, table):
    empty = next((name for name, outputs in table.items() if outputs == {}), None)
    without_outputs = f"like [{empty}]" if empty else "like a tap's"
    return (f"Add a section [{cell}] with a line for each output in Liberty's syntax, "
            f"such as Y = \"!A\" for an inverter, or leave it empty for a cell without outputs, "
            f"{without_outputs}.")
