import argparse
import json
import os
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Python puts bench/ on the path, not the checkout, so we add the checkout
# for the package.
sys.path.insert(0, str(ROOT))

from stiltra import library  # noqa: E402
from stiltra.retarget import widths  # noqa: E402

GENERATOR = "bench/retarget_times.py (make retarget-times)"
# A make started from a make recipe would join the outer make's job server
# through these, and then run more than one job.
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "MAKEFILES")


class BenchError(RuntimeError):
    pass


# Faults of the configuration
def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BenchError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: not readable as TOML ({error})") from None


def faults(config):
    """The [[fault]] entries of a configuration and the files it includes,
    as (name, patch, build) for those that have both a patch and a build."""
    entries = []
    pending = [Path(config)]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        data = read_toml(path)
        include = data.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        for number, entry in enumerate(data.get("fault", []), 1):
            if not isinstance(entry, dict):
                raise BenchError(f"{path}: fault {number} is not a table")
            for key in ("name", "patch", "build"):
                if key in entry and (not isinstance(entry[key], str) or not entry[key].strip()):
                    raise BenchError(f"{path}: fault {number}: {key} must be a non-empty string")
            if "patch" not in entry or "build" not in entry:
                continue
            name = entry.get("name", Path(entry["patch"]).stem)
            entries.append((name, entry["patch"], entry["build"]))
    names = [name for name, _, _ in entries]
    for name in names:
        if names.count(name) > 1:
            raise BenchError(f"{config}: two faults named {name}")
    return entries


# Machine facts
def machine():
    cpu = memory = None
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                cpu = " ".join(line.split(":", 1)[1].split())
                break
        for line in Path("/proc/meminfo").read_text().splitlines():
            if line.startswith("MemTotal:"):
                memory = round(int(line.split()[1]) / 2 ** 20, 1)
    except OSError as error:
        raise BenchError(f"can't read the machine's facts ({error})") from None
    if cpu is None or memory is None:
        raise BenchError("/proc/cpuinfo or /proc/meminfo gives no model name or MemTotal")
    return {"cores": len(os.sched_getaffinity(0)), "cpu": cpu, "memory_gib": memory}


# Timed builds
def environment():
    return {key: value for key, value in os.environ.items() if key not in MAKE_VARIABLES}


def timed(command, folder, log):
    """Seconds of one build, which must succeed."""
    start = time.perf_counter()
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=folder, shell=isinstance(command, str), env=environment(),
                                stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    seconds = time.perf_counter() - start
    if status:
        shown = command if isinstance(command, str) else " ".join(command)
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise BenchError(f"{shown} failed in {folder} with status {status}; {log} ends:\n{tail}")
    return round(seconds, 2)


def built(folder, leave_out):
    """Every file under build/, less the folders given: what make has built
    so far, for a copy in which make sees the checkout's state."""
    skipped = [(folder / name).resolve() for name in leave_out]
    found = []
    for path in sorted((folder / "build").rglob("*")):
        if path.is_dir() or any(path.resolve().is_relative_to(skip) for skip in skipped):
            continue
        found.append(str(path.relative_to(folder)))
    return found


def tracked(folder):
    run = subprocess.run(["git", "ls-files", "-z"], cwd=folder, capture_output=True, text=True)
    if run.returncode:
        raise BenchError(f"{folder}: git ls-files failed: {run.stderr.strip()}")
    return [name for name in run.stdout.split("\0") if name]


def copy_checkout(folder, copy, extra):
    """Tracked files and the given build files, with their times kept so that
    make sees the same state, and the checkout's .venv linked."""
    if copy.exists():
        shutil.rmtree(copy)
    for name in dict.fromkeys(tracked(folder) + extra):
        source = folder / name
        if not source.exists() and not source.is_symlink():
            continue
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target, follow_symlinks=False)
    venv = folder / ".venv"
    if venv.exists():
        (copy / ".venv").symlink_to(venv.resolve())


def main(argv=None):
    parser = argparse.ArgumentParser(description="time the retarget build of every listed cell and fault")
    parser.add_argument("config", help="the target template's sign-off configuration")
    parser.add_argument("--out", required=True, help="the times file to write")
    parser.add_argument("--copies", required=True, help="the folder for the fault copies and the logs")
    args = parser.parse_args(argv)
    folder = Path.cwd()
    copies = Path(args.copies)

    try:
        # Cells, faults and machine
        cells = library.cells(args.config)
        template = Path(args.config).stem
        targets = [f"build/mag/{template}/{cell}.mag" for cell in cells]
        planted = faults(args.config)
        commit, dirty = widths.checkout_state(folder)
        facts = machine()
        copies.mkdir(parents=True, exist_ok=True)
        logs = copies / "logs"
        logs.mkdir(exist_ok=True)

        # Untimed inputs first
        print(f"retarget-times: building {len(targets)} cells and their inputs", flush=True)
        timed(["make", "-j1", *targets], folder, logs / "prepare.log")

        # Cell times
        seconds = {}
        for cell, target in zip(cells, targets):
            (folder / target).unlink()
            seconds[cell] = timed(["make", "-j1", target], folder, logs / f"{cell}.log")
            if not (folder / target).is_file():
                raise BenchError(f"make {target} wrote no {target}")
            print(f"retarget-times: {cell} {seconds[cell]:.2f} s", flush=True)

        # The copies leave out the sign-off's own runs, which are large, and
        # the copies themselves.
        copied = built(folder, [copies, "build/signoff"])

        # Fault times
        timed_faults = []
        for name, patch, build in planted:
            copy = copies / name
            copy_checkout(folder, copy, copied)
            applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str((copy / patch).resolve())],
                                     cwd=copy, capture_output=True, text=True, stdin=subprocess.DEVNULL)
            if applied.returncode:
                raise BenchError(f"{patch} does not apply to a copy of the checkout:\n{applied.stdout}{applied.stderr}")
            taken = timed(build, copy, logs / f"{name}.log")
            timed_faults.append({"name": name, "patch": patch, "build": build, "seconds": taken})
            print(f"retarget-times: fault {name} {taken:.2f} s", flush=True)
    except (BenchError, library.LibraryError, widths.WidthsError) as error:
        print(f"retarget-times: {error}", file=sys.stderr)
        return 1

    # Times file
    times = {"generator": GENERATOR, "commit": commit, "dirty": dirty, **facts, "jobs": 1,
             "cells": seconds, "faults": timed_faults}
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(times, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
