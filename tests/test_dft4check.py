import math
import subprocess
import sys
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import ROOT, fake_signoff
from diasc import budget, check, dft4check, settle, tone
from diasc.flowgraph import dft4
from diasc.kit import mim_capacitance
from diasc.sizing import load_sizing

CELL = SimpleNamespace(name="dft4", corner="ss")
GRAPH = dft4()
NAMES = tone.operands(GRAPH)
# the committed sizing, which the hand figures read
SIZING = load_sizing(ROOT / "blocks/dft4/sizing.yaml", "dft4")

# a switch table of fixed resistances: the sampling gates, the processing gates and the bottom switch
SAMPLING_R = 2e3
PROCESSING_R = 10e3
BOTTOM_R = 500.0


class FixedTable:
    # vectorised over the voltages, as the real tables are
    def tgate_resistance(self, wn, wp, vg, v_1, v_2):
        return np.full(np.shape(v_1), SAMPLING_R if wn >= 1.0 else PROCESSING_R)

    def conductance(self, device, width, vg, vs, vd, length=0.15):
        return 1 / BOTTOM_R


@pytest.fixture(scope="module")
def models():
    return dft4check.models(ROOT, ["tt", "ss", "ff"])


@pytest.fixture(scope="module")
def fixed(models):
    return replace(models["ss"], table=FixedTable())


# tolerances, a case just inside and just past each edge in both directions

def test_tolerances_are_the_stated_ones():
    assert (check.BIN_NOISE_TOLERANCE, check.SNDR_TOLERANCE_DB, check.ENERGY_TOLERANCE) == (0.10, 3.0, 0.25)
    assert (check.SPUR_CEILING_DBC, check.SETTLE_FLOOR_PCT, check.MC_TOLERANCE_DB) == (-70.0, 0.005, 3.0)


@pytest.mark.parametrize("tolerance", [check.BIN_NOISE_TOLERANCE, check.ENERGY_TOLERANCE])
@pytest.mark.parametrize("sense", [1, -1])
def test_relative_edges(tolerance, sense):
    def row(simulated):
        return check.relative_row(CELL, "tone", "run", "figure", "u", 2.0, simulated, tolerance)
    assert row(2.0 * (1 + sense * (tolerance - 1e-4))).passed
    assert not row(2.0 * (1 + sense * (tolerance + 1e-4))).passed


@pytest.mark.parametrize("sense", [1, -1])
def test_sndr_edges(sense):
    def row(simulated):
        return check.absolute_row(CELL, "tone", "run", "SNDR", "dB", 51.1, simulated, check.SNDR_TOLERANCE_DB, "")
    assert row(51.1 + sense * 2.99).passed
    assert not row(51.1 + sense * 3.01).passed


def test_spur_ceiling_edges():
    def row(simulated):
        return check.ceiling_row(CELL, "tone", "run", "spur", "dBc", check.SPUR_CEILING_DBC, simulated)
    assert row(-70.01).passed and row(-120.0).passed
    assert not row(-69.99).passed and not row(-20.0).passed
    assert "FAIL" in row(-69.99).line() and "at most -70" in row(-70.01).line()
    assert row(-80.0).margin == pytest.approx(0.1)


@pytest.mark.parametrize("predicted, simulated, passed", [
    # 25 % of 0.04 % is 0.01 %, wider than the floor
    (0.04, 0.04999, True), (0.04, 0.05001, False), (0.04, 0.03001, True), (0.04, 0.02999, False),
    # 25 % of 1e-6 % is under the floor of 0.005 %
    (1e-6, 0.00499, True), (1e-6, 0.00501, False), (1e-6, -0.00499, True), (1e-6, -0.00501, False),
])
def test_settle_floor_edges(predicted, simulated, passed):
    row = check.floored_row(CELL, "settle", "run", "tracking", "%", predicted, simulated,
                            check.SETTLING_TOLERANCE, check.SETTLE_FLOOR_PCT)
    assert row.passed is passed


@pytest.mark.parametrize("arguments", [
    (1.0, 1.0, 0.0, 0.005), (1.0, 1.0, 1.0, 0.005), (1.0, 1.0, 0.25, 0.0), (1.0, float("nan"), 0.25, 0.005)])
def test_bad_floored_rows_refused(arguments):
    predicted, simulated, tolerance, floor = arguments
    with pytest.raises(ValueError):
        check.floored_row(CELL, "settle", "run", "figure", "%", predicted, simulated, tolerance, floor)


@pytest.mark.parametrize("allowed", [0.0, -1.0, float("inf")])
def test_bad_absolute_rows_refused(allowed):
    with pytest.raises(ValueError):
        check.absolute_row(CELL, "mc", "run", "spur", "dBc", -70.0, -69.0, allowed, "")


