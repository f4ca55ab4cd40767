import math

import numpy as np
import pytest

from conftest import ROOT
from diasc import settle, tone
from diasc.flowgraph import dft4
from diasc.sizing import load_sizing

CASES = ROOT / "tests" / "cases" / "settle"
SIZING = load_sizing(tone.SIZING, "dft4")
PLAN = settle.settle_plan(SIZING)
GRAPH = dft4()
NAMES = tone.operands(GRAPH)

VCM = 0.5
VFS = 0.2
VDD = 1.8


# synthetic runs

def ideal_levels(samples, position=None):
    """Each operand's voltage after position operations of the graph, in V."""
    values = GRAPH.input_map(position=position) @ settle.halves(samples)
    return {name: VCM + VFS * float(values[index]) for index, name in enumerate(GRAPH.nodes)
            if name in GRAPH.capacitors}


def synthetic(shortfall=None, difference=None, gap=None, reference=None):
    """Waves at the plan's read times, every operation complete unless told.

    shortfall {(frame, operand): % of full scale} leaves bank 0's operand
    short of its level; difference {(frame, switch): V} leaves a switch's two
    nets that far apart at the end of its phase; gap {(frame, switch): V}
    starts a switch's phase with its nets only that far apart; reference
    {(frame, operand): V} moves a held operand of the reference bank.
    """
    shortfall, difference, gap, reference = shortfall or {}, difference or {}, gap or {}, reference or {}
    starts = settle.stage_starts(GRAPH)
    switches = settle.processing_switches(GRAPH)
    points = {0.0: None, settle.stop_time(PLAN): None}
    rows = {}
    for frame in PLAN.frames:
        times = settle.read_times(PLAN, frame)
        sampled = ideal_levels(frame.samples, starts["phi1"])
        after_phi1 = ideal_levels(frame.samples, starts["phi2"])
        after_phi2 = ideal_levels(frame.samples)

        hold = dict(sampled)
        for (number, name), share in shortfall.items():
            if number == frame.number:
                direction = 1.0 if sampled[name] > VCM else -1.0
                hold[name] -= direction * share / 100 * VFS
        for (number, name), value in reference.items():
            if number == frame.number:
                hold[name] += value
        before = {"phi1": dict(sampled), "phi2": dict(after_phi1)}
        end = {"phi1": dict(after_phi1), "phi2": dict(after_phi2)}
        for switch in switches:
            first, second = switch.nets
            if (frame.number, switch.name) in gap:
                middle = (before[switch.phase][first] + before[switch.phase][second]) / 2
                sign = 1.0 if before[switch.phase][first] > before[switch.phase][second] else -1.0
                before[switch.phase][first] = middle + sign * gap[(frame.number, switch.name)] / 2
                before[switch.phase][second] = middle - sign * gap[(frame.number, switch.name)] / 2
            if (frame.number, switch.name) in difference:
                end[switch.phase][first] += difference[(frame.number, switch.name)] / 2
                end[switch.phase][second] -= difference[(frame.number, switch.name)] / 2
        rows[times["hold"]] = hold
        for phase in ("phi1", "phi2"):
            rows[times[f"{phase}_before"]] = before[phase]
            rows[times[f"{phase}_start"]] = before[phase]
            rows[times[f"{phase}_end"]] = end[phase]
    points.update(rows)
    times = np.array(sorted(points))
    filled = []
    last = {name: VCM for name in NAMES}
    for time in times:
        if points[time] is not None:
            last = points[time]
        filled.append([last[name] for name in NAMES])
    data = np.array(filled)
    voltages = {name: data[:, column] for column, name in enumerate(NAMES)}
    for pin in settle.INPUTS:
        voltages[pin] = np.full(len(times), VCM)
    return settle.Waves(None, times, voltages, VCM, VFS, VDD)


