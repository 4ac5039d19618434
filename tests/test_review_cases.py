# ==============================================================================
# test_review_cases.py   replica tracking and finite-gain Q
# ==============================================================================

import pytest

from conftest import ROOT
from lanbiquad import equations
from lanbiquad.spice import run_deck

CASES = ROOT / "tests" / "cases" / "review"
QUAD_F0 = CASES / "czarnul_quad_f0.spice"
QUAD_Q = CASES / "czarnul_quad_q.spice"
CORNERS = ("tt", "ss", "ff")
GAINS = (1000000, 1000, 300, 100)

QUAD_FIGURES = (
    "vtune_v", "reached", "cap_pf", "g_target_us", "g_us", "g_hand_us",
    "kp_ua", "terminal_us", "excess",
)
FILTER_FIGURES = (
    "vtune_v", "cap_pf", "g_f0_us", "excess_f0", "g_q_us", "excess_q",
    *(f"{name}_a{gain}" for gain in GAINS for name in ("f0", "q", "gain")),
)


@pytest.fixture(scope="module")
def quads(tmp_path_factory):
    return {
        corner: run_deck(
            CASES / f"quad_{corner}.sp", tmp_path_factory.mktemp(f"quad_{corner}"),
            [CASES / "quad.inc", QUAD_F0], QUAD_FIGURES)
        for corner in CORNERS
    }


@pytest.fixture(scope="module")
def filters(tmp_path_factory):
    return {
        corner: run_deck(
            CASES / f"filter_{corner}.sp", tmp_path_factory.mktemp(f"filter_{corner}"),
            [CASES / "filter.inc", QUAD_F0, QUAD_Q], FILTER_FIGURES)
        for corner in CORNERS
    }


def predicted_q(quad, circuit, gain, excess):
    g = quad["g_us"] * 1e-6
    g_q = circuit["g_q_us"] * 1e-6
    c = circuit["cap_pf"] * 1e-12
    return equations.finite_gain(g_q, g, g, g_q, c, c, gain, excess).q


# ------------------------------------------------------------------------------
# Replica quad as a resistor
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_quad_reaches_w0c_and_matches_hand_value(quads, corner):
    quad = quads[corner]
    assert quad["reached"] == 1
    assert quad["g_us"] == pytest.approx(quad["g_target_us"], rel=1e-3)
    assert quad["g_us"] == pytest.approx(quad["g_hand_us"], rel=1e-2)


@pytest.mark.xfail(
    strict=True, raises=AssertionError,
    reason="listed miss lanbiquad:misses:replica_quad_terminal_tracking: "
           "(ga+gb)/G at G = w0*C is 2.80 (tt), 2.22 (ss), 3.82 (ff), max/min 1.72")
def test_replica_terminal_conductance_tracks_g(quads):
    ratios = [quads[corner]["terminal_us"] / quads[corner]["g_us"] for corner in CORNERS]
    assert max(ratios) / min(ratios) <= 1.05


# ------------------------------------------------------------------------------
# Q with finite op-amp gain
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_filter_tunes_to_quad_point(quads, filters, corner):
    circuit = filters[corner]
    assert circuit["f0_a1000000"] == pytest.approx(1e6, rel=1e-3)
    assert circuit["g_f0_us"] == pytest.approx(quads[corner]["g_us"], rel=5e-3)
    assert circuit["excess_f0"] == pytest.approx(quads[corner]["excess"], rel=5e-3)


@pytest.mark.parametrize("gain", (300, 100))
@pytest.mark.parametrize("corner", CORNERS)
def test_q_follows_finite_gain_model(quads, filters, corner, gain):
    quad, circuit = quads[corner], filters[corner]
    expected = predicted_q(quad, circuit, gain, quad["excess"])
    assert circuit[f"q_a{gain}"] == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("corner", CORNERS)
def test_q_loss_is_missed_without_excess_factor(quads, filters, corner):
    circuit = filters[corner]
    expected = predicted_q(quads[corner], circuit, 100, 1.0)
    assert circuit["q_a100"] != pytest.approx(expected, rel=0.03)
