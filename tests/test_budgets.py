# ==============================================================================
# test_budgets.py   noise, mismatch, current and HD3 budgets
# ==============================================================================

import math
import re
import time

import numpy
import pytest
from scipy.stats import chi2

from conftest import ROOT
from lanbiquad import budgets, netlist, quadchar, quadmodel, spice
from lanbiquad.budgets import BudgetError

CASES  = ROOT / "tests" / "cases" / "budgets"
QUAD_Q = ROOT / "cells" / "czarnul_quad_q.spice"

W0 = 2 * math.pi * 1e6

# Monte Carlo point of the quad comparison
VCM, VC2, VC1 = 0.75, 2.05, 2.55
MC_SECONDS    = 30.0
MC_SAMPLES    = 40
MC_BAND       = 0.95


# ------------------------------------------------------------------------------
# Noise and capacitance
# ------------------------------------------------------------------------------

# ff, -40 C, F = 3.82, C = 36 pF, Q = 10, op-amp share 0.3:
#   kT        = 1.380649e-23 * 233.15                    = 3.21898e-21 J
#   v^2       = 2 * 3.21898e-21 * 22 * 3.82 / 36e-12 * 1.3 = 1.95379e-8 V^2
#   v         = 139.78 uV rms
#   dr        = 20 log10(0.353553 / 139.78e-6)            = 68.06 dB
HAND = (-40, 3.82, 36e-12, 10, 0.3)
HAND_NOISE_V = 139.78e-6
HAND_DR_DB = 68.06


def test_noise_against_hand_calculation():
    noise = budgets.noise_vrms(*HAND)
    assert noise == pytest.approx(HAND_NOISE_V, rel=1e-4)
    assert budgets.dynamic_range_db(1.0, noise) == pytest.approx(HAND_DR_DB, abs=0.005)


# Q and the share enter as (Q + 1)(1 + share), so a swap of the two changes nothing
@pytest.mark.parametrize("arguments", [
    (-40, 3.82, 72e-12, 10, 0.3),       # C doubled
    (-40, 10, 36e-12, 3.82, 0.3),       # F and Q swapped
])
def test_wrong_c_or_swapped_arguments_miss_hand_figure(arguments):
    assert abs(budgets.dynamic_range_db(1.0, budgets.noise_vrms(*arguments)) - HAND_DR_DB) > 0.5


def test_swapped_temperature_and_excess_fails():
    with pytest.raises(BudgetError, match="excess factor"):
        budgets.noise_vrms(3.82, -40, 36e-12, 10, 0.3)


@pytest.mark.parametrize("dr_db", [65.0, 68.0, 72.5])
def test_capacitance_gives_exact_range(dr_db):
    c_f = budgets.capacitance_for_range(dr_db, -40, 3.82, 10, 0.3, 1.0)
    noise = budgets.noise_vrms(-40, 3.82, c_f, 10, 0.3)
    assert budgets.dynamic_range_db(1.0, noise) == pytest.approx(dr_db, abs=1e-9)


def test_capacitance_for_hand_range_is_hand_capacitance():
    c_f = budgets.capacitance_for_range(HAND_DR_DB, -40, 3.82, 10, 0.3, 1.0)
    assert c_f == pytest.approx(36e-12, rel=2e-3)


@pytest.mark.parametrize("call, value", [
    (lambda value: budgets.noise_vrms(-40, value, 36e-12, 10, 0.3), 1.0 - 1e-9),
    (lambda value: budgets.noise_vrms(-40, 3.82, 36e-12, 10, value), -1e-9),
    (lambda value: budgets.noise_vrms(value, 3.82, 36e-12, 10, 0.3), -273.15),
    (lambda value: budgets.noise_vrms(-40, 3.82, value, 10, 0.3), 0.0),
    (lambda value: budgets.noise_vrms(-40, 3.82, 36e-12, value, 0.3), 0.0),
    (lambda value: budgets.dynamic_range_db(1.0, value), 0.0),
    (lambda value: budgets.dynamic_range_db(value, 1e-4), -1.0),
    (lambda value: budgets.capacitance_for_range(value, -40, 3.82, 10, 0.3, 1.0), 0.0),
    (lambda value: budgets.noise_vrms(-40, value, 36e-12, 10, 0.3), math.nan),
    (lambda value: budgets.noise_vrms(-40, value, 36e-12, 10, 0.3), True),
    (lambda value: budgets.noise_vrms(-40, value, 36e-12, 10, 0.3), "3.82"),
])
def test_noise_input_past_limit_fails(call, value):
    with pytest.raises(BudgetError):
        call(value)


def test_noise_inputs_at_limit_pass():
    assert budgets.noise_vrms(-273.0, 1.0, 36e-12, 10, 0.0) > 0


FF = (-40, 3.82, 36e-12)
SS = (85, 2.22, 44e-12)
TT = (27, 2.80, 40e-12)


