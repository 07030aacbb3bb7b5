import math
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path


class TemplateError(ValueError):
    pass


RULES = Path(__file__).resolve().parent.parent / "rules" / "sky130.toml"

# Read by the relations below
RULE_KEYS = (
    "met1_width",
    "met1_spacing",
    "via_width",
    "met1_enclosure_of_via",
    "nwell_enclosure_of_pdiff",
    "ndiff_spacing_to_nwell",
    "implant_enclosure_of_diff",
    "implant_spacing_to_opposite_diff",
    "hvtp_enclosure_of_pfet",
    "npc_spacing_to_gate",
    "licon_width",
    "npc_enclosure_of_poly_licon",
    "poly_licon_spacing_to_diff",
    "poly_licon_spacing_to_pdiff",
    # Read by compaction
    "diff_width",
    "diff_spacing",
    "poly_width",
    "poly_spacing",
    "poly_spacing_to_diff",
    "diff_extension_past_gate",
    "licon_spacing",
    "diff_enclosure_of_licon",
    "diff_enclosure_of_licon_one_side",
    "tap_enclosure_of_licon_one_side",
    "poly_enclosure_of_licon",
    "poly_enclosure_of_licon_one_side",
    "licon_spacing_to_gate",
    "li1_width",
    "li1_spacing",
    "li1_enclosure_of_licon_one_side",
    "mcon_width",
    "mcon_spacing",
    "met1_enclosure_of_mcon",
    "met1_enclosure_of_mcon_one_side",
    "implant_width",
    "npc_spacing",
    "hvtp_width",
    "hvtp_spacing",
    "hvtp_spacing_to_pfet",
)
DECKS = ("klayout", "magic")


# Keys and their kinds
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

# A target template names the template its cells come from, and for each
# cell its source and the kit's cell that widths.md sets beside it.
RETARGET_CELL = {"source": str, "kit": str}


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    deck: str

    def __str__(self):
        return f"{self.name} ({self.value:g})"


@dataclass(frozen=True)
class Track:
    """A met1 track of the row and what a router may put on it."""
    y: float
    use: str
    pad_clearance: float


@dataclass(frozen=True)
class Template:
    source: Path
    values: dict
    rules: dict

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

    @property
    def n_band(self):
        bottom = self["ndiff.bottom"]
        return [bottom, _um(bottom + self["ndiff.max_finger"])]

    @property
    def p_band(self):
        top = self["pdiff.top"]
        return [_um(top - self["pdiff.max_finger"]), top]

    def met1_tracks(self):
        """Each met1 track of the row, bottom up, as 'pin', 'wire' or 'none'.

        A track takes pins while the M1M2_PR met1 pad centred on it keeps
        m1.2 to both rails, wires only while a bare minimum-width wire does,
        and nothing otherwise (design review R3).
        """
        half = lambda value: round(value / self.grid * 2)
        rules = self.rules
        spacing = half(rules["met1_spacing"].value)
        wire = half(rules["met1_width"].value) // 2
        pad = (half(rules["via_width"].value) + 2 * half(rules["met1_enclosure_of_via"].value)) // 2
        rail = half(self["rails.met1_width"]) // 2
        rails = [half(self["rails.ground_y"]), half(self["rails.power_y"])]
        tracks = []
        for index in range(self["row.tracks"]):
            y = half(self["pins.y_first"]) + index * half(self["row.track_pitch"])
            reach = min(abs(y - centre) for centre in rails) - rail
            if reach - pad >= spacing:
                use = "pin"
            elif reach - wire >= spacing:
                use = "wire"
            else:
                use = "none"
            tracks.append(Track(_um(y * self.grid / 2), use, _um((reach - pad) * self.grid / 2)))
        return tracks

    def retarget_cells(self):
        """Each cell of this template with its source cell and the kit's cell beside it."""
        return dict(self.values.get("retarget", {}).get("cells", {}))

    @property
    def source_template(self):
        return self.values.get("retarget", {}).get("from")

    def wire_only_tracks(self):
        return [track for track in self.met1_tracks() if track.use == "wire"]

    def flat(self):
        """Every value under its dotted key, sections first-level only."""
        out = {}
        for key, value in self.values.items():
            if key == "retarget":
                continue
            if isinstance(value, dict):
                for inner, item in value.items():
                    out[f"{key}.{inner}"] = item
            else:
                out[key] = value
        return out


