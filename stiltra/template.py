import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path


class TemplateError(ValueError):
    pass


# Every key, with its kind. "length" values must lie on the manufacturing grid.
SCHEMA = {
    "name": str,
    "kit": str,
    "grid": float,
    "row": {"height": "length", "tracks": int, "track_pitch": "length"},
    "site": {"name": str, "width": "length", "height": "length"},
    "rails": {
        "met1_width": "length",
        "li1_width": "length",
        "ground_y": "length",
        "power_y": "length",
        "mcon_pitch": "length",
        "mcon_first_x": "length",
    },
    "nwell": {"bottom": "length", "top": "length", "overhang": "length"},
    "ndiff": {"bottom": "length", "max_finger": "length"},
    "bands": {"gap": "length"},
    "pdiff": {"top": "length", "max_finger": "length"},
    "implant": {"nsdm": "span", "psdm": "span", "hvtp": "span", "npc": "span"},
    "pins": {
        "layer": str,
        "x_first": "length",
        "x_pitch": "length",
        "y_first": "length",
        "y_pitch": "length",
    },
    "devices": {
        "length": "length",
        "nfet": str,
        "pfet": str,
        "nfet_type": str,
        "pfet_type": str,
        "nfet_min_width": "length",
        "pfet_min_width": "length",
    },
    "areaid": {"layer": str, "gds": list},
}


@dataclass(frozen=True)
class Template:
    source: Path
    values: dict

    def __getitem__(self, dotted):
        node = self.values
        for part in dotted.split("."):
            node = node[part]
        return node

    @property
    def name(self):
        return self.values["name"]

    @property
    def grid(self):
        return self.values["grid"]

    def units(self, dotted):
        """A length in whole grid units."""
        return round(self[dotted] / self.grid)

    def flat(self):
        """Every value under its dotted key, sections first-level only."""
        out = {}
        for key, value in self.values.items():
            if isinstance(value, dict):
                for inner, item in value.items():
                    out[f"{key}.{inner}"] = item
            else:
                out[key] = value
        return out


def _check_kind(where, value, kind):
    if kind is str:
        if not isinstance(value, str) or not value:
            raise TemplateError(f"{where}: expected a name, found {value!r}")
    elif kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise TemplateError(f"{where}: expected a whole number, found {value!r}")
    elif kind is list:
        if not isinstance(value, list) or not all(
                isinstance(v, int) and not isinstance(v, bool) for v in value):
            raise TemplateError(f"{where}: expected a list of whole numbers, found {value!r}")
    elif kind == "span":
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)
                or value[0] >= value[1]):
            raise TemplateError(f"{where}: expected [low, high] in um, found {value!r}")
    elif kind in (float, "length"):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TemplateError(f"{where}: expected a number in um, found {value!r}")


def _walk(schema, data, prefix=""):
    for key, kind in schema.items():
        where = f"{prefix}{key}"
        if key not in data:
            raise TemplateError(f"{where}: missing")
        if isinstance(kind, dict):
            if not isinstance(data[key], dict):
                raise TemplateError(f"{where}: expected a table")
            _walk(kind, data[key], where + ".")
        else:
            _check_kind(where, data[key], kind)
    for key in data:
        if key not in schema:
            raise TemplateError(f"{prefix}{key}: unknown key")


def _check_grid(schema, data, grid, prefix=""):
    for key, kind in schema.items():
        if isinstance(kind, dict):
            _check_grid(kind, data[key], grid, f"{prefix}{key}.")
        elif kind in ("length", "span"):
            for value in data[key] if kind == "span" else [data[key]]:
                steps = value / grid
                if abs(steps - round(steps)) > 1e-6:
                    raise TemplateError(
                        f"{prefix}{key} = {data[key]} is off the {grid} um manufacturing grid"
                    )


def _check_kit(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TemplateError("PDK_ROOT is not set, so the kit can't be found")
    if not (Path(root) / kit / "libs.tech").is_dir():
        raise TemplateError(f"kit {kit!r} is not installed under PDK_ROOT ({root})")


def _check_bands(v):
    n_top = v["ndiff"]["bottom"] + v["ndiff"]["max_finger"]
    p_bottom = v["pdiff"]["top"] - v["pdiff"]["max_finger"]
    if abs(p_bottom - n_top - v["bands"]["gap"]) > 1e-9:
        raise TemplateError(
            f"bands.gap = {v['bands']['gap']} but the diffusion bands leave {p_bottom - n_top:.3f}"
        )
    if abs(v["row"]["tracks"] * v["row"]["track_pitch"] - v["row"]["height"]) > 1e-9:
        raise TemplateError("row.height is not row.tracks times row.track_pitch")


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TemplateError(f"{path}: no such template") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: not readable as TOML ({error})") from None
    try:
        _walk(SCHEMA, data)
        grid = data["grid"]
        if grid <= 0:
            raise TemplateError(f"grid = {grid} must be positive")
        _check_grid(SCHEMA, data, grid)
        _check_bands(data)
        _check_kit(data["kit"])
    except TemplateError as error:
        raise TemplateError(f"{path}: {error}") from None
    return Template(path, data)


def tcl_lines(template):
    """The template as Tcl variables in the namespace 'template'."""
    lines = [f"# Generated by stiltra.template from {template.source}; do not edit"]
    lines.append("namespace eval template {}")
    for key, value in template.flat().items():
        name = key.replace(".", "_")
        if isinstance(value, list):
            value = "{" + " ".join(str(v) for v in value) + "}"
        elif isinstance(value, float):
            value = f"{value:g}"
        lines.append(f"set template::{name} {value}")
    return lines