@pytest.mark.parametrize("points", [{"ff": FF, "ss": SS, "tt": TT}, {"tt": TT, "ss": SS, "ff": FF}])
def test_worst_noise_either_order(points):
    name, value = budgets.worst_noise(points)
    assert name == "ff"
    assert value == pytest.approx(233.15 * 3.82 / 36e-12)


@pytest.mark.parametrize("points", [{"b": TT, "a": (27, 5.60, 80e-12)}, {"a": (27, 5.60, 80e-12), "b": TT}])
def test_worst_noise_tie_takes_first_name(points):
    assert budgets.worst_noise(points)[0] == "a"


@pytest.mark.parametrize("points, message", [
    ({}, "no corner"),
    ([FF], "must map"),
    ({"ff": (-40, 3.82)}, "ff: expected"),
    ({"ff": (-40, 0.99, 36e-12)}, "ff: excess factor"),
])
def test_worst_noise_bad_points_fail(points, message):
    with pytest.raises(BudgetError, match=message):
        budgets.worst_noise(points)


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def test_kit_mismatch_of_hv_nmos():
    assert budgets.kit_mismatch() == (0.007, 0.005)


# W = 1.5 um, L = 4 um, area 6 um2:
#   sVT   = 0.007 / sqrt(6)                                  = 2.8577 mV
#   sbeta = sqrt((0.005/sqrt(6))^2 + (3e-9/1.5e-6)^2 + (3e-9/4e-6)^2)
#         = sqrt(4.1667e-6 + 4.0e-6 + 0.5625e-6)             = 2.9545e-3
def test_unit_sigma_against_hand_calculation():
    sigma = budgets.unit_sigma(1.5, 4.0)
    assert sigma.vt_v == pytest.approx(2.8577e-3, rel=1e-4)
    assert sigma.beta == pytest.approx(2.9545e-3, rel=1e-4)


@pytest.mark.parametrize("case, message", [
    ("mismatch_missing.lib", "missing mismatch parameter.*sg13g2_hv_nmos_factuo_mm"),
    ("mismatch_garbled.lib", "factuo_mm is not a number"),
    ("absent.lib", "cannot read"),
])
def test_kit_mismatch_bad_file_fails(case, message):
    with pytest.raises(BudgetError, match=message):
        budgets.kit_mismatch(path=CASES / case)


def test_kit_mismatch_twice_given_fails(tmp_path):
    path = tmp_path / "twice.lib"
    path.write_text((CASES / "mismatch_garbled.lib").read_text().replace("0.005x", "0.005")
                    + ".param sg13g2_hv_nmos_delvto_mm = 0.008\n")
    with pytest.raises(BudgetError, match="given twice"):
        budgets.kit_mismatch(path=path)


def test_kit_mismatch_unknown_device_or_kit_fails(monkeypatch):
    with pytest.raises(BudgetError, match="no mismatch data"):
        budgets.kit_mismatch("sg13_lv_nmos")
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(BudgetError, match="no kit mismatch file"):
        budgets.kit_mismatch()


# sVT = 2 mV, sbeta = 0.3 %, 2 x 2 units, Vov1 = 0.9 V, Vov2 = 0.4 V:
#   (0.81 + 0.16) * 9e-6 + 2 * 4e-6 = 8.73e-6 + 8e-6          = 1.673e-5
#   sG/G = sqrt(1.673e-5 / (2 * 4)) / 0.5 = 1.44611e-3 / 0.5  = 2.8922e-3
def test_quad_sigma_against_hand_calculation():
    assert budgets.quad_sigma(2e-3, 3e-3, 2, 2, 0.9, 0.4) == pytest.approx(2.8922e-3, rel=1e-4)


def test_quad_sigma_falls_with_unit_count():
    assert budgets.quad_sigma(2e-3, 3e-3, 10, 1, 0.9, 0.4) == pytest.approx(
        budgets.quad_sigma(2e-3, 3e-3, 2, 2, 0.9, 0.4) * math.sqrt(4 / 10))


@pytest.mark.parametrize("arguments, message", [
    ((2e-3, 3e-3, 2, 2, 0.4, 0.4), "not above"),
    ((2e-3, 3e-3, 2, 2, 0.4, 0.4 + 1e-9), "not above"),
    ((2e-3, 3e-3, 2, 2, 0.9, 0.0), "VC2 overdrive"),
    ((2e-3, 3e-3, 0, 2, 0.9, 0.4), "parallel"),
    ((2e-3, 3e-3, 2, 1.5, 0.9, 0.4), "series"),
    ((-1e-9, 3e-3, 2, 2, 0.9, 0.4), "VT sigma"),
])
def test_quad_sigma_past_limit_fails(arguments, message):
    with pytest.raises(BudgetError, match=message):
        budgets.quad_sigma(*arguments)


