import math
import re
from types import SimpleNamespace

import numpy
import pytest

from conftest import ROOT, fake_signoff
from diasc import cellcheck, check, events
from diasc.events import Event, EventError, Network
from diasc.figures import FigureError, read_figures
from diasc.sizing import load_sizing
from diasc.noise import BOLTZMANN

KELVIN = 298.15
KT = BOLTZMANN * KELVIN
FF = 1e-15
CASE = ROOT / "tests" / "cases" / "events" / "release_2_tt.log"


# a sampler by hand: copies a and b of one unit each on a shared bottom
# plate, every node with a parasitic to ground, each switch a conductance

def sampler(unit=200 * FF, parasitic=2 * FF, top=1e-3, bottom=2e-3, leak=1e-12):
    nodes = ("a", "b", "bottom")
    capacitance = numpy.array([[unit + parasitic, 0, -unit], [0, unit + parasitic, -unit],
                               [-unit, -unit, 2 * unit + parasitic]])

    def state(name, tops, bottoms):
        conductance = numpy.diag([top if tops else leak, top if tops else leak, bottom if bottoms else leak])
        return Network(name, nodes, capacitance, conductance)

    return ([state("track", True, True), state("between", True, False), state("open", False, False)],
            state("hold", False, True))


def sampler_events(**sizes):
    states, hold = sampler(**sizes)
    return events.release_events(states, hold, "a", KELVIN)


# the covariance of what an event freezes

def test_conditional_covariance_of_design_review_cr1():
    # top plate 200 fF, -180 fF to a floating bottom plate of 370 fF
    capacitance = numpy.array([[200, -180], [-180, 370]]) * FF
    found = events.conditional_covariance(capacitance, numpy.array([[1.0, 0.0]]), numpy.array([[0.0, 1.0]]),
                                          KELVIN)
    assert found[0, 0] == pytest.approx(KT * (200 - 180 ** 2 / 370) * FF, rel=1e-12)
    assert found[0, 0] / (KT * FF) == pytest.approx(112.43, abs=0.01)
    # with nothing frozen before, the whole kT C
    alone = events.conditional_covariance(capacitance, numpy.array([[1.0, 0.0]]), numpy.zeros((0, 2)), KELVIN)
    assert alone[0, 0] == pytest.approx(KT * 200 * FF)


def test_two_releases_of_a_symmetric_sampler_by_hand():
    unit, parasitic = 200 * FF, 2 * FF
    first, second = sampler_events(unit=unit, parasitic=parasitic)
    assert first.frozen == [("bottom",)] and first.earlier == []
    assert second.frozen == [("a",), ("b",)] and second.earlier == [("bottom",)]
    # the bottom charge moves the mean of each copy by -C / C_bottom, about -1/2
    copy = unit + parasitic
    assert first.gain[0] == pytest.approx(-unit / ((2 * unit + parasitic) * copy), rel=1e-9)
    assert second.gain == pytest.approx([1 / copy, 0.0], abs=1e-3 / copy)
    assert first.variance == pytest.approx(KT * unit ** 2 / ((2 * unit + parasitic) * copy ** 2), rel=1e-9)
    assert second.variance == pytest.approx(KT * (copy - unit ** 2 / (2 * unit + parasitic)) / copy ** 2, rel=1e-9)
    # each about kT/2C, together about kT/C
    assert first.variance == pytest.approx(KT / (2 * unit), rel=0.05)
    assert second.variance == pytest.approx(KT / (2 * unit), rel=0.05)
    assert first.variance + second.variance == pytest.approx(KT / unit, rel=0.02)


def test_events_add_to_kt_over_c_as_the_parasitics_vanish():
    first, second = sampler_events(parasitic=1e-6 * FF)
    assert first.variance + second.variance == pytest.approx(KT / (200 * FF), rel=1e-6)


