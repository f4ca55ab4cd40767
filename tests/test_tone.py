import math
import re

import numpy as np
import pytest

from conftest import ROOT
from diasc import dft4_noise, tone
from diasc.flowgraph import dft4
from diasc.kit import mim_capacitance
from diasc.sizing import load_sizing

CASES = ROOT / "tests" / "cases" / "tone"
SIZING = load_sizing(tone.SIZING, "dft4")
PLAN = tone.tone_plan(SIZING)
GRAPH = dft4()
NAMES = tone.operands(GRAPH)

VCM = 0.5
VFS = 0.2
VDD = 1.8
AMPLITUDE = VFS * 10 ** (-1 / 20)
UNIT = mim_capacitance(6.9, 6.9)
NOMINAL = {name: 2 * UNIT for name in NAMES}
TONES = [frame for frame in PLAN.frames if frame.kind == "tone"]
STATICS = [frame for frame in PLAN.frames if frame.kind == "static"]
# the sizing's timing in ns, and its phase edges in s over one frame
TIMING = SIZING.timing
EDGES, FRAME = SIZING.phases(tone.PERIODS, tone.SAMPLE_PERIOD)

# the capacitor of the halved-capacitor fault, a Q operand of bank 0, which a
# tone at zero phase would leave empty (design review DR4)
HALVED = "s0_qn1"


# synthetic runs

def exact_sampler(frame):
    return PLAN.sampled(frame, VFS)


def cubic_sampler(coefficient):
    """Each real part u of the input is held as u + c u^3."""
    def sampler(frame):
        x = PLAN.sampled(frame, VFS)
        return x.real + coefficient * x.real ** 3 + 1j * (x.imag + coefficient * x.imag ** 3)
    return sampler


def delayed_sampler(delay):
    """Every bank samples the input a fixed time late."""
    def sampler(frame):
        if frame.kind == "static":
            return PLAN.sampled(frame, VFS)
        return VFS * np.array([frame.value(time - delay) for time in PLAN.instants(frame)])
    return sampler


def operand_rows(sampler=exact_sampler, capacitances=None, plan=PLAN):
    """The operand voltages of every frame after phi2, from the flow graph's map."""
    mapping = GRAPH.input_map(capacitances)
    rows = []
    for frame in plan.frames:
        halves = np.ravel([[x.real / 2, -x.real / 2, x.imag / 2, -x.imag / 2] for x in sampler(frame)])
        rows.append(VCM + mapping[:len(NAMES)] @ halves)
    return np.array(rows)


def write_run(folder, rows, charges=None, header=None, times=None, plan=PLAN):
    """A run folder as the deck leaves it: the operand file and run.log with the charges."""
    folder.mkdir(parents=True, exist_ok=True)
    columns = header or " ".join(["time"] + [f"v({name})" for name in NAMES + tone.SUPPORT])
    times = [plan.read_time(frame) for frame in plan.frames] if times is None else times
    lines = [f" {columns}"]
    for time, row in zip(times, rows):
        lines.append(" ".join(f"{value:.12e}" for value in [time, *row, VCM, VFS, VDD]))
    (folder / tone.DATA_FILE).write_text("\n".join(lines) + "\n")
    charges = hand_charges() if charges is None else charges
    log = [f"{name} = {value:.6e}" for name, value in
           ((f"charge_{source}", charges[source]) for source in charges)]
    (folder / "run.log").write_text("\n".join(log) + "\n")
    return folder


def hand_charges(load=None):
    charges = {"vdd": 0.5e-12, "phi1": 0.05e-12, "phi2": 0.06e-12}
    for bank in range(4):
        charges[f"smp{bank}"] = 0.1e-12
        charges[f"bot{bank}"] = 0.02e-12
    charges["load"] = tone.LOAD_CAPACITANCE * VDD if load is None else load
    return charges


def measured_of(rows):
    record = tone.Record(None, None, dict(zip(NAMES, np.array(rows).T)), VCM, VFS, VDD)
    return tone.outputs(record, GRAPH)


