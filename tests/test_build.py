import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PAIRING_FAILED = "the sc16 cells of signoff/sc16.toml can't be paired with their sources in templates/sc16.toml"


def make(*arguments, folder=ROOT, env=None):
    return subprocess.run(["make", "--no-print-directory", "-C", str(folder), *arguments],
                          capture_output=True, text=True, timeout=120, env=env)


def checkout(tmp_path, *paths):
    """A copy of the Makefile, the package and PATHS, files or folders, with the checkout's venv."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "Makefile", tmp_path)
    # The copied requirements.txt keeps its time, so the venv's copy stays newer
    (tmp_path / ".venv").symlink_to(ROOT / ".venv")
    for path in ("stiltra", "requirements.txt", *paths):
        if (ROOT / path).is_dir():
            shutil.copytree(ROOT / path, tmp_path / path, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / path, tmp_path / path)
    return tmp_path


def replace(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in {path}"
    path.write_text(text.replace(old, new))


def kit_without_files(tmp_path):
    """A PDK_ROOT whose sky130A passes the template's kit check but holds no file."""
    (tmp_path / "sky130A" / "libs.tech").mkdir(parents=True)
    return tmp_path


# Kit and platform

def test_empty_pdk_root_stops_make():
    run = make("-n", "all", "PDK_ROOT=")
    assert run.returncode != 0
    assert "PDK_ROOT is empty" in run.stderr


def test_unset_pdk_root_stops_make(tmp_path):
    unset = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    run = make("-n", "all", folder=checkout(tmp_path, "signoff", "templates", "rules"), env=unset)
    assert run.returncode != 0
    assert "PDK_ROOT is not set: set it to the folder that holds sky130A" in run.stderr
    assert run.stdout == ""


def test_missing_kit_file_is_named(tmp_path):
    run = make("build/schematic/sc8/stiltra_sc8__inv_1.spice", f"PDK_ROOT={kit_without_files(tmp_path)}")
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


def test_wrong_pdk_root_stops_make(tmp_path):
    copy = checkout(tmp_path / "copy", "signoff", "templates", "rules")
    run = make("-n", "all", f"PDK_ROOT={tmp_path / 'kits'}", folder=copy)
    assert run.returncode != 0
    assert f"kit 'sky130A' is not installed under PDK_ROOT ({tmp_path / 'kits'})" in run.stderr
    assert PAIRING_FAILED in run.stderr
    assert run.stdout == ""


# Cell lists

def test_garbled_cell_list_stops_make(tmp_path):
    checkout(tmp_path)
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "tests" / "cases" / "library" / "garbled.toml", tmp_path / "signoff" / "sc8.toml")
    run = make("-n", "all", folder=tmp_path)
    assert run.returncode != 0
    assert "the cell list of signoff/sc8.toml can't be read" in run.stderr
    assert "not readable as TOML" in run.stderr


def test_listed_sc16_cell_without_a_source_stops_make(tmp_path):
    copy = checkout(tmp_path, "signoff", "templates", "rules")
    replace(copy / "signoff" / "sc16.toml", '"stiltra_sc16__buf_4"', '"stiltra_sc16__buf_5"')
    run = make("-n", "all", folder=copy)
    assert run.returncode != 0
    assert ("stiltra_sc16__buf_5 is on the cell list of signoff/sc16.toml but has no row in "
            "[retarget.cells] of templates/sc16.toml. If the name is a typo, the nearest row is "
            "stiltra_sc16__buf_4.") in run.stderr
    assert ("stiltra_sc16__buf_4 has a row in [retarget.cells] of templates/sc16.toml but is not on "
            "the cell list of signoff/sc16.toml") in run.stderr
    assert PAIRING_FAILED in run.stderr
    assert "cells/sc8/.tcl" not in run.stdout + run.stderr


