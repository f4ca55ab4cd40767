import math
import re
import subprocess
import sys

import numpy as np
import pytest
import yaml

from conftest import ROOT
from diasc import cellcheck, sampler_table
from diasc.netlist import NetlistError, read_cell
from diasc.sizing import copy_lengths, load_sizing
from diasc.sampler import (LEAST_SAMPLES, Linearity, SamplerError, SamplerTableError, copy_capacitance,
                           gate_charges, linearity, load_sampler_table, main, predicted_tracking, read_samples,
                           sampler_figures, tracking_figures, worse_direction, worst_linearity)
from diasc.sim import run_bench_runs
from diasc.switch_tables import load_switch_table

CASES = ROOT / "tests" / "cases" / "sampler"
BENCHES = ROOT / "blocks" / "dft4" / "benches"
CONFIG = "signoff/dft4.toml"

PERIOD = 10e-9
INSTANT = 5.05e-9
AMPLITUDE = 0.2 * 10 ** (-1 / 20)

# the table point that every kind of figure is held to a second figure at
POINT = ("ss", 0.7, 0.2, 2.0)

# the tracking model against the bench, on the error (the project's settling tolerance)
TRACKING_TOLERANCE = 0.25

# the hand energy leaves out the drivers' junction charge and crowbar current,
# which add 5 to 22 % over the grid, so the bench must lie between it and 1.35 times it
ENERGY_RANGE = (1.0, 1.35)

# each phase source moves the gate charge that the tables give, to within the
# drivers' Miller charge, a few per cent
PHASE_TOLERANCE = 0.10

# SNDR moved by less than 0.4 dB over records of 64, 100 and 128 samples and
# tones from 45 to 48.5 MHz, and a factor of 2 in error power is 3 dB
SNDR_BAND_DB = 1.0


def tone(count=100, cycles=47, delay=0.0):
    """Sampling instants, the input there, its quadrature, and the input a delay earlier."""
    sampled = 4 * PERIOD + INSTANT + np.arange(count) * PERIOD
    omega = 2 * math.pi * cycles / (count * PERIOD)
    return (sampled, AMPLITUDE * np.sin(omega * sampled), AMPLITUDE * np.cos(omega * sampled),
            AMPLITUDE * np.sin(omega * (sampled - delay)))


def write_samples(path, held_a, held_b, count=100, cycles=47):
    sampled, ideal, quadrature, _ = tone(count, cycles)
    lines = [" time sampled ideal quadrature held_a held_b"]
    for row in zip(sampled + 2.75e-9, sampled, ideal, quadrature, held_a, held_b):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def cubic(coefficient, count=100, cycles=47):
    _, ideal, _, _ = tone(count, cycles)
    return ideal + coefficient * ideal ** 3


# linearity

def test_third_harmonic_reads_its_sndr():
    _, ideal, quadrature, _ = tone()
    coefficient = 0.3
    cube = coefficient * AMPLITUDE ** 3
    # x + c x^3 holds A + 3cA^3/4 at the tone and cA^3/4 at its third harmonic
    expected = 20 * math.log10((AMPLITUDE + 0.75 * cube) / (0.25 * cube))
    found = linearity(cubic(coefficient), ideal, quadrature)
    assert found.sndr_db == pytest.approx(expected, abs=0.01)
    assert found.spur_dbc == pytest.approx(-expected, abs=0.01)


def test_pure_delay_reads_no_error():
    _, ideal, quadrature, delayed = tone(delay=0.3e-9)
    found = linearity(0.97 * delayed + 0.012, ideal, quadrature)
    assert found.sndr_db > 200
    assert found.spur_dbc < -200
    assert found.gain == pytest.approx(0.97)
    assert found.phase_deg == pytest.approx(-360 * 47 / (100 * PERIOD) * 0.3e-9)


def test_delay_leaves_the_harmonic_reading():
    _, ideal, quadrature, delayed = tone(delay=0.3e-9)
    plain = linearity(cubic(0.3), ideal, quadrature)
    held = 0.9 * (delayed + 0.3 * delayed ** 3)
    assert linearity(held, ideal, quadrature).sndr_db == pytest.approx(plain.sndr_db, abs=0.01)


