import pytest

from diasc.corners import WORST, CornerError, worst_corner, worst_corners

CORNERS = ("tt", "ss", "ff")


@pytest.mark.parametrize("figure, low, high", [
    ("sndr_db", 41.0, 47.0),
    ("spur_dbc", -52.0, -38.0),
    ("noise_uv", 290.0, 331.0),
    ("error_pct", 0.08, 0.19),
    ("energy_pj", 5.1, 7.7),
])
@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_worst_of_unequal_values_in_both_orders(figure, low, high, order):
    first, second = (low, high) if order == "low_first" else (high, low)
    values = {"tt": 0.5 * (low + high), "ss": first, "ff": second}
    expected = low if WORST[figure] == "least" else high
    corner, value = worst_corner(figure, values, CORNERS)
    assert value == expected, f"{figure}: worst corner pick returned {value}, not {expected}"
    assert corner == ("ss" if first == expected else "ff")


def test_least_sndr_and_greatest_spur():
    results = {"tt": {"sndr_db": 45.0, "spur_dbc": -45.0},
               "ss": {"sndr_db": 41.5, "spur_dbc": -47.0},
               "ff": {"sndr_db": 44.0, "spur_dbc": -39.5}}
    table = worst_corners(results, CORNERS)
    assert table["sndr_db"] == ("ss", 41.5)
    assert table["spur_dbc"] == ("ff", -39.5)


def test_tie_goes_to_the_first_listed_corner():
    values = {"ff": 0.15, "tt": 0.12, "ss": 0.15}
    assert worst_corner("error_pct", values, CORNERS) == ("ss", 0.15)
    assert worst_corner("error_pct", values, ("ff", "ss", "tt")) == ("ff", 0.15)


def test_missing_corner_fails():
    with pytest.raises(CornerError, match="no value at corner ff"):
        worst_corner("noise_uv", {"tt": 300.0, "ss": 320.0}, CORNERS)
    with pytest.raises(CornerError, match="no value at corner ss"):
        worst_corners({"tt": {"noise_uv": 300.0}, "ff": {"noise_uv": 280.0}}, CORNERS)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "320", None, True])
def test_garbled_value_fails(value):
    with pytest.raises(CornerError, match="not a finite number"):
        worst_corner("noise_uv", {"tt": 300.0, "ss": value, "ff": 280.0}, CORNERS)


def test_unknown_figure_and_empty_input_fail():
    with pytest.raises(CornerError, match="no worst direction"):
        worst_corner("nokit_db", {"tt": 1.0}, ("tt",))
    with pytest.raises(CornerError, match="no corners"):
        worst_corner("noise_uv", {"tt": 1.0}, ())
    with pytest.raises(CornerError, match="no figures"):
        worst_corners({"tt": {}}, CORNERS)
