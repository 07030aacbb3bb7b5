import re
from dataclasses import dataclass, field
from pathlib import Path

# Lengths are integer nanometres
NM_PER_UM = 1000


class LefError(ValueError):
    pass


def to_nm(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LefError(f"{where}: {text!r} is not a number") from None
    nm = round(value * NM_PER_UM)
    if abs(nm - value * NM_PER_UM) > 1e-6:
        raise LefError(f"{where}: {text} is off the 1 nm grid")
    return nm


@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    direction: str = ""
    shapes: dict = field(default_factory=dict)


@dataclass
class Macro:
    name: str
    width: int = 0
    height: int = 0
    kind: str = ""
    pins: dict = field(default_factory=dict)
    obstructions: dict = field(default_factory=dict)


STATEMENT = re.compile(r"[^;]*;")


def statements(text, path, strict=True):
    """LEF statements with their line numbers, comments dropped. END lines
    carry no semicolon, so they come back as statements of their own. The
    technology LEF is read loosely, since only its vias and met1 spacing are
    used and its property strings run over several lines."""
    out = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if words[0] in ("END", "MACRO", "PIN", "OBS", "PORT", "VIA", "LAYER", "VIARULE", "SITE") \
                and not line.endswith(";"):
            out.append((number, words))
            continue
        if not line.endswith(";"):
            if not strict:
                out.append((number, words))
                continue
            raise LefError(f"{path}:{number}: a statement without its ';': {raw.strip()!r}")
        for piece in STATEMENT.findall(line):
            piece = piece.strip().rstrip(";").split()
            if piece:
                out.append((number, piece))
    return out


def read_lef(path):
    """The macros of a cell LEF, with each pin's and each obstruction's
    rectangles by layer."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LefError(f"{path}: no such LEF") from None
    macros = {}
    macro = pin = None
    shapes = None
    layer = None
    section = None
    for number, words in statements(text, path):
        where = f"{path}:{number}"
        keyword = words[0]

        # Between macros
        if macro is None:
            if keyword == "MACRO":
                if len(words) != 2:
                    raise LefError(f"{where}: MACRO needs one name")
                macro = Macro(words[1])
            continue

        # Ends of sections
        if keyword == "END":
            name = words[1] if len(words) > 1 else None
            if section == "PORT":
                section, layer = "PIN", None
            elif section == "OBS":
                section, layer, shapes = None, None, None
            elif section == "PIN":
                if name != pin.name:
                    raise LefError(f"{where}: END {name} inside pin {pin.name}")
                macro.pins[pin.name] = pin
                section, pin, shapes = None, None, None
            else:
                if name != macro.name:
                    raise LefError(f"{where}: END {name} inside macro {macro.name}")
                if not macro.width or not macro.height:
                    raise LefError(f"{where}: macro {macro.name} has no SIZE")
                macros[macro.name] = macro
                macro = None
            continue

        # Macro statements
        if section is None:
            if keyword == "PIN":
                pin = Pin(words[1])
                section = "PIN"
            elif keyword == "OBS":
                section = "OBS"
                shapes = macro.obstructions
            elif keyword == "CLASS":
                macro.kind = " ".join(words[1:])
            elif keyword == "SIZE":
                if len(words) != 4 or words[2] != "BY":
                    raise LefError(f"{where}: SIZE is not 'SIZE W BY H'")
                macro.width, macro.height = to_nm(words[1], where), to_nm(words[3], where)
            continue

        # Pin statements
        if section == "PIN":
            if keyword == "USE":
                pin.use = words[1]
            elif keyword == "DIRECTION":
                pin.direction = words[1]
            elif keyword == "PORT":
                section = "PORT"
                shapes = pin.shapes
            continue

        # PORT and OBS shapes
        if keyword == "LAYER":
            layer = words[1]
            shapes.setdefault(layer, [])
        elif keyword == "RECT":
            if layer is None:
                raise LefError(f"{where}: RECT before any LAYER")
            values = words[1:]
            if values and values[0] == "MASK":
                values = values[2:]
            if len(values) != 4:
                raise LefError(f"{where}: RECT needs four numbers: {' '.join(words)}")
            x0, y0, x1, y1 = (to_nm(value, where) for value in values)
            shapes[layer].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        elif keyword in ("POLYGON", "PATH", "VIA"):
            raise LefError(f"{where}: {keyword} shapes are not read; draw rectangles")
    if macro is not None or section is not None:
        raise LefError(f"{path}: the LEF ends inside {macro.name if macro else 'a section'}")
    if not macros:
        raise LefError(f"{path}: no MACRO")
    return macros