# the plan and the deck

def test_tone_frames_sample_the_planned_tones():
    assert [(frame.index, round(math.degrees(frame.phase), 6)) for frame in TONES] == [
        (1, 22.5), (1, 67.5), (2, 22.5), (2, 67.5), (3, 22.5), (3, 67.5)]
    for frame in TONES:
        n = np.arange(4)
        expected = AMPLITUDE * np.exp(1j * (2 * math.pi * frame.index * n / 4 + frame.phase))
        assert np.allclose(PLAN.sampled(frame, VFS), expected, atol=1e-15)
        exact = PLAN.exact(frame, VFS)
        assert abs(exact[frame.index]) == pytest.approx(AMPLITUDE)
        assert np.delete(np.abs(exact), frame.index).max() < 1e-15


def test_bank_zero_tracks_for_the_sizings_tracking_time_from_the_start():
    track = TIMING["track"] * 1e-9
    assert PLAN.origin(0) == pytest.approx(track)
    assert PLAN.frame == pytest.approx(80e-9)
    assert PLAN.instants(PLAN.frames[1]) == pytest.approx(track + 80e-9 + np.arange(4) * 10e-9)
    # read half the read-out after phi2 ends: bank 3 at 30 ns, its release and grounding, a gap
    # before phi1, phi1, a gap, phi2
    read = 30 + TIMING["release"] + TIMING["ground"] + 2 * TIMING["gap"] + TIMING["phi1"] + TIMING["phi2"] + \
        TIMING["readout"] / 2
    assert PLAN.read == pytest.approx(read * 1e-9)


def test_static_frames_drive_every_output_apart():
    for frame in STATICS:
        x = np.array(frame.samples)
        assert np.abs(np.concatenate([x.real, x.imag])).max() <= 0.85
        assert np.abs(np.abs(x.real) - np.abs(x.imag)).min() > 0.05
        exact = np.fft.fft(x) / 4
        assert np.abs(exact).min() >= 0.2
        turns = [lambda z: -z, np.conj, lambda z: -np.conj(z), lambda z: 1j * z, lambda z: -1j * z,
                 lambda z: 1j * np.conj(z), lambda z: -1j * np.conj(z)]
        for k in range(4):
            for turn in turns:
                assert abs(turn(exact[k]) - exact[k]) > 3 * tone.STATIC_BOUND * abs(exact[k])
            for other in range(4):
                if other != k:
                    for turn in [lambda z: z] + turns:
                        assert abs(turn(exact[other]) - exact[k]) > 3 * tone.STATIC_BOUND * abs(exact[k])


def test_charge_windows_run_from_rising_to_falling_edge_starts():
    frame = PLAN.frames[tone.ENERGY_FRAME]
    # each window starts and stops half an edge before the edge middles
    start = frame.origin - TIMING["edge"] * 1e-9 / 2
    track = TIMING["track"] * 1e-9
    windows = PLAN.charge_windows(frame)
    assert windows["vdd"] == pytest.approx((start - track, start - track + FRAME))
    # smp rises at the last track of the frame before, bot falls at its instant and rises the frame after
    assert windows["smp0"] == pytest.approx((start - track, start + EDGES["smp0"][1]))
    assert windows["smp3"] == pytest.approx((start - track, start + EDGES["smp3"][1]))
    assert windows["bot0"] == pytest.approx((start + EDGES["bot0"][0], start + EDGES["bot0"][1] + FRAME))
    assert windows["bot2"] == pytest.approx((start + EDGES["bot2"][0], start + EDGES["bot2"][1] + FRAME))
    assert windows["phi1"] == pytest.approx((start + EDGES["phi1"][0], start + EDGES["phi1"][1]))
    assert windows["phi2"] == pytest.approx((start + EDGES["phi2"][0], start + EDGES["phi2"][1]))
    assert windows["load"] == windows["phi1"]


