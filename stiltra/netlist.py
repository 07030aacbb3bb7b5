import re
from dataclasses import dataclass
from pathlib import Path


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: int
    length: int


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    instances: tuple

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        return None


_PARAMETER = re.compile(r"(\w+)=(\S+)")


def _units(text, where, grid):
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"{where}: {text!r} is not a number") from None
    steps = value / grid
    if value <= 0 or abs(steps - round(steps)) > 1e-6:
        raise NetlistError(f"{where}: {text} um is not a positive length on the {grid} um grid")
    return round(steps)


def _joined(text):
    """Lines with their continuation lines joined on."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def ports(text, cell, path="<text>"):
    """The port order of CELL's .subckt line."""
    for line in _joined(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise NetlistError(f"{path}: no .subckt {cell}")


def parse(text, cell, path="<text>", grid=0.005):
    """The MOS instances of one .subckt, with widths and lengths in grid units."""
    lines = _joined(text)
    header = None
    instances = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}: {cell}"
        head = words[0].lower()
        if head == ".subckt" and len(words) >= 2 and words[1] == cell:
            if header is not None:
                raise NetlistError(f"{path}: {cell} has two .subckt lines")
            header = tuple(word for word in words[2:] if "=" not in word)
            continue
        if header is None:
            continue
        if head == ".ends":
            break
        if head.startswith("x") or head.startswith("m"):
            parameters = dict(_PARAMETER.findall(line))
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5:
                raise NetlistError(f"{where}: {words[0]} has {len(nodes)} nodes and model, expected d g s b model")
            drain, gate, source, body, model = nodes
            for key in ("W", "L"):
                if key not in parameters:
                    raise NetlistError(f"{where}: {words[0]} has no {key}")
            for key in ("nf", "m", "mult"):
                if parameters.get(key, "1") not in ("1", "1.0"):
                    raise NetlistError(f"{where}: {words[0]} has {key}={parameters[key]}; "
                                       f"draw each device as its own instance")
            instances.append(Instance(words[0], model, drain, gate, source, body,
                                      _units(parameters["W"], f"{where}: {words[0]} W", grid),
                                      _units(parameters["L"], f"{where}: {words[0]} L", grid)))
        elif head.startswith("."):
            continue
        else:
            raise NetlistError(f"{where}: {words[0]} is not a MOS instance")
    if header is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    return Subckt(cell, header, tuple(instances))


def read(path, cell, grid=0.005):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such netlist") from None
    return parse(text, cell, str(path), grid)
