import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from stiltra.retarget import widths

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "widths"
CONFIG = ROOT / "signoff" / "sc16.toml"
TEMPLATE = ROOT / "templates" / "sc16.toml"
REPORT = ROOT / "doc" / "results" / "widths.md"
PENDING = ROOT / "signoff" / "pending"
BENCH = ROOT / "bench" / "retarget_times.py"


def kit_lef():
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME is not set, so the kit's merged LEF can't be read"
    return Path(home) / "platforms" / "sky130hd" / "lef" / "sky130_fd_sc_hd_merged.lef"


def records(tmp_path, replace=None, drop=None, add=None):
    """The case records in a folder of their own, with one changed."""
    folder = tmp_path / "retarget"
    shutil.copytree(CASES / "retarget", folder)
    if replace:
        case, cell = replace
        shutil.copy(CASES / "bad" / case, folder / f"{cell}.json")
    if drop:
        (folder / f"{drop}.json").unlink()
    if add:
        shutil.copy(CASES / "bad" / add, folder / add)
    return folder


def listed_in(tmp_path, cells):
    folder = tmp_path / "config"
    folder.mkdir()
    path = folder / "sc16.toml"
    path.write_text("[library]\ncells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]\n")
    return path


def read(tmp_path, config=CONFIG, template=TEMPLATE, **changes):
    return widths.read(config, template, records(tmp_path, **changes), kit_lef())


def by_name(found):
    return {cell.name: cell for cell in found.cells}


# Sites against the bound
def test_each_cell_beside_its_bound(tmp_path):
    cells = by_name(read(tmp_path))
    assert (cells["stiltra_sc16__inv_4"].sites, cells["stiltra_sc16__inv_4"].bound,
            cells["stiltra_sc16__inv_4"].over) == (3, 3, 0)
    assert (cells["stiltra_sc16__buf_4"].sites, cells["stiltra_sc16__buf_4"].bound,
            cells["stiltra_sc16__buf_4"].over) == (5, 4, 1)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_cell_over_its_bound_in_either_order(tmp_path, reverse):
    listed = ["stiltra_sc16__inv_4", "stiltra_sc16__buf_4"]
    config = listed_in(tmp_path, listed[::-1] if reverse else listed)
    folder = tmp_path / "two"
    folder.mkdir()
    for cell in listed:
        shutil.copy(CASES / "retarget" / f"{cell}.json", folder)
    found = widths.read(config, TEMPLATE, folder, kit_lef())
    assert widths.over_bound(found.cells) == [("stiltra_sc16__buf_4", 1, 4)]