def test_quad_sigma_at_limit_passes():
    assert budgets.quad_sigma(0.0, 0.0, 1, 1, 0.4 + 1e-9, 0.4) == 0.0


# G1 0.4 %, G2 and G3 0.2 %: sqrt(16e-6 + 1e-6 + 1e-6) = 4.2426e-3
def test_q_sigma_against_hand_calculation():
    assert budgets.q_sigma(4e-3, 2e-3, 2e-3) == pytest.approx(4.2426e-3, rel=1e-4)
    assert budgets.q_sigma(2e-3, 4e-3, 2e-3) < budgets.q_sigma(4e-3, 2e-3, 2e-3)
    with pytest.raises(BudgetError, match="G3 sigma"):
        budgets.q_sigma(4e-3, 2e-3, -1e-9)


def cell_point(path):
    """Unit and counts of the Q quad cell, as its netlist holds them."""
    text = path.read_text()
    counts = re.search(r"(\d+) parallel x (\d+) series", text)
    sizes = {tuple(sorted(instance.params.items())) for instance in netlist.read_subcircuit(text).instances}
    assert counts and len(sizes) == 1, f"{path}: no unit counts or more than one unit size"
    size = dict(sizes.pop())
    point = {
        "unit": {"w_um": round(size["w"] * 1e6, 6), "l_um": round(size["l"] * 1e6, 6), "ng": int(size["ng"])},
        "quads": {"czarnul_quad_q": {"parallel": int(counts[1]), "series": int(counts[2])}},
    }
    assert cell_units(text) == cell_units(netlist.quad_netlist(point, "czarnul_quad_q"))
    return point


def cell_units(text):
    """Nodes, model and size of every unit, the kit's multiplier of exactly 1 set aside."""
    units = []
    for instance in netlist.read_subcircuit(text).instances:
        params = {key: value for key, value in instance.params.items() if (key, value) != ("m", 1.0)}
        units.append((instance.nodes, instance.model, tuple(sorted(params.items()))))
    return sorted(units)


def sigma_band(samples, probability):
    """Range of s/sigma holding the sample sigma of normal samples with the given probability."""
    dof = samples - 1
    tail = (1 - probability) / 2
    return math.sqrt(chi2.ppf(tail, dof) / dof), math.sqrt(chi2.ppf(1 - tail, dof) / dof)


# (n - 1) s^2 / sigma^2 of n normal samples follows chi-square with n - 1
# degrees of freedom. The two-sided 95 % band of s/sigma at n = 40 is 0.779 to
# 1.221. A right model leaves it for one seed in twenty, and the 99 % band
# (0.716 to 1.296) would let a model sqrt(2) too high pass at this seed.
def test_quad_sigma_against_monte_carlo(tables, tmp_path):
    point = cell_point(QUAD_Q)
    unit, counts = point["unit"], point["quads"]["czarnul_quad_q"]

    started = time.monotonic()
    spice.run(CASES / "quad_mc.sp", tmp_path, [QUAD_Q])
    elapsed = time.monotonic() - started
    samples = quadchar.read_table(tmp_path / "quad_mc.txt", ("sample", "g_us"))[:, 1]
    assert len(samples) == MC_SAMPLES and len(numpy.unique(samples)) == MC_SAMPLES
    assert elapsed < MC_SECONDS
    sampled = numpy.std(samples, ddof=1) / numpy.mean(samples)

    vt = quadmodel.triode_parameters(tables, "tt", 27, unit, VCM).vt_v
    sigma = budgets.unit_sigma(unit["w_um"], unit["l_um"])
    model = budgets.quad_sigma(sigma.vt_v, sigma.beta, counts["parallel"], counts["series"],
                               VC1 - VCM - vt, VC2 - VCM - vt)
    low, high = sigma_band(MC_SAMPLES, MC_BAND)
    assert low <= sampled / model <= high


# ------------------------------------------------------------------------------
# Output current
# ------------------------------------------------------------------------------

# C = 40 pF with 1 pF at the pin, G = 251.3 uS, F = 3.82, G1 = 25.1 uS, f0 = 1 MHz:
#   w0 (C + Cpin)  = 2 pi 1e6 * 41e-12                     = 257.61 uS
#   BP drives G1 and G2: 3.82 * 276.4 = 1055.85 uS, |Y| = sqrt(1055.85^2 + 257.61^2) = 1086.82 uS
#   LP drives G3:        3.82 * 251.3 =  959.97 uS, |Y| = sqrt( 959.97^2 + 257.61^2) =  993.93 uS
#   1 Vpp, 0.25 V per side: 271.70 uA and 248.48 uA, floor 2 * 520.18 = 1040.37 uA
def test_output_current_against_hand_calculation():
    y_bp = budgets.output_admittance(3.82, [25.1e-6, 251.3e-6], 40e-12, 1e-12, 1e6)
    y_lp = budgets.output_admittance(3.82, [251.3e-6], 40e-12, 1e-12, 1e6)
    assert y_bp == pytest.approx(1086.82e-6, rel=1e-5)
    assert y_lp == pytest.approx(993.93e-6, rel=1e-5)
    peaks = budgets.output_current_a(1.0, {"bp": y_bp, "lp": y_lp})
    assert peaks["bp"] == pytest.approx(271.70e-6, rel=1e-4)
    assert peaks["lp"] == pytest.approx(248.48e-6, rel=1e-4)
    assert budgets.supply_floor_a(1.0, y_bp, y_lp) == pytest.approx(1040.37e-6, rel=1e-4)


