import os
import subprocess
import sys
from types import SimpleNamespace

import pytest

from conftest import ROOT, fake_signoff
from diasc import cellcheck, check
from diasc.netlist import NetlistError, read_cell

TT = SimpleNamespace(name="share2", corner="tt")


def relative(simulated, tolerance, predicted=1.0):
    return check.relative_row(TT, "bench", "run", "figure", "u", predicted, simulated, tolerance)


# tolerances, a case just inside and just past each edge in both directions

@pytest.mark.parametrize("tolerance", [check.NOISE_TOLERANCE, check.TRNOISE_TOLERANCE, check.SETTLING_TOLERANCE])
@pytest.mark.parametrize("sense", [1, -1])
def test_relative_tolerance_edges(tolerance, sense):
    assert relative(1 + sense * (tolerance - 1e-4), tolerance).passed
    assert not relative(1 + sense * (tolerance + 1e-4), tolerance).passed


def test_tolerance_is_relative_to_the_prediction():
    # 4.0 against 3.8 is 5 % of the prediction and 5.3 % of the simulated value
    assert relative(3.8001, check.NOISE_TOLERANCE, predicted=4.0).passed
    assert not relative(3.0, check.NOISE_TOLERANCE, predicted=4.0).passed
    assert "FAIL" in relative(3.0, check.NOISE_TOLERANCE, predicted=4.0).line()


def test_tolerances_are_the_stated_ones():
    assert (check.NOISE_TOLERANCE, check.TRNOISE_TOLERANCE, check.SETTLING_TOLERANCE) == (0.05, 0.15, 0.25)
    assert (check.FEEDTHROUGH_TOLERANCE, check.FEEDTHROUGH_FLOOR_MV) == (0.20, 0.1)


@pytest.mark.parametrize("predicted, simulated, passed", [
    # 20 % of 2 mV is 0.4 mV, wider than the floor
    (2.0, 2.3999, True), (2.0, 2.4001, False), (2.0, 1.6001, True), (2.0, 1.5999, False),
    (-2.0, -2.3999, True), (-2.0, -2.4001, False),
    # 20 % of 0.2 mV is under the floor, so 0.1 mV holds
    (0.2, 0.2999, True), (0.2, 0.3001, False), (0.2, 0.1001, True), (0.2, 0.0999, False),
    (0.0, 0.0999, True), (0.0, -0.1001, False),
])
def test_feedthrough_edges(predicted, simulated, passed):
    row = check.feedthrough_row(TT, "feedthrough", "run", "residual", predicted, simulated)
    assert row.passed is passed


@pytest.mark.parametrize("predicted, simulated, tolerance", [
    (0.0, 1.0, 0.15), (-1.0, 1.0, 0.15), (1.0, float("nan"), 0.15), (float("inf"), 1.0, 0.15),
    (1.0, 1.0, 0.0), (1.0, 1.0, 1.0),
])
def test_bad_rows_refused(predicted, simulated, tolerance):
    with pytest.raises(ValueError):
        check.relative_row(TT, "bench", "run", "figure", "u", predicted, simulated, tolerance)


def test_worst_row_in_both_orders():
    near, far, failing = relative(1.05, 0.15), relative(0.88, 0.15), relative(1.2, 0.15)
    assert check.worst([near, far]) is far
    assert check.worst([far, near]) is far
    assert check.worst([near, failing, far]) is failing
    assert check.worst([failing, near, far]) is failing
    # equal margins keep the first
    twin = relative(1.05, 0.15)
    assert check.worst([near, twin]) is near
    with pytest.raises(ValueError):
        check.worst([])


# sizes from the netlists

def test_sizes_read_from_the_netlists():
    share2u = read_cell(ROOT / "build" / "netlist" / "share2u.spice")
    assert share2u.capacitance("b") == pytest.approx(2 * share2u.capacitance("a"))
    assert (share2u.switch("a", "b").wn, share2u.switch("a", "b").wp) == (1.0, 2.0)
    sharemul = read_cell(ROOT / "build" / "netlist" / "sharemul.spice")
    assert sharemul.capacitance("s") == pytest.approx(sharemul.capacitance("a"))
    assert sharemul.switch("s", "vr").gates == ("rst", "rstb")