def test_worst_copy_in_both_orders():
    better, worse = Linearity(60.0, -62.0, 1.0, 0.0), Linearity(50.0, -52.0, 1.0, 0.0)
    assert worst_linearity(better, worse) == (50.0, -52.0)
    assert worst_linearity(worse, better) == (50.0, -52.0)


@pytest.mark.parametrize("order", ["a worse", "b worse"])
def test_run_figures_take_the_worse_copy(tmp_path, order):
    clean, bent = cubic(0.1), cubic(0.4)
    held_a, held_b = (bent, clean) if order == "a worse" else (clean, bent)
    figures = sampler_figures(write_samples(tmp_path / "sampler.txt", held_a, held_b).parent)
    _, ideal, quadrature, _ = tone()
    expected = linearity(bent, ideal, quadrature)
    assert figures["sndr_db"] == pytest.approx(expected.sndr_db)
    assert figures["spur_dbc"] == pytest.approx(expected.spur_dbc)
    assert figures["samples"] == 100 and figures["tone_cycles"] == 47


def test_least_record_is_taken_and_one_less_is_refused(tmp_path):
    for count, cycles in ((LEAST_SAMPLES, 31), (LEAST_SAMPLES - 1, 31)):
        path = write_samples(tmp_path / f"{count}.txt", cubic(0.2, count, cycles), cubic(0.2, count, cycles),
                             count, cycles)
        if count >= LEAST_SAMPLES:
            assert read_samples(path).tone_bin == cycles
        else:
            with pytest.raises(SamplerError, match=f"63 samples, expected at least {LEAST_SAMPLES}"):
                read_samples(path)


@pytest.mark.parametrize("cycles, message", [(46, "expected an odd count"), (45, "expected an odd count"),
                                             (51, "between DC and half")])
def test_tone_must_be_odd_coprime_and_below_nyquist(tmp_path, cycles, message):
    path = write_samples(tmp_path / "sampler.txt", cubic(0.2, 100, cycles), cubic(0.2, 100, cycles), 100, cycles)
    with pytest.raises(SamplerError, match=message):
        read_samples(path)


def test_incoherent_tone_is_refused(tmp_path):
    path = write_samples(tmp_path / "sampler.txt", cubic(0.2), cubic(0.2))
    lines = path.read_text().splitlines()
    sampled, _, _, _ = tone()
    omega = 2 * math.pi * 47.3 / (100 * PERIOD)
    rows = [lines[0]] + [" ".join([words[0], words[1], f"{AMPLITUDE * math.sin(omega * s):.12e}",
                                   f"{AMPLITUDE * math.cos(omega * s):.12e}", words[4], words[5]])
                         for words, s in ((line.split(), s) for line, s in zip(lines[1:], sampled))]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(SamplerError, match="not coherent"):
        read_samples(path)


@pytest.mark.parametrize("name, message", [("missing_samples.txt", "no such file"),
                                           ("empty_samples.txt", "the file is empty"),
                                           ("garbled_samples.txt", r"garbled_samples.txt:19: a value is not")])
def test_missing_empty_or_garbled_samples_fail(name, message):
    with pytest.raises(SamplerError, match=message):
        read_samples(CASES / name)


def test_wrong_columns_fail(tmp_path):
    path = write_samples(tmp_path / "sampler.txt", cubic(0.2), cubic(0.2))
    path.write_text(path.read_text().replace("held_a held_b", "held_b held_a", 1))
    with pytest.raises(SamplerError, match="sampler.txt:1: expected the columns"):
        read_samples(path)


