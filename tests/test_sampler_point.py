import os
import re
import stat
import subprocess
import sys

import pytest

from conftest import ROOT
from diasc import sampler_table
from diasc.sampler import FIGURES, SamplerTableError, TABLE, load_sampler_table

CASES = ROOT / "tests" / "cases" / "sampler"
BENCHES = ROOT / "blocks" / "dft4" / "benches"

OTHER = {"cw": 6.3, "cl": 6.3, "wb": 3.0}


def _command(*words):
    return subprocess.run([sys.executable, "-m", "diasc.sampler_table", *words], cwd=ROOT, capture_output=True,
                          text=True)


# the point reaches every run

def test_plan_carries_the_point_to_every_run():
    fixed, track = sampler_table.check_point(6.3, 3, 4)
    assert track == 4e-9
    runs = sampler_table.plan(fixed, track)
    today = sampler_table.plan()
    assert len(runs) == len(today) == 252
    for (bench, corner, point, at), (_, _, _, default) in zip(runs, today):
        assert {key: at[key] for key in OTHER} == OTHER
        assert at["track"] == 4e-9
        changed = {key for key in at if at[key] != default[key]}
        assert changed == set(OTHER) | {"track"}, (bench, corner, point)


def test_every_parameter_of_the_plan_is_a_parameter_of_its_deck():
    for bench in ("sampler", "tracking", "sampler_energy"):
        deck = (BENCHES / f"{bench}.spice").read_text()
        declared = set(re.findall(r"^\.param (\w+) =", deck, re.M))
        keys = {key for name, _, _, at in sampler_table.plan() if name == bench for key in at}
        assert keys and keys <= declared, (bench, keys - declared)


def test_plan_option_lists_the_parameters_of_each_run():
    result = _command("--unit", "6.3", "--bottom", "3", "--track", "4", "--plan")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 252
    for line in lines:
        words = set(line.split())
        assert {"cw=6.3", "cl=6.3", "wb=3", "track=4e-09", "ls=0.15", "wdn=0.42", "wdp=0.84"} <= words, line
    today = _command("--plan").stdout.splitlines()
    assert all({"cw=6.9", "cl=6.9", "wb=4", "track=5e-09"} <= set(line.split()) for line in today)


# refused values

@pytest.mark.parametrize("option, word", [
    ("--unit", "0"), ("--unit", "-6.3"), ("--unit", "abc"), ("--unit", "nan"),
    ("--bottom", "0"), ("--bottom", "-3"), ("--bottom", "three"),
    ("--track", "0"), ("--track", "-4"), ("--track", "4ns"), ("--track", "inf"),
    ("--jobs", "0"), ("--jobs", "-1"), ("--jobs", "four")])
def test_a_bad_value_fails_with_a_line_that_names_its_option(option, word):
    result = _command(option, word, "--plan")
    assert result.returncode == 2
    assert result.stdout == ""
    assert option in result.stderr.strip().splitlines()[-1]


@pytest.mark.parametrize("unit, bottom, track, message", [
    (1.0, 3, 4, None), (0.995, 3, 4, "--unit 0.995: the unit must be at least 1 um"),
    (6.3, 0.42, 4, None), (6.3, 0.415, 4, "--bottom 0.415: the bottom-plate switch must be at least 0.42 um"),
    (6.3, 3, 0.101, None), (6.3, 3, 0.1, "--track 0.1: the tracking time must be longer than the 0.1 ns edge"),
    (6.3, 3, 8.4, None), (6.3, 3, 8.401, "--track 8.401: the tracking time must be longer"),
    (6.3 + 1e-9, 3, 4, None), (6.3 + 1e-5, 3, 4, "--unit 6.30001: not on the 0.005 um grid"),
    (6.3, 3 - 1e-5, 4, "--bottom 2.99999: not on the 0.005 um grid"),
    (6.3, 3, 4.0005, "--track 4.0005: not on the 0.001 ns grid"),
    ("6.3", 3, 4, "--unit '6.3': expected a positive number"),
    (6.3, True, 4, "--bottom True: expected a positive number")])