def test_worst_of_mixed_rows_in_both_orders():
    ceiling = check.ceiling_row(CELL, "tone", "run", "spur", "dBc", -70.0, -73.0)
    near = check.relative_row(CELL, "tone", "run", "energy", "pJ", 1.0, 1.2, check.ENERGY_TOLERANCE)
    far = check.absolute_row(CELL, "tone", "run", "SNDR", "dB", 50.0, 52.9, 3.0, "3 dB")
    for rows in ([ceiling, near, far], [far, near, ceiling], [near, far, ceiling]):
        assert check.worst(rows) is far
    failed = check.ceiling_row(CELL, "tone", "run", "spur", "dBc", -70.0, -69.0)
    for rows in ([failed, far], [far, failed]):
        assert check.worst(rows) is failed


# the tone bench's rows against the model's own figures

def tone_figures(model, noise_scale=1.0, sndr_shift=0.0, spur=-84.0, energy_scale=1.0):
    capacitances = GRAPH.nominal_capacitances(model.sizing.unit_capacitance(model.corner.passives))
    figures = {f"noise_{index}_uv": math.sqrt(noise_scale * GRAPH.bin_noise(capacitances, model.corner.kelvin, index))
               * 1e6 for index in range(4)}
    rows = dft4check.tone_rows(model, dict(figures, sndr_db=0.0, spur_dbc=spur, energy_pj=1.0), "run")
    figures["sndr_db"] = rows[4].predicted + sndr_shift
    figures["energy_pj"] = rows[6].predicted * energy_scale
    figures["spur_dbc"] = spur
    return figures


def test_tone_rows_pass_on_the_models_own_figures(models):
    model = models["tt"]
    rows = dft4check.tone_rows(model, tone_figures(model), "run")
    assert [row.passed for row in rows] == [True] * 7
    assert [row.figure for row in rows][:4] == [f"noise of bin {index}" for index in range(4)]


def test_tone_noise_row_against_hand(models):
    # 4 kT/C of a 2-unit node of the sizing's unit at 25 C in uV^2
    model = models["tt"]
    rows = dft4check.tone_rows(model, tone_figures(model), "run")
    node = 2 * mim_capacitance(SIZING.unit_width, SIZING.unit_length)
    assert rows[1].predicted == pytest.approx(4 * 1.380649e-23 * 298.15 / node * 1e12, rel=1e-6)


def test_sndr_prediction_leaves_out_capacitor_mismatch(models):
    model = models["ss"]
    rows = dft4check.tone_rows(model, tone_figures(model), "run")
    variance = max(GRAPH.bin_noise(GRAPH.nominal_capacitances(model.sizing.unit_capacitance("high")),
                                   model.corner.kelvin, index) for index in range(4))
    ratios = dict(budget.sndr_ratios(model.block, model.sizing, model.sampler, model.corner, variance, model.table))
    total = sum(value for name, value in ratios.items() if name != "capacitor mismatch")
    assert rows[4].predicted == pytest.approx(-10 * math.log10(total))


@pytest.mark.parametrize("change, row", [
    ({"noise_scale": 2.0}, 0), ({"noise_scale": 0.5}, 3), ({"sndr_shift": 3.01}, 4), ({"sndr_shift": -3.01}, 4),
    ({"spur": -69.9}, 5), ({"energy_scale": 1.26}, 6), ({"energy_scale": 0.74}, 6)])
def test_tone_rows_fail_a_figure_off_the_model(models, change, row):
    model = models["tt"]
    rows = dft4check.tone_rows(model, tone_figures(model, **change), "run")
    assert not rows[row].passed
    assert sum(not one.passed for one in rows) == (4 if "noise_scale" in change else 1)


# the settle bench's rows against waves that follow the model with fixed resistances

