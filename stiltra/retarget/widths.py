import json
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .. import library
from .. import template as templates
from ..views import lef
from ..views.lef import NM_PER_UM

GENERATOR = "stiltra retarget"
TIMES = "times.json"
BANDS = ("n", "p")
# Lengths in the retargeter's files are on the 0.005 um grid, so a sum that
# misses by more than this is wrong, not rounded.
SLACK_UM = 1e-6

# Fields of the retargeter's record of a cell. A record may hold keys
# beyond these.
BAND = {"width_um": "length", "fingers": "whole", "chains": "whole"}
BREAK = {"band": "band", "device": "name", "reason": "name"}
FOLD = {"device": "name", "band": "band", "width_um": "length", "drawn_fingers": "count",
        "fingers": "count", "finger_widths_um": ["length"]}
RECORD = {
    "generator": "name",
    "cell": "name",
    "source": "name",
    "template": "name",
    "sites": "count",
    "width_um": "length",
    "bound": {"sites": "count", "bands": {"n": BAND, "p": BAND}},
    "breaks": [BREAK],
    "folds": [FOLD],
    "longest_path_um": "length",
    "solver": {"status": "name", "conflicts": "whole"},
    "magic_drc_errors": "whole",
}
# Times file of make retarget-times
TIMED_FAULT = {"name": "name", "patch": "name", "build": "name", "seconds": "length"}
TIMES_RECORD = {"generator": "name", "commit": "name", "dirty": "flag", "cores": "count",
                "cpu": "name", "memory_gib": "length", "jobs": "count", "cells": "seconds",
                "faults": [TIMED_FAULT]}

# Width table and pending rows
TABLE_HEADER = ("| cell | source | sites | bound | over | breaks | folds | area (um2) "
                "| kit cell | kit sites | kit area (um2) |")
PENDING_KEY = "stiltra:width:"
PENDING_ROW = re.compile(r"stiltra:width:(?P<cell>\S+)\s+(?P<over>\d+) sites? over its bound of (?P<bound>\d+)\b")


class WidthsError(ValueError):
    pass


def _length(um):
    """A grid length with two decimals, or three where the 0.005 um step needs them."""
    text = f"{um:.3f}"
    return text[:-1] if text.endswith("0") else text


@dataclass(frozen=True)
class Fold:
    device: str
    band: str
    width_um: float
    fingers: int
    finger_widths_um: tuple

    def __str__(self):
        widths = self.finger_widths_um
        if len(set(widths)) == 1:
            return f"{self.device}: {self.fingers} x {_length(widths[0])}"
        return f"{self.device}: " + " + ".join(_length(width) for width in widths)


@dataclass(frozen=True)
class Break:
    band: str
    device: str
    reason: str


@dataclass(frozen=True)
class Cell:
    name: str
    source: str
    sites: int
    bound: int
    breaks: tuple
    folds: tuple
    area_um2: float
    kit: str
    kit_sites: int
    kit_area_um2: float

    @property
    def over(self):
        return self.sites - self.bound


@dataclass(frozen=True)
class Library:
    template: str
    site_um: tuple
    kit_row_um: float
    cells: tuple


@dataclass(frozen=True)
class Times:
    commit: str
    dirty: bool
    cores: int
    cpu: str
    memory_gib: float
    jobs: int
    cells: dict
    faults: tuple


# Checked reading
def _check(where, value, kind):
    if isinstance(kind, dict):
        if not isinstance(value, dict):
            raise WidthsError(f"{where}: expected a table, found {value!r}")
        for key, inner in kind.items():
            if key not in value:
                raise WidthsError(f"{where}.{key}: missing")
            _check(f"{where}.{key}", value[key], inner)
        return
    if isinstance(kind, list):
        if not isinstance(value, list):
            raise WidthsError(f"{where}: expected a list, found {value!r}")
        for number, item in enumerate(value):
            _check(f"{where}[{number}]", item, kind[0])
        return
    whole = isinstance(value, int) and not isinstance(value, bool)
    number = (whole or isinstance(value, float)) and math.isfinite(value)
    fits = {
        "name": isinstance(value, str) and bool(value.strip()),
        "flag": isinstance(value, bool),
        "whole": whole and value >= 0,
        "count": whole and value >= 1,
        "length": number and value >= 0,
        "band": value in BANDS,
        "seconds": isinstance(value, dict) and all(
            isinstance(seconds, (int, float)) and not isinstance(seconds, bool)
            and math.isfinite(seconds) and seconds >= 0 for seconds in value.values()),
    }[kind]
    if not fits:
        expected = {"name": "a name", "flag": "true or false", "whole": "a whole number",
                    "count": "a whole number of at least 1", "length": "a number of at least 0",
                    "band": "one of " + ", ".join(BANDS), "seconds": "a table of seconds by cell"}[kind]
        raise WidthsError(f"{where}: expected {expected}, found {value!r}")