def test_each_limit_of_the_point_just_past_it(unit, bottom, track, message):
    if message is None:
        fixed, seconds = sampler_table.check_point(unit, bottom, track)
        assert fixed["cw"] == fixed["cl"] == round(unit, 3) and fixed["wb"] == bottom
        assert seconds == pytest.approx(track * 1e-9, rel=1e-12)
    else:
        with pytest.raises(sampler_table.TableBuildError, match=re.escape(message)):
            sampler_table.check_point(unit, bottom, track)


def test_the_defaults_are_todays_point():
    fixed, track = sampler_table.check_point(6.9, 4, 5)
    assert fixed == sampler_table.FIXED and track == sampler_table.TRACK
    assert sampler_table.command_line(fixed, track) == sampler_table.COMMAND
    assert sampler_table.command_line(*sampler_table.check_point(6.3, 3, 4)) == \
        "python3 -m diasc.sampler_table --unit 6.3 --bottom 3 --track 4"


# make_table through a stand-in for signoff sim

FAKE = """\
#!{python}
import sys
from pathlib import Path
args = sys.argv[1:]
out = Path(args[args.index("--out") + 1])
bench, corner = args[2], args[args.index("--corner") + 1]
at = dict(args[index + 1].split("=", 1) for index, word in enumerate(args) if word == "--at")
run = out / "spec" / bench / corner
run.mkdir(parents=True, exist_ok=True)
(out / "command.txt").write_text(" ".join(args))
if (bench, corner) == {fail!r}:
    print("ngspice failed")
    sys.exit(1)
width = float(at["wsn"])
if bench == "sampler":
    (run / "run.log").write_text("samples = 100\\n")
    (run / "post.log").write_text(f"sndr_db = {{40 + width}}\\nspur_dbc = {{-45 - width}}\\ntone_cycles = 47\\n")
elif bench == "tracking":
    error = 0.1 / width
    (run / "run.log").write_text("".join(f"track_{{d}}_{{c}}_pct = {{error}}\\n" for d in ("up", "down") for c in "ab"))
    (run / "post.log").write_text(f"track_error_pct = {{error}}\\nworse direction: up\\n")
else:
    vdd = {{"tt": 1.8, "ss": 1.6, "ff": 1.95}}[corner]
    load = float(at["cload"]) * vdd ** 2 * 1e15
    (run / "run.log").write_text(f"energy_vdd_fj = 10\\nenergy_smp_fj = {{width}}\\nenergy_bot_fj = 2\\n"
                                 f"energy_fj = {{12 + width}}\\nload_fj = {{load}}\\n")
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """A small grid, a runs folder of its own and a signoff that fails one bench at one corner, if asked."""
    monkeypatch.setattr(sampler_table, "CORNERS", ("tt", "ss"))
    monkeypatch.setattr(sampler_table, "VCM", (0.5, 0.9))
    monkeypatch.setattr(sampler_table, "VFS", (0.1, 0.3))
    monkeypatch.setattr(sampler_table, "WIDTHS", (1.0, 4.0))
    monkeypatch.setattr(sampler_table, "RUNS", tmp_path / "runs")

    def install(fail=None):
        script = tmp_path / "bin" / "signoff"
        script.parent.mkdir(exist_ok=True)
        script.write_text(FAKE.format(python=sys.executable, fail=fail))
        script.chmod(script.stat().st_mode | stat.S_IXUSR)
        monkeypatch.setenv("PATH", str(script.parent) + os.pathsep + os.environ["PATH"])
    return install


def test_make_table_writes_the_point_into_the_table(fake, tmp_path, capsys):
    fake()
    out = tmp_path / "tables" / "sampler.txt"
    assert sampler_table.make_table(6.3, 3, 4, out, jobs=4) == out
    assert not out.with_name("sampler.txt.new").exists()

    table = load_sampler_table(out)
    assert table.sizes == {**sampler_table.FIXED, **OTHER} and table.track == 4e-9
    assert out.read_text().splitlines()[0] == ("# generated by python3 -m diasc.sampler_table --unit 6.3 "
                                               "--bottom 3 --track 4, do not edit by hand")
    assert table.figures("ss", 0.9, 0.3, 4, track=4e-9, sizes=OTHER)["sndr_db"] == pytest.approx(44)

    commands = [path.read_text().split() for path in (tmp_path / "runs").rglob("command.txt")]
    assert len(commands) == 40
    for words in commands:
        given = {words[index + 1] for index, word in enumerate(words) if word == "--at"}
        assert {"cw=6.3", "cl=6.3", "wb=3", "track=4e-09"} <= given
        assert "--schematic" in words and words[words.index("-j") + 1] == "1"
    assert all(path.parts[-4] == "unit6.3_bottom3_track4" for path in (tmp_path / "runs").rglob("command.txt"))
    assert "sampler_table: 40 of 40 runs" in capsys.readouterr().err


def test_a_failed_run_raises_and_leaves_the_old_table(fake, tmp_path):
    fake(fail=("tracking", "ss"))
    out = tmp_path / "sampler.txt"
    out.write_text("the old table\n")
    with pytest.raises(sampler_table.TableBuildError, match=r"tracking at ss, .* failed \(1\): ngspice failed"):
        sampler_table.make_table(6.3, 3, 4, out)
    assert out.read_text() == "the old table\n"
    assert not out.with_name("sampler.txt.new").exists()


def test_a_bad_point_raises_before_any_run(fake, tmp_path):
    fake()
    with pytest.raises(sampler_table.TableBuildError, match=r"^--bottom 0: expected a positive number"):
        sampler_table.make_table(6.3, 0, 4, tmp_path / "sampler.txt")
    with pytest.raises(sampler_table.TableBuildError, match=r"^--jobs 0: expected a positive whole number"):
        sampler_table.make_table(6.3, 3, 4, tmp_path / "sampler.txt", jobs=0)
    assert not (tmp_path / "runs").exists() and not (tmp_path / "sampler.txt").exists()


def test_without_signoff_make_table_fails(fake, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    with pytest.raises(sampler_table.TableBuildError, match="the signoff command is not on PATH"):
        sampler_table.make_table(6.3, 3, 4, tmp_path / "sampler.txt")


# the reader at other fixed sizes

@pytest.fixture(scope="module")
def other():
    return load_sampler_table(CASES / "other_point_table.txt")


def test_reader_reads_the_fixed_sizes_and_track_from_the_file(other):
    assert other.sizes == {"cw": 6.3, "cl": 6.3, "ls": 0.15, "wdn": 0.42, "wdp": 0.84, "ld": 0.15, "wb": 3.0,
                           "lb": 0.15}
    assert other.track == 4e-9 and other.corners == ("tt", "ff")
    found = other.figures("ff", 0.7, 0.2, 2.5, track=4e-9,
                          sizes={**other.sizes, "wsn": 2.5, "wsp": 5.0})
    sndr = 60 - 20 * 0.7 - 30 * 0.2 + 2.5
    assert found == pytest.approx({"sndr_db": sndr, "spur_dbc": -sndr - 2, "track_error_pct": 0.5 + 0.9 - 0.25,
                                   "energy_fj": 8 + 18 * 2.5 + 0.7})


@pytest.mark.parametrize("track, sizes, message", [
    (5e-9, None, "track = 5e-09 s, but the table holds track = 4e-09 s only"),
    (None, {"cw": 6.9}, "cw = 6.9, but the table holds cw = 6.3 only"),
    (None, {"cl": 6.9}, "cl = 6.9, but the table holds cl = 6.3 only"),
    (None, {"wb": 4}, "wb = 4, but the table holds wb = 3 only"),
    (4e-9 * (1 + 2e-6), None, "but the table holds track = 4e-09 s only")])
def test_reader_refuses_a_request_at_other_sizes(other, track, sizes, message):
    with pytest.raises(SamplerTableError, match=re.escape(message)):
        other.figures("tt", 0.7, 0.2, 2, track=track, sizes=sizes)


@pytest.mark.parametrize("track, sizes, message", [
    (4e-9, None, "track = 4e-09 s, but the table holds track = {track:g} s only"),
    (None, {"cw": 6.3}, "cw = 6.3, but the table holds cw = {cw:g} only"),
    (None, {"wb": 3}, "wb = 3, but the table holds wb = {wb:g} only")])
def test_todays_table_refuses_the_other_point(track, sizes, message):
    table = load_sampler_table()
    # the other point differs from the committed table's own in the one value asked
    assert table.track != 4e-9 and table.sizes["cw"] != 6.3 and table.sizes["wb"] != 3
    with pytest.raises(SamplerTableError, match=re.escape(message.format(track=table.track, **table.sizes))):
        table.figures("tt", 0.7, 0.2, 2, track=track, sizes=sizes)
    # and reads at its own point
    table.figures("tt", 0.7, 0.2, 2, track=table.track, sizes=sampler_table.sizes(2.0, table.sizes))


@pytest.mark.parametrize("word", ["wb=0", "wb=-3"])
def test_reader_refuses_a_size_that_is_not_positive(tmp_path, word):
    path = tmp_path / "table.txt"
    path.write_text((CASES / "other_point_table.txt").read_text().replace("wb=3", word))
    with pytest.raises(SamplerTableError, match=rf"table\.txt:4: sizes: wb = {word[3:]} is not positive"):
        load_sampler_table(path)


# today's committed table

def _own_point(table):
    """(fixed sizes, track in s) of the committed table, read from its sizes and track."""
    return sampler_table.check_point(table.sizes["cw"], table.sizes["wb"], round(table.track * 1e9, 6))


def test_todays_table_reads_unchanged():
    table = load_sampler_table()
    fixed, track = _own_point(table)
    assert table.sizes == fixed and table.track == track
    # its first row, tt 0.5 0.1 1
    assert table.figures("tt", 0.5, 0.1, 1, track=track, sizes=sampler_table.sizes(1.0, fixed)) == pytest.approx(
        {"sndr_db": 75.93, "spur_dbc": -78.35, "track_error_pct": 1.379e-06, "energy_fj": 39.32})


def test_the_default_point_writes_todays_table_line_for_line(tmp_path):
    table = load_sampler_table()
    rows = {}
    for corner in sampler_table.CORNERS:
        for i, vcm in enumerate(sampler_table.VCM):
            for j, vfs in enumerate(sampler_table.VFS):
                for k, width in enumerate(sampler_table.WIDTHS):
                    rows[corner, vcm, vfs, width] = {figure: float(table.values[corner][figure][i, j, k])
                                                     for figure in FIGURES}
    path = tmp_path / "sampler.txt"
    committed = TABLE.read_text().splitlines()
    timing = [number for number, line in enumerate(committed) if re.fullmatch(r"# 252 runs, \d+ at a time, took \d+ s",
                                                                             line)]
    assert len(timing) == 1
    jobs = int(committed[timing[0]].split()[3])
    fixed, track = _own_point(table)
    sampler_table.write_table(path, rows, 252, 377.0, fixed, track, jobs=jobs,
                              command=sampler_table.command_line(fixed, track))
    written = path.read_text().splitlines()
    assert len(written) == len(committed)
    assert re.sub(r"took \d+ s", "", written[timing[0]]) == re.sub(r"took \d+ s", "", committed[timing[0]])
    assert [line for number, line in enumerate(written) if number not in timing] == \
        [line for number, line in enumerate(committed) if number not in timing]