def test_post_script_prints_figures_and_fails_on_a_bad_folder(tmp_path, capsys):
    write_samples(tmp_path / "sampler.txt", cubic(0.3), cubic(0.3))
    assert main(["linearity", str(tmp_path)]) == 0
    printed = re.search(r"^sndr_db = (\S+)$", capsys.readouterr().out, re.M)
    _, ideal, quadrature, _ = tone()
    assert printed and float(printed[1]) == pytest.approx(linearity(cubic(0.3), ideal, quadrature).sndr_db)
    assert main(["linearity", str(tmp_path / "nowhere")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert main(["tracking", str(CASES)]) == 1
    assert main(["noise", str(tmp_path)]) == 2


# tracking

def test_worse_direction_in_both_orders():
    assert worse_direction(0.3, 0.1) == ("up", 0.3)
    assert worse_direction(0.1, 0.3) == ("down", 0.3)
    assert worse_direction(0.1, -0.3) == ("down", -0.3)
    assert worse_direction(0.2, 0.2) == ("up", 0.2)
    with pytest.raises(SamplerError, match="not finite"):
        worse_direction(math.nan, 0.1)


@pytest.mark.parametrize("name, direction", [("tracking_up.log", "up"), ("tracking_down.log", "down")])
def test_tracking_figures_take_the_worse_copy_and_direction(name, direction):
    figures, worse = tracking_figures(CASES / name)
    assert worse == direction
    assert figures["track_error_pct"] == pytest.approx(0.26)
    other = "down" if direction == "up" else "up"
    assert figures[f"track_{other}_pct"] == pytest.approx(-0.19)


@pytest.mark.parametrize("name, message", [("tracking_garbled.log", "is not a number"),
                                           ("tracking_missing.log", "no such simulation log")])
def test_tracking_figures_fail_on_a_garbled_or_missing_log(name, message):
    with pytest.raises(SamplerError, match=message):
        tracking_figures(CASES / name)


# the table reader

@pytest.fixture(scope="module")
def small():
    return load_sampler_table(CASES / "table.txt")


def test_reader_at_a_grid_point_and_between(small):
    assert small.figures("tt", 0.5, 0.1, 1) == pytest.approx(
        {"sndr_db": 48.0, "spur_dbc": -51.0, "track_error_pct": 1.7, "energy_fj": 30.5})
    # every figure of the case table is linear, so interpolation is exact
    vcm, vfs, width = 0.62, 0.17, 2.5
    sndr = 60 - 6 - 20 * vcm - 30 * vfs + width
    found = small.figures("ss", vcm, vfs, width, track=5e-9, sizes={"wb": 4, "wsn": 2.5, "wsp": 5})
    assert found == pytest.approx({"sndr_db": sndr, "spur_dbc": -sndr - 3,
                                   "track_error_pct": 1 + vcm + vfs + width / 10, "energy_fj": 10 + 20 * width + vcm})
    assert small.figure("energy_fj", "tt", 0.9, 0.3, 4) == pytest.approx(90.9)


@pytest.mark.parametrize("key, point", [
    ("vcm", (0.5 - 1e-3, 0.2, 2)), ("vcm", (0.9 + 1e-3, 0.2, 2)),
    ("vfs", (0.7, 0.1 - 1e-3, 2)), ("vfs", (0.7, 0.3 + 1e-3, 2)),
    ("width", (0.7, 0.2, 1 - 1e-3)), ("width", (0.7, 0.2, 4 + 1e-3))])
def test_reader_refuses_each_axis_just_past_each_end(small, key, point):
    with pytest.raises(SamplerTableError, match=rf"table\.txt: {key} = \S+ \S+ is outside the table"):
        small.figures("tt", *point)


@pytest.mark.parametrize("corner, track, sizes, message", [
    ("ff", None, None, "corner 'ff' is not in the table"),
    ("tt", 4e-9, None, "track = 4e-09 s, but the table holds track = 5e-09 s only"),
    ("tt", None, {"wb": 3}, "wb = 3, but the table holds wb = 4 only"),
    ("tt", None, {"wsp": 4}, "wsp = 4, but the table holds wsp = 3 only"),
    ("tt", None, {"wsn": 2}, "wsn = 2, but the table holds wsn = 1.5 only"),
    ("tt", None, {"wx": 1}, "size 'wx' is not fixed by the table")])
def test_reader_refuses_another_corner_track_or_size(small, corner, track, sizes, message):
    with pytest.raises(SamplerTableError, match=re.escape(message)):
        small.figures(corner, 0.7, 0.2, 1.5, track=track, sizes=sizes)


def test_garbled_and_missing_tables_fail(tmp_path):
    with pytest.raises(SamplerTableError, match=r"garbled_table.txt:27: row: expected numbers"):
        load_sampler_table(CASES / "garbled_table.txt")
    with pytest.raises(SamplerTableError, match=r"nowhere.txt: no sampler table"):
        load_sampler_table(tmp_path / "nowhere.txt")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("tt 0.9 0.1 4 43.00 -46.00 2.4 90.9\n", ""), "the row tt 0.9 0.1 4 is missing"),
    (lambda text: text + "tt 0.5 0.1 1 48.00 -51.00 1.7 30.5\n", "the row tt 0.5 0.1 1 appears twice"),
    (lambda text: text.replace("tt 0.5 0.1 1 48.00 -51.00 1.7", "tt 0.5 0.1 1 48.00 -51.00 -1.7"),
     "track_error_pct = -1.7 is negative"),
    (lambda text: text.replace("track 5e-09\n", ""), "expected the track line"),
    (lambda text: text.replace("wb=4", "wb=four"), "sizes wb: expected numbers")])