def write_waves(folder, waves, header=None):
    folder.mkdir(parents=True, exist_ok=True)
    wanted = NAMES + settle.INPUTS
    columns = header or " ".join(["time"] + [f"v({name})" for name in wanted + settle.SUPPORT])
    lines = [f" {columns}"]
    for row, time in enumerate(waves.times):
        values = [time] + [waves.voltages[name][row] for name in wanted] + [VCM, VFS, VDD]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    (folder / settle.DATA_FILE).write_text("\n".join(lines) + "\n")
    return folder


# the patterns

def test_every_processing_switch_has_its_pattern():
    found = settle.coverage(GRAPH)
    assert len(found) == 32
    assert all(found.values()), [name for name, patterns in found.items() if not patterns]


@pytest.mark.parametrize("left_out", range(len(settle.PATTERNS)))
def test_every_pattern_is_needed(left_out):
    patterns = [pattern for number, pattern in enumerate(settle.PATTERNS) if number != left_out]
    assert not all(settle.coverage(GRAPH, patterns).values())


def test_equal_operands_are_not_a_full_scale_step():
    assert settle.opposite_full_scale(0.5, -0.5) and settle.opposite_full_scale(-0.5, 0.5)
    assert not settle.opposite_full_scale(0.5, 0.5)
    assert not settle.opposite_full_scale(0.25, -0.25)
    assert not settle.opposite_full_scale(0.0, 0.0)


def test_bank_zero_tracks_every_wire_up_and_down():
    directions = settle.tracking_directions(GRAPH)
    assert sorted(directions) == sorted(name for name in NAMES if name.startswith("s0_"))
    assert all(found == {"up", "down"} for found in directions.values())


@pytest.mark.parametrize("pattern", [(1, 1, 1), (1 + 1j, 0.5 + 1j, 1 + 1j, 1 + 1j), (1 + 1j, 1 + 1j, 1, -1 - 1j)])
def test_a_pattern_off_full_scale_is_refused(pattern):
    with pytest.raises(settle.SettleError, match="every part at"):
        settle.coverage(GRAPH, [pattern])


def test_each_bank_zero_operand_has_a_reference_at_its_level():
    for samples in settle.PATTERNS:
        levels = settle.sampled_levels(GRAPH, samples)
        pairs = settle.tracking_pairs(GRAPH, samples)
        assert len(pairs) == 8
        for name, reference, level in pairs:
            assert name.startswith("s0_") and reference.startswith("s2_") and name[-1] == reference[-1]
            assert levels[name][2] == levels[reference][2] == level


# the plan and the deck

def test_bank_zero_tracks_for_the_planned_time_in_every_frame():
    for frame in PLAN.frames:
        start = frame.origin + PLAN.span("smp0")[0] - PLAN.edge / 2
        end = frame.origin + PLAN.edges["bot0"][1] - PLAN.edge / 2
        assert end - start == pytest.approx(SIZING.timing["track"] * 1e-9)


def test_preset_window_closes_before_tracking_and_the_first_holds_the_start():
    rise, fall = PLAN.edges["preset"]
    track = PLAN.span("smp0")[0]
    assert fall == pytest.approx(track + PLAN.frame - settle.PRESET_END)
    assert fall - rise == pytest.approx(settle.PRESET_LENGTH)
    # the window lies in the read-out, after phi2 of the frame before
    assert rise - PLAN.edges["phi2"][1] > PLAN.edge
    start = -PLAN.origin(0)
    assert rise - PLAN.frame < start < fall - PLAN.frame


def test_read_times_fall_on_the_grid_and_in_order():
    for frame in PLAN.frames:
        times = settle.read_times(PLAN, frame)
        order = ["hold", "phi1_before", "phi1_start", "phi1_end", "phi2_before", "phi2_start", "phi2_end"]
        assert [times[name] for name in order] == sorted(times.values())
        for time in times.values():
            assert abs(time / settle.STEP - round(time / settle.STEP)) < 1e-6


def test_presets_are_the_opposite_full_scale():
    for frame in PLAN.frames:
        for name, (bank, wire, level) in settle.sampled_levels(GRAPH, frame.samples).items():
            assert settle.preset_levels(PLAN, bank, wire)[frame.number] == -level


