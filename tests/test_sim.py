import os
import stat

import pytest

from diasc.figures import FigureError
from diasc.sim import run_bench, run_bench_runs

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


@pytest.mark.parametrize("said, read", [
    ("row spur_mc, missed on the schematic: -32 dBc (at most -36) at ss sample 5", True),
    ("row spur_mc, not measured: 1 of 1 runs gave no value", False),
    ("ngspice error", False)])
def test_a_missed_row_is_read_only_when_asked(tmp_path, monkeypatch, said, read):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path, f"echo '{said}'; exit 1") + os.pathsep + os.environ["PATH"])
    out = tmp_path / "out"
    log = out / "spec/mc/ss/run.log"
    log.parent.mkdir(parents=True)
    log.write_text("frames = 3\n")
    if read:
        assert run_bench_runs(tmp_path, "signoff/dft4.toml", "mc", "ss", ["frames"], out, missed_rows=True) == \
            [("ss", {"frames": 3.0})]
    else:
        with pytest.raises(FigureError, match="failed \\(1\\)"):
            run_bench_runs(tmp_path, "signoff/dft4.toml", "mc", "ss", ["frames"], out, missed_rows=True)
    with pytest.raises(FigureError, match="failed \\(1\\)"):
        run_bench_runs(tmp_path, "signoff/dft4.toml", "mc", "ss", ["frames"], out)
