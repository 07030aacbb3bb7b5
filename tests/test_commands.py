import argparse
import os
import subprocess
import sys
from pathlib import Path

import pytest

from stiltra.__main__ import parser

ROOT = Path(__file__).resolve().parent.parent
COMMANDS = sorted(next(action for action in parser()._actions
                       if isinstance(action, argparse._SubParsersAction)).choices.items())


def shown_help(command):
    run = subprocess.run([sys.executable, "-m", "stiltra", command, "--help"], cwd=ROOT, capture_output=True,
                         text=True, env=dict(os.environ, COLUMNS="200"))
    assert run.returncode == 0, run.stderr
    return run.stdout


def test_retarget_help_shows_where_records_go():
    assert "the folder of the cell's record (default: build/retarget)" in shown_help("retarget")


@pytest.mark.parametrize("command, subparser", COMMANDS, ids=[command for command, _ in COMMANDS])
def test_every_default_is_shown(command, subparser):
    text = shown_help(command)
    for action in subparser._actions:
        if action.default not in (None, False, argparse.SUPPRESS):
            assert f"(default: {action.default})" in text, f"{command} {action.option_strings} hides its default"
