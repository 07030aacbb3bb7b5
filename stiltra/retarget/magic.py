import os
import re
import subprocess
import tempfile
from pathlib import Path


class MagicError(RuntimeError):
    pass


DRC_SCRIPT = """\
drc euclidean on
drc style drc(full)
load {cell}
select top cell
drc check
drc catchup
set count [drc list count total]
puts "stiltra-drc-count $count"
foreach {{reason boxes}} [drc listall why] {{
    foreach box $boxes {{ puts "stiltra-drc-why $reason | $box" }}
}}
quit -noprompt
"""


def _rcfile():
    root = os.environ.get("PDK_ROOT")
    kit = os.environ.get("PDK", "sky130A")
    if not root:
        raise MagicError("PDK_ROOT is not set, so Magic's set-up file can't be found")
    path = Path(root) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.is_file():
        raise MagicError(f"no Magic set-up file {path}")
    return path


def run(script, folder):
    """Magic in batch on one script, in its own folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.tcl").write_text(script)
    # Magic fails in odd ways with an empty or unset HOME, so each run gets
    # its own folder as HOME.
    env = dict(os.environ, HOME=str(folder))
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(_rcfile()), "run.tcl"],
                                cwd=folder, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise MagicError("magic is not installed") from None
    (folder / "magic.out").write_text(result.stdout + result.stderr)
    return result.stdout


def drc(mag, folder=None):
    """Magic's full DRC of one cell: the count, and each error's rule and box."""
    mag = Path(mag).resolve()
    if not mag.is_file():
        raise MagicError(f"{mag}: no such layout")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder) if folder else Path(scratch)
        out = run(DRC_SCRIPT.format(cell=mag.with_suffix("")), folder)
    counts = re.findall(r"^stiltra-drc-count (\d+)$", out, re.M)
    if len(counts) != 1:
        raise MagicError(f"{mag}: Magic printed no DRC count; see its output:\n{out[-2000:]}")
    errors = re.findall(r"^stiltra-drc-why (.*) \| (.*)$", out, re.M)
    return int(counts[0]), errors