def test_each_preset_takes_over_after_the_last_read_of_the_frame_before():
    text = settle.preset_expression(PLAN, 0, "ip")
    for frame in PLAN.frames[1:]:
        before = settle.read_times(PLAN, PLAN.frames[frame.number - 1])["phi2_end"]
        window = frame.origin - PLAN.track - settle.PRESET_END - settle.PRESET_LENGTH
        boundary = frame.origin - PLAN.frame + PLAN.edges["phi2"][1] + PLAN.edge
        assert before < boundary < window
        assert f"time < {tone._time(boundary)} ?" in text


def test_committed_deck_is_the_generated_one():
    assert settle.DECK.read_text() == settle.generated_deck(), f"{settle.DECK} is stale: run {settle.COMMAND}"


def test_deck_refuses_a_symbol_without_the_operands():
    pins = [pin for pin in tone.symbol_pins() if pin != "s2_qn2"]
    with pytest.raises(tone.ToneError, match="s2_qn2"):
        settle.deck_text(PLAN, SIZING, pins)


def test_deck_presets_every_operand_and_probes_only_top_level_nets():
    text = settle.generated_deck()
    for name in NAMES:
        assert f"spre_{name} {name} " in text
    vectors = next(line for line in text.splitlines() if line.startswith("wrdata"))
    assert "xdut." not in vectors


# figures

def test_complete_operations_read_no_error():
    found, findings = settle.readings(synthetic(), PLAN, GRAPH)
    assert findings == []
    assert max(abs(reading.error_pct) for reading in found) < 1e-9


def test_tracking_shortfall_against_hand():
    # 0.1 % of a 0.2 V full scale is 0.2 mV held short of the level
    waves = synthetic(shortfall={(2, "s0_qn1"): 0.1})
    found, _ = settle.readings(waves, PLAN, GRAPH)
    chosen = settle.worst(found)
    assert chosen.operation == "track" and chosen.nets[0] == "s0_qn1" and chosen.frame == 2
    assert chosen.error_pct == pytest.approx(0.1, rel=1e-6)


def test_overshoot_reads_negative():
    waves = synthetic(shortfall={(0, "s0_ip1"): -0.05})
    chosen = settle.worst(settle.readings(waves, PLAN, GRAPH)[0])
    assert chosen.error_pct == pytest.approx(-0.05, rel=1e-6)


def test_processing_difference_against_hand():
    # 0.4 mV between the nets is 0.2 mV from the settled value, 0.1 % of 0.2 V
    waves = synthetic(difference={(3, "phi2_s0_qp2_s3_ip2"): 0.4e-3})
    chosen = settle.worst(settle.readings(waves, PLAN, GRAPH)[0])
    assert chosen.operation == "phi2" and chosen.frame == 3
    assert chosen.error_pct == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.08, 0.12), (0.12, 0.08)])
def test_worst_operation_in_both_orders(tmp_path, first, second):
    waves = synthetic(shortfall={(0, "s0_ip1"): first},
                      difference={(1, "phi1_s0_ip2_s2_in2"): second * 2 * VFS / 100})
    figures, findings, chosen = settle.settle_figures(write_waves(tmp_path / "run", waves), PLAN, GRAPH)
    assert findings == []
    assert figures["error_pct"] == pytest.approx(max(first, second), rel=1e-6)
    assert chosen.operation == ("track" if first > second else "phi1")
    assert figures["track_error_pct"] == pytest.approx(first, rel=1e-6)
    assert figures["phi1_error_pct"] == pytest.approx(second, rel=1e-6)


@pytest.mark.parametrize("share, held", [(0.899, False), (0.901, True)])
def test_a_pattern_the_bench_does_not_hold_stops_the_figures(share, held):
    waves = synthetic(gap={(0, "phi2_s0_ip1_s1_ip1"): share * VFS})
    found, findings = settle.readings(waves, PLAN, GRAPH)
    assert (findings == []) is held
    if not held:
        assert "phi2_s0_ip1_s1_ip1" in findings[0] and "frame 0" in findings[0]