def test_table_faults_name_the_file_and_the_key(tmp_path, change, message):
    path = tmp_path / "table.txt"
    path.write_text(change((CASES / "table.txt").read_text()))
    with pytest.raises(SamplerTableError, match=rf"table\.txt:\d+: {re.escape(message)}"):
        load_sampler_table(path)


# the committed table

@pytest.fixture(scope="module")
def table():
    return load_sampler_table()


def test_committed_table_is_the_generators(table):
    # the generator at the table's own point, which its header names
    first = table.path.read_text().splitlines()[0]
    fixed, track = sampler_table.check_point(table.sizes["cw"], table.sizes["wb"], round(table.track * 1e9, 6))
    assert first == f"# generated by {sampler_table.command_line(fixed, track)}, do not edit by hand"
    named = re.fullmatch(r"# generated by python3 -m diasc\.sampler_table --unit (\S+) --bottom (\S+) "
                         r"--track (\S+), do not edit by hand", first)
    if named:
        assert sampler_table.check_point(*(float(word) for word in named.groups())) == (fixed, track)
    else:
        assert fixed == sampler_table.FIXED and track == sampler_table.TRACK
    assert table.track == track and table.period == sampler_table.PERIOD
    assert table.sizes == fixed and table.pfet_ratio == sampler_table.PFET_RATIO
    assert table.corners == sampler_table.CORNERS
    for found, wanted in ((table.vcm, sampler_table.VCM), (table.vfs, sampler_table.VFS),
                          (table.widths, sampler_table.WIDTHS)):
        assert tuple(found) == wanted


@pytest.mark.parametrize("ratio, held", [(0.9899, False), (0.9901, True), (1.0099, True), (1.0101, False)])
def test_generator_holds_the_load_to_c_v2(ratio, held):
    expected = sampler_table.LOAD * 1.8 ** 2 * 1e15
    if held:
        sampler_table.check_load(ratio * expected, 1.8, "run")
    else:
        with pytest.raises(sampler_table.TableBuildError, match="run: the load reads"):
            sampler_table.check_load(ratio * expected, 1.8, "run")


def test_generator_writes_what_the_reader_reads(tmp_path):
    rows = {}
    for corner in sampler_table.CORNERS:
        for vcm in sampler_table.VCM:
            for vfs in sampler_table.VFS:
                for width in sampler_table.WIDTHS:
                    rows[corner, vcm, vfs, width] = {"sndr_db": 40 + 10 * vcm + width, "spur_dbc": -50 + vfs,
                                                     "track_error_pct": vcm * vfs / width, "energy_fj": 30 * width}
    path = tmp_path / "sampler.txt"
    sampler_table.write_table(path, rows, 252, 431.0)
    sampler_table.check_written(path, rows)
    assert path.read_text().startswith("# generated by make sampler-table")
    rows["ss", 0.7, 0.2, 4.0]["energy_fj"] *= 1.01
    with pytest.raises(sampler_table.TableBuildError, match="energy_fj at ss 0.7 0.2 4 reads back"):
        sampler_table.check_written(path, rows)


