import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "run_cases.sh"


def run(*cases, **environment):
    return subprocess.run(["bash", str(SCRIPT), *cases], capture_output=True, text=True,
                          timeout=300, env={**os.environ, **environment})


def test_missing_netlist_fails(tmp_path):
    result = run("cold_corner", FA28_NETLIST=str(tmp_path / "none.spice"), BENCH_OUT=str(tmp_path))
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_missing_models_fail(tmp_path):
    result = run("pass_level", PDK_ROOT=str(tmp_path), BENCH_OUT=str(tmp_path / "runs"))
    assert result.returncode != 0
    assert " = " not in result.stdout
