import math
import re

import pytest

from conftest import ROOT
from diasc import cellcheck
from diasc.check import NOISE_TOLERANCE, relative_row
from diasc.noise import copy_difference_variance, share_processing_noise
from diasc.sim import run_bench

FIGURES = ("diff_noise_uv", "diff_nyquist_uv")
DECK = ROOT / "blocks" / "dft4" / "benches" / "share2_noise.spice"


def share2(corner):
    return cellcheck.Cell(ROOT, "share2", corner, cellcheck.corner_settings(ROOT)[corner])


def test_bias_corner_three_decades_under_sweep():
    deck = DECK.read_text()
    bias = re.search(r"^\.param rbias = (\S+)$", deck, re.M)
    sweep = re.search(r"^noise v\(a,b\) itest dec \d+ (\S+) (\S+)$", deck, re.M)
    assert bias and sweep, f"{DECK}: bias resistor or noise sweep not found"
    # the least capacitance of the three corners gives the highest corner
    least = min(share2(corner).capacitance("a") for corner in ("tt", "ss", "ff"))
    corner_hz = 1 / (2 * math.pi * float(bias.group(1)) * least)
    assert float(sweep.group(1)) / corner_hz >= 1e3


@pytest.fixture(scope="module")
def bench():
    cell = share2("tt")
    variance, correlation = share_processing_noise(cell.capacitance("a"), cell.kelvin)
    predicted = copy_difference_variance(variance, correlation)
    figures = run_bench(ROOT, "signoff/dft4.toml", "share2_noise", "tt", FIGURES)
    return cell, predicted, figures


def held(bench, figure):
    cell, predicted, figures = bench
    row = relative_row(cell, "share2_noise", "tt", figure, "V^2", predicted, (figures[figure] * 1e-6) ** 2,
                       NOISE_TOLERANCE)
    print(row.line())
    return row


def test_equilibrium_noise_matches_share_model(bench):
    row = held(bench, "diff_nyquist_uv")
    assert row.passed, f"copy difference off the share noise model: {row.line()}"


# the kit's BSIM4 models use tnoiMod = 1, whose drain noise at V_DS = 0 is
# 4kT g_ds (1 - theta^2) with theta from RNOIB and TNOIB, so .noise of a closed
# switch reads about 20 % under the equilibrium value of the same network
@pytest.mark.xfail(strict=True, reason="kit noise model reads low at V_DS = 0")
def test_noise_analysis_matches_share_model(bench):
    row = held(bench, "diff_noise_uv")
    assert row.passed, f"copy difference off the share noise model: {row.line()}"


def test_noise_analysis_lies_under_equilibrium(bench):
    # tnoiMod = 1 only takes noise out; the band holds the 0.80 read at tt and
    # still fails a figure that is off by a factor of 2 in either sense
    _, _, figures = bench
    ratio = (figures["diff_noise_uv"] / figures["diff_nyquist_uv"]) ** 2
    assert 0.7 <= ratio <= 1.0, f".noise reads {ratio:.3f} of the equilibrium noise"