def test_weights_are_the_frozen_charge_in_node_voltages():
    unit, parasitic = 200 * FF, 2 * FF
    first, second = sampler_events(unit=unit, parasitic=parasitic)
    # the bottom charge is -C v_a - C v_b + (2C + p) v_bottom
    assert [first.weights[node] / first.gain[0] for node in ("a", "b", "bottom")] == pytest.approx(
        [-unit, -unit, 2 * unit + parasitic])
    assert second.weights["bottom"] == pytest.approx(-unit * second.gain[0])
    # w^T C^-1 w of the first event is g^2 C_bottom, the variance over kT
    capacitance = first.before.capacitance
    weights = numpy.array([first.weights[node] for node in first.before.nodes])
    assert KT * weights @ numpy.linalg.solve(capacitance, weights) == pytest.approx(first.variance)


# groups and conditional gains

def test_groups_of_a_hand_network():
    # x and y joined by a closed switch and to no source, z held through a
    # switch, w alone on its capacitor
    nodes = ("x", "y", "z", "w")
    capacitance = numpy.array([[3, -1, 0, -0.5], [-1, 4, -1, 0], [0, -1, 5, 0], [-0.5, 0, 0, 2]]) * 100 * FF
    conductance = numpy.zeros((4, 4))
    conductance[0, 0] = conductance[1, 1] = 1e-3
    conductance[0, 1] = conductance[1, 0] = -1e-3
    conductance[2, 2] = 1e-3
    hand = Network("hand", nodes, capacitance, conductance)
    assert hand.floating_groups() == [("x", "y"), ("w",)]

    # the charge of x and y together given that of w: (C_xw + C_yw) / C_ww
    frozen = events.indicator(nodes, [("x", "y")])
    earlier = events.indicator(nodes, [("w",)])
    assert events.conditional_gain(capacitance, frozen, earlier)[0, 0] == pytest.approx(-0.5 / 2)
    # and its conditional variance kT (C_xx + 2 C_xy + C_yy - (C_xw + C_yw)^2 / C_ww)
    covariance = events.conditional_covariance(capacitance, frozen, earlier, KELVIN)
    assert covariance[0, 0] == pytest.approx(KT * (3 - 2 + 4 - 0.25 / 2) * 100 * FF)


def test_a_leak_far_under_a_microsecond_still_floats():
    states, _ = sampler(leak=1e-12)
    assert states[1].floating_groups() == [("bottom",)]
    # 400 fF over 1 us is 4e-7 S, and a conductance above it joins the node to its source
    states, _ = sampler(leak=5e-7)
    assert states[1].floating_groups() == []


def test_a_switch_that_does_not_conduct_fails():
    states, hold = sampler()
    track, between, opened = states
    dead = Network("track", track.nodes, track.capacitance, between.conductance)
    with pytest.raises(EventError, match="bottom floats before any opening freezes it"):
        events.release_events([dead, between, opened], hold, "a", KELVIN)
    with pytest.raises(EventError, match="freezes no node group"):
        events.release_events([track, track, opened], hold, "a", KELVIN)


def test_an_output_that_does_not_float_in_the_hold_fails():
    states, hold = sampler()
    with pytest.raises(EventError, match="does not float in the hold"):
        events.release_events(states, states[0], "a", KELVIN)


# the band

def band_network(lowest, highest, floating=None):
    capacitance = numpy.diag([100 * FF, 100 * FF, 400 * FF])
    rates = [lowest, highest, floating or lowest]
    conductance = numpy.diag([2 * math.pi * rate * 100 * FF for rate in rates[:2]]
                             + [2 * math.pi * rates[2] * 400 * FF])
    return Network("band", ("p", "q", "f"), capacitance, conductance)


def test_band_runs_from_300_under_the_lowest_pole_to_three_over_the_highest():
    event = Event(1, band_network(3e8, 2e10, 5e8), [("p",)], [], numpy.ones(1), numpy.eye(1), KELVIN)
    assert event.band() == pytest.approx((3e8 / 300, 2e10 * 3))
    assert (events.BAND_FACTOR, events.TAIL_FACTOR, events.BIAS_DECADES) == (300.0, 3.0, 3.0)


