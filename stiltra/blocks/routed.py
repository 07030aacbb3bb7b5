import json
import re
from collections import Counter
from pathlib import Path

NUMBER = r"-?\d+(?:\.\d+)?"
ITERATION = re.compile(r"\[INFO DRT-0195\] Start (\d+)(?:st|nd|rd|th) [a-z ]*iteration\.")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (.*)\.$")


class FiguresError(ValueError):
    pass


def _read(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise FiguresError(f"{path}: no such {what}") from None


def macros(lef_paths):
    """Size and class of every macro of the LEF files, as {name: (width, height, class)} in um."""
    found = {}
    for path in lef_paths:
        text = _read(path, "LEF file")
        for match in re.finditer(r"^\s*MACRO (\S+)\s*$(.*?)^\s*END \1\s*$", text, re.MULTILINE | re.DOTALL):
            name, body = match.groups()
            size = re.search(rf"^\s*SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;", body, re.MULTILINE)
            kind = re.search(r"^\s*CLASS\s+([^;]+);", body, re.MULTILINE)
            if not size or not kind:
                raise FiguresError(f"{path}: macro {name} has no SIZE or no CLASS")
            found[name] = (float(size[1]), float(size[2]), " ".join(kind[1].split()))
    if not found:
        raise FiguresError(f"no macro in {', '.join(map(str, lef_paths))}")
    return found


def _section(text, name, path):
    match = re.search(rf"^{name} (\d+) ;(.*?)^END {name}", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise FiguresError(f"{path}: no {name} section")
    return int(match[1]), match[2]


def placement(def_path, known, rows_of):
    """Die and core size, cell counts and utilisation of a placed DEF.

    The core is the rows' area. Utilisation is the area of every instance but
    fill (LEF class CORE SPACER) over the core, so taps count as cells.
    """
    text = _read(def_path, "DEF file")

    # Units and die area
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.MULTILINE)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.MULTILINE)
    if not units or not die:
        raise FiguresError(f"{def_path}: no UNITS or no rectangular DIEAREA")
    scale = int(units[1])

    # Rows and core area
    rows = re.findall(r"^ROW \S+ (\S+) (-?\d+) (-?\d+) \S+ DO (\d+) BY (\d+) STEP (\d+) (\d+) ;", text, re.MULTILINE)
    if not rows:
        raise FiguresError(f"{def_path}: no ROW")
    row_count = len(re.findall(r"^ROW ", text, re.MULTILINE))
    if row_count != len(rows):
        raise FiguresError(f"{def_path}: {row_count - len(rows)} ROW lines can't be read")
    left = bottom = float("inf")
    right = top = float("-inf")
    core_area = 0.0
    for site, x, y, across, up, step_x, step_y in rows:
        if site not in rows_of:
            raise FiguresError(f"{def_path}: no LEF file given has the site {site}")
        width, height = rows_of[site]
        x, y, across, up = int(x) / scale, int(y) / scale, int(across), int(up)
        if up != 1 or int(step_y) != 0 or abs(int(step_x) / scale - width) > 1e-9:
            raise FiguresError(f"{def_path}: row at ({x}, {y}) is not one abutted line of {site} sites")
        left, bottom = min(left, x), min(bottom, y)
        right, top = max(right, x + across * width), max(top, y + height)
        core_area += across * width * height

    # Placed components
    declared, body = _section(text, "COMPONENTS", def_path)
    entries = [entry.strip() for entry in body.split(";") if entry.strip()]
    if len(entries) != declared:
        raise FiguresError(f"{def_path}: COMPONENTS declares {declared} and holds {len(entries)}")
    counts = Counter()
    cell_area = 0.0
    for entry in entries:
        words = entry.split()
        if len(words) < 3 or words[0] != "-":
            raise FiguresError(f"{def_path}: can't read the component {entry!r}")
        master = words[2]
        if master not in known:
            raise FiguresError(f"{def_path}: {master} is in no LEF file given")
        if "+ PLACED" not in entry and "+ FIXED" not in entry:
            raise FiguresError(f"{def_path}: {words[1]} is not placed")
        counts[master] += 1
        width, height, kind = known[master]
        if kind != "CORE SPACER":
            cell_area += width * height

    # Sizes and utilisation
    x0, y0, x1, y1 = (int(value) / scale for value in die.groups())
    return {
        "die_um": [round(x1 - x0, 3), round(y1 - y0, 3)],
        "core_um": [round(right - left, 3), round(top - bottom, 3)],
        "core_area_um2": round(core_area, 4),
        "cell_area_um2": round(cell_area, 4),
        "utilisation": round(cell_area / core_area, 4),
        "rows": len(rows),
        "cells": dict(sorted(counts.items())),
    }


def sites(tech_lef_paths):
    """Every SITE of the LEF files, as {name: (width, height)} in um."""
    found = {}
    for path in tech_lef_paths:
        text = _read(path, "LEF file")
        for match in re.finditer(r"^\s*SITE (\S+)\s*$(.*?)^\s*END \1\s*$", text, re.MULTILINE | re.DOTALL):
            name, body = match.groups()
            size = re.search(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;", body)
            if size:
                found[name] = (float(size[1]), float(size[2]))
    return found


def router_violations(log_path):
    """The detailed router's violation count after its first iteration and at its end."""
    lines = _read(log_path, "log").splitlines()
    starts = [index for index, line in enumerate(lines) if "[INFO DRT-0194] Start detail routing." in line]
    ends = [index for index, line in enumerate(lines) if "[INFO DRT-0198] Complete detail routing." in line]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise FiguresError(f"{log_path}: {len(starts)} starts and {len(ends)} ends of detailed routing, "
                           "where one run that finished is wanted")

    # Violations of each iteration
    counts = []
    iteration = None
    for line in lines[starts[0]:ends[0]]:
        started = ITERATION.search(line)
        if started:
            if iteration is not None:
                raise FiguresError(f"{log_path}: iteration {iteration} ends with no violation count")
            iteration = int(started[1])
            if iteration != len(counts):
                raise FiguresError(f"{log_path}: iteration {iteration} follows {len(counts)} counted ones")
            continue
        counted = VIOLATIONS.search(line)
        if counted:
            if iteration is None:
                raise FiguresError(f"{log_path}: a violation count outside an iteration: {line.strip()!r}")
            if not counted[1].isdigit():
                raise FiguresError(f"{log_path}: can't read the violation count in {line.strip()!r}")
            counts.append(int(counted[1]))
            iteration = None
    if iteration is not None:
        raise FiguresError(f"{log_path}: iteration {iteration} ends with no violation count")
    if not counts:
        raise FiguresError(f"{log_path}: detailed routing ran no iteration")
    return {"first_iteration": counts[0], "final": counts[-1], "iterations": len(counts)}


def figures(def_path, lef_paths, log_path):
    result = placement(def_path, macros(lef_paths), sites(lef_paths))
    result["router_violations"] = router_violations(log_path)
    return result


def write(def_path, lef_paths, log_path, out, source):
    result = {"generated_by": f"stiltra.routed from {source}; do not edit"}
    result.update(figures(def_path, lef_paths, log_path))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(json.dumps(result, indent=2) + "\n")
    return result