def test_bench_timing_is_the_cycle_of_the_plan():
    # smp rises at 0 and falls at track + 0.2 ns, bot falls at track and rises
    # at track + 0.5 ns, each the start of a 100 ps edge
    track = 5e-9
    for name in ("sampler", "tracking", "sampler_energy"):
        deck = (BENCHES / f"{name}.spice").read_text()
        smp = _pulse(deck, "vsmp smp", track)
        bot = _pulse(deck, "vbot bot", track)
        assert smp[:2] == ("0", "{vdd}") and bot[:2] == ("{vdd}", "0"), name
        assert smp[2] == pytest.approx(0) and bot[2] == pytest.approx(track), name
        assert smp[3] == smp[4] == bot[3] == bot[4] == pytest.approx(100e-12), name
        assert smp[2] + smp[3] + smp[5] == pytest.approx(track + 0.2e-9), name
        assert bot[2] + bot[3] + bot[5] == pytest.approx(track + 0.5e-9), name


def _pulse(deck, source, track):
    """Levels, delay, edges and width of a pulse source, its times in s."""
    found = re.search(rf"^{source} 0 pulse\((.*)\)$", deck, re.M)
    assert found, f"no pulse source {source}"
    words = re.findall(r"\{[^}]*\}|\S+", found[1])
    return tuple(words[:2]) + tuple(_seconds(word, track) for word in words[2:6])


def _seconds(word, track):
    total = 0.0
    for term in word.strip("{}").replace(" ", "").split("+"):
        if term == "track":
            total += track
        elif term[-1] in "np":
            total += float(term[:-1]) * {"n": 1e-9, "p": 1e-12}[term[-1]]
        else:
            total += float(term)
    return total


def _corner(corner):
    vdd, _, passives = cellcheck.corner_settings(ROOT)[corner]
    return vdd, passives, load_switch_table(corner)


def _model(table, corner, vcm, vfs, width):
    """Tracking errors (up, down) in % of V_FS from the switch tables."""
    vdd, passives, switches = _corner(corner)
    cell = read_cell(ROOT / "build" / "netlist" / "sampler.spice", "sampler",
                     parameters=copy_lengths(sampler_table.sizes(width, table.sizes)))
    capacitance = copy_capacitance(cell, "a", passives)
    # the copies track from the middle of the smp rising edge to the reading
    return predicted_tracking(switches, vdd, width, 2 * width, table.sizes["wb"], capacitance, vcm, vfs,
                              table.track - 50e-12)


def _tracking(table, corner, vcm, vfs, width):
    predicted = max(abs(error) for error in _model(table, corner, vcm, vfs, width))
    simulated = table.figure("track_error_pct", corner, vcm, vfs, width)
    print(f"tracking at {corner} {vcm:g} {vfs:g} {width:g}: model {predicted:.4g} %, table {simulated:.4g} %")
    return predicted, simulated


def test_table_tracking_error_against_the_model(table):
    predicted, simulated = _tracking(table, *POINT)
    assert simulated == pytest.approx(predicted, rel=TRACKING_TOLERANCE)


def test_tracking_bench_each_direction_against_the_model(table, tmp_path):
    # both directions and their signs, which the worst magnitude of the table hides
    corner, vcm, vfs, width = POINT
    at = {**sampler_table.sizes(width, table.sizes), "vcm": vcm, "vfs": vfs, "track": table.track}
    (run, _), = run_bench_runs(ROOT, CONFIG, "tracking", corner, ["track_up_a_pct"], tmp_path / "run", at=at)
    figures, direction = tracking_figures(tmp_path / "run" / "spec" / "tracking" / run / "run.log")
    up, down = _model(table, corner, vcm, vfs, width)
    print(f"tracking at {POINT}: up {figures['track_up_pct']:.4g} % (model {up:.4g} %), "
          f"down {figures['track_down_pct']:.4g} % (model {down:.4g} %), worse {direction}")
    assert figures["track_up_pct"] == pytest.approx(up, rel=TRACKING_TOLERANCE)
    assert figures["track_down_pct"] == pytest.approx(down, rel=TRACKING_TOLERANCE)
    assert direction == ("up" if abs(up) > abs(down) else "down")