@pytest.mark.parametrize("floating, passes", [(0.999e3, True), (1.001e3, False), (1.0, True)])
def test_floating_pole_three_decades_under_the_start(floating, passes):
    # the band starts at 3e8 / 300 = 1 MHz, so the floating pole may reach 1 kHz
    event = Event(2, band_network(3e8, 2e10, floating), [("p",)], [("f",)], numpy.ones(1), numpy.eye(1), KELVIN)
    if passes:
        assert event.band() == pytest.approx((1e6, 6e10))
    else:
        with pytest.raises(EventError, match="less than 3 decades under the band's start"):
            event.band()


# the two checks of every event

def row(predicted, simulated, tolerance):
    cell = SimpleNamespace(name="sampler", corner="tt")
    return check.relative_row(cell, "release_noise", "run", "integral", "uV^2", predicted, simulated, tolerance)


@pytest.mark.parametrize("sense", [1, -1])
def test_event_check_edges(sense):
    tolerance = check.EVENT_TOLERANCE
    assert tolerance == 0.02
    assert row(1.0, 1 + sense * (tolerance - 1e-4), tolerance).passed
    assert not row(1.0, 1 + sense * (tolerance + 1e-4), tolerance).passed


def test_sampler_trnoise_tolerance_edges():
    tolerance = check.SAMPLER_TRNOISE_TOLERANCE
    assert tolerance == 0.15
    for sense in (1, -1):
        assert row(1.0, 1 + sense * (tolerance - 1e-4), tolerance).passed
        assert not row(1.0, 1 + sense * (tolerance + 1e-4), tolerance).passed


@pytest.mark.parametrize("ratio, passed", [(0.7001, True), (0.6999, False), (0.9999, True), (1.0001, False),
                                           (0.7, True), (1.0, True), (0.35, False), (2.0, False)])
def test_noise_ratio_bracket_edges(ratio, passed):
    cell = SimpleNamespace(name="sampler", corner="tt")
    found = check.bracket_row(cell, "release_noise", "run", ".noise ratio", ratio, check.NOISE_RATIO_BRACKET)
    assert check.NOISE_RATIO_BRACKET == (0.7, 1.0)
    assert found.passed is passed
    assert found.rule == "0.7 to 1"


@pytest.mark.parametrize("value, bracket", [(float("nan"), (0.7, 1.0)), (0.8, (1.0, 0.7)), (0.8, (-0.1, 1.0))])
def test_bad_bracket_rows_refused(value, bracket):
    with pytest.raises(ValueError):
        check.bracket_row(SimpleNamespace(name="sampler", corner="tt"), "b", "r", "f", value, bracket)


def test_weights_on_the_frozen_nodes_alone_miss_the_check():
    # design review CR1: the top node alone reads the sampler's top-plate
    # release far from kT g^T K g. The integral of any weight is kT w^T C^-1 w
    # less the modes of the floating groups, whose voltages are S_A^T x.
    _, second = sampler_events()
    capacitance = second.before.capacitance
    floating = events.indicator(second.before.nodes, second.earlier)
    free = numpy.linalg.inv(capacitance) - floating.T @ numpy.linalg.inv(floating @ capacitance @ floating.T) @ floating

    def integral(weights):
        return KT * weights @ free @ weights

    right = numpy.array([second.weights[node] for node in second.before.nodes])
    assert integral(right) == pytest.approx(second.variance, rel=1e-9)
    frozen_only = second.rows.T @ second.gain
    assert not row(second.variance, integral(frozen_only), check.EVENT_TOLERANCE).passed


# matrices from a bench run