def _um(value):
    return round(value, 6)


def _check_kind(where, value, kind):
    if kind is str:
        if not isinstance(value, str) or not value:
            raise TemplateError(f"{where}: expected a name, found {value!r}")
    elif kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise TemplateError(f"{where}: expected a whole number, found {value!r}")
    elif kind is list:
        if not isinstance(value, list) or not all(
                isinstance(item, int) and not isinstance(item, bool) for item in value):
            raise TemplateError(f"{where}: expected a list of whole numbers, found {value!r}")
    elif kind == "span":
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(item, (int, float)) and not isinstance(item, bool) for item in value)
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


def _check_retarget(section, name):
    if not isinstance(section, dict):
        raise TemplateError("retarget: expected a table")
    _check_kind("retarget.from", section.get("from"), str)
    cells = section.get("cells")
    if not isinstance(cells, dict) or not cells:
        raise TemplateError("retarget.cells: expected a table of cells")
    for key in section:
        if key not in ("from", "cells"):
            raise TemplateError(f"retarget.{key}: unknown key")
    for cell, entry in cells.items():
        where = f"retarget.cells.{cell}"
        if not cell.startswith(f"stiltra_{name}__"):
            raise TemplateError(f"{where}: not a cell of template {name}")
        if not isinstance(entry, dict):
            raise TemplateError(f"{where}: expected {{source = ..., kit = ...}}")
        _walk(RETARGET_CELL, entry, where + ".")
        if not entry["source"].startswith(f"stiltra_{section['from']}__"):
            raise TemplateError(f"{where}.source: {entry['source']} is not a cell of template {section['from']}")


def _check_kit(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TemplateError("PDK_ROOT is not set, so the kit can't be found")
    if not (Path(root) / kit / "libs.tech").is_dir():
        raise TemplateError(f"kit {kit!r} is not installed under PDK_ROOT ({root})")


def _check_bands(values):
    n_top = values["ndiff"]["bottom"] + values["ndiff"]["max_finger"]
    p_bottom = values["pdiff"]["top"] - values["pdiff"]["max_finger"]
    if abs(p_bottom - n_top - values["bands"]["gap"]) > 1e-9:
        raise TemplateError(
            f"bands.gap = {values['bands']['gap']} but the diffusion bands leave {p_bottom - n_top:.3f}"
        )
    if abs(values["row"]["tracks"] * values["row"]["track_pitch"] - values["row"]["height"]) > 1e-9:
        raise TemplateError("row.height is not row.tracks times row.track_pitch")


def load_rules(path=RULES):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TemplateError(f"{path}: no such rule table") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: not readable as TOML ({error})") from None
    if not isinstance(data.get("kit"), str):
        raise TemplateError(f"{path}: kit: expected the kit's name, found {data.get('kit')!r}")
    rules = {}
    for key in RULE_KEYS:
        entry = data.get(key)
        if not isinstance(entry, dict):
            raise TemplateError(f"{path}: {key}: missing")
        name, value, deck = entry.get("name"), entry.get("value"), entry.get("deck")
        if not isinstance(name, str) or not name:
            raise TemplateError(f"{path}: {key}.name: expected the rule's name, found {name!r}")
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value) or value <= 0):
            raise TemplateError(f"{path}: {key}.value: expected a positive number in um, found {value!r}")
        if deck not in DECKS:
            raise TemplateError(f"{path}: {key}.deck: expected one of {', '.join(DECKS)}, found {deck!r}")
        rules[key] = Rule(name, value, deck)
    return data["kit"], rules