def test_an_idle_switch_may_start_with_equal_operands():
    # phi2_s0_ip1_s1_ip1 has its pattern in frame 0 only
    waves = synthetic(gap={(1, "phi2_s0_ip1_s1_ip1"): 0.0})
    assert settle.readings(waves, PLAN, GRAPH)[1] == []


@pytest.mark.parametrize("offset, held", [(0.0499 * VFS, True), (0.0501 * VFS, False), (-0.0501 * VFS, False)])
def test_reference_off_its_level_stops_the_figures(offset, held):
    waves = synthetic(reference={(1, "s2_ip1"): offset})
    findings = settle.readings(waves, PLAN, GRAPH)[1]
    assert (findings == []) is held


def test_worst_of_nothing_fails():
    with pytest.raises(settle.SettleError):
        settle.worst([], "track")


# a whole run and its post script

def test_run_prints_every_figure_and_names_the_worst(tmp_path, capsys):
    waves = synthetic(shortfall={(1, "s0_in2"): 0.054}, difference={(2, "phi1_s0_qp1_s2_qp1"): 2e-6})
    folder = write_waves(tmp_path / "run", waves)
    assert settle.main(["figures", str(folder)]) == 0
    out = capsys.readouterr().out
    assert "worst operation: tracking of s0_in2 in frame 1" in out
    assert "error_pct = 0.054\n" in out and "track_error_pct = 0.054\n" in out
    assert "phi1_error_pct = 0.0005\n" in out


def test_run_without_its_pattern_prints_no_figure(tmp_path, capsys):
    waves = synthetic(gap={(2, "phi1_s0_qp1_s2_qp1"): 0.5 * VFS})
    folder = write_waves(tmp_path / "run", waves)
    assert settle.main(["figures", str(folder)]) == 0
    out = capsys.readouterr().out
    assert "not at opposite full scale" in out and "error_pct = " not in out


def garble(folder, case):
    data = folder / settle.DATA_FILE
    if case == "missing":
        data.unlink()
    elif case == "empty":
        data.write_text("")
    elif case == "case file":
        data.write_text((CASES / "garbled.txt").read_text())
    else:
        lines = data.read_text().splitlines()
        if case == "header":
            lines[0] = lines[0].replace("v(s1_qp2)", "v(s1_qp9)")
        elif case == "word":
            lines[3] = lines[3].replace(lines[3].split()[5], "nan", 1)
        elif case == "short":
            lines[4] = " ".join(lines[4].split()[:-1])
        elif case == "cut":
            lines = lines[:-1]
        elif case == "time":
            lines[3], lines[4] = lines[4], lines[3]
        elif case == "supply":
            words = lines[5].split()
            words[-1] = f"{VDD + 0.01:.12e}"
            lines[5] = " ".join(words)
        data.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("case, message", [
    ("missing", "no such file"), ("empty", "empty"), ("case file", "a value is not a number"),
    ("header", "expected the columns"), ("word", "not finite"), ("short", "columns, expected"),
    ("cut", "not the plan's"), ("time", "time does not rise"), ("supply", "changes over the run")])
def test_garbled_output_fails_with_a_line(tmp_path, capsys, case, message):
    folder = write_waves(tmp_path / "run", synthetic())
    garble(folder, case)
    assert settle.main(["figures", str(folder)]) == 1
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 1 and out[0].startswith("diasc.settle: ") and message in out[0]
    assert str(folder / settle.DATA_FILE) in out[0]


def test_post_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert settle.main(["figures"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_reading_outside_the_run_fails():
    waves = synthetic()
    with pytest.raises(settle.SettleError, match="no value"):
        waves.at("s0_ip1", waves.times[-1] + 1e-9)
    assert math.isfinite(waves.at("s0_ip1", waves.times[0]))