def test_capacitance_from_the_impedance_at_any_frequency():
    states, _ = sampler()
    track = states[0]
    for frequency in (1e6, 1e7, 1e9):
        admittance = track.conductance + 2j * math.pi * frequency * track.capacitance
        found = events.network("track", track.nodes, numpy.linalg.inv(admittance), frequency)
        assert found.capacitance == pytest.approx(track.capacitance, rel=1e-9, abs=1e-25)
        assert found.conductance == pytest.approx(track.conductance, rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("shift, agrees", [(0.999e-3, True), (1.001e-3, False), (-1.001e-3, False)])
def test_two_matrix_frequencies_must_agree(shift, agrees):
    states, _ = sampler()
    track = states[0]
    largest = numpy.max(numpy.diag(track.capacitance))
    moved = track.capacitance.copy()
    moved[0, 1] += shift * largest
    other = Network("track", track.nodes, moved, track.conductance)
    if agrees:
        events.same_capacitance(track, other)
    else:
        with pytest.raises(EventError, match="moves by"):
            events.same_capacitance(track, other)


@pytest.mark.parametrize("impedance, frequency, message", [
    (numpy.eye(2), 1e7, "shape"),
    (numpy.full((3, 3), numpy.nan), 1e7, "not finite"),
    (numpy.ones((3, 3)), 1e7, "singular"),
    (numpy.eye(3), 1e7, "has no capacitance"),
    (numpy.eye(3) * -1j, 0.0, "frequency must be positive"),
])
def test_bad_impedance_matrices_fail(impedance, frequency, message):
    with pytest.raises(EventError, match=message):
        events.network("track", ("a", "b", "bottom"), impedance, frequency)


def test_weights_on_a_missing_node_fail():
    with pytest.raises(EventError, match="node 'spare' is not among a, b, bottom"):
        events.indicator(("a", "b", "bottom"), [("a", "spare")])
    states, hold = sampler()
    with pytest.raises(EventError, match="state hold has nodes a, b"):
        events.release_events(states, Network("hold", ("a", "b"), numpy.eye(2), numpy.eye(2)), "a", KELVIN)


# the recorded run of event 2 at tt

def case_parameters():
    header = CASE.read_text().splitlines()[0]
    return {key: float(value) for key, value in re.findall(r"--at (\w+)=(\S+)", header)}


def case_cell(root=ROOT):
    cell = cellcheck.SamplerCell(root, "sampler", "tt", cellcheck.corner_settings(ROOT)["tt"])
    cell.passed[2] = case_parameters()
    return cell


def case_figures(path=CASE):
    return read_figures(path, ["event_uv", "noise_uv"] + cellcheck._matrix_names())


def test_recorded_release_passes_both_checks():
    cell = case_cell()
    rows = cellcheck._release_rows(2)(cell, case_figures(), "case")
    assert [found.passed for found in rows] == [True, True]
    integral, ratio = rows
    assert integral.predicted * 1e-12 == pytest.approx(KT / (2 * 198.8 * FF), rel=0.03)
    assert 0.7 < ratio.simulated < 1.0
    # the weights that the run was given are C_F^T g of its own matrices
    found = cellcheck._release_events(cell, case_figures())[1]
    assert found.band() == pytest.approx((case_parameters()["start"], case_parameters()["stop"]), rel=1e-5)


def test_stale_weights_fail():
    cell = case_cell()
    cell.passed[2]["w_bottom"] *= 1.001
    with pytest.raises(cellcheck.CheckError, match="weight passed on bottom"):
        cellcheck._release_rows(2)(cell, case_figures(), "case")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("z_hold_smpb2_smpb2_high_im = ", "z_hold_smpb2_smpb2_high_im = x"), "is not a number"),
    (lambda text: re.sub(r"(?m)^z_between_bottom_a_low_re = .*\n", "", text), "no value printed for"),
    (lambda text: re.sub(r"(?m)^event_uv = .*\n", "", text), "no value printed for event_uv"),
    (lambda text: text + "Error: no such vector\n", "ngspice failed"),
    (lambda text: "", "empty"),
])
def test_garbled_release_log_fails(tmp_path, change, message):
    path = tmp_path / "run.log"
    path.write_text(change(CASE.read_text()))
    with pytest.raises(FigureError, match=message):
        case_figures(path)


def test_swapped_matrix_entries_fail(tmp_path):
    # the columns of the two matrix frequencies swapped for one state: C no longer agrees
    text = CASE.read_text()
    swapped = re.sub(r"z_between_(\w+)_low_", r"z_between_\1_tmp_", text)
    swapped = re.sub(r"z_between_(\w+)_high_", r"z_between_\1_low_", swapped)
    swapped = re.sub(r"z_between_(\w+)_tmp_", r"z_between_\1_high_", swapped)
    path = tmp_path / "run.log"
    path.write_text(swapped)
    with pytest.raises(cellcheck.CheckError, match="state between"):
        cellcheck._release_events(case_cell(), case_figures(path))


