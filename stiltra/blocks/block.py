import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import library
from ..views import lef

WIDTH = 8
KIT = "sky130_fd_sc_hd"
FULL_ADDERS = ("fa28", "fatg", "fa14")

# Inputs and outputs by family
PORTS = {
    "fa": (("A", "B", "CIN"), ("COUT", "SUM")),
    "ha": (("A", "B"), ("COUT", "SUM")),
    "inv": (("A",), ("Y",)),
    "buf": (("A",), ("X",)),
    "tie": ((), ("HI", "LO")),
    "tap": ((), ()),
}
DRIVER_OUTPUT = {"inv": "Y", "buf": "X"}


class BlockError(ValueError):
    pass


@dataclass
class Plan:
    """The row cells of a template, each given its place in the block."""

    template: str
    tap: str
    adders: list = field(default_factory=list)
    half_adder: str = ""
    drivers: dict = field(default_factory=lambda: {"buf": [], "inv": []})
    tie: str = ""
    lef: list = field(default_factory=list)
    layout: list = field(default_factory=list)

    @property
    def module(self):
        return f"stiltra_{self.template}_block"

    @property
    def names(self):
        """Each adder's name in ports and instances: its family, or its whole
        stem where two adders share a family."""
        families = [_family(cell)[0] for cell in self.adders]
        return [family if families.count(family) == 1 else cell.split("__", 1)[1]
                for family, cell in zip(families, self.adders)]


def _family(cell):
    """stiltra_sc8__inv_2 gives ("inv", 2)."""
    stem = cell.split("__", 1)[1]
    family, drive = stem.rsplit("_", 1)
    return family, int(drive)


def _paths(config, data, key, cells):
    patterns = data.get("library", {}).get(key)
    if isinstance(patterns, str):
        patterns = [patterns]
    if not isinstance(patterns, list) or not patterns or not all(isinstance(pattern, str) for pattern in patterns):
        raise BlockError(f"{config}: no [library] {key} pattern")
    return [pattern.format(cell=cell) for cell in cells for pattern in patterns if "{cell}" in pattern]


def _lef_ports(path, cell):
    """Signal pins of CELL's abstract, by direction."""
    if not Path(path).exists():
        raise BlockError(f"{path}: no LEF abstract of {cell}")
    try:
        macro = lef.read_lef(path).get(cell)
    except lef.LefError as error:
        raise BlockError(str(error)) from None
    if macro is None:
        raise BlockError(f"{path}: no MACRO {cell}")
    ports = {"INPUT": set(), "OUTPUT": set()}
    for name, pin in macro.pins.items():
        if pin.use != "SIGNAL":
            continue
        if pin.direction not in ports:
            raise BlockError(f"{path}: the signal pin {name} of {cell} is neither INPUT nor OUTPUT")
        ports[pin.direction].add(name)
    return ports


def _check_ports(cell, role, lef):
    inputs, outputs = PORTS[role]
    ports = _lef_ports(lef, cell)
    if ports["INPUT"] != set(inputs) or ports["OUTPUT"] != set(outputs):
        raise BlockError(
            f"{lef}: {cell} has inputs {sorted(ports['INPUT'])} and outputs {sorted(ports['OUTPUT'])}, "
            f"where the block connects inputs {sorted(inputs)} and outputs {sorted(outputs)}")


def plan(config):
    """Every listed cell is a row cell. The tap is handed to the flow, which
    places it in the rows; every other cell must have a place in the
    netlist, and a cell that has none stops the generator (design review R6).
    """
    path = Path(config)
    try:
        listed = library.cells(path)
    except library.LibraryError as error:
        raise BlockError(str(error)) from None
    data = tomllib.loads(path.read_text())

    # Tap for the flow
    tap = data["library"].get("tap")
    if not isinstance(tap, str) or not tap:
        raise BlockError(f"{path}: no [library] tap, so the flow has no tap cell to place")
    if tap not in listed:
        raise BlockError(f"{path}: the tap {tap} is not on the cell list")

    # Cells by family
    result = Plan(template=path.stem, tap=tap)
    half_adders, ties, unplaced = [], [], []
    for cell in listed:
        if cell == tap:
            continue
        family, drive = _family(cell)
        if family in FULL_ADDERS:
            result.adders.append(cell)
        elif family == "ha":
            half_adders.append(cell)
        elif family in result.drivers:
            result.drivers[family].append((drive, cell))
        elif family == "tie":
            ties.append(cell)
        else:
            unplaced.append(cell)

    # One half adder and one tie serve every adder and register. Of each
    # driver kind the smallest drive feeds a register and the largest takes
    # the register's output, so a drive between the two has no place.
    unplaced += half_adders[1:] + ties[1:]
    for kind, drives in result.drivers.items():
        drives.sort()
        unplaced += [cell for _, cell in drives[1:-1]]
        result.drivers[kind] = [cell for _, cell in (drives[:1] + drives[1:][-1:])]
    if unplaced:
        cells = " and ".join(unplaced) if len(unplaced) < 3 else ", ".join(unplaced[:-1]) + " and " + unplaced[-1]
        verb = "has" if len(unplaced) == 1 else "have"
        raise BlockError(f"{path}: the row cell{'s' * (len(unplaced) > 1)} {cells} {verb} no place in the block; "
                         "give each a place in stiltra/blocks/block.py or take it off the list (design review R6)")

    # Adders, half adder and tie
    wanted = f"stiltra_{result.template}__"
    if not result.adders:
        raise BlockError(f"{path}: the block needs a full adder ({wanted}fa28_1 or another topology), "
                         "and the list has none")
    if not half_adders:
        raise BlockError(f"{path}: the block needs {wanted}ha_1 at bit 0 of each adder, "
                         "and the list has no half adder")
    result.half_adder = half_adders[0]
    result.tie = ties[0] if ties else ""

    # Abstracts and layouts
    result.lef = _paths(path, data, "lef", listed)
    if len(result.lef) != len(listed):
        raise BlockError(f"{path}: [library] lef must give one abstract a cell, with {{cell}} in its name")
    for cell, lef in zip(listed, result.lef):
        family = _family(cell)[0]
        role = "tap" if cell == tap else "fa" if family in FULL_ADDERS else family
        _check_ports(cell, role, lef)
    result.layout = _paths(path, data, "layout", listed)
    return result