def rc_load(times, start, width, edge, high, resistance, capacitance):
    """Source voltage and current of a trapezoid pulse into R and C, stepped finely."""
    source = np.interp(times, [0, start, start + edge, start + edge + width, start + 2 * edge + width, 1],
                       [0, 0, high, high, 0, 0])
    voltage = np.zeros_like(times)
    for step in range(1, len(times)):
        span = times[step] - times[step - 1]
        decay = math.exp(-span / (resistance * capacitance))
        voltage[step] = source[step] + (voltage[step - 1] - source[step - 1]) * decay - \
            (source[step] - source[step - 1]) * (resistance * capacitance / span) * (1 - decay)
    current = (source - voltage) / resistance
    return source, current


def test_known_load_over_its_window_gives_c_v_squared():
    # a phase source with 100 ps edges into 100 fF through 100 ohm (design review DR9)
    frame = PLAN.frames[tone.ENERGY_FRAME]
    start, stop = PLAN.charge_windows(frame)["phi1"]
    rise, fall = PLAN.span("phi1")
    times = np.linspace(start - 1e-9, start + PLAN.frame, 400001)
    source, current = rc_load(times, start, fall - rise - PLAN.edge, PLAN.edge, VDD, 100.0, 100e-15)
    inside = (times >= start) & (times <= stop)
    charge = np.trapezoid(current[inside], times[inside])
    assert VDD * charge == pytest.approx(100e-15 * VDD ** 2, rel=0.005)
    # v i over the whole cycle counts only what the resistor burns, about a fifth
    assert np.trapezoid(source * current, times) < 0.3 * 100e-15 * VDD ** 2


def expression_value(expression, time):
    """Evaluate an input expression of the deck, written as ngspice reads it, at one time."""
    text = re.sub(r"(\d)n\b", r"\1e-9", expression)

    def python(text):
        text = text.strip()
        if text.startswith("(") and text.endswith(")"):
            return python(text[1:-1])
        if not text.startswith("time < "):
            return text
        condition, rest = text.split(" ? ", 1)
        piece, rest = rest.split(" : ", 1)
        return f"(({piece}) if {condition} else ({python(rest)}))"

    return eval(python(text), {"time": time, "min": min, "max": max, "cos": math.cos, "sin": math.sin})


def test_deck_input_holds_the_plan_at_every_sampling_instant():
    real = tone.input_expression(PLAN, "real")
    imaginary = tone.input_expression(PLAN, "imag")
    for frame in PLAN.frames:
        expected = PLAN.sampled(frame, 1.0)
        for bank, instant in enumerate(PLAN.instants(frame)):
            # the sample stays put through the release of its own bank
            for time in (instant - 3e-9, instant, instant + 0.6e-9):
                if frame.kind == "tone" and time != instant:
                    continue
                found = expression_value(real, time) + 1j * expression_value(imaginary, time)
                assert found == pytest.approx(expected[bank], abs=1e-9), (str(frame), bank, time)


def test_deck_input_is_a_continuous_tone_over_the_frame():
    frame = TONES[3]
    real = tone.input_expression(PLAN, "real")
    # from the start of its tracking to 1 ns before the next frame's input takes over
    track = TIMING["track"] * 1e-9
    for time in np.linspace(frame.origin - track, frame.origin + PLAN.frame - track - 1e-9, 37):
        assert expression_value(real, time) == pytest.approx(frame.value(time).real, abs=1e-9)


def pulse_of(text, name):
    match = re.search(rf"^v{name} {name} 0 pulse\((.*)\)$", text, re.M)
    return match.group(1).split()


