import re
from dataclasses import dataclass, field
from pathlib import Path


class MagError(ValueError):
    pass


@dataclass(frozen=True, order=True)
class Rect:
    """A rectangle in .mag units (0.005 um at magscale 1 2)."""
    x1: int
    y1: int
    x2: int
    y2: int

    def overlaps(self, other):
        return self.x1 < other.x2 and other.x1 < self.x2 and self.y1 < other.y2 and other.y1 < self.y2

    def touches(self, other):
        """Overlapping, or sharing a piece of edge (a corner alone does not join)."""
        x = min(self.x2, other.x2) - max(self.x1, other.x1)
        y = min(self.y2, other.y2) - max(self.y1, other.y1)
        return x >= 0 and y >= 0 and (x > 0 or y > 0)

    def contains(self, other):
        return self.x1 <= other.x1 and self.y1 <= other.y1 and other.x2 <= self.x2 and other.y2 <= self.y2

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1


@dataclass
class Label:
    layer: str
    rect: Rect
    text: str
    # flabel words after the rectangle
    style: tuple = ("0", "FreeSans", "160", "0", "0", "0")
    port: int = None
    # port words after the index
    port_words: tuple = ()

    @property
    def use(self):
        for word in self.port_words:
            if word in ("signal", "power", "ground", "analog", "clock"):
                return word
        return None

    @property
    def direction(self):
        for word in self.port_words:
            if word in ("input", "output", "bidirectional", "inout", "tristate", "feedthrough"):
                return word
        return None


@dataclass
class MagCell:
    tech: str
    magscale: tuple = (1, 2)
    timestamp: int = 0
    layers: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    properties: list = field(default_factory=list)

    def rects(self, *layers):
        found = []
        for layer in layers:
            found += self.layers.get(layer, [])
        return found

    def property(self, key):
        for name, value in self.properties:
            if name == key:
                return value
        return None


_SECTION = re.compile(r"<< (\S+) >>")


def _ints(words, where, count):
    if len(words) < count:
        raise MagError(f"{where}: expected {count} numbers, found {' '.join(words)!r}")
    try:
        return [int(word) for word in words[:count]]
    except ValueError:
        raise MagError(f"{where}: expected whole numbers, found {' '.join(words[:count])!r}") from None


def _rect(numbers, where):
    x1, y1, x2, y2 = numbers
    if x2 <= x1 or y2 <= y1:
        raise MagError(f"{where}: empty or inverted rectangle {x1} {y1} {x2} {y2}")
    return Rect(x1, y1, x2, y2)


def parse(text, path="<text>"):
    lines = text.splitlines()
    if not lines or lines[0].strip() != "magic":
        raise MagError(f"{path}: not a Magic layout (the first line is not 'magic')")
    cell = MagCell(tech="")
    section = None
    ended = False
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        words = line.split()
        if not words:
            continue
        if ended:
            raise MagError(f"{where}: text after << end >>")
        heading = _SECTION.fullmatch(line.strip())
        if heading:
            section = heading.group(1)
            if section == "end":
                ended = True
            continue
        keyword = words[0]
        if section is None:
            if keyword == "tech" and len(words) == 2:
                cell.tech = words[1]
            elif keyword == "magscale":
                cell.magscale = tuple(_ints(words[1:], where, 2))
            elif keyword == "timestamp":
                cell.timestamp = _ints(words[1:], where, 1)[0]
            else:
                raise MagError(f"{where}: unexpected header line {line.strip()!r}")
        elif section in ("checkpoint", "checkpaint"):
            continue
        elif section == "labels":
            if keyword in ("flabel", "rlabel"):
                if keyword == "flabel":
                    if len(words) < 13:
                        raise MagError(f"{where}: short flabel line {line.strip()!r}")
                    rect = Rect(*_ints(words[2:6], where, 4))
                    style = tuple(words[6:12])
                    label_text = " ".join(words[12:])
                else:
                    if len(words) < 8:
                        raise MagError(f"{where}: short rlabel line {line.strip()!r}")
                    rect = Rect(*_ints(words[2:6], where, 4))
                    style = (words[6], "FreeSans", "160", "0", "0", "0")
                    label_text = " ".join(words[7:])
                if rect.x2 < rect.x1 or rect.y2 < rect.y1:
                    raise MagError(f"{where}: inverted label rectangle")
                cell.labels.append(Label(words[1], rect, label_text, style))
            elif keyword == "port":
                if not cell.labels:
                    raise MagError(f"{where}: a port line before any label")
                cell.labels[-1].port = _ints(words[1:], where, 1)[0]
                cell.labels[-1].port_words = tuple(words[2:])
            else:
                raise MagError(f"{where}: unexpected line in labels {line.strip()!r}")
        elif section == "properties":
            if keyword != "string" or len(words) < 3:
                raise MagError(f"{where}: expected 'string KEY VALUE', found {line.strip()!r}")
            cell.properties.append((words[1], " ".join(words[2:])))
        else:
            if keyword != "rect":
                raise MagError(f"{where}: expected 'rect' in layer {section}, found {line.strip()!r}")
            if len(words) != 5:
                raise MagError(f"{where}: a rect needs four numbers, found {line.strip()!r}")
            cell.layers.setdefault(section, []).append(_rect(_ints(words[1:], where, 4), where))
    if not ended:
        raise MagError(f"{path}: no << end >>; the file is cut short")
    if not cell.tech:
        raise MagError(f"{path}: no tech line")
    return cell


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MagError(f"{path}: no such layout") from None
    return parse(text, str(path))


def write(cell):
    out = ["magic", f"tech {cell.tech}", f"magscale {cell.magscale[0]} {cell.magscale[1]}",
           f"timestamp {cell.timestamp}"]
    for layer, rects in cell.layers.items():
        if not rects:
            continue
        out.append(f"<< {layer} >>")
        out += [f"rect {rect.x1} {rect.y1} {rect.x2} {rect.y2}" for rect in rects]
    if cell.labels:
        out.append("<< labels >>")
        for label in cell.labels:
            rect = label.rect
            out.append(f"flabel {label.layer} {rect.x1} {rect.y1} {rect.x2} {rect.y2} "
                       f"{' '.join(label.style)} {label.text}")
            if label.port is not None:
                out.append(" ".join(["port", str(label.port), *label.port_words]))
    if cell.properties:
        out.append("<< properties >>")
        out += [f"string {key} {value}" for key, value in cell.properties]
    out.append("<< end >>")
    return "\n".join(out) + "\n"