def _load_json(path, what):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise WidthsError(f"{path}: no such {what}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise WidthsError(f"{path}: not readable as JSON ({error})") from None


def _same(first, second):
    return abs(first - second) <= SLACK_UM


def _sites_of(width_um, site_um):
    """Whole sites that a width fills, with no grid noise carried into the ceiling."""
    return math.ceil(round(width_um * NM_PER_UM) / round(site_um * NM_PER_UM))


def _record(path, cell, target, sources, site_um):
    data = _load_json(path, "retarget record")
    if not isinstance(data, dict):
        raise WidthsError(f"{path}: expected a JSON object, found {type(data).__name__}")
    try:
        _check("record", data, RECORD)
    except WidthsError as error:
        raise WidthsError(f"{path}: {error}") from None
    expected = {"generator": GENERATOR, "cell": cell, "template": target.name,
                "source": sources[cell]["source"]}
    for key, value in expected.items():
        if data[key] != value:
            raise WidthsError(f"{path}: {key} is {data[key]!r}, not {value!r}")
    if not _same(data["width_um"], data["sites"] * site_um):
        raise WidthsError(f"{path}: width_um = {data['width_um']} is not {data['sites']} sites of {site_um} um")
    bound = data["bound"]
    widest = max(bound["bands"][band]["width_um"] for band in BANDS)
    if bound["sites"] != max(1, _sites_of(widest, site_um)):
        raise WidthsError(f"{path}: bound.sites = {bound['sites']}, but its widest band of {widest} um "
                          f"takes {max(1, _sites_of(widest, site_um))} sites of {site_um} um")
    if data["sites"] < bound["sites"]:
        raise WidthsError(f"{path}: {data['sites']} sites is less than its lower bound of {bound['sites']}, "
                          f"so the bound or the compaction is wrong")
    for fold in data["folds"]:
        parts = fold["finger_widths_um"]
        if len(parts) != fold["fingers"]:
            raise WidthsError(f"{path}: fold of {fold['device']} has {fold['fingers']} fingers "
                              f"but {len(parts)} finger widths")
        if not _same(sum(parts), fold["width_um"]):
            raise WidthsError(f"{path}: the fingers of {fold['device']} add up to {sum(parts):.3f} um, "
                              f"not its {fold['width_um']} um")
    return data


def read(config, template_path, folder, kit_lef):
    """Every listed cell of the target template with its retarget record and
    the kit's cell beside it."""
    try:
        listed = library.cells(config)
        target = templates.load(template_path)
        if target.source_template is None:
            raise WidthsError(f"{template_path}: no [retarget] table, so no cell has a source or a kit cell")
        source_template = templates.load(Path(template_path).parent / f"{target.source_template}.toml")
    except (library.LibraryError, templates.TemplateError) as error:
        raise WidthsError(str(error)) from None
    sources = target.retarget_cells()
    site_um, row_um = target["site.width"], target["row.height"]
    kit_site_um, kit_row_um = source_template["site.width"], source_template["row.height"]

    # No stale records
    folder = Path(folder)
    if not folder.is_dir():
        raise WidthsError(f"{folder}: no such folder of retarget records")
    for path in sorted(folder.glob("*.json")):
        if path.name != TIMES and path.stem not in listed:
            raise WidthsError(f"{path}: {path.stem} is not on the cell list of {config}; remove the stale record")
    # Retarget records
    found = {}
    for cell in listed:
        if cell not in sources:
            raise WidthsError(f"{template_path}: [retarget.cells] has no {cell}, so it has no source or kit cell")
        path = folder / f"{cell}.json"
        if not path.is_file():
            raise WidthsError(f"{path}: no retarget record of the listed cell {cell}")
        found[cell] = _record(path, cell, target, sources, site_um)

    # Kit cells
    try:
        macros = lef.read_lef(kit_lef)
    except lef.LefError as error:
        raise WidthsError(str(error)) from None
    cells = []
    for cell, data in found.items():
        kit = sources[cell]["kit"]
        if kit not in macros:
            raise WidthsError(f"{kit_lef}: no MACRO {kit}, the kit's cell beside {cell}")
        macro = macros[kit]
        if macro.height != round(kit_row_um * NM_PER_UM):
            raise WidthsError(f"{kit_lef}: {kit} is {macro.height / NM_PER_UM} um tall, "
                              f"not the {kit_row_um} um of the kit's rows")
        kit_site_nm = round(kit_site_um * NM_PER_UM)
        if macro.width % kit_site_nm:
            raise WidthsError(f"{kit_lef}: {kit} is {macro.width / NM_PER_UM} um wide, "
                              f"not a whole number of {kit_site_um} um sites")
        cells.append(Cell(
            name=cell, source=data["source"], sites=data["sites"], bound=data["bound"]["sites"],
            breaks=tuple(Break(entry["band"], entry["device"], entry["reason"]) for entry in data["breaks"]),
            folds=tuple(Fold(entry["device"], entry["band"], entry["width_um"], entry["fingers"],
                             tuple(entry["finger_widths_um"])) for entry in data["folds"]),
            area_um2=round(data["sites"] * site_um * row_um, 6),
            kit=kit, kit_sites=macro.width // kit_site_nm,
            kit_area_um2=round(macro.width * macro.height / NM_PER_UM ** 2, 6)))
    return Library(target.name, (site_um, row_um), kit_row_um, tuple(cells))


def read_times(path, cells):
    """The retarget benchmark's times, which must cover the listed cells."""
    data = _load_json(path, "times file of make retarget-times")
    if not isinstance(data, dict):
        raise WidthsError(f"{path}: expected a JSON object, found {type(data).__name__}")
    try:
        _check("times", data, TIMES_RECORD)
    except WidthsError as error:
        raise WidthsError(f"{path}: {error}") from None
    names = [cell.name for cell in cells]
    for name in names:
        if name not in data["cells"]:
            raise WidthsError(f"{path}: no time for {name}; run make retarget-times again")
    for name in data["cells"]:
        if name not in names:
            raise WidthsError(f"{path}: a time for {name}, which is not on the cell list; run make retarget-times again")
    return Times(data["commit"], data["dirty"], data["cores"], data["cpu"], data["memory_gib"], data["jobs"],
                 {name: data["cells"][name] for name in names}, tuple(data["faults"]))


def checkout_state(root):
    """The short commit of a checkout and whether its tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise WidthsError(f"{root}: can't name the commit of the run ({error})") from None
    return commit, bool(changes.strip())


def describe(commit, dirty):
    return f"commit {commit}" + (" with changes to tracked files" if dirty else "")


# Width report
def over_bound(cells):
    """(cell, sites over, bound) of every cell above its bound, most over first."""
    over = [(cell.name, cell.over, cell.bound) for cell in cells if cell.over > 0]
    return sorted(over, key=lambda row: (-row[1], row[0]))


def pending_row(cell, over, bound):
    return f"{PENDING_KEY}{cell}  {over} site{'s' if over != 1 else ''} over its bound of {bound} (...)"


def _number(value):
    return f"{value:.2f}"


def report(widths, times, run, sources):
    site_um, row_um = widths.site_um
    lines = [f"<!-- Generated by python3 -m stiltra widths from {', '.join(sources)}; do not edit -->",
             f"# {widths.template} widths", "",
             f"The retargeter moves each {widths.template} cell from its source drawing into the {widths.template} "
             "rows and records what it did in build/retarget/CELL.json. This page sets each cell's width beside "
             "its lower bound and beside the kit's cell that the template names for it. "
             f"`make widths` wrote it from those records at {run}.", "",
             "The bound counts, in each band, the fingers after folding at the least gate pitch that shared "
             "diffusion allows, plus the end extensions, and rounds the wider band up to whole sites. It assumes "
             "that every chain shares diffusion wherever some order of its devices allows, so a chain that the "
             "retargeter breaks costs sites that the bound does not grant (design review R9). Breaks and folds "
             "name the devices of the cell's schematic. A fold gives the device's fingers and their widths in um.", "",
             f"Area is sites times the {site_um} x {row_um} um site. The kit's cells are "
             f"{widths.kit_row_um} um tall, and their sites and area come from the size in the kit's LEF.", "",
             TABLE_HEADER, "|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell in widths.cells:
        breaks = ", ".join(f"{entry.device} ({entry.band})" for entry in cell.breaks) or "none"
        folds = ", ".join(str(fold) for fold in cell.folds) or "none"
        lines.append(f"| {cell.name} | {cell.source} | {cell.sites} | {cell.bound} | {cell.over} | {breaks} "
                     f"| {folds} | {_number(cell.area_um2)} | {cell.kit} | {cell.kit_sites} "
                     f"| {_number(cell.kit_area_um2)} |")

    over = over_bound(widths.cells)
    lines += ["", "## Cells over their bound", ""]
    if over:
        verb = "is" if len(over) == 1 else "are"
        lines += [f"{len(over)} of {len(widths.cells)} cells {verb} over their bound. Each has a row "
                  f"{PENDING_KEY}CELL in signoff/pending.", "",
                  "| cell | sites | bound | over |", "|---|---|---|---|"]
        lines += [f"| {name} | {bound + number} | {bound} | {number} |" for name, number, bound in over]
    else:
        lines.append("Every cell is at its bound.")

    broken = [(cell.name, entry) for cell in widths.cells for entry in cell.breaks]
    if broken:
        lines += ["", "## Breaks", "",
                  "A break is a chain that the retargeter split where the source shared diffusion.", "",
                  "| cell | band | device | reason |", "|---|---|---|---|"]
        lines += [f"| {name} | {entry.band} | {entry.device} | {entry.reason} |" for name, entry in broken]

    if times:
        lines += ["", "## Retarget times", "",
                  f"`make retarget-times` timed each build alone with {times.jobs} job, at "
                  f"{describe(times.commit, times.dirty)}, on a machine of {times.cores} cores "
                  f"({times.cpu}, {times.memory_gib:g} GiB). A cell's time is `make build/mag/{widths.template}/CELL.mag` "
                  "after its .mag was removed, with everything it reads already built. A fault's time is its "
                  "build in a copy of the checkout with the fault's patch applied, where make rebuilds only "
                  "what the patch touches (design review R16).", "",
                  "| cell | seconds |", "|---|---|"]
        lines += [f"| {name} | {seconds:.1f} |" for name, seconds in times.cells.items()]
        lines += ["", "| fault | patch | build | seconds |", "|---|---|---|---|"]
        if times.faults:
            lines += [f"| {fault['name']} | {fault['patch']} | `{fault['build']}` | {fault['seconds']:.1f} |"
                      for fault in times.faults]
        else:
            lines.append("| none with a patch and a build | | | |")
    return "\n".join(lines) + "\n"


# Committed report and pending list
def read_report(path):
    """{cell: (sites, bound)} from the table of a widths report."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise WidthsError(f"{path}: no such report") from None
    if TABLE_HEADER not in lines:
        raise WidthsError(f"{path}: no table headed {TABLE_HEADER!r}")
    start = lines.index(TABLE_HEADER) + 2
    # Table rows
    found = {}
    for number, line in enumerate(lines[start:], start + 1):
        if not line.strip():
            break
        columns = [column.strip() for column in line.strip().strip("|").split("|")]
        try:
            cell, sites, bound = columns[0], int(columns[2]), int(columns[3])
        except (IndexError, ValueError):
            raise WidthsError(f"{path}:{number}: not a row of the width table: {line!r}") from None
        if len(columns) != TABLE_HEADER.count("|") - 1 or cell in found:
            raise WidthsError(f"{path}:{number}: not a row of the width table: {line!r}")
        found[cell] = (sites, bound)
    if not found:
        raise WidthsError(f"{path}: the width table has no row")
    return found


def pending_rows(path):
    """{cell: (over, bound)} of the stiltra:width rows of a pending list."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise WidthsError(f"{path}: no such pending list") from None
    rows = {}
    for number, line in enumerate(lines, 1):
        if not line.startswith(PENDING_KEY):
            continue
        match = PENDING_ROW.match(line)
        if not match:
            raise WidthsError(f"{path}:{number}: not 'stiltra:width:CELL  N sites over its bound of B (...)': {line!r}")
        if match["cell"] in rows:
            raise WidthsError(f"{path}:{number}: a second row for {match['cell']}")
        rows[match["cell"]] = (int(match["over"]), int(match["bound"]))
    return rows


def pending_problems(widths, rows):
    """What the pending rows miss or claim beyond the report's cells over their bound."""
    problems = []
    for cell, (sites, bound) in widths.items():
        over = sites - bound
        if over > 0 and cell not in rows:
            problems.append(f"{cell} is {over} over its bound of {bound} but signoff/pending has no row "
                            f"{pending_row(cell, over, bound)}")
        elif over > 0 and rows[cell] != (over, bound):
            problems.append(f"{cell} is {over} over its bound of {bound}, but its pending row says "
                            f"{rows[cell][0]} over a bound of {rows[cell][1]}")
        elif over <= 0 and cell in rows:
            problems.append(f"{cell} is at its bound of {bound}; remove its row {PENDING_KEY}{cell}")
    for cell in rows:
        if cell not in widths:
            problems.append(f"{PENDING_KEY}{cell} stands for a cell that the width table does not list")
    return problems