def test_sc16_source_row_without_a_listed_cell_stops_make(tmp_path):
    copy = checkout(tmp_path, "signoff", "templates", "rules")
    replace(copy / "templates" / "sc16.toml", "\nstiltra_sc16__tap_1 = ",
            '\nstiltra_sc16__ha_2 = { source = "stiltra_sc8__ha_1", kit = "sky130_fd_sc_hd__ha_2" }'
            "\nstiltra_sc16__tap_1 = ")
    run = make("-n", "all", folder=copy)
    assert run.returncode != 0
    assert ("stiltra: stiltra_sc16__ha_2 has a row in [retarget.cells] of templates/sc16.toml but is not "
            "on the cell list of signoff/sc16.toml.\n") in run.stderr
    assert PAIRING_FAILED in run.stderr


def test_listed_cell_typo_names_the_nearest_drawn_cell(tmp_path):
    copy = checkout(tmp_path, "signoff", "templates", "rules", "cells", "schematics")
    replace(copy / "signoff" / "sc8.toml", '"stiltra_sc8__inv_2"', '"stiltra_sc8__ivn_2"')
    drawing = make("build/mag/sc8/stiltra_sc8__ivn_2.mag", folder=copy)
    assert drawing.returncode != 0
    assert ("make: cells/sc8/stiltra_sc8__ivn_2.tcl is missing; every listed cell of a drawn template needs "
            "its drawing script (README, Adding a cell). If the name is a typo, the nearest listed or drawn "
            "cell is stiltra_sc8__inv_2.") in drawing.stderr
    schematic = make("build/schematic/sc8/stiltra_sc8__ivn_2.spice", folder=copy)
    assert schematic.returncode != 0
    assert ("make: schematics/sc8/stiltra_sc8__ivn_2.sch is missing; every listed cell needs its xschem "
            "schematic and symbol (README, Adding a cell). If the name is a typo, the nearest listed cell "
            "or schematic is stiltra_sc8__inv_2.") in schematic.stderr


def test_new_cell_without_a_near_name_gets_no_hint(tmp_path):
    copy = checkout(tmp_path, "signoff", "templates", "rules", "cells", "schematics")
    replace(copy / "signoff" / "sc8.toml", '"stiltra_sc8__inv_2"', '"stiltra_sc8__mux4_1"')
    run = make("build/mag/sc8/stiltra_sc8__mux4_1.mag", folder=copy)
    assert run.returncode != 0
    assert "cells/sc8/stiltra_sc8__mux4_1.tcl is missing" in run.stderr
    assert "typo" not in run.stderr


def test_missing_function_entry_shows_one(tmp_path):
    copy = checkout(tmp_path, "signoff", "templates", "rules", "cells", "schematics")
    replace(copy / "cells" / "sc8" / "functions.toml", '[stiltra_sc8__inv_1]\nY = "!A"\n', "")
    run = make("build/verilog/sc8/stiltra_sc8__inv_1.v", folder=copy)
    assert run.returncode != 0
    assert ("stiltra: cells/sc8/functions.toml: no entry for stiltra_sc8__inv_1. Add a section "
            "[stiltra_sc8__inv_1] with a line for each output in Liberty's syntax, such as Y = \"!A\" for an "
            "inverter, or leave it empty for a cell without outputs, like [stiltra_sc8__tap_1].") in run.stderr
    assert not (copy / "build" / "verilog" / "sc8" / "stiltra_sc8__inv_1.v").exists()


def test_missing_platform_file_is_named(tmp_path):
    tech_lef = f"{tmp_path}/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"
    run = make(tech_lef, f"FLOW_HOME={tmp_path}")
    assert run.returncode != 0
    assert f"the platform file {tech_lef} is missing" in run.stderr
    planned = make("-n", "build/blocks/sc8/final.def", f"FLOW_HOME={tmp_path}")
    assert f"the platform file {tech_lef} is missing" in planned.stdout


def test_missing_kit_layout_is_named(tmp_path):
    kit_gds = f"{tmp_path}/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
    run = make(kit_gds, f"PDK_ROOT={kit_without_files(tmp_path)}")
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