def cell(name, sites, bound):
    return widths.Cell(name, "stiltra_sc8__x_1", sites, bound, (), (), 0.0, "kit", 1, 0.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_most_over_first_in_either_order(reverse):
    cells = [cell("stiltra_sc16__a_1", 5, 4), cell("stiltra_sc16__b_1", 6, 4), cell("stiltra_sc16__c_1", 4, 4)]
    assert widths.over_bound(cells[::-1] if reverse else cells) == [
        ("stiltra_sc16__b_1", 2, 4), ("stiltra_sc16__a_1", 1, 4)]


def test_a_cell_one_site_under_its_bound_fails(tmp_path):
    with pytest.raises(widths.WidthsError, match="2 sites is less than its lower bound of 3"):
        read(tmp_path, replace=("under_bound.json", "stiltra_sc16__inv_2"))


# Records that must fail
@pytest.mark.parametrize("changes, message", [
    ({"drop": "stiltra_sc16__inv_2"}, "no retarget record of the listed cell stiltra_sc16__inv_2"),
    ({"replace": ("garbled.json", "stiltra_sc16__inv_2")}, "not readable as JSON"),
    ({"replace": ("no_bound.json", "stiltra_sc16__inv_2")}, r"record\.bound: missing"),
    ({"replace": ("no_band_fingers.json", "stiltra_sc16__inv_2")}, r"record\.bound\.bands\.p\.fingers: missing"),
    ({"add": "stiltra_sc16__nand2_2.json"}, "stiltra_sc16__nand2_2 is not on the cell list"),
    ({"replace": ("wrong_source.json", "stiltra_sc16__inv_2")}, "source is 'stiltra_sc8__inv_2', not 'stiltra_sc8__inv_1'"),
    ({"replace": ("bound_short_of_band.json", "stiltra_sc16__inv_2")},
     "bound.sites = 2, but its widest band of 1.27 um takes 3 sites"),
    ({"replace": ("width_off_sites.json", "stiltra_sc16__inv_2")}, "width_um = 1.385 is not 3 sites of 0.46 um"),
    ({"replace": ("fold_fingers.json", "stiltra_sc16__inv_4")}, "fold of XMP1 has 3 fingers but 2 finger widths"),
    ({"replace": ("fold_short.json", "stiltra_sc16__inv_4")}, "the fingers of XMP1 add up to 3.995 um, not its 4.0 um"),
    ({"replace": ("../retarget/stiltra_sc16__inv_2.json", "stiltra_sc16__inv_4")}, "cell is 'stiltra_sc16__inv_2', not 'stiltra_sc16__inv_4'"),
])
def test_bad_records_fail(tmp_path, changes, message):
    with pytest.raises(widths.WidthsError, match=message):
        read(tmp_path, **changes)


def with_kit_cell(tmp_path, old, new):
    """A copy of the sc16 template, beside the sc8 one, with one kit cell renamed."""
    text = TEMPLATE.read_text()
    changed = text.replace(f'kit = "{old}"', f'kit = "{new}"')
    assert changed != text
    folder = tmp_path / "templates"
    folder.mkdir()
    (folder / "sc16.toml").write_text(changed)
    shutil.copy(TEMPLATE.parent / "sc8.toml", folder / "sc8.toml")
    return folder / "sc16.toml"


def test_kit_cell_absent_from_the_lef_fails(tmp_path):
    template = with_kit_cell(tmp_path, "sky130_fd_sc_hd__inv_4", "nokit")
    with pytest.raises(widths.WidthsError, match="no MACRO nokit, the kit's cell beside stiltra_sc16__inv_4"):
        read(tmp_path, template=template)


@pytest.mark.parametrize("kit, message", [
    ("odd_tall", "odd_tall is 3.04 um tall, not the 2.72 um of the kit's rows"),
    ("odd_wide", "odd_wide is 1.5 um wide, not a whole number of 0.46 um sites"),
])
def test_kit_cell_off_the_kit_rows_fails(tmp_path, kit, message):
    template = with_kit_cell(tmp_path, "sky130_fd_sc_hd__inv_2", kit)
    with pytest.raises(widths.WidthsError, match=message):
        widths.read(CONFIG, template, records(tmp_path), CASES / "odd_kit.lef")


def test_template_without_retarget_table_fails(tmp_path):
    with pytest.raises(widths.WidthsError, match=r"no \[retarget\] table"):
        widths.read(CONFIG, TEMPLATE.parent / "sc8.toml", records(tmp_path), kit_lef())


def test_missing_kit_lef_fails(tmp_path):
    with pytest.raises(widths.WidthsError, match="no such LEF"):
        widths.read(CONFIG, TEMPLATE, records(tmp_path), tmp_path / "missing.lef")


# Area against the hand calculation
def test_area_by_hand(tmp_path):
    """inv_4 is 3 sites of 0.46 x 5.44 um: 3 x 0.46 x 5.44 = 7.5072 um2, and
    buf_4's 5 sites 5 x 2.5024 = 12.512 um2. The kit's inv_4 has SIZE 2.3 BY
    2.72 in its LEF: 2.3 / 0.46 = 5 sites and 2.3 x 2.72 = 6.256 um2."""
    found = read(tmp_path)
    cells = by_name(found)
    assert cells["stiltra_sc16__inv_4"].area_um2 == pytest.approx(7.5072, abs=1e-9)
    assert cells["stiltra_sc16__buf_4"].area_um2 == pytest.approx(12.512, abs=1e-9)
    assert (cells["stiltra_sc16__inv_4"].kit_sites, cells["stiltra_sc16__inv_4"].kit_area_um2) == (5, pytest.approx(6.256, abs=1e-9))
    text = widths.report(found, None, "commit 0000000", ["the cases"])
    row = next(line for line in text.splitlines() if line.startswith("| stiltra_sc16__inv_4 |"))
    assert "| 7.51 | sky130_fd_sc_hd__inv_4 | 5 | 6.26 |" in row


# The report
def test_report_first_line_names_its_generator(tmp_path):
    text = widths.report(read(tmp_path), None, "commit 0000000", ["signoff/sc16.toml", "build/retarget/CELL.json"])
    first = text.splitlines()[0]
    assert first.startswith("<!-- Generated by python3 -m stiltra widths from signoff/sc16.toml, build/retarget/CELL.json")
    assert "commit 0000000" in text


def test_report_names_folds_and_breaks(tmp_path):
    text = widths.report(read(tmp_path), None, "commit 0000000", ["the cases"])
    row = next(line for line in text.splitlines() if line.startswith("| stiltra_sc16__buf_4 |"))
    assert "| XMN2 (n) | XMP2: 1.335 + 1.33 + 1.335, XMN2: 2 x 1.30 |" in row
    assert "| stiltra_sc16__buf_4 | n | XMN2 | two fingers put X at both ends" in text
    assert "1 of 7 cells is over their bound" in text


def test_report_table_reads_back(tmp_path):
    found = read(tmp_path)
    path = tmp_path / "widths.md"
    path.write_text(widths.report(found, None, "commit 0000000", ["the cases"]))
    assert widths.read_report(path) == {cell.name: (cell.sites, cell.bound) for cell in found.cells}


def test_times_table_names_the_run(tmp_path):
    found = read(tmp_path)
    times = widths.read_times(CASES / "times.json", found.cells)
    text = widths.report(found, times, "commit 0000000", ["the cases"])
    assert "at commit 3a76915, on a machine of 8 cores (Example CPU, 23.4 GiB)" in text
    assert "| stiltra_sc16__buf_4 | 5.2 |" in text
    assert "| unstrapped_drain | tests/faults/unstrapped_drain.patch | `make build/mag/sc16/stiltra_sc16__inv_4.mag` | 6.3 |" in text


def test_times_without_a_listed_cell_fail(tmp_path):
    with pytest.raises(widths.WidthsError, match="no time for stiltra_sc16__fill_1"):
        widths.read_times(CASES / "bad" / "times_without_fill.json", read(tmp_path).cells)


def test_missing_times_fail(tmp_path):
    with pytest.raises(widths.WidthsError, match="no such times file"):
        widths.read_times(tmp_path / "times.json", read(tmp_path).cells)


# The command
def run_widths(tmp_path, folder, *extra):
    return subprocess.run([sys.executable, "-m", "stiltra", "widths", CONFIG, "--template", TEMPLATE,
                           "--retarget", folder, "--kit-lef", kit_lef(), "--report", tmp_path / "widths.md", *extra],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_writes_the_report(tmp_path):
    run = run_widths(tmp_path, records(tmp_path), "--times", CASES / "times.json")
    assert run.returncode == 0, run.stderr
    assert "stiltra:width:stiltra_sc16__buf_4  1 site over its bound of 4" in run.stdout
    text = (tmp_path / "widths.md").read_text()
    assert text.startswith("<!-- Generated by python3 -m stiltra widths from ")
    assert "## Retarget times" in text


def test_bad_record_fails_the_command(tmp_path):
    run = run_widths(tmp_path, records(tmp_path, replace=("garbled.json", "stiltra_sc16__inv_2")))
    assert run.returncode == 1
    assert "not readable as JSON" in run.stderr
    assert not (tmp_path / "widths.md").exists()


# The pending list
@pytest.mark.parametrize("case, problem", [
    ("pending_matches", None),
    ("pending_missing", "stiltra_sc16__buf_4 is 1 over its bound of 4 but signoff/pending has no row"),
    ("pending_at_bound", "stiltra_sc16__inv_2 is at its bound of 3; remove its row"),
    ("pending_numbers", "its pending row says 2 over a bound of 3"),
    ("pending_unlisted", "stiltra:width:stiltra_sc16__nand2_2 stands for a cell that the width table does not list"),
])
def test_pending_rows_against_the_report(case, problem):
    problems = widths.pending_problems(widths.read_report(CASES / "widths.md"), widths.pending_rows(CASES / case))
    if problem is None:
        assert problems == []
    else:
        assert len(problems) == 1 and problem in problems[0]


def test_garbled_pending_row_fails():
    with pytest.raises(widths.WidthsError, match="not 'stiltra:width:CELL  N sites over its bound of B"):
        widths.pending_rows(CASES / "pending_garbled")


def test_report_without_its_table_fails(tmp_path):
    path = tmp_path / "widths.md"
    path.write_text("# sc16 widths\n\nNo table here.\n")
    with pytest.raises(widths.WidthsError, match="no table headed"):
        widths.read_report(path)


def test_committed_pending_rows_match_the_committed_widths():
    assert widths.pending_problems(widths.read_report(REPORT), widths.pending_rows(PENDING)) == []


# Retarget benchmark on stand-ins
def project(tmp_path, config=None):
    folder = tmp_path / "project"
    shutil.copytree(CASES / "project", folder)
    (folder / "gitignore").rename(folder / ".gitignore")
    if config:
        shutil.copy(CASES / "project_configs" / config, folder / "signoff" / "sc16.toml")
    (folder / ".venv").mkdir()
    git = ["git", "-c", "user.name=stiltra-tests", "-c", "user.email=tests@localhost"]
    for command in (["init", "-q"], ["add", "-A"], ["commit", "-q", "-m", "stand-in project"]):
        subprocess.run(git + command, cwd=folder, check=True, capture_output=True)
    return folder


def bench(folder):
    return subprocess.run([sys.executable, BENCH, "signoff/sc16.toml", "--out", "build/retarget/times.json",
                           "--copies", "build/bench/retarget"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)


def test_benchmark_times_cells_and_faults(tmp_path):
    folder = project(tmp_path)
    run = bench(folder)
    assert run.returncode == 0, run.stderr
    # The times file
    times = json.loads((folder / "build" / "retarget" / "times.json").read_text())
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=folder, capture_output=True,
                            text=True).stdout.strip()
    assert (times["commit"], times["dirty"], times["jobs"]) == (commit, False, 1)
    assert times["cores"] == len(os.sched_getaffinity(0))
    assert list(times["cells"]) == ["stiltra_sc16__inv_2", "stiltra_sc16__inv_4"]
    assert [fault["name"] for fault in times["faults"]] == ["planted_tool", "included_tool"]
    assert all(seconds >= 0 for seconds in times["cells"].values())

    # Patch in the copy alone
    copy = folder / "build" / "bench" / "retarget" / "planted_tool"
    assert "planted" in (copy / "build" / "mag" / "sc16" / "stiltra_sc16__inv_4.mag").read_text()
    assert "planted" not in (folder / "build" / "mag" / "sc16" / "stiltra_sc16__inv_4.mag").read_text()
    assert "planted" not in (folder / "tool.sh").read_text()
    # Only the touched step ran
    assert (copy / "build" / "source.count").read_text() == (folder / "build" / "source.count").read_text()
    assert (copy / ".venv").is_symlink() and (copy / ".venv").resolve() == (folder / ".venv").resolve()
    assert (copy / "build" / "source" / "stiltra_sc16__inv_4.txt").stat().st_mtime_ns == \
        (folder / "build" / "source" / "stiltra_sc16__inv_4.txt").stat().st_mtime_ns

    # Each input built once
    assert (folder / "build" / "source.count").read_text().split() == ["stiltra_sc16__inv_2", "stiltra_sc16__inv_4"]


def test_benchmark_names_a_dirty_tree(tmp_path):
    folder = project(tmp_path)
    with open(folder / "src" / "stiltra_sc16__inv_2.txt", "a") as source:
        source.write("changed\n")
    assert bench(folder).returncode == 0
    assert json.loads((folder / "build" / "retarget" / "times.json").read_text())["dirty"] is True


@pytest.mark.parametrize("config, message", [
    ("failing_build.toml", "make build/mag/sc16/stiltra_sc16__nand2_2.mag failed"),
    ("stale_patch.toml", "tests/faults/stale.patch does not apply"),
    ("unlisted_source.toml", "make -j1 build/mag/sc16/stiltra_sc16__inv_2.mag .* failed"),
])
def test_benchmark_fails_with_its_build(tmp_path, config, message):
    folder = project(tmp_path, config)
    run = bench(folder)
    assert run.returncode == 1
    assert re.search(message, run.stderr), run.stderr
    assert not (folder / "build" / "retarget" / "times.json").exists()