@pytest.mark.xfail(strict=True, reason="the model leaves out the switches' own junction and channel capacitance "
                                       "on the copy, about a tenth of it at 8/16 um, so after eight or more time "
                                       "constants it reads the error about half")
def test_wide_switch_tracking_error_against_the_model(table):
    predicted, simulated = _tracking(table, "ss", 0.7, 0.2, 8.0)
    assert simulated == pytest.approx(predicted, rel=TRACKING_TOLERANCE)


def test_table_energy_against_the_gate_charge(table):
    corner, vcm, vfs, width = POINT
    vdd, _, switches = _corner(corner)
    fixed = table.sizes
    charges = gate_charges(switches, vdd, vcm, width, 2 * width, fixed["wb"], fixed["wdn"], fixed["wdp"])
    hand = vdd * sum(charges.values()) * 1e15
    simulated = table.figure("energy_fj", corner, vcm, vfs, width)
    print(f"energy at {POINT}: gate charge {hand:.4g} fJ, table {simulated:.4g} fJ")
    assert ENERGY_RANGE[0] * hand <= simulated <= ENERGY_RANGE[1] * hand


# second simulations, one short run each

def test_table_sndr_against_a_second_record(table, tmp_path):
    corner, vcm, vfs, width = POINT
    at = {**sampler_table.sizes(width, table.sizes), "vcm": vcm, "vfs": vfs, "track": table.track,
          "period": table.period,
          "samples": 64, "cycles": 31}
    (run, _), = run_bench_runs(ROOT, CONFIG, "sampler", corner, ["samples"], tmp_path / "run", at=at)
    figures = sampler_figures(tmp_path / "run" / "spec" / "sampler" / run)
    simulated = table.figure("sndr_db", corner, vcm, vfs, width)
    print(f"SNDR at {POINT}: 48.4 MHz over 64 samples {figures['sndr_db']:.2f} dB, table {simulated:.2f} dB")
    assert figures["samples"] == 64 and figures["tone_cycles"] == 31
    assert abs(figures["sndr_db"] - simulated) <= SNDR_BAND_DB


def test_energy_bench_against_c_v2_and_the_gate_charge(tmp_path):
    corner, vcm, width = "tt", 0.7, 2.0
    vdd, _, switches = _corner(corner)
    load = 100e-15
    at = {**sampler_table.sizes(width), "vcm": vcm, "cload": load}
    names = ["energy_vdd_fj", "energy_smp_fj", "energy_bot_fj", "energy_fj", "load_fj"]
    (_, figures), = run_bench_runs(ROOT, CONFIG, "sampler_energy", corner, names, tmp_path / "run", at=at)
    assert figures["load_fj"] == pytest.approx(load * vdd ** 2 * 1e15, rel=0.01)

    fixed = sampler_table.FIXED
    charges = gate_charges(switches, vdd, vcm, width, 2 * width, fixed["wb"], fixed["wdn"], fixed["wdp"])
    for source in ("smp", "bot"):
        assert figures[f"energy_{source}_fj"] == pytest.approx(vdd * charges[source] * 1e15, rel=PHASE_TOLERANCE)
    hand = vdd * sum(charges.values()) * 1e15
    assert ENERGY_RANGE[0] * hand <= figures["energy_fj"] <= ENERGY_RANGE[1] * hand
    assert figures["energy_fj"] == pytest.approx(
        figures["energy_vdd_fj"] + figures["energy_smp_fj"] + figures["energy_bot_fj"])



# the extracted test cell beside the table