NETLIST = """\
.subckt pair a b phi vdd vss
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=6.55 L=6.55 MF=1 m=1
XC2 b vss sky130_fd_pr__cap_mim_m3_1 W=6.55 L=6.55 MF=2 m=1
XM1 a phi b vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ mult=1 m=1
XM2 b phib a vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "pair.spice"
    path.write_text(text)
    return path


def test_netlist_reader_counts_multipliers(tmp_path):
    cell = read_cell(write(tmp_path, NETLIST))
    assert cell.capacitance("b") == pytest.approx(2 * cell.capacitance("a"))
    assert cell.switch("b", "a").wp == 2.0


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "expected exactly one subcircuit"),
    (lambda text: text.replace(".ends\n", ""), "has no .ends"),
    (lambda text: text.replace("W=2", "W=2x"), "W='2x' is not a number"),
    (lambda text: text.replace("L=0.15 W=1", "W=1"), "has no L="),
    (lambda text: text.replace("XC1", "R1 a vss 1k\nXC1"), "is not a subcircuit call"),
    (lambda text: text.replace("sky130_fd_pr__pfet_01v8", "nokit_pfet"), "nokit_pfet"),
])
def test_garbled_netlist_fails_with_its_line(tmp_path, change, message):
    path = write(tmp_path, change(NETLIST))
    with pytest.raises(NetlistError, match=message):
        cell = read_cell(path)
        cell.switch("a", "b")


def test_missing_switch_and_capacitor_fail(tmp_path):
    cell = read_cell(write(tmp_path, NETLIST))
    with pytest.raises(NetlistError, match="no transmission gate"):
        cell.switch("a", "vdd")
    with pytest.raises(NetlistError, match="no capacitor on net 'phi'"):
        cell.capacitance("phi")


def test_missing_netlist_says_how_to_make_it(tmp_path):
    with pytest.raises(NetlistError, match="run make netlists"):
        read_cell(tmp_path / "none.spice")


# a cell built of subcells reads as its devices

NESTED = """\
.subckt top a b phi vdd vss w=1 cl=6.55
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=6.55 L='cl' MF=1 m=1
XC2 b vss sky130_fd_pr__cap_mim_m3_1 W=6.55 L=6.55 MF=1 m=1
x1 a b phi phib vdd vss gate wn='w' wp=3
x2 phi phib vdd vss inverter
.ends
.subckt gate a b phi phib vdd vss wn=0.42 wp=0.84
XM1 a phi b vss sky130_fd_pr__nfet_01v8 L=0.15 W='wn' nf=1 m=1
XM2 b phib a vdd sky130_fd_pr__pfet_01v8 L=0.15 W='wp' nf=1 m=1
.ends
.subckt inverter in out vdd vss
XM1 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XM2 out in inner vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XM3 inner in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
.ends
"""


def test_subcells_are_flattened_with_their_parameters(tmp_path):
    cell = read_cell(write(tmp_path, NESTED), "top", {"w": 2, "cl": 3})
    switch = cell.switch("a", "b")
    assert (switch.wn, switch.wp, switch.gates) == (2.0, 3.0, ("phi", "phib"))
    assert cell.capacitance("a") == pytest.approx(cell.capacitance("b") * 3 / 6.55, rel=0.05)
    names = {one.name: (one.drain, one.gate, one.source) for one in cell.transistors}
    assert names["x1.xm1"] == ("a", "phi", "b")
    assert names["x2.xm2"] == ("phib", "phi", "x2.inner")
    assert names["x2.xm3"] == ("x2.inner", "phi", "vss")


def test_a_subcell_defaults_where_the_call_is_silent(tmp_path):
    cell = read_cell(write(tmp_path, NESTED.replace(" wn='w' wp=3", "")), "top")
    assert (cell.switch("a", "b").wn, cell.switch("a", "b").wp) == (0.42, 0.84)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("wn='w'", "wn='width'"), "wn='width' names no parameter of its caller"),
    (lambda text: text.replace("wp=3", "wp=3x"), "wp='3x' is neither a number nor a parameter"),
    (lambda text: text.replace("wp=3", "wq=3"), "sets wq, which gate does not take"),
    (lambda text: text.replace("x2 phi phib vdd vss inverter", "x2 phi phib vdd inverter"),
     "x2 gives 3 nets to inverter, which has 4 ports"),
    (lambda text: text.replace("XM3 inner in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1",
                               "x9 in out vdd vss inverter"), "inverter calls itself"),
])
def test_a_garbled_subcell_call_fails_with_its_line(tmp_path, change, message):
    with pytest.raises(NetlistError, match=message):
        read_cell(write(tmp_path, change(NESTED)), "top")


def test_several_subcircuits_need_a_name(tmp_path):
    with pytest.raises(NetlistError, match="expected exactly one subcircuit, found top, gate, inverter"):
        read_cell(write(tmp_path, NESTED))


# the edge charge against a hand figure: Eq. 4.2 with C_ov equal on both sides
# leaves -q/6C on C and +q/12C on 2C for an edge charge q per terminal pair

def test_unequal_share_residual_by_hand():
    cell = cellcheck.Cell(ROOT, "share2u", "tt", cellcheck.corner_settings(ROOT)["tt"])
    switch = cell.switch("a", "b")
    overlap = cell.overlap(switch, 0.5)
    charge = 2 * overlap * cell.vdd
    capacitance = cell.capacitance("a")
    rows = cellcheck.feedthrough_rows(cell, {
        "before_un1a": 0.5, "before_un2a": 0.9, "before_un3a": 1.3,
        **{f"residual_mv_un{index}{node}": 0.0 for index in (1, 2, 3) for node in "ab"}}, "run")
    assert rows[0].predicted == pytest.approx(-charge / (6 * capacitance) * 1e3, rel=0.01)
    assert rows[1].predicted == pytest.approx(charge / (12 * capacitance) * 1e3, rel=0.01)
    # the nfet leads at 0.5 V, so the edge puts positive charge on the operands
    assert 0.5e-15 < charge < 2e-15


# runs that give no figures

@pytest.mark.parametrize("content, message", [
    (None, "no simulation log"),
    ("", "the simulation log is empty"),
    ("before_un1a = 0.5\nresidual_mv_un1a = 0.1x\n", "is not a number"),
    ("before_un1a = 0.5\n", "no value printed for"),
    ("Error: no such vector\n", "ngspice failed"),
])
def test_unreadable_run_fails_with_a_line(tmp_path, monkeypatch, content, message):
    monkeypatch.setenv("PATH", fake_signoff(tmp_path, content))
    runs = cellcheck.plan(ROOT, "share2u", ["tt"])
    rows, failures = cellcheck.execute(tmp_path, runs, jobs=1)
    assert rows == []
    assert len(failures) == 1
    assert failures[0].startswith("share2u feedthrough at tt: ")
    assert message in failures[0]


def test_command_exits_non_zero_on_an_unreadable_run(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "dft4.limits.toml").write_text((ROOT / "signoff" / "dft4.limits.toml").read_text())
    # the fake run writes under build/check, so only the netlists are linked
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "netlist").symlink_to(ROOT / "build" / "netlist")
    (tmp_path / "blocks").symlink_to(ROOT / "blocks")
    env = dict(os.environ, PATH=fake_signoff(tmp_path, ""))
    result = subprocess.run([sys.executable, "-m", "diasc", "check", "share2u", "--corners", "tt",
                             "--root", str(tmp_path)], capture_output=True, text=True, env=env, timeout=60)
    assert result.returncode == 1
    assert "could not be read: share2u feedthrough at tt:" in result.stdout
    assert "0 figures, 0 pass, 0 fail, 1 runs could not be read" in result.stdout


# bad input

def diasc(*words):
    return subprocess.run([sys.executable, "-m", "diasc", *words], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


@pytest.mark.parametrize("words, code, message", [
    (("check", "nokit"), 2, "no checks for cell 'nokit'"),
    (("check", "share2u", "--corners", "tt,nokit"), 2, "corner nokit is not in signoff/dft4.limits.toml"),
    (("check", "share2u", "--corners", ","), 2, "corner (none)"),
    (("check", "share2u", "--seed", "7"), 2, "--seed draws mismatch samples and needs --mc"),
    (("check", "share2u", "--mc", "0"), 2, "must be at least 1"),
])
def test_bad_input_gets_one_line(words, code, message):
    result = diasc(*words)
    assert result.returncode == code
    assert message in result.stderr
    assert result.stdout == ""


def test_deck_parameters_read_the_settling_levels():
    found = cellcheck.deck_parameters(ROOT / "blocks" / "dft4" / "benches" / "settling.spice")
    assert found["fs"] == 0.4
    assert [found[f"level{index}"] for index in range(1, 6)] == [0.3, 0.55, 0.8, 1.05, 1.3]


def test_missing_settling_level_fails(tmp_path):
    benches = tmp_path / "blocks" / "dft4" / "benches"
    benches.mkdir(parents=True)
    deck = (ROOT / "blocks" / "dft4" / "benches" / "settling.spice").read_text()
    (benches / "settling.spice").write_text(deck.replace(".param level4 = 1.05\n", ""))
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "netlist").symlink_to(ROOT / "build" / "netlist")
    cell = cellcheck.Cell(tmp_path, "share2", "ss", cellcheck.corner_settings(ROOT)["ss"])
    with pytest.raises(cellcheck.CheckError, match="no .param level4"):
        cellcheck.settling_setup(cell)
