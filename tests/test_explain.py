import shutil
import subprocess
import sys

import pytest

from conftest import ROOT


def run(*words, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "diasc", "explain", *words], cwd=cwd,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def typical():
    return run("dft4", "--corner", "tt")


def test_every_row_of_the_limits_at_the_corner(typical):
    assert typical.returncode == 0, typical.stderr
    lines = typical.stdout.splitlines()
    for row in ("noise", "sndr", "sndr_stretch", "spur", "spur_mc", "energy", "area", "area_stretch"):
        assert any(line.startswith(f"{row} ") and " tt " in line for line in lines), row
    # settling is held at ss only
    assert not any(line.startswith("settling ") for line in lines)
    assert lines[-1].startswith("unmet rows:")


def test_noise_breaks_into_events():
    result = run("dft4", "--corner", "ss", "--term", "noise")
    assert result.returncode == 0, result.stderr
    events = [line for line in result.stdout.splitlines() if line.startswith("ss ")]
    # 32 samples, 16 shares in each stage, and the row
    assert len(events) == 32 + 16 + 16 + 1
    assert any("phi2 share" in line for line in events)


def test_unknown_term_and_corner_fail():
    result = run("dft4", "--term", "colour")
    assert result.returncode == 2 and "--term 'colour'" in result.stderr
    result = run("dft4", "--corner", "nokit")
    assert result.returncode == 2 and "no corner 'nokit'" in result.stderr


def copy_project(tmp_path):
    for folder in ("blocks/dft4", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def test_missing_sizing_names_the_file_and_deletes_nothing(tmp_path):
    root = copy_project(tmp_path)
    before = sorted(path.relative_to(root) for path in root.rglob("*"))
    result = run("dft4", "--root", str(root), "--sizing", str(root / "blocks/dft4/none.yaml"))
    assert result.returncode == 2
    assert result.stderr.strip() == f"diasc explain: {root / 'blocks/dft4/none.yaml'}: no such sizing file"
    assert sorted(path.relative_to(root) for path in root.rglob("*")) == before


def test_garbled_sizing_names_the_key_and_keeps_the_file(tmp_path):
    root = copy_project(tmp_path)
    sizing = root / "blocks/dft4/sizing.yaml"
    text = sizing.read_text().replace("vfs: 0.2", "vfs: wide")
    sizing.write_text(text)
    result = run("dft4", "--root", str(root))
    assert result.returncode == 2
    assert "sizing.yaml: vfs: expected a positive number, found 'wide'" in result.stderr
    assert sizing.read_text() == text


def test_garbled_description_names_the_key(tmp_path):
    root = copy_project(tmp_path)
    description = root / "blocks/dft4/dft4.yaml"
    description.write_text(description.read_text().replace("graph: dft4", "graph: dft16"))
    result = run("dft4", "--root", str(root))
    assert result.returncode == 2
    assert "dft4.yaml: graph: expected one of dft4, found 'dft16'" in result.stderr


def test_sizing_outside_the_sampler_table_is_an_error(tmp_path):
    root = copy_project(tmp_path)
    sizing = root / "blocks/dft4/sizing.yaml"
    sizing.write_text(sizing.read_text().replace("vcm: 0.5", "vcm: 0.45"))
    result = run("dft4", "--root", str(root), "--corner", "tt")
    assert result.returncode == 2
    assert "vcm = 0.45 V is outside the table" in result.stderr