def test_deck_phase_pulses_follow_the_sizing():
    text = tone.deck_text(PLAN, SIZING, tone.symbol_pins())
    track, edge = TIMING["track"], TIMING["edge"]
    edges = {pin: (rise * 1e9, fall * 1e9) for pin, (rise, fall) in EDGES.items()}

    def ns(value):
        return f"{value:.6g}n"

    def pulse(levels, delay, hold):
        # delay to the start of the first edge, shifted by the track before bank 0's instant
        return [*levels, ns(track + delay - edge / 2), ns(edge), ns(edge), ns(hold), "80n"]

    # bank 0 tracks from the start until smp0 falls the release after its instant at the track time
    high, low = ("{vdd}", "0"), ("0", "{vdd}")
    assert pulse_of(text, "smp0") == pulse(high, edges["smp0"][1], 80 - (track + edges["smp0"][1]) - edge)
    assert pulse_of(text, "smp3") == pulse(high, edges["smp3"][1], 80 - (track + edges["smp3"][1]) - edge)
    # bot1 stays low from its instant until it rises again the release and grounding later
    bot1 = edges["bot1"]
    assert pulse_of(text, "bot1") == pulse(high, bot1[1], bot1[0] - bot1[1] - edge)
    for pin in ("phi1", "phi2"):
        assert pulse_of(text, pin) == pulse(low, edges[pin][0], edges[pin][1] - edges[pin][0] - edge)
    assert "xdut in_ip in_in in_qp in_qn smp0 " in text
    assert " vdd 0 dft4\n" in text


def test_committed_deck_is_the_generated_one():
    committed = tone.DECK.read_text()
    assert committed == tone.generated_deck(), \
        "blocks/dft4/benches/tone.spice is stale; make tone-bench writes it again"


def test_deck_refuses_a_symbol_without_the_operands():
    pins = tuple(pin for pin in tone.symbol_pins() if pin != "s2_qn1")
    with pytest.raises(tone.ToneError, match="missing s2_qn1"):
        tone.deck_text(PLAN, SIZING, pins)


# SNDR, reference thesis Eq. 6.22

def test_sndr_at_one_point_against_hand():
    exact = np.zeros((2, 4), dtype=complex)
    exact[:, 1] = AMPLITUDE * np.exp(1j * np.radians([22.5, 67.5]))
    error = 1e-3
    measured = exact.copy()
    measured[:, 2] += error
    # the error lies off the bin, so the fitted gain is 1: 2 A^2 over (1/4) 2 e^2
    assert tone.sndr_db(measured, exact) == pytest.approx(10 * math.log10(4 * AMPLITUDE ** 2 / error ** 2), abs=1e-9)
    assert tone.sndr_db(measured, exact) == pytest.approx(51.04, abs=0.01)
    noise = [1e-7, 2e-7, 3e-7, 4e-7]
    hand = 10 * math.log10(2 * AMPLITUDE ** 2 / ((2 * error ** 2 + 2 * sum(noise)) / 4))
    assert tone.sndr_db(measured, exact, noise) == pytest.approx(hand, abs=1e-9)


def test_third_harmonic_reads_its_sndr():
    coefficient = 2.0
    rows = operand_rows(cubic_sampler(coefficient))
    figures = tone.tone_figures(PLAN, measured_of(rows), VFS)
    # u + c u^3 on I and Q holds A (1 + 3cA^2/4) and cA^3/4 on the tone's own bin,
    # at a phase that turns by 180 degrees between the two start phases, so the
    # fitted gain takes the first and the second is all error: Eq. 6.22 reads 2F/H
    fundamental = AMPLITUDE * (1 + 0.75 * coefficient * AMPLITUDE ** 2)
    harmonic = 0.25 * coefficient * AMPLITUDE ** 3
    hand = 20 * math.log10(2 * fundamental / harmonic)
    assert hand == pytest.approx(42.40, abs=0.01)
    for index in tone.TONE_BINS:
        assert figures[f"sndr_noiseless_{index}_db"] == pytest.approx(hand, abs=0.01)
    assert figures["spur_dbc"] < -200