def test_the_sized_point_is_a_point_of_the_table(table):
    sizing = load_sizing(ROOT / "blocks" / "dft4" / "sizing.yaml", "dft4")
    point = sampler_table.sized_point(sizing)
    assert point == (sizing.vcm, sizing.vfs, sizing.switches["sampling"]["wn"])
    assert point[2] in sampler_table.WIDTHS and point[0] in sampler_table.VCM and point[1] in sampler_table.VFS
    assert point[2] in table.widths and point[0] in table.vcm and point[1] in table.vfs
    assert sampler_table.sized_point(sizing, table.sizes) == point
    table.figures("ss", *point, track=table.track, sizes=sampler_table.sizes(point[2], table.sizes))


@pytest.mark.parametrize("change, message", [
    (lambda data: data["switches"]["sampling"].update(wp=5), "switches.sampling.wp is 5 um"),
    (lambda data: data["switches"]["bottom"].update(w=3), "the sampler's wb is 3, and the table holds {wb:g} only"),
    (lambda data: data["unit_capacitor"].update(w=7), "the sampler's cw is 7, and the table holds {cw:g} only"),
])
def test_a_sizing_off_the_table_is_refused(table, tmp_path, change, message):
    # the committed table's own sizes, each different from the changed one
    assert table.sizes["wb"] != 3 and table.sizes["cw"] != 7
    data = yaml.safe_load((ROOT / "blocks" / "dft4" / "sizing.yaml").read_text())
    change(data)
    path = tmp_path / "sizing.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(sampler_table.TableBuildError, match=re.escape(message.format(**table.sizes))):
        sampler_table.sized_point(load_sizing(path, "dft4"))


@pytest.mark.parametrize("words", [["extracted", "--corner"], ["extracted", "--at", "ss"], ["tables"]])
def test_bad_words_get_the_usage(words):
    result = subprocess.run([sys.executable, "-m", "diasc.sampler_table", *words], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 2
    assert result.stderr.startswith("usage: python3 -m diasc.sampler_table")


def test_a_corner_outside_the_limits_fails(capsys):
    assert sampler_table.extracted_main("nokit") == 1
    assert capsys.readouterr().err == "sampler_table: signoff/dft4.limits.toml: no corner nokit\n"


EXTRACTED = """\
* sampler, extracted by Magic
.subckt sampler in smp bot a b vdd vss
X0 a bottom sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9
X1 in smp a vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 a bottom sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9
X3 vdd smp smpb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X4 smpb2 smp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 b smpb2 in vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X6 smpb1 smp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 in smp b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X8 b bottom sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9
X9 b bottom sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9
X10 a smpb1 in vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X11 vdd smp smpb2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X12 bottom bot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Cw0 a b 1.51881e-15
Cw2 a bottom 1.06659e-14
.ends
"""


def extracted_cell(tmp_path, change=lambda text: text):
    path = tmp_path / "sampler.spice"
    path.write_text(change(EXTRACTED))
    return read_cell(path, "sampler")


def test_the_drawn_sizes_of_an_extracted_sampler(tmp_path):
    cell = extracted_cell(tmp_path)
    assert sampler_table.drawn_sizes(cell) == {"cw": 6.9, "cl": 6.9, "wsn": 2.0, "wsp": 4.0, "wb": 4.0}
    assert [(wire.first, wire.second, wire.value) for wire in cell.wiring] == [("a", "b", 1.51881e-15),
                                                                               ("a", "bottom", 1.06659e-14)]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X9 b bottom sky130_fd_pr__cap_mim_m3_1 l=6.9 w=6.9\n", ""),
     "expected four equal unit MiMs"),
    (lambda text: text.replace("X8 b bottom sky130_fd_pr__cap_mim_m3_1 l=6.9", "X8 b bottom sky130_fd_pr__cap_mim_m3_1 l=3.45"),
     "expected four equal unit MiMs, found 6.9 x 3.45, 6.9 x 6.9"),
    (lambda text: text.replace("X7 in smp b vss sky130_fd_pr__nfet_01v8 w=2", "X7 in smp b vss sky130_fd_pr__nfet_01v8 w=1"),
     "2 devices of wsn with widths 2, 1, expected 2 equal"),
    (lambda text: text.replace("X12 bottom bot vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15\n", ""),
     "0 devices of wb with widths none, expected 1 equal"),
])
def test_a_drawn_sampler_off_its_sizes_is_refused(tmp_path, change, message):
    with pytest.raises(sampler_table.TableBuildError, match=message):
        sampler_table.drawn_sizes(extracted_cell(tmp_path, change))


