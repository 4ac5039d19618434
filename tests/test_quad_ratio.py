# ==============================================================================
# test_quad_ratio.py   f0 to Q quad conductance ratio
# ==============================================================================

import math

import pytest

from conftest import ROOT
from lanbiquad import design
from review_sim import run_deck

CASES = ROOT / "tests" / "cases" / "ratio"
TARGET = ROOT / "design" / "biquad.toml"
CELLS = design.QUAD_CELLS
CORNERS = ("tt", "ss", "ff")
TOLERANCE = 0.01

# VC1 - VC2 of each point, keyed by the deck's figure suffix
POINTS = {"500mv": 0.5, "1000mv": 1.0}
FIGURES = (
    "vcm_v", "vc2_v",
    *(f"{name}_{point}" for point in POINTS for name in ("vc1_v", "g_f0_us", "g_q_us")),
)


def ratio_error(g_f0, g_q, expected):
    """Relative error of g_f0/g_q against the expected ratio."""
    for name, value in (("g_f0", g_f0), ("g_q", g_q), ("expected", expected)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{name} is not a number: {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return g_f0 / g_q / expected - 1


def ratio_within(g_f0, g_q, expected):
    return abs(ratio_error(g_f0, g_q, expected)) <= TOLERANCE


@pytest.fixture(scope="module")
def point():
    return design.design_point(design.load_target(TARGET))


@pytest.fixture(scope="module")
def expected(point):
    return design.quad_ratio(point, CELLS[0]) / design.quad_ratio(point, CELLS[1])


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    includes = [CASES / "ratio.inc", *(ROOT / "cells" / f"{cell}.spice" for cell in CELLS)]
    return {
        corner: run_deck(
            CASES / f"ratio_{corner}.sp", tmp_path_factory.mktemp(f"ratio_{corner}"),
            includes, FIGURES)
        for corner in CORNERS
    }


# ------------------------------------------------------------------------------
# Netlist ratio
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_deck_bias_is_design_bias(runs, point, corner):
    figures = runs[corner]
    assert figures["vcm_v"] == pytest.approx(point["bias"]["vcm_v"], abs=1e-9)
    assert figures["vc2_v"] == pytest.approx(point["bias"]["vc2_v"], abs=1e-9)
    for suffix, overdrive in POINTS.items():
        assert figures[f"vc1_v_{suffix}"] - figures["vc2_v"] == pytest.approx(overdrive, abs=1e-9)


@pytest.mark.parametrize("suffix", POINTS)
@pytest.mark.parametrize("corner", CORNERS)
def test_conductance_ratio_is_unit_ratio(runs, expected, corner, suffix):
    g_f0 = runs[corner][f"g_f0_us_{suffix}"]
    g_q = runs[corner][f"g_q_us_{suffix}"]
    error = ratio_error(g_f0, g_q, expected)
    assert ratio_within(g_f0, g_q, expected), (
        f"{corner}, VC1 - VC2 = {POINTS[suffix]} V: G_f0/G_q = {g_f0 / g_q:.5f}, "
        f"expected {expected:.5f} ({error:+.3%})")


# ------------------------------------------------------------------------------
# Ratio check
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("scale", (1.0101, 0.9899))
def test_ratio_just_past_limit_is_flagged(scale):
    assert not ratio_within(260.0 * scale, 26.0, 10.0)


@pytest.mark.parametrize("scale", (1.0099, 0.9901))
def test_ratio_just_inside_limit_passes(scale):
    assert ratio_within(260.0 * scale, 26.0, 10.0)


@pytest.mark.parametrize("values", [
    (0.0, 26.0, 10.0), (260.0, 0.0, 10.0), (260.0, 26.0, 0.0),
    (-260.0, 26.0, 10.0), (260.0, -26.0, 10.0), (260.0, 26.0, -10.0),
    (None, 26.0, 10.0), (260.0, None, 10.0), (260.0, 26.0, None),
    ("260", 26.0, 10.0), (math.nan, 26.0, 10.0), (260.0, math.inf, 10.0),
])
def test_ratio_bad_input_fails(values):
    with pytest.raises(ValueError):
        ratio_error(*values)