def test_third_harmonic_at_one_phase_would_be_absorbed():
    coefficient = 2.0
    frame = TONES[0]
    x = cubic_sampler(coefficient)(frame)
    measured = (np.fft.fft(x) / 4)[None, :]
    exact = PLAN.exact(frame, VFS)[None, :]
    assert tone.sndr_db(measured, exact) > 200


def test_pure_delay_reads_as_no_error():
    rows = operand_rows(delayed_sampler(0.1e-9))
    figures = tone.tone_figures(PLAN, measured_of(rows), VFS)
    for index in tone.TONE_BINS:
        assert figures[f"sndr_noiseless_{index}_db"] > 150
        assert figures[f"gain_{index}_1"] == pytest.approx(1.0, abs=1e-9)
    # the lag of each bin turns its gain by 2 pi f d
    assert figures["gain_3_1_deg"] == pytest.approx(-360 * 75e6 * 0.1e-9, abs=1e-6)


def test_worst_bin_and_copy_in_both_orders():
    rows = operand_rows()
    measured = measured_of(rows)
    errors = {2: 2e-3, 3: 1e-3}
    for first, second in ((2, 3), (3, 2)):
        found = {copy: values.copy() for copy, values in measured.items()}
        found[1][TONES[2].number, 0] += errors[first]
        found[2][TONES[4].number, 1] += errors[second]
        figures = tone.tone_figures(PLAN, found, VFS)
        worst = min(figures[f"sndr_noiseless_{index}_db"] for index in tone.TONE_BINS)
        assert figures["sndr_noiseless_db"] == worst
        # the error is in one of the bin's two phases: 2 A^2 over (1/4) e^2
        assert worst == pytest.approx(10 * math.log10(8 * AMPLITUDE ** 2 / max(errors.values()) ** 2), abs=1e-6)
        spur = 20 * math.log10(max(errors.values()) / AMPLITUDE)
        assert figures["spur_dbc"] == pytest.approx(spur, abs=1e-6)


# spur

def test_halved_capacitor_gives_the_predicted_spur():
    capacitances = dict(NOMINAL)
    capacitances[HALVED] = 2 * mim_capacitance(6.9, 3.45)
    figures = tone.tone_figures(PLAN, measured_of(operand_rows(capacitances=capacitances)), VFS)
    predicted = max(GRAPH.spur_dbc(capacitances, frame.index, frame.phase, copy)
                    for frame in TONES for copy in tone.COPIES)
    assert predicted == pytest.approx(-22.5, abs=0.1)
    assert figures["spur_dbc"] == pytest.approx(predicted, abs=1e-6)


def test_halved_capacitor_fails_the_static_frames():
    capacitances = dict(NOMINAL)
    capacitances[HALVED] = 2 * mim_capacitance(6.9, 3.45)
    findings, worst = tone.static_findings(PLAN, measured_of(operand_rows(capacitances=capacitances)), VFS)
    assert findings and worst > 0.15


def test_spur_picks_the_largest_off_bin_output():
    found = np.array([1e-3, 0.1, -2e-3j, 5e-4])
    assert tone.spur_dbc(found, 1) == pytest.approx(20 * math.log10(2e-3 / 0.1))
    with pytest.raises(tone.ToneError, match="leaves nothing"):
        tone.spur_dbc(np.array([1e-3, 0, 0, 0]), 1)


# static frames (SR1)

def static_measured(change=None):
    rows = operand_rows()
    measured = measured_of(rows)
    if change:
        for copy in tone.COPIES:
            measured[copy][STATICS[0].number, 2] = change(measured[copy][STATICS[0].number, 2])
    return measured


@pytest.mark.parametrize("name, change", [("negated", lambda z: -z), ("conjugated", np.conj),
                                          ("rotated", lambda z: 1j * z)])
def test_static_frames_fail_a_wrong_output(name, change):
    findings, worst = tone.static_findings(PLAN, static_measured(change), VFS)
    assert len(findings) == 2, name
    assert all(" X2:" in line and "frame 0" in line for line in findings)


