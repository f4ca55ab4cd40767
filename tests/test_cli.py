import subprocess
import sys

import pytest

from conftest import ROOT
from diasc.cli import COMMANDS


def run(*words):
    return subprocess.run([sys.executable, "-m", "diasc", *words], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("command", sorted(set(COMMANDS) - {"check", "explain", "size"}))
def test_unbuilt_command_says_so_in_one_line(command):
    result = run(command, "dft4")
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip() == f"diasc {command}: not built yet"


def test_no_command_fails_with_usage():
    result = run()
    assert result.returncode != 0
    assert "usage: diasc" in result.stderr


def test_unknown_command_fails():
    result = run("nokit")
    assert result.returncode != 0
    assert "invalid choice" in result.stderr


def test_help_lists_every_command():
    result = run("--help")
    assert result.returncode == 0
    for command in COMMANDS:
        assert command in result.stdout