def test_a_net_that_the_bench_does_not_drive_fails(tmp_path):
    netlist = (ROOT / "build" / "netlist" / "sampler.spice").read_text()
    spare = netlist.replace(".ends", "XC5 a spare sky130_fd_pr__cap_mim_m3_1 W='cw' L='cla' MF=1 m=1\n.ends", 1)
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    (tmp_path / "build" / "netlist" / "sampler.spice").write_text(spare)
    (tmp_path / "blocks").symlink_to(ROOT / "blocks")
    with pytest.raises(cellcheck.CheckError, match="net spare of sampler is neither driven"):
        cellcheck._release_events(case_cell(tmp_path), case_figures())


# a run that can't be read fails the check with its line

@pytest.mark.parametrize("content, message", [
    ("", "the simulation log is empty"),
    ("z_track_a_a_low_re = 1.0\n", "no value printed for"),
])
def test_unreadable_release_run_fails_with_a_line(tmp_path, monkeypatch, content, message):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path, content))
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "netlist").symlink_to(ROOT / "build" / "netlist")
    (tmp_path / "blocks").symlink_to(ROOT / "blocks")
    (tmp_path / "signoff").symlink_to(ROOT / "signoff")
    runs = [run for run in cellcheck.plan(tmp_path, "sampler", ["tt"]) if run[0] == "release_1"]
    rows, failures = cellcheck.execute(tmp_path, runs, jobs=1)
    assert rows == []
    assert len(failures) == 1
    assert failures[0].startswith("sampler release_1 at tt: ")
    assert message in failures[0]


def test_release_steps_refuse_mismatch_samples():
    runs = [run for run in cellcheck.plan(ROOT, "sampler", ["tt"]) if run[0] == "release_2"]
    rows, failures = cellcheck.execute(ROOT, runs, samples=3, jobs=1)
    assert rows == []
    assert failures == ["sampler release_2 at tt: takes no mismatch samples, because its weights come from "
                        "the nominal capacitance matrix"]


def test_sampler_decks_must_agree_on_sizes(tmp_path):
    benches = tmp_path / "blocks" / "dft4" / "benches"
    benches.mkdir(parents=True)
    for deck in cellcheck.SAMPLER_DECKS:
        (benches / deck).write_text((ROOT / "blocks" / "dft4" / "benches" / deck).read_text())
    trnoise = benches / "sampler_trnoise.spice"
    wb = load_sizing(ROOT / "blocks" / "dft4" / "sizing.yaml").switches["bottom"]["w"]
    assert wb != 3
    trnoise.write_text(trnoise.read_text().replace(f".param wb = {wb:g}\n", ".param wb = 3\n"))
    with pytest.raises(cellcheck.CheckError, match=f"wb = 3, expected {wb:g}"):
        cellcheck.sampler_parameters(tmp_path)
    trnoise.write_text(trnoise.read_text().replace(".param wb = 3\n", ""))
    with pytest.raises(cellcheck.CheckError, match="no .param wb"):
        cellcheck.sampler_parameters(tmp_path)


# picks of the sampler check

def test_band_takes_the_extreme_poles_in_either_order():
    forward = Event(1, band_network(3e8, 2e10, 5e8), [("p",)], [], numpy.ones(1), numpy.eye(1), KELVIN)
    backward = Event(1, band_network(2e10, 3e8, 5e8), [("p",)], [], numpy.ones(1), numpy.eye(1), KELVIN)
    assert forward.band() == pytest.approx(backward.band())
    assert forward.band() == pytest.approx((1e6, 6e10))


def sampler_cell(tmp_path, change=None):
    netlist = (ROOT / "build" / "netlist" / "sampler.spice").read_text()
    (tmp_path / "build" / "netlist").mkdir(parents=True, exist_ok=True)
    (tmp_path / "build" / "netlist" / "sampler.spice").write_text(change(netlist) if change else netlist)
    if not (tmp_path / "blocks").exists():
        (tmp_path / "blocks").symlink_to(ROOT / "blocks")
    return cellcheck.SamplerCell(tmp_path, "sampler", "tt", cellcheck.corner_settings(ROOT)["tt"])


