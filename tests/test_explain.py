import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from diasc import cli
from diasc.budget import BudgetError, Row, Term
from diasc.explain import NEGLIGIBLE_SHARE, TERMS, breakdown, table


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


@pytest.fixture(scope="module")
def slow_noise():
    return run("dft4", "--corner", "ss", "--term", "noise")


def test_noise_breaks_into_events(slow_noise):
    assert slow_noise.returncode == 0, slow_noise.stderr
    lines = slow_noise.stdout.splitlines()
    events = [line for line in lines if line.startswith("ss ") and not line.startswith("ss     row")]
    left_out = [line for line in lines if line.startswith("left out: ")]
    assert len(left_out) == 1
    count = int(re.match(r"left out: (\d+) parts at ss, each under 1e-9 of its row's budget$", left_out[0])[1])
    # 32 samples and 16 shares in each stage, of which the copy-2 operands carry nothing to the bin
    assert len(events) + count == 32 + 16 + 16
    assert count > 0
    assert any("phi2 share" in line for line in events)
    assert not any(line.split()[-1] == "0.0%" for line in events)
    assert any(line.startswith("ss     row (uV rms)") for line in lines)


def test_breakdown_heads_the_value_column_with_its_unit(slow_noise):
    header = slow_noise.stdout.splitlines()[2]
    assert header.split()[:2] == ["corner", "part"] and "value (uV rms)" in header
    result = run("dft4", "--corner", "tt", "--term", "energy")
    assert result.returncode == 0, result.stderr
    assert "value (pJ)" in result.stdout.splitlines()[2]


def test_plain_listing_gives_each_term_its_unit(typical):
    lines = typical.stdout.splitlines()
    assert lines[1].split()[-3:] == ["value", "unit", "share"]
    assert any(line.split()[-3:-1] == ["uV", "rms"] and "phi2 events" in line for line in lines)
    assert any(line.split()[-2] == "dBc" and "sampler spur" in line for line in lines)


@pytest.mark.parametrize("word", ["colour", "NOISE", "noise,sndr", " noise", "", "spur_mc"])
def test_unknown_or_garbled_term_fails_in_one_line(word, capsys):
    assert cli.main(["explain", "dft4", "--term", word, "--root", str(ROOT)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == f"diasc explain: --term {word!r}: expected one of {', '.join(TERMS)}\n"


def test_unknown_corner_fails():
    result = run("dft4", "--corner", "nokit")
    assert result.returncode == 2 and "no corner 'nokit'" in result.stderr


def noise_row(shares, corner="tt"):
    parts = [(f"event {index}", (share * 350.0 ** 2) ** 0.5, share) for index, share in enumerate(shares)]
    term = Term("noise", "sample events", 100.0, "uV rms", sum(shares), parts)
    return Row("noise", corner, 100.0, "uV rms", 350.0, "max", [term])


def part_lines(text):
    return [line for line in text.splitlines() if line.split()[1:2] == ["event"]]


def test_zero_part_is_left_out_and_counted():
    text = breakdown([noise_row([0.02, 0.0, 0.0])], "noise")
    assert [line.split()[2] for line in part_lines(text)] == ["0"]
    assert text.splitlines()[-1] == "left out: 2 parts at tt, each under 1e-9 of its row's budget"


def test_part_at_the_threshold_is_kept_and_under_it_left_out():
    above, at, below = NEGLIGIBLE_SHARE * 1.01, NEGLIGIBLE_SHARE, NEGLIGIBLE_SHARE * 0.99
    text = breakdown([noise_row([above, at, below])], "noise")
    assert [line.split()[2] for line in part_lines(text)] == ["0", "1"]
    assert text.splitlines()[-1] == "left out: 1 part at tt, each under 1e-9 of its row's budget"
    text = breakdown([noise_row([below, above])], "noise")
    assert [line.split()[2] for line in part_lines(text)] == ["1"]


def test_nothing_left_out_says_so():
    text = breakdown([noise_row([0.02, 0.01])], "noise")
    assert len(part_lines(text)) == 2
    assert text.splitlines()[-1] == "left out: none, no part is under 1e-9 of its row's budget"


def test_counts_are_given_per_corner():
    text = breakdown([noise_row([0.0, 0.02], "tt"), noise_row([0.0, 0.0, 0.02], "ss")], "noise")
    assert text.splitlines()[-1] == "left out: 1 part at tt, 2 at ss, each under 1e-9 of its row's budget"


def test_term_without_parts_prints_and_says_so():
    row = Row("energy", "tt", 1.2, "pJ", 8.0, "max", [Term("energy", "processing switches", 1.2, "pJ", 0.15)])
    lines = breakdown([row], "energy").splitlines()
    assert "value (pJ)" in lines[1]
    assert lines[2].split() == ["tt", "processing", "switches", "(no", "parts)", "1.2", "15.0%"]
    assert lines[-1].startswith("left out: none")


def test_corner_without_the_row_says_so():
    text = breakdown([noise_row([0.02], "tt")], "settling")
    assert "tt     no settling row at this corner" in text.splitlines()
    assert text.splitlines()[1].split()[-2:] == ["value", "share"]


def test_terms_of_two_units_are_an_error():
    terms = [Term("energy", "switches", 1.0, "pJ", 0.1), Term("energy", "drivers", 1.0, "fJ", 0.1)]
    with pytest.raises(BudgetError, match="carry fJ and pJ"):
        breakdown([Row("energy", "tt", 1.0, "pJ", 8.0, "max", terms)], "energy")


def test_plain_listing_keeps_every_term():
    row = Row("energy", "tt", 1.2, "pJ", 8.0, "max",
              [Term("energy", "processing switches", 1.2, "pJ", 0.15), Term("energy", "idle", 0.0, "pJ", 0.0)])
    lines = table([row]).splitlines()
    assert len(lines) == 4
    assert lines[3].split()[-3:] == ["0", "pJ", "0.0%"]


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
    text = sizing.read_text().replace("vfs: 0.1", "vfs: wide")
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
