# ==============================================================================
# test_equations.py   Tow-Thomas equations and the worked example
# ==============================================================================

import math

import pytest

from lanbiquad import equations

TWO_PI = 2 * math.pi


def test_reference_worked_example():
    k = 251.497e-6 * (2 / 4)
    response = equations.reference_form(k, 0.2748, 2.748, 2.748, 2.748, 55e-12, 55e-12)
    assert response.f0 == pytest.approx(1e6, rel=1e-4)
    assert response.q == pytest.approx(10.0, rel=1e-4)
    assert response.bp_gain == pytest.approx(10.0, rel=1e-9)


def test_ratios_follow_conductances():
    g = TWO_PI * 1e6 * 40e-12
    response = equations.tow_thomas(g / 10, g, g, g / 10, 40e-12, 40e-12)
    assert response.f0 == pytest.approx(1e6, rel=1e-9)
    assert response.q == pytest.approx(10.0, rel=1e-9)
    assert response.bp_gain == pytest.approx(1.0, rel=1e-9)
    assert response.lp_gain == pytest.approx(0.1, rel=1e-9)


def test_unequal_capacitors_in_both_orders():
    g = 250e-6
    wide = equations.tow_thomas(g / 10, g, g, g / 10, 40e-12, 20e-12)
    narrow = equations.tow_thomas(g / 10, g, g, g / 10, 20e-12, 40e-12)
    assert wide.w0 == pytest.approx(narrow.w0)
    assert wide.q == pytest.approx(2 * narrow.q)
    assert wide.q == pytest.approx(10 * (40 / 20) ** 0.5)


def test_quad_conductance_and_sign():
    assert equations.quad_conductance(140e-6, 3.75, 2.55, 2.05) == pytest.approx(262.5e-6)
    with pytest.raises(equations.EquationError, match="not above VC2"):
        equations.quad_conductance(140e-6, 3.75, 2.05, 2.05)
    with pytest.raises(equations.EquationError, match="not above VC2"):
        equations.quad_conductance(140e-6, 3.75, 2.04, 2.05)


def test_excess_factor_hand_value():
    assert equations.excess_factor(0.42, 0.5) == pytest.approx(2.68)
    with pytest.raises(equations.EquationError):
        equations.excess_factor(-0.01, 0.5)


@pytest.mark.parametrize("name", ["g1", "g2", "g3", "g4", "c1", "c2"])
@pytest.mark.parametrize("bad", [0.0, -1e-12, float("nan"), "40p", None])
def test_bad_elements_fail(name, bad):
    values = dict(g1=25e-6, g2=250e-6, g3=250e-6, g4=25e-6, c1=40e-12, c2=40e-12)
    values[name] = bad
    with pytest.raises(equations.EquationError):
        equations.tow_thomas(**values)


@pytest.mark.parametrize("bad", [0.0, -0.2748])
def test_bad_control_voltage_fails(bad):
    with pytest.raises(equations.EquationError):
        equations.reference_form(125e-6, bad, 2.748, 2.748, 2.748, 55e-12, 55e-12)


def test_finite_gain_hand_value():
    # 1/Q rises by F*(G1+G2+G3+G4)/(G*A0) = 3*2.2/200 = 0.033, so Q = 1/(0.1 + 0.033)
    g = TWO_PI * 1e6 * 40e-12
    response = equations.finite_gain(g / 10, g, g, g / 10, 40e-12, 40e-12, 200, 3.0)
    assert response.q == pytest.approx(1 / (0.1 + 0.033), rel=0.01)
    assert response.q < 10


def test_finite_gain_tends_to_ideal():
    g = TWO_PI * 1e6 * 40e-12
    ideal = equations.tow_thomas(g / 10, g, g, g / 10, 40e-12, 40e-12)
    large = equations.finite_gain(g / 10, g, g, g / 10, 40e-12, 40e-12, 1e9, 3.0)
    assert large.q == pytest.approx(ideal.q, rel=1e-6)
    assert large.f0 == pytest.approx(ideal.f0, rel=1e-6)
