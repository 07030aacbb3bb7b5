import difflib
import re
import tomllib
from pathlib import Path

from . import template

NAME = re.compile(r"stiltra_(?P<template>[a-z0-9]+)__[a-z0-9]+_[0-9]+")

# Least likeness of two cell names, past their template, for a typo hint.
# inv_2 and ivn_2 score 0.8, ha_1 and ha_2 0.75, fa28_1 and fa14_1 0.67.
NEAR = 0.75


class LibraryError(ValueError):
    pass


def cells(config):
    """The cell list of a template's sign-off configuration, in its order."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LibraryError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{path}: not readable as TOML ({error})") from None
    listed = data.get("library", {}).get("cells")
    if not isinstance(listed, list) or not listed:
        raise LibraryError(f"{path}: no cell list in [library] cells")
    # The file's stem is the template, so a cell listed under the wrong
    # template stops the build instead of being drawn in the wrong rows.
    template_name = path.stem
    seen = set()
    for name in listed:
        match = NAME.fullmatch(name) if isinstance(name, str) else None
        if not match:
            raise LibraryError(f"{path}: {name!r} is not a cell name like stiltra_{template_name}__inv_1")
        if match["template"] != template_name:
            raise LibraryError(f"{path}: {name} belongs to template {match['template']}, not {template_name}")
        if name in seen:
            raise LibraryError(f"{path}: {name} is listed twice")
        seen.add(name)
    return list(listed)


def nearest(name, candidates):
    """The candidate most like NAME, as the likely intent of a typo, or None."""
    def function(cell):
        return cell.split("__", 1)[-1]
    prefix = name.split("__", 1)[0]
    others = {function(cell): cell for cell in candidates
              if cell != name and cell.split("__", 1)[0] == prefix}
    close = difflib.get_close_matches(function(name), others, n=1, cutoff=NEAR)
    return others[close[0]] if close else None


def typo_hint(name, candidates, kind):
    near = nearest(name, candidates)
    return f"If the name is a typo, the nearest {kind} is {near}." if near else ""


def retarget_sources(config, target):
    """Each listed cell of a retargeted template with its source cell."""
    listed = cells(config)
    rows = template.load(target).retarget_cells()
    table = f"[retarget.cells] of {target}"
    problems = []
    for cell in listed:
        if cell not in rows:
            problems.append(f"{cell} is on the cell list of {config} but has no row in {table}. "
                            + typo_hint(cell, rows, "row"))
    for cell in rows:
        if cell not in listed:
            problems.append(f"{cell} has a row in {table} but is not on the cell list of {config}. "
                            + typo_hint(cell, listed, "listed cell"))
    if problems:
        raise LibraryError("\n".join(problem.rstrip() for problem in problems))
    return {cell: rows[cell]["source"] for cell in listed}