def test_supply_floor_takes_lp_swing():
    assert budgets.supply_floor_a(1.0, 1e-3, 1e-3, lp_swing_vpp=0.5) == pytest.approx(2 * (0.25 + 0.125) * 1e-3)


@pytest.mark.parametrize("call", [
    lambda: budgets.output_admittance(3.82, [], 40e-12, 1e-12, 1e6),
    lambda: budgets.output_admittance(3.82, 251.3e-6, 40e-12, 1e-12, 1e6),
    lambda: budgets.output_admittance(1.0 - 1e-9, [251.3e-6], 40e-12, 1e-12, 1e6),
    lambda: budgets.output_admittance(3.82, [251.3e-6], 40e-12, -1e-18, 1e6),
    lambda: budgets.output_admittance(3.82, [251.3e-6, 0.0], 40e-12, 1e-12, 1e6),
    lambda: budgets.output_current_a(1.0, {}),
    lambda: budgets.output_current_a(0.0, {"bp": 1e-3}),
    lambda: budgets.supply_floor_a(1.0, 1e-3, math.inf),
])
def test_output_input_past_limit_fails(call):
    with pytest.raises(BudgetError):
        call()


def test_output_admittance_without_pin_capacitance():
    assert budgets.output_admittance(1.0, [1e-3], 1e-12, 0.0, 1e6) == pytest.approx(abs(1e-3 + 1j * W0 * 1e-12))


# ------------------------------------------------------------------------------
# BP third harmonic
# ------------------------------------------------------------------------------

# Symmetric loop, G2 = G3 = w0 C, C1 = C2 = C, G1 = G4 = G/Q, BP = A at phase 0:
#   input -A, LP jA, so every quad sees A and gives G |V| h at 3x its phase
#   node 1: G4 -(G/Q)Ah + G1 (G/Q)Ah - G3 (-jGAh) = jGAh,   node 2: G2 GAh
#   at 3 w0: BP3 = -(jGAh + G GAh/(j3G)) / (j3G + G/Q + G^2/(j3G)) = -(2/3)jAh / (1/Q + j8/3)
#   HD3 = 2h / sqrt(64 + 9/Q^2), h - 12.05 dB at Q = 10. An uncrossed G3 would give 4h, 6 dB more.
@pytest.mark.parametrize("q", [10.0, 1.0])
def test_bp_hd3_against_closed_form(q):
    c = 40e-12
    g = W0 * c
    closed = -45.3 + 20 * math.log10(2 / math.sqrt(64 + 9 / q**2))
    assert budgets.bp_hd3_dbc(g / q, g, g, g / q, c, c, lambda swing: -45.3, 1.0) == pytest.approx(closed, abs=0.1)


def test_bp_hd3_reads_each_quad_at_its_own_swing():
    c = 40e-12
    g = W0 * c
    swings = []

    def quad_hd3(swing):
        swings.append(swing)
        return -48.2

    # LP at half the BP swing (G2 halved, G3 doubled), input at half (G4 = 2 G1)
    budgets.bp_hd3_dbc(g / 10, g / 2, 2 * g, g / 5, c, c, quad_hd3, 1.0)
    assert sorted(swings) == pytest.approx([0.5, 0.5, 1.0, 1.0])


@pytest.mark.parametrize("quad_hd3, message", [
    (lambda swing: math.nan, "not a finite dBc"),
    (lambda swing: "-45.3", "not a finite dBc"),
    (-45.3, "must be a function"),
])
def test_bp_hd3_bad_quad_table_fails(quad_hd3, message):
    with pytest.raises(BudgetError, match=message):
        budgets.bp_hd3_dbc(25.1e-6, 251.3e-6, 251.3e-6, 25.1e-6, 40e-12, 40e-12, quad_hd3, 1.0)


def test_bp_hd3_negative_conductance_fails():
    with pytest.raises(BudgetError, match="G3 must be positive"):
        budgets.bp_hd3_dbc(25.1e-6, 251.3e-6, -251.3e-6, 25.1e-6, 40e-12, 40e-12, lambda swing: -45.3, 1.0)