def test_static_frames_pass_an_attenuation_of_three_per_cent():
    measured = {copy: 0.97 * values for copy, values in static_measured().items()}
    findings, worst = tone.static_findings(PLAN, measured, VFS)
    assert findings == []
    assert worst == pytest.approx(0.03)


def test_static_worst_in_both_orders():
    for first, second in ((0.04, 0.06), (0.06, 0.04)):
        measured = static_measured()
        measured[1][STATICS[0].number, 1] *= 1 - first
        measured[2][STATICS[1].number, 3] *= 1 - second
        findings, worst = tone.static_findings(PLAN, measured, VFS)
        assert findings == [] and worst == pytest.approx(0.06)


def test_static_bound_both_sides():
    for share, fails in ((0.099, False), (0.101, True)):
        measured = static_measured(lambda z: z * (1 - share))
        findings, _ = tone.static_findings(PLAN, measured, VFS)
        assert bool(findings) == fails, share


def test_static_wire_swap_stops_every_figure(tmp_path, capsys):
    rows = operand_rows()
    holder = GRAPH.outputs[(1, 1)].holder
    columns = {name: number for number, name in enumerate(NAMES)}
    for first, second in ((holder.re_p, holder.re_n), (holder.im_p, holder.im_n)):
        rows[:, [columns[first], columns[second]]] = rows[:, [columns[second], columns[first]]]
    folder = write_run(tmp_path / "run", rows)
    assert tone.main(["figures", str(folder)]) == 0
    out = capsys.readouterr().out
    assert "copy 1 X1" in out and "copy 2 X1" not in out
    assert " = " not in out


# energy

def test_energy_against_hand_figure():
    charges = hand_charges()
    energy, supply, phases = tone.transform_energy(charges, VDD)
    assert supply == pytest.approx(1.8 * 0.5e-12)
    assert phases == pytest.approx(1.8 * (0.05e-12 + 0.06e-12 + 4 * 0.1e-12 + 4 * 0.02e-12))
    assert energy == pytest.approx(1.8 * 1.09e-12)


def test_known_load_tolerance_both_sides():
    expected = tone.LOAD_CAPACITANCE * VDD
    for share, fails in ((0.019, False), (-0.019, False), (0.021, True), (-0.021, True), (-0.8, True)):
        _, finding = tone.load_finding(hand_charges(expected * (1 + share)), VDD)
        assert bool(finding) == fails, share


# a whole run

def test_run_prints_every_figure_with_noise(tmp_path, monkeypatch):
    noise = {index: (300e-6) ** 2 for index in range(4)}
    monkeypatch.setattr(dft4_noise, "dft4_bin_noise", lambda folder, kelvin, root=".": noise)
    folder = write_run(tmp_path / "run", operand_rows(cubic_sampler(2.0)))
    figures, notes = tone.run_figures(folder, PLAN, 298.15)
    assert notes == []
    fundamental = AMPLITUDE * (1 + 1.5 * AMPLITUDE ** 2)
    harmonic = 0.5 * AMPLITUDE ** 3
    hand = 10 * math.log10(2 * fundamental ** 2 / ((2 * harmonic ** 2 + 2 * 4 * (300e-6) ** 2) / 4))
    assert figures["sndr_db"] == pytest.approx(hand, abs=0.01)
    assert figures["sndr_noiseless_db"] > figures["sndr_db"]
    assert figures["noise_uv"] == pytest.approx(300)
    assert figures["energy_pj"] == pytest.approx(1.8 * 1.09)
    assert figures["load_fj"] == pytest.approx(figures["load_cv2_fj"])


def test_worst_bin_noise_in_either_order(tmp_path, monkeypatch):
    folder = write_run(tmp_path / "run", operand_rows())
    for order in ((1e-8, 4e-8, 2e-8, 3e-8), (4e-8, 1e-8, 3e-8, 2e-8)):
        noise = dict(enumerate(order))
        monkeypatch.setattr(dft4_noise, "dft4_bin_noise", lambda folder, kelvin, root=".": noise)
        figures, _ = tone.run_figures(folder, PLAN, 298.15)
        assert figures["noise_uv"] == pytest.approx(200)


