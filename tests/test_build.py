import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make(*arguments, folder=ROOT):
    return subprocess.run(["make", "--no-print-directory", "-C", str(folder), *arguments],
                          capture_output=True, text=True, timeout=120)


def test_empty_pdk_root_stops_make():
    run = make("-n", "all", "PDK_ROOT=")
    assert run.returncode != 0
    assert "PDK_ROOT is empty" in run.stderr


def test_missing_kit_file_is_named(tmp_path):
    run = make("build/schematic/sc8/stiltra_sc8__inv_1.spice", f"PDK_ROOT={tmp_path}")
    assert run.returncode != 0
    assert f"the kit set-up file {tmp_path}/sky130A/libs.tech/xschem/xschemrc is missing" in run.stderr


def test_missing_schematic_is_named():
    run = make("build/schematic/sc8/stiltra_sc8__nothing_1.spice")
    assert run.returncode != 0
    assert "schematics/sc8/stiltra_sc8__nothing_1.sch is missing" in run.stderr
    assert "No rule to make target" not in run.stderr


def test_missing_drawing_is_named():
    run = make("build/mag/sc8/stiltra_sc8__nothing_1.mag")
    assert run.returncode != 0
    assert "cells/sc8/stiltra_sc8__nothing_1.tcl is missing" in run.stderr


def test_garbled_cell_list_stops_make(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copytree(ROOT / "stiltra", tmp_path / "stiltra", ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "tests" / "cases" / "library" / "garbled.toml", tmp_path / "signoff" / "sc8.toml")
    run = make("-n", "all", folder=tmp_path)
    assert run.returncode != 0
    assert "the cell list of signoff/sc8.toml can't be read" in run.stderr
    assert "not readable as TOML" in run.stderr


def test_missing_platform_file_is_named(tmp_path):
    tech_lef = f"{tmp_path}/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"
    run = make(tech_lef, f"FLOW_HOME={tmp_path}")
    assert run.returncode != 0
    assert f"the platform file {tech_lef} is missing" in run.stderr
    planned = make("-n", "build/blocks/sc8/final.def", f"FLOW_HOME={tmp_path}")
    assert f"the platform file {tech_lef} is missing" in planned.stdout


def test_missing_kit_layout_is_named(tmp_path):
    kit_gds = f"{tmp_path}/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
    run = make(kit_gds, f"PDK_ROOT={tmp_path}")
    assert run.returncode != 0
    assert f"the kit's cell layout {kit_gds} is missing" in run.stderr


def test_filler_is_drawn_by_all():
    # -W takes the drawing as changed, so that -n prints what all would rebuild
    run = make("-n", "-W", "cells/sc8/stiltra_sc8__fill_1.tcl", "all")
    assert run.returncode == 0, run.stderr
    assert "OUT=build/mag/sc8/stiltra_sc8__fill_1.mag" in run.stdout
    assert "build/lef/sc8/stiltra_sc8__fill_1.lef" not in run.stdout
    assert "build/schematic/sc8/stiltra_sc8__fill_1.spice" not in run.stdout


def test_package_prerequisites_reach_every_subpackage():
    # A module missing here would leave a fault's cell up to date (design review R20)
    run = make("--eval", "show-package: ; @echo $(STILTRA)", "show-package")
    assert run.returncode == 0, run.stderr
    listed = set(run.stdout.split())
    modules = {str(path.relative_to(ROOT)) for path in (ROOT / "stiltra").rglob("*.py")}
    assert "stiltra/retarget/emit.py" in listed
    assert listed == modules


def test_block_threads_follow_the_job_count_up_to_the_cores():
    cores = len(os.sched_getaffinity(0))
    shown = {}
    for jobs in ("-j1", f"-j{cores + 1}", "-j"):
        run = make(jobs, "--eval", "show-threads: ; @echo $(THREADS)", "show-threads")
        assert run.returncode == 0, run.stderr
        shown[jobs] = int(run.stdout)
    assert shown == {"-j1": 1, f"-j{cores + 1}": cores, "-j": cores}
