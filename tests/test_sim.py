import os
import stat

import pytest

from diasc.figures import FigureError
from diasc.sim import run_bench

NAMES = ("diff_noise_uv",)


def fake_signoff(folder, body):
    script = folder / "bin" / "signoff"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script.parent)


def test_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FigureError, match="not on PATH"):
        run_bench(tmp_path, "signoff/dft4.toml", "share2_noise", "tt", NAMES)


def test_failed_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path, "echo 'share2_noise tt: ngspice error'; exit 1")
                       + os.pathsep + os.environ["PATH"])
    with pytest.raises(FigureError, match="failed \\(1\\).*ngspice error"):
        run_bench(tmp_path, "signoff/dft4.toml", "share2_noise", "tt", NAMES)


def test_run_without_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path, "exit 0") + os.pathsep + os.environ["PATH"])
    with pytest.raises(FigureError, match="no simulation log"):
        run_bench(tmp_path, "signoff/dft4.toml", "share2_noise", "tt", NAMES)


def test_figures_read_from_the_corner_log(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path, "exit 0") + os.pathsep + os.environ["PATH"])
    log = tmp_path / "build/signoff/dft4.sim.share2_noise/spec/share2_noise/ss/run.log"
    log.parent.mkdir(parents=True)
    log.write_text("diff_noise_uv = 2.0002e+02\n")
    assert run_bench(tmp_path, "signoff/dft4.toml", "share2_noise", "ss", NAMES) == {"diff_noise_uv": 200.02}