def test_run_without_event_matrices_prints_no_sndr(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    folder = write_run(tmp_path / "run", operand_rows())
    assert tone.main(["figures", str(folder)]) == 0
    out = capsys.readouterr().out
    assert "event noise" in out and "can't be read" in out
    assert "sndr_noiseless_db = " in out
    assert "\nsndr_db = " not in out and "noise_uv = " not in out
    assert "spur_dbc = " in out and "energy_pj = " in out


def test_failing_event_noise_is_a_note(tmp_path, monkeypatch):
    def broken(folder, kelvin, root="."):
        raise dft4_noise.NoiseError("no matrix run")
    monkeypatch.setattr(dft4_noise, "dft4_bin_noise", broken)
    figures, notes = tone.run_figures(write_run(tmp_path / "run", operand_rows()), PLAN, 373.15)
    assert "sndr_db" not in figures and "noise_uv" not in figures and "no matrix run" in notes[0]


def test_broken_energy_method_prints_no_energy(tmp_path):
    folder = write_run(tmp_path / "run", operand_rows(), hand_charges(load=0.2 * tone.LOAD_CAPACITANCE * VDD))
    figures, notes = tone.run_figures(folder, PLAN)
    assert "energy_pj" not in figures
    assert any("known load" in note for note in notes)


# missing or garbled runs

def garble(folder, case):
    data = folder / tone.DATA_FILE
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
        elif case == "rows":
            lines = lines[:-1]
        elif case == "time":
            words = lines[2].split()
            words[0] = f"{float(words[0]) + 1e-9:.12e}"
            lines[2] = " ".join(words)
        data.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("case, message", [
    ("missing", "no such file"), ("empty", "empty"), ("case file", "a value is not a number"),
    ("header", "expected the columns"), ("word", "not finite"), ("short", "columns, expected"),
    ("rows", "7 rows, expected one for each of the 8"), ("time", "not the plan's")])
def test_garbled_output_fails_with_a_line(tmp_path, capsys, case, message):
    folder = write_run(tmp_path / "run", operand_rows())
    garble(folder, case)
    assert tone.main(["figures", str(folder)]) == 1
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 1 and out[0].startswith("diasc.tone: ") and message in out[0]
    assert str(folder / tone.DATA_FILE) in out[0]


@pytest.mark.parametrize("log", ["", "charge_vdd = 1e-12\n", "charge_vdd = x\n"])
def test_missing_charges_fail_with_a_line(tmp_path, capsys, log):
    folder = write_run(tmp_path / "run", operand_rows())
    (folder / "run.log").write_text(log)
    assert tone.main(["figures", str(folder)]) == 1
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 1 and "run.log" in out[0]


def test_post_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tone.main(["figures"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# the Monte Carlo deck

MC_PLAN = tone.mc_plan(SIZING)


def mc_sampler(frame):
    return MC_PLAN.sampled(frame, VFS)


def test_mc_plan_holds_each_bin_once_at_22_5_degrees():
    assert [(frame.kind, frame.index) for frame in MC_PLAN.frames] == [("tone", 1), ("tone", 2), ("tone", 3)]
    assert all(math.degrees(frame.phase) == pytest.approx(22.5) for frame in MC_PLAN.frames)
    # the same timing as the tone bench
    assert MC_PLAN.edges == PLAN.edges and MC_PLAN.origin(0) == PLAN.origin(0) and MC_PLAN.read == PLAN.read


def test_committed_mc_deck_is_the_generated_one():
    assert tone.MC_DECK.read_text() == tone.generated_mc_deck(), \
        f"{tone.MC_DECK} is stale: run {tone.MC_COMMAND}"


def test_mc_deck_holds_the_tones_and_nothing_else():
    text = tone.generated_mc_deck()
    for absent in ("meas tran", "imatrix", "vrun", "vload", "alter"):
        assert absent not in text
    real = next(line for line in text.splitlines() if line.startswith("bre "))
    assert real.count("cos(") == 3
    assert text.count("wrdata ") == 1 and tone.OPTIONS in text


def test_mc_deck_refuses_static_frames():
    with pytest.raises(tone.ToneError, match="tone frames only"):
        tone.mc_deck_text(PLAN, SIZING, tone.symbol_pins())


def test_mc_spur_of_a_halved_capacitor_against_the_flow_graph(tmp_path):
    capacitances = dict(NOMINAL)
    capacitances[HALVED] = 2 * mim_capacitance(6.9, 3.45)
    rows = operand_rows(mc_sampler, capacitances, MC_PLAN)
    figures = tone.mc_figures(write_run(tmp_path / "run", rows, plan=MC_PLAN), MC_PLAN)
    phase = math.radians(22.5)
    for index in tone.TONE_BINS:
        predicted = max(GRAPH.spur_dbc(capacitances, index, phase, copy) for copy in tone.COPIES)
        # a bin that the halved capacitor leaves clean reads rounding on both sides
        if predicted < -200:
            assert figures[f"spur_{index}_dbc"] < -200
        else:
            assert figures[f"spur_{index}_dbc"] == pytest.approx(predicted, abs=1e-6)
    assert figures["spur_dbc"] == max(figures[f"spur_{index}_dbc"] for index in tone.TONE_BINS) > -40
    assert figures["frames"] == 3


@pytest.mark.parametrize("first, second", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_mc_worst_bin_in_both_orders(tmp_path, first, second):
    rows = operand_rows(mc_sampler, None, MC_PLAN)
    # an offset on a Q+ operand of X2 copy 1 lands off the bin of the tones on bins 1 and 3
    holder = GRAPH.outputs[(2, 1)].holder
    column = NAMES.index(holder.im_p)
    rows[0, column] += first
    rows[2, column] += second
    figures = tone.mc_figures(write_run(tmp_path / "run", rows, plan=MC_PLAN), MC_PLAN)
    assert figures["spur_1_dbc"] == pytest.approx(20 * math.log10(first / AMPLITUDE), abs=1e-6)
    assert figures["spur_3_dbc"] == pytest.approx(20 * math.log10(second / AMPLITUDE), abs=1e-6)
    assert figures["spur_dbc"] == pytest.approx(20 * math.log10(max(first, second) / AMPLITUDE), abs=1e-6)


@pytest.mark.parametrize("case, message", [("missing", "no such file"), ("empty", "empty"),
                                           ("rows", "2 rows, expected one for each of the 3"),
                                           ("word", "not finite")])
def test_garbled_mc_output_fails_with_a_line(tmp_path, capsys, case, message):
    folder = write_run(tmp_path / "run", operand_rows(mc_sampler, None, MC_PLAN), plan=MC_PLAN)
    data = folder / tone.DATA_FILE
    if case == "missing":
        data.unlink()
    elif case == "empty":
        data.write_text("")
    elif case == "rows":
        data.write_text("\n".join(data.read_text().splitlines()[:-1]) + "\n")
    else:
        lines = data.read_text().splitlines()
        lines[1] = lines[1].replace(lines[1].split()[3], "inf", 1)
        data.write_text("\n".join(lines) + "\n")
    assert tone.main(["mc", str(folder)]) == 1
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 1 and out[0].startswith("diasc.tone: ") and message in out[0]


def test_mc_post_prints_the_spurs(tmp_path, capsys):
    folder = write_run(tmp_path / "run", operand_rows(mc_sampler, None, MC_PLAN), plan=MC_PLAN)
    assert tone.main(["mc", str(folder)]) == 0
    out = capsys.readouterr().out
    assert "frames = 3" in out and "spur_dbc = " in out and "sndr" not in out