def test_a_garbled_wiring_capacitor_fails_with_its_line(tmp_path):
    with pytest.raises(NetlistError, match=r"sampler.spice:\d+: Cw0 is not a capacitor of two nets and a value"):
        extracted_cell(tmp_path, lambda text: text.replace("Cw0 a b 1.51881e-15", "Cw0 a b 1.5f"))


def test_the_drawn_netlist_takes_the_schematic_parameters(tmp_path, monkeypatch):
    monkeypatch.setattr(sampler_table, "EXTRACTED", tmp_path / "out")
    monkeypatch.setattr(sampler_table, "ROOT", tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "dft4.toml").write_text((ROOT / "signoff" / "dft4.toml").read_text())
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED)
    config, netlist = sampler_table.drawn_config(extracted, ROOT / "build" / "netlist" / "sampler.spice")
    header = next(line for line in netlist.read_text().splitlines() if line.startswith(".subckt"))
    # the schematic's defaults, which follow the sizing
    sizing = load_sizing(ROOT / "blocks" / "dft4" / "sizing.yaml", "dft4")
    assert header.startswith(f".subckt sampler in smp bot a b vdd vss cw={sizing.unit_width:g} "
                             f"cla={sizing.unit_length:g} clb={sizing.unit_length:g} "
                             f"wsn={sizing.switches['sampling']['wn']:g} ")
    assert 'name = "sampler"\nschematic = "out/sampler.spice"\n' in (tmp_path / config).read_text()
    # a netlist of another cell is refused
    extracted.write_text(EXTRACTED.replace(".subckt sampler", ".subckt swgroup"))
    with pytest.raises(sampler_table.TableBuildError, match="expected one .subckt sampler, found 0"):
        sampler_table.drawn_config(extracted, ROOT / "build" / "netlist" / "sampler.spice")


@pytest.mark.parametrize("wb, refused", [(4.0 + 4e-6, False), (4.0 + 6e-6, True), (4.0 - 6e-6, True)])
def test_a_drawn_size_just_past_the_grid_tolerance_is_refused(wb, refused):
    drawn = {"cw": 6.9, "cl": 6.9, "wsn": 2.0, "wsp": 4.0, "wb": wb}
    if refused:
        with pytest.raises(sampler_table.TableBuildError, match="the drawn wb is (4.00001|3.99999), the sizing gives 4"):
            sampler_table.check_drawn("sampler.spice", drawn, sampler_table.sizes(2.0))
    else:
        sampler_table.check_drawn("sampler.spice", drawn, sampler_table.sizes(2.0))


@pytest.mark.parametrize("offset, refused", [(5e-10, False), (2e-9, True), (-2e-9, True)])
def test_a_sizing_just_off_the_table_is_refused(table, tmp_path, offset, refused):
    wb = table.sizes["wb"]
    data = yaml.safe_load((ROOT / "blocks" / "dft4" / "sizing.yaml").read_text())
    sized = sampler_table.sized_point(load_sizing(ROOT / "blocks" / "dft4" / "sizing.yaml", "dft4"))
    data["switches"]["bottom"]["w"] = wb + offset
    path = tmp_path / "sizing.yaml"
    path.write_text(yaml.safe_dump(data))
    if refused:
        with pytest.raises(sampler_table.TableBuildError,
                           match=re.escape(f"the sampler's wb is {wb:g}, and the table holds {wb:g} only")):
            sampler_table.sized_point(load_sizing(path, "dft4"))
    else:
        assert sampler_table.sized_point(load_sizing(path, "dft4")) == sized