def model_waves(model, slower=1.0, step=10e-12):
    """Waves of the settle bench from exponentials of the fixed table, every share slower by a factor."""
    sizing = model.sizing
    plan = settle.settle_plan(sizing)
    times = np.arange(0.0, settle.stop_time(plan) + step / 2, step)
    capacitance = sizing.unit_capacitance(model.corner.passives) * 2
    share_tau = slower * (PROCESSING_R + 2 * BOTTOM_R) * capacitance / 2
    track_tau = (SAMPLING_R + 2 * BOTTOM_R) * capacitance
    volts = {name: np.full(len(times), sizing.vcm) for name in NAMES}
    starts = settle.stage_starts(GRAPH)
    for frame in plan.frames:
        values = GRAPH.input_map(position=starts["phi1"]) @ settle.halves(frame.samples)
        held = {name: sizing.vcm + sizing.vfs * float(values[index]) for index, name in enumerate(GRAPH.nodes)
                if name in GRAPH.capacitors}
        shortfall = sizing.vfs * math.exp(-sizing.timing["track"] * 1e-9 / track_tau)
        for name in held:
            if name.startswith("s0_"):
                held[name] -= shortfall if held[name] > sizing.vcm else -shortfall
        segment = (times >= frame.origin) & (times < frame.origin + plan.edges["phi1"][0])
        for name in NAMES:
            volts[name][segment] = held[name]
        for phase in ("phi1", "phi2"):
            rise, fall = (frame.origin + edge for edge in plan.edges[phase])
            after = plan.edges["phi2"][0] if phase == "phi1" else plan.frame - sizing.timing["track"] - 2e-9
            during = (times >= rise) & (times < fall)
            later = (times >= fall) & (times < frame.origin + after)
            for switch in settle.processing_switches(GRAPH):
                if switch.phase != phase:
                    continue
                first, second = switch.nets
                start = (volts[first][np.searchsorted(times, rise) - 1], volts[second][np.searchsorted(times, rise) - 1])
                mean, half = (start[0] + start[1]) / 2, (start[0] - start[1]) / 2
                decay = np.exp(-(times[during] - rise) / share_tau)
                volts[first][during] = mean + half * decay
                volts[second][during] = mean - half * decay
                end = math.exp(-(fall - rise) / share_tau)
                volts[first][later] = mean + half * end
                volts[second][later] = mean - half * end
    for pin in settle.INPUTS:
        volts[pin] = np.full(len(times), sizing.vcm)
    return settle.Waves(None, times, volts, sizing.vcm, sizing.vfs, 1.6), plan


def test_settle_rows_pass_on_the_models_own_waves(fixed):
    waves, plan = model_waves(fixed)
    rows = dft4check.settle_rows(fixed, waves, plan, "run", GRAPH)
    assert [row.figure.split(",")[0] for row in rows] == ["tracking up", "tracking down", "phi1 at the row",
                                                          "phi1 end", "phi2 at the row", "phi2 end"]
    assert all(row.passed for row in rows)
    # the tracking model against its own exponential, and each share at the row's 0.2 %
    assert rows[0].simulated == pytest.approx(rows[0].predicted, rel=1e-3)
    for row in (rows[2], rows[4]):
        assert row.predicted == pytest.approx(0.2, rel=1e-3)
        assert row.simulated == pytest.approx(0.2, rel=2e-3)


def test_a_slower_share_fails_at_the_row(fixed):
    waves, plan = model_waves(fixed, slower=1.15)
    rows = dft4check.settle_rows(fixed, waves, plan, "run", GRAPH)
    assert not rows[2].passed and not rows[4].passed
    assert rows[0].passed and rows[1].passed


def test_limit_time_against_one_exponential(fixed):
    capacitance = fixed.sizing.unit_capacitance("high") * 2
    tau = (PROCESSING_R + 2 * BOTTOM_R) * capacitance / 2
    vfs = SIZING.vfs
    start = (SIZING.vcm + vfs / 2, SIZING.vcm - vfs / 2)
    # half the difference, V_FS / 2, falls to 0.2 % of V_FS after tau ln(half / (0.2 % V_FS))
    found = dft4check.limit_time(fixed, start, 0.2, 16e-9)
    assert found == pytest.approx(tau * math.log((vfs / 2) / (0.002 * vfs)), rel=1e-3)
    assert dft4check.limit_time(fixed, start, 1e-9, 16e-9) is None


def test_settle_rows_refuse_a_bench_off_its_patterns(fixed):
    waves, plan = model_waves(fixed)
    for name in NAMES:
        waves.voltages[name][:] = fixed.sizing.vcm
    with pytest.raises(dft4check.CheckError, match="does not hold its patterns"):
        dft4check.settle_rows(fixed, waves, plan, "run", GRAPH)


# the Monte Carlo rows

DRAWS = 300


def test_model_spurs_against_the_flow_graph(models):
    # the worst spur of a draw over the bins and both copies, against the graph's own spur of each
    model = models["tt"]
    found = dft4check.model_spurs(model, draws=3, seed=5)
    graph, drawn = budget.mismatch_draws(model.block, SIZING.unit_width, SIZING.unit_length, model.corner, 3, 5)
    phase = math.radians(22.5)
    for value, one in zip(found, drawn):
        assert value == pytest.approx(max(graph.spur_dbc(one, index, phase, copy) for index in (1, 2, 3)
                                          for copy in (1, 2)), abs=1e-9)


