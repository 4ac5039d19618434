# ==============================================================================
# test_quad_ratio.py   f0 to Q quad conductance ratio of the netlists
# ==============================================================================

import math
import re

import pytest

from conftest import ROOT, POINT
from lanbiquad import design
from lanbiquad.spice import run_deck

DECK = ROOT / "benches" / "quad_ratio.sp"
TARGET = ROOT / "design" / "biquad.toml"
CELLS = design.QUAD_CELLS
TOLERANCE = 0.01

CORNERS = {"tt": 27, "ss": 85, "ff": -40}
LIBRARY = ".lib cornerMOShv.lib mos_tt"

# VC1 - VC2 of each point, keyed by the deck's figure suffix
POINTS = {"500mv": 0.5, "1000mv": 1.0}
FIGURES = (
    "vcm_v", "vc2_v",
    *(f"{name}_{point}{unit}" for point in POINTS
      for name, unit in (("vc1", "_v"), ("g_f0", "_us"), ("g_q", "_us"), ("err", "_pct"))),
)

# K' of the unit in triode at tt, 138.4 uA/V2, from tests/cases/unit_triode.sp
# at W/L = 1.5/4. At a shorter L it is higher by a little, which the 2 % bound
# of the hand comparison takes.
KPRIME_UA = 138.4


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


def corner_deck(text, corner):
    """The bench deck set to a corner, with the cells beside it."""
    if text.count(LIBRARY) != 1:
        raise ValueError(f"deck does not hold the line {LIBRARY!r} exactly once")
    includes = re.findall(r"^\.include \.\./cells/(\S+)$", text, flags=re.MULTILINE)
    if sorted(includes) != sorted(f"{cell}.spice" for cell in CELLS):
        raise ValueError(f"deck includes {includes}, expected both quad cells")
    text = text.replace(LIBRARY, f".lib cornerMOShv.lib mos_{corner}\n.temp {CORNERS[corner]}")
    return text.replace(".include ../cells/", ".include ")


@pytest.fixture(scope="module")
def target_q():
    return design.load_target(TARGET)["target"]["q"]


@pytest.fixture(scope="module")
def point():
    return design.read_point(POINT)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    text = DECK.read_text()
    includes = [ROOT / "cells" / f"{cell}.spice" for cell in CELLS]
    results = {}
    for corner in CORNERS:
        folder = tmp_path_factory.mktemp(f"ratio_{corner}")
        deck = folder / "quad_ratio.sp"
        deck.write_text(corner_deck(text, corner))
        results[corner] = run_deck(deck, folder / "run", includes, FIGURES)
    return results


# ------------------------------------------------------------------------------
# Netlist ratio
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_run_bias_is_design_bias(runs, point, corner):
    figures = runs[corner]
    assert figures["vcm_v"] == pytest.approx(point["bias"]["vcm_v"], abs=1e-6)
    assert figures["vc2_v"] == pytest.approx(point["bias"]["vc2_v"], abs=1e-6)
    for suffix, overdrive in POINTS.items():
        assert figures[f"vc1_{suffix}_v"] - figures["vc2_v"] == pytest.approx(overdrive, abs=1e-6)


@pytest.mark.parametrize("suffix", POINTS)
@pytest.mark.parametrize("corner", CORNERS)
def test_conductance_ratio_is_target_q(runs, target_q, corner, suffix):
    g_f0 = runs[corner][f"g_f0_{suffix}_us"]
    g_q = runs[corner][f"g_q_{suffix}_us"]
    error = ratio_error(g_f0, g_q, target_q)
    assert ratio_within(g_f0, g_q, target_q), (
        f"{corner}, VC1 - VC2 = {POINTS[suffix]} V: G_f0/G_q = {g_f0 / g_q:.5f}, "
        f"target Q {target_q:.5f} ({error:+.3%})")


@pytest.mark.parametrize("suffix", POINTS)
@pytest.mark.parametrize("corner", CORNERS)
def test_deck_error_is_against_target_q(runs, target_q, corner, suffix):
    figures = runs[corner]
    error = ratio_error(figures[f"g_f0_{suffix}_us"], figures[f"g_q_{suffix}_us"], target_q)
    assert figures[f"err_{suffix}_pct"] == pytest.approx(100 * error, abs=1e-4)


def test_conductance_against_hand_value(runs, point):
    figures = runs["tt"]
    quads = point["quads"]
    for cell, name in zip(CELLS, ("g_f0", "g_q")):
        units = quads[cell]["parallel"] / quads[cell]["series"]
        hand = units * KPRIME_UA * point["unit"]["w_um"] / point["unit"]["l_um"] * POINTS["500mv"]
        assert figures[f"{name}_500mv_us"] == pytest.approx(hand, rel=0.02), cell


# ------------------------------------------------------------------------------
# Deck preparation
# ------------------------------------------------------------------------------

def test_corner_deck_sets_corner():
    text = corner_deck(DECK.read_text(), "ff")
    assert ".lib cornerMOShv.lib mos_ff\n.temp -40" in text
    assert "mos_tt" not in text and "../cells/" not in text


@pytest.mark.parametrize("text", [
    "* empty deck\n.end\n",
    f"* two corners\n{LIBRARY}\n{LIBRARY}\n.end\n",
    f"* one cell\n{LIBRARY}\n.include ../cells/czarnul_quad_f0.spice\n.end\n",
])
def test_corner_deck_refuses_other_decks(text):
    with pytest.raises(ValueError):
        corner_deck(text, "tt")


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