@pytest.mark.parametrize("copy", ["XC1", "XC3"])
def test_noise_time_constants_take_the_larger_copy(tmp_path, copy):
    # one capacitor of either copy doubled by its multiplier, in both orders
    plain = sampler_cell(tmp_path)
    larger = sampler_cell(tmp_path, lambda text: re.sub(rf"(?m)^({copy} .* MF=)1 ", r"\g<1>2 ", text))
    fast, slow, _, _ = cellcheck._sampler_noise(plain, 0.7)
    wide_fast, wide_slow, _, _ = cellcheck._sampler_noise(larger, 0.7)
    assert wide_fast == pytest.approx(1.5 * fast)
    assert wide_slow == pytest.approx(1.5 * slow)


@pytest.mark.parametrize("device", ["XM1", "XM3"])
def test_noise_time_constants_take_the_weaker_top_switch(tmp_path, device):
    plain = sampler_cell(tmp_path)
    weaker = sampler_cell(tmp_path, lambda text: re.sub(rf"(?m)^({device} .* W=)'wsn'", r"\g<1>0.5", text))
    assert cellcheck._sampler_noise(weaker, 0.7)[0] > 1.3 * cellcheck._sampler_noise(plain, 0.7)[0]


def test_sampler_noise_by_hand(tmp_path):
    cell = sampler_cell(tmp_path)
    fast, slow, top, bottom = cellcheck._sampler_noise(cell, 0.7)
    copy = cellcheck._mim(cell, "a")
    sizing = load_sizing(ROOT / "blocks" / "dft4" / "sizing.yaml")
    sampling, bottom_switch = sizing.switches["sampling"], sizing.switches["bottom"]
    on = cell.table.tgate_resistance(sampling["wn"], sampling["wp"], cell.vdd, 0.7, 0.7)
    ground = 1 / cell.table.conductance("nfet_01v8", bottom_switch["w"], cell.vdd, 0, 0)
    # two units of 2 fF/um2, each side grown by 0.15 um at nominal passives
    assert copy == pytest.approx(2 * 2e-15 * (sizing.unit_width + 0.15) * (sizing.unit_length + 0.15))
    assert (fast, slow) == pytest.approx((on * copy, (ground + on / 2) * 2 * copy))
    assert (top, bottom) == pytest.approx((4 * BOLTZMANN * cell.kelvin * on, 4 * BOLTZMANN * cell.kelvin * ground))


@pytest.mark.parametrize("best", [0.5, 0.9])
def test_level_with_the_fewest_held_samples_in_either_order(tmp_path, monkeypatch, best):
    cell = sampler_cell(tmp_path)

    # the time constant grows away from the best level, so its hold shrinks
    def noise(cell, level):
        fastest = 2e-9 / (1 + 10 * abs(level - best))
        return fastest, fastest, 1e-17, 1e-17

    monkeypatch.setattr(cellcheck, "_sampler_noise", noise)
    timing = cellcheck._sampler_timing(cell)
    assert timing["vcm"] == best
    assert timing["hold"] == 100e-12
    assert timing["track"] == pytest.approx(6e-9)
    assert timing["period"] == pytest.approx(6.8e-9)


def test_no_level_fast_enough_fails(tmp_path, monkeypatch):
    cell = sampler_cell(tmp_path)
    monkeypatch.setattr(cellcheck, "_sampler_noise", lambda cell, level: (149e-12, 1e-9, 1e-17, 1e-17))
    with pytest.raises(cellcheck.CheckError, match="no level from 0.5 V to 0.9 V"):
        cellcheck._sampler_timing(cell)
    monkeypatch.setattr(cellcheck, "_sampler_noise", lambda cell, level: (151e-12, 1e-9, 1e-17, 1e-17))
    assert cellcheck._sampler_timing(cell)["hold"] <= 151e-12 / 20