def test_mc_rows_pass_on_draws_of_the_model(models):
    model = models["tt"]
    drawn = dft4check.model_spurs(model, draws=30, seed=5)
    rows = dft4check.mc_rows(model, drawn, "mc", 30, draws=DRAWS)
    assert [row.passed for row in rows] == [True, True]
    assert rows[0].figure == "spur, median of 30" and rows[1].figure == "spur, worst of 30"


@pytest.mark.parametrize("shift", [-12.0, 12.0])
def test_mc_rows_fail_a_spread_off_the_model(models, shift):
    model = models["tt"]
    drawn = dft4check.model_spurs(model, draws=30, seed=5) + shift
    rows = dft4check.mc_rows(model, drawn, "mc", 30, draws=DRAWS)
    assert not rows[0].passed and not rows[1].passed


def test_mc_row_allows_the_models_spread_and_its_tolerance(models):
    model = models["tt"]
    drawn = dft4check.model_spurs(model, draws=DRAWS)
    middle, low, high = dft4check.group_spread(drawn, 30, np.median)
    assert low < middle < high
    allowed = max(middle - low, high - middle) + check.MC_TOLERANCE_DB
    for sense in (1, -1):
        samples = np.full(30, middle + sense * (allowed - 0.01))
        assert dft4check.mc_rows(model, samples, "mc", 30, draws=DRAWS)[0].passed
        samples = np.full(30, middle + sense * (allowed + 0.01))
        assert not dft4check.mc_rows(model, samples, "mc", 30, draws=DRAWS)[0].passed


def test_group_spread_of_a_known_set():
    # every group of 3 from 0..9: the median of a group of 3 spans 1 to 8
    middle, low, high = dft4check.group_spread(np.arange(10.0), 3, np.median, groups=4000, seed=3)
    assert 1 <= low <= middle <= high <= 8
    assert middle == pytest.approx(4.5, abs=0.51)


def test_mc_rows_refuse_a_wrong_count(models):
    with pytest.raises(dft4check.CheckError, match="29 samples read, expected 30"):
        dft4check.mc_rows(models["tt"], np.full(29, -70.0), "mc", 30, draws=DRAWS)


# runs that can't be read, and bad input

def project_copy(folder):
    """A root whose build folder is the test's own, with the project's sources linked."""
    for name in ("blocks", "signoff"):
        (folder / name).symlink_to(ROOT / name)
    return folder


@pytest.mark.parametrize("content, message", [
    (None, "no simulation log"), ("", "the simulation log is empty"),
    ("Error: no such vector\n", "ngspice failed")])
def test_unreadable_runs_fail_with_a_line(tmp_path, monkeypatch, content, message):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path, content))
    rows, failures = dft4check.execute(project_copy(tmp_path), ["tt"], jobs=1, events=False)
    assert rows == []
    assert len(failures) == 2
    assert any(failure.startswith("dft4 tone at tt: ") and message in failure for failure in failures)
    assert any(failure.startswith("dft4 settle at tt: ") for failure in failures)


def test_run_without_its_post_figures_fails(tmp_path, monkeypatch):
    # the fake run leaves a clean run.log and no post.log
    monkeypatch.setenv("PATH", fake_signoff(tmp_path, "note = 1\n"))
    rows, failures = dft4check.execute(project_copy(tmp_path), ["tt"], jobs=1, events=False)
    assert rows == [] and len(failures) == 2
    assert all("post.log: no such simulation log" in failure for failure in failures)


def test_command_exits_non_zero_on_an_unreadable_run(tmp_path):
    env = {"PATH": fake_signoff(tmp_path, ""), "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "diasc", "check", "dft4", "--corners", "tt", "--root",
                             str(project_copy(tmp_path))], capture_output=True, text=True, env=env, cwd=tmp_path,
                            timeout=120)
    assert result.returncode == 1, result.stderr
    assert "could not be read: dft4 tone at tt" in result.stdout
    assert "could not be read: dft4 dft4_noise at tt" in result.stdout or "dft4_noise" in result.stdout
    assert "\n0 figures, 0 pass, 0 fail, " in result.stdout


@pytest.mark.parametrize("words, message", [
    (["--corners", "nokit"], "corner nokit is not in"), (["--corners", ","], "corner (none)"),
    (["--seed", "7"], "needs --mc")])
def test_bad_input_gets_one_line(words, message):
    result = subprocess.run([sys.executable, "-m", "diasc", "check", "dft4", *words], capture_output=True,
                            text=True, cwd=ROOT)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]