class _Netlist:
    def __init__(self):
        self.wires = []
        self.instances = []

    def wire(self, name):
        self.wires.append(name)
        return name

    def place(self, master, name, **pins):
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        self.instances.append(f"    {master} {name} ({connections});")


def _register(netlist, plan, name, data, output, captured):
    """A kit flip-flop from DATA to OUTPUT. With a tie on the list the
    inputs are registered in reset flip-flops and the results in scan
    flip-flops, and the tie holds their reset and scan inputs idle."""
    if not plan.tie:
        netlist.place(f"{KIT}__dfxtp_1", name, CLK="clk", D=data, Q=output)
        return
    if not captured:
        high = netlist.wire(f"{name}_high")
        netlist.place(plan.tie, f"{name}_tie", HI=high, LO="")
        netlist.place(f"{KIT}__dfrtp_1", name, CLK="clk", D=data, RESET_B=high, Q=output)
    else:
        low = netlist.wire(f"{name}_low")
        netlist.place(plan.tie, f"{name}_tie", HI="", LO=low)
        netlist.place(f"{KIT}__sdfxtp_1", name, CLK="clk", D=data, SCD=low, SCE=low, Q=output)


def _path(netlist, plan, kind, name, source, target, captured):
    """SOURCE through a front driver, a register and a back driver to TARGET.
    With inverters the register holds the complement, and the back inverter
    restores it."""
    if kind is None:
        _register(netlist, plan, f"{name}_reg", source, target, captured)
        return
    front, back = plan.drivers[kind][0], plan.drivers[kind][-1]
    pin = DRIVER_OUTPUT[kind]
    data = netlist.wire(f"{name}_d")
    stored = netlist.wire(f"{name}_q")
    netlist.place(front, f"{name}_in", A=source, **{pin: data})
    _register(netlist, plan, f"{name}_reg", data, stored, captured)
    netlist.place(back, f"{name}_out", A=stored, **{pin: target})


def netlist(plan, source):
    """Structural Verilog of the block, with a first line that names its generator."""
    kinds = [kind for kind in ("buf", "inv") if plan.drivers[kind]] or [None]
    names = plan.names
    net = _Netlist()

    # Operand registers to both adders
    for index, operand in enumerate(("a", "b")):
        kind = kinds[index % len(kinds)]
        for bit in range(WIDTH):
            _path(net, plan, kind, f"{operand}{bit}", f"{operand}[{bit}]", net.wire(f"{operand}{bit}_fanout"), False)

    # Ripple-carry adders
    for adder, name in zip(plan.adders, names):
        carry = ""
        for bit in range(WIDTH):
            total = net.wire(f"{name}_sum{bit}")
            out = net.wire(f"{name}_carry{bit}")
            operands = {"A": f"a{bit}_fanout", "B": f"b{bit}_fanout"}
            if bit == 0:
                net.place(plan.half_adder, f"{name}_bit0", **operands, COUT=out, SUM=total)
            else:
                net.place(adder, f"{name}_bit{bit}", **operands, CIN=carry, COUT=out, SUM=total)
            carry = out

    # Result registers
    for index, name in enumerate(names):
        kind = kinds[index % len(kinds)]
        for bit in range(WIDTH):
            _path(net, plan, kind, f"sum_{name}{bit}", f"{name}_sum{bit}", f"sum_{name}[{bit}]", True)
        _path(net, plan, kind, f"cout_{name}", f"{name}_carry{WIDTH - 1}", f"cout_{name}", True)

    # Module text
    ports = ["clk", "a", "b"] + [port for name in names for port in (f"sum_{name}", f"cout_{name}")]
    lines = [
        f"// Generated by stiltra.block from {source}; do not edit",
        f"// The tap {plan.tap} and the kit's fill cells are placed by the flow.",
        "`default_nettype none",
        "",
        f"module {plan.module} ({', '.join(ports)});",
        "    input clk;",
        f"    input [{WIDTH - 1}:0] a;",
        f"    input [{WIDTH - 1}:0] b;",
    ]
    for name in names:
        lines += [f"    output [{WIDTH - 1}:0] sum_{name};", f"    output cout_{name};"]
    lines.append("")
    lines += [f"    wire {wire};" for wire in net.wires]
    lines.append("")
    lines += net.instances
    lines += ["endmodule", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def flow_tcl(plan, source):
    """The cells that the flow and the GDS script read, as Tcl variables."""
    return "\n".join([
        f"# Generated by stiltra.block from {source}; do not edit",
        f"set block_module {plan.module}",
        f"set block_tap {plan.tap}",
        f"set block_lef [list {' '.join(plan.lef)}]",
        f"set block_layout [list {' '.join(plan.layout)}]",
        "",
    ])