def _rules_on_grid(rules, grid):
    for key, rule in rules.items():
        steps = rule.value / grid
        if abs(steps - round(steps)) > 1e-6:
            raise TemplateError(f"rule {key} = {rule} is off the {grid} um manufacturing grid")


def _check_relations(template):
    values = template.values
    rules = template.rules
    units = lambda value: round(value / template.grid)
    um = lambda steps: f"{steps * template.grid:.3f}"
    height = units(values["row"]["height"])

    # Row, site and rails
    if units(values["site"]["height"]) != height:
        raise TemplateError(f"site.height = {values['site']['height']} "
                            f"differs from row.height = {values['row']['height']}")
    if units(values["rails"]["ground_y"]) != 0:
        raise TemplateError(f"rails.ground_y = {values['rails']['ground_y']} must be 0, the row's bottom edge")
    if units(values["rails"]["power_y"]) != height:
        raise TemplateError(f"rails.power_y = {values['rails']['power_y']} "
                            f"differs from row.height = {values['row']['height']}")

    # Pin grid
    pins = values["pins"]
    if units(pins["x_pitch"]) != units(values["site"]["width"]):
        raise TemplateError(f"pins.x_pitch = {pins['x_pitch']} differs from site.width = {values['site']['width']}")
    if units(pins["y_pitch"]) != units(values["row"]["track_pitch"]):
        raise TemplateError(f"pins.y_pitch = {pins['y_pitch']} "
                            f"differs from row.track_pitch = {values['row']['track_pitch']}")
    for axis in "xy":
        if 2 * units(pins[f"{axis}_first"]) != units(pins[f"{axis}_pitch"]):
            raise TemplateError(
                f"pins.{axis}_first = {pins[f'{axis}_first']} is not half of pins.{axis}_pitch = {pins[f'{axis}_pitch']}")

    # Diffusion inside the row
    n_low, n_high = (units(edge) for edge in template.n_band)
    p_low, p_high = (units(edge) for edge in template.p_band)
    if n_low < 0:
        raise TemplateError(f"ndiff.bottom = {values['ndiff']['bottom']} lies below the row")
    if p_high > height:
        raise TemplateError(f"pdiff.top = {values['pdiff']['top']} lies above row.height = {values['row']['height']}")

    # Wells and implants may run under a rail into the neighbouring row, as far
    # as the rail itself or the kit's nwell overhang reaches.
    allowance = max(units(values["rails"]["met1_width"]) // 2, units(values["nwell"]["overhang"]))
    bands = {f"implant.{name}": span for name, span in values["implant"].items()}
    bands["nwell"] = [values["nwell"]["bottom"], values["nwell"]["top"]]
    for key, (low, high) in bands.items():
        beyond = max(-units(low), units(high) - height)
        if beyond > allowance:
            raise TemplateError(
                f"{key} = [{low}, {high}] reaches {um(beyond)} um beyond the row, more than the "
                f"{um(allowance)} um of half rails.met1_width or nwell.overhang")

    def enclosure(key, span, band, rule, what):
        low, high = (units(edge) for edge in span)
        least = min(band[0] - low, high - band[1])
        if least < units(rule.value):
            raise TemplateError(
                f"{key} = [{span[0]}, {span[1]}] encloses the {what} [{um(band[0])}, {um(band[1])}] "
                f"by {um(least)}, less than {rule}")

    def clearance(key, span, gap, rule, what):
        if gap < units(rule.value):
            raise TemplateError(
                f"{key} = [{span[0]}, {span[1]}] comes within {um(gap)} of the {what}, less than {rule}")

    # N well
    nwell = bands["nwell"]
    enclosure("nwell", nwell, (p_low, p_high), rules["nwell_enclosure_of_pdiff"], "P band")
    clearance("nwell", nwell, units(nwell[0]) - n_high, rules["ndiff_spacing_to_nwell"], f"N band (to {um(n_high)})")

    # Source and drain implants
    implant = values["implant"]
    enclosure("implant.nsdm", implant["nsdm"], (n_low, n_high), rules["implant_enclosure_of_diff"], "N band")
    enclosure("implant.psdm", implant["psdm"], (p_low, p_high), rules["implant_enclosure_of_diff"], "P band")
    clearance("implant.nsdm", implant["nsdm"], p_low - units(implant["nsdm"][1]),
              rules["implant_spacing_to_opposite_diff"], f"P band (from {um(p_low)})")
    clearance("implant.psdm", implant["psdm"], units(implant["psdm"][0]) - n_high,
              rules["implant_spacing_to_opposite_diff"], f"N band (to {um(n_high)})")
    if units(implant["nsdm"][1]) > units(implant["psdm"][0]):
        raise TemplateError(f"implant.nsdm = {implant['nsdm']} overlaps implant.psdm = {implant['psdm']}")

    # Threshold implant
    enclosure("implant.hvtp", implant["hvtp"], (p_low, p_high), rules["hvtp_enclosure_of_pfet"], "P band")

    # Nitride over the poly contacts
    npc = implant["npc"]
    npc_low, npc_high = (units(edge) for edge in npc)
    clearance("implant.npc", npc, npc_low - n_high, rules["npc_spacing_to_gate"], f"N band (to {um(n_high)})")
    clearance("implant.npc", npc, p_low - npc_high, rules["npc_spacing_to_gate"], f"P band (from {um(p_low)})")
    # Magic states licon.9 only with the psdm enclosure of P diffusion added,
    # so the spacing from a poly contact to the psdm edge is that sum less n/psdm.5a.
    inside = units(rules["npc_enclosure_of_poly_licon"].value)
    to_pdiff = units(rules["poly_licon_spacing_to_pdiff"].value)
    to_psdm = to_pdiff - units(rules["implant_enclosure_of_diff"].value)
    lowest = n_high + units(rules["poly_licon_spacing_to_diff"].value)
    highest = min(p_low - to_pdiff, units(implant["psdm"][0]) - to_psdm)
    room = min(npc_high - inside, highest) - max(npc_low + inside, lowest)
    if room < units(rules["licon_width"].value):
        raise TemplateError(
            f"implant.npc = {npc} leaves {um(max(room, 0))} um for a poly contact that keeps "
            f"{rules['npc_enclosure_of_poly_licon']}, {rules['poly_licon_spacing_to_diff']}, "
            f"{rules['poly_licon_spacing_to_pdiff']} and {um(to_psdm)} to implant.psdm = {implant['psdm']}, "
            f"less than {rules['licon_width']}")


def load(path, rules=RULES):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TemplateError(f"{path}: no such template") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: not readable as TOML ({error})") from None
    # Keys, grid and kit
    try:
        retarget = data.pop("retarget", None)
        _walk(SCHEMA, data)
        if retarget is not None:
            _check_retarget(retarget, data["name"])
            data["retarget"] = retarget
        grid = data["grid"]
        if grid <= 0:
            raise TemplateError(f"grid = {grid} must be positive")
        _check_grid(SCHEMA, data, grid)
        _check_bands(data)
        _check_kit(data["kit"])
    except TemplateError as error:
        raise TemplateError(f"{path}: {error}") from None

    # Rules and relations
    rules_kit, table = load_rules(rules)
    template = Template(path, data, table)
    try:
        if rules_kit != data["kit"]:
            raise TemplateError(f"kit = {data['kit']!r} but {rules} holds the rules of {rules_kit!r}")
        _rules_on_grid(table, grid)
        _check_relations(template)
    except TemplateError as error:
        raise TemplateError(f"{path}: {error}") from None
    return template


def tcl_lines(template):
    """The template as Tcl variables in the namespace 'template'."""
    lines = [f"# Generated by stiltra.template from {template.source}; do not edit"]
    lines.append("namespace eval template {}")
    for key, value in template.flat().items():
        name = key.replace(".", "_")
        if isinstance(value, list):
            value = "{" + " ".join(str(item) for item in value) + "}"
        elif isinstance(value, float):
            value = f"{value:g}"
        lines.append(f"set template::{name} {value}")
    return lines
