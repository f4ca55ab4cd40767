import pytest

from conftest import ROOT
from diasc import cellcheck
from diasc.noise import BOLTZMANN

STEPS = ("release_1", "release_2")


@pytest.fixture(scope="module")
def release():
    runs = [run for run in cellcheck.plan(ROOT, "sampler", ["tt"]) if run[0] in STEPS]
    rows, failures = cellcheck.execute(ROOT, runs, jobs=2)
    assert not failures, failures
    cell = runs[0][2]
    return cell, rows


def rows_of(release, kind):
    _, rows = release
    found = [row for row in rows if row.figure.endswith(kind)]
    assert len(found) == 2, f"expected one {kind} row for each release, found {len(found)}"
    return found


def test_release_integrals_match_the_capacitance_matrix(release):
    for row in rows_of(release, "integral"):
        print(row.line())
        assert row.passed, f"release event off kT g^T K g: {row.line()}"


def test_noise_analysis_reads_inside_its_bracket(release):
    for row in rows_of(release, ".noise ratio"):
        print(row.line())
        assert row.passed, f".noise of a release event outside its bracket: {row.line()}"


def test_each_release_is_about_half_of_kt_over_c(release):
    # one copy of two units: kT/2C for each release, within a few per cent for
    # the switches' own capacitance, and far from a factor of 2
    cell, _ = release
    copy = cellcheck._mim(cell, "a")
    half = BOLTZMANN * cell.kelvin / (2 * copy) * 1e12
    for row in rows_of(release, "integral"):
        assert row.predicted == pytest.approx(half, rel=0.05)
        assert row.simulated == pytest.approx(half, rel=0.05)
