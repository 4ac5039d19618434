# ==============================================================================
# test_quadmodel.py   quad model and unit data from the triode tables
# ==============================================================================

import pytest

from conftest import ROOT, TABLES, POINT
from lanbiquad import design, gmid, quadmodel
from lanbiquad.gmid import TableError
from lanbiquad.quadmodel import QuadModelError

TARGET = ROOT / "design" / "biquad.toml"
TOLERANCE = 0.02

UNIT = {"w_um": 1.5, "l_um": 4.0, "ng": 1}
VCM, VC2 = 0.75, 2.05

# Unit data of tests/cases/unit_triode.sp: the unit at VG 2.0 V,
# source at VCM, VDS 10 mV, so the conductance is the chord ID/VDS.
HAND = {
    # corner  temp   g, uS    K', uA/V2  VT, V
    "tt":    (27,    19.68,   138.4,     0.871),
    "ss":    (85,    14.76,    97.0,     0.845),
    "ff":    (-40,   27.58,   219.7,     0.915),
}
HAND_VDS_V = 0.01


@pytest.fixture(scope="module")
def point():
    return design.read_point(POINT)


def quad(tables, vc1, vc2=VC2, parallel=1, series=1, corner="tt", temp_c=27):
    return quadmodel.quad(tables, corner, temp_c, UNIT, parallel, series, VCM, vc2, vc1)


# ------------------------------------------------------------------------------
# Unit data against the hand note
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", HAND)
def test_unit_conductance_against_hand_note(tables, corner):
    temp_c, g_us, _, _ = HAND[corner]
    g = quadmodel.unit_conductance(tables, corner, temp_c, UNIT, 2.0, VCM, vds=HAND_VDS_V)
    assert abs(g * 1e6 / g_us - 1) <= TOLERANCE


@pytest.mark.parametrize("corner", HAND)
def test_triode_parameters_against_hand_note(tables, corner):
    temp_c, _, kprime_ua, vt_v = HAND[corner]
    fit = quadmodel.triode_parameters(tables, corner, temp_c, UNIT, VCM, vds=HAND_VDS_V)
    assert abs(fit.kprime_a_v2 * 1e6 / kprime_ua - 1) <= TOLERANCE
    assert abs(fit.vt_v / vt_v - 1) <= TOLERANCE


@pytest.mark.parametrize("corner", HAND)
def test_conductance_at_zero_vds_above_chord(tables, corner):
    temp_c = HAND[corner][0]
    chord = quadmodel.unit_conductance(tables, corner, temp_c, UNIT, 2.0, VCM, vds=HAND_VDS_V)
    assert quadmodel.unit_conductance(tables, corner, temp_c, UNIT, 2.0, VCM) > chord


def test_threshold_rises_with_vsb(tables):
    low = quadmodel.triode_parameters(tables, "tt", 27, UNIT, 0.4)
    high = quadmodel.triode_parameters(tables, "tt", 27, UNIT, 0.75)
    assert high.vt_v > low.vt_v


def test_fit_takes_gate_drives_in_either_order(tables):
    forward = quadmodel.triode_parameters(tables, "tt", 27, UNIT, VCM, vgs=(1.25, 1.85))
    backward = quadmodel.triode_parameters(tables, "tt", 27, UNIT, VCM, vgs=(1.85, 1.25))
    assert forward == backward


@pytest.mark.parametrize("vgs", [(1.25, 1.25), (1.25, 1.259)])
def test_fit_with_close_gate_drives_fails(tables, vgs):
    with pytest.raises(QuadModelError, match="less than 10 mV apart"):
        quadmodel.triode_parameters(tables, "tt", 27, UNIT, VCM, vgs=vgs)


@pytest.mark.parametrize("vgs", [(0.0, 0.05), (0.85, 0.95)])
def test_fit_below_strong_inversion_fails(tables, vgs):
    with pytest.raises(QuadModelError, match="not in strong inversion"):
        quadmodel.triode_parameters(tables, "tt", 27, UNIT, VCM, vgs=vgs)


class LineTables:
    """Tables whose unit conductance is a line in VGS, slope in S/V."""

    def __init__(self, slope, vt_v):
        self.slope, self.vt_v = slope, vt_v

    def lookup(self, device, quantity, corner, temp_c, w_um, l_um, vgs, vds, vsb):
        assert quantity == "gds" and vds == 0.0
        return self.slope * (vgs - self.vt_v)


def test_fit_recovers_line():
    fit = quadmodel.triode_parameters(LineTables(50e-6, 0.8), "tt", 27, UNIT, VCM)
    assert fit.kprime_a_v2 == pytest.approx(50e-6 * 4.0 / 1.5, rel=1e-12)
    assert fit.vt_v == pytest.approx(0.8, abs=1e-12)


@pytest.mark.parametrize("step, passes", [(-0.001, False), (0.001, True)])
def test_fit_just_past_strong_inversion_limit(step, passes):
    thermal = 8.617333e-5 * (27 + 273.15)
    low = 1.25
    line = LineTables(50e-6, low - 4 * thermal - step)
    if passes:
        quadmodel.triode_parameters(line, "tt", 27, UNIT, VCM, vgs=(low, 1.85))
    else:
        with pytest.raises(QuadModelError, match="not in strong inversion"):
            quadmodel.triode_parameters(line, "tt", 27, UNIT, VCM, vgs=(low, 1.85))


@pytest.mark.parametrize("slope", [0.0, -50e-6])
def test_fit_without_rise_fails(slope):
    with pytest.raises(QuadModelError, match="does not conduct more"):
        quadmodel.triode_parameters(LineTables(slope, -1.0), "tt", 27, UNIT, VCM)


# ------------------------------------------------------------------------------
# Quad
# ------------------------------------------------------------------------------

def test_quad_follows_unit_conductances(tables):
    ga = quadmodel.unit_conductance(tables, "tt", 27, UNIT, 2.55, VCM)
    gb = quadmodel.unit_conductance(tables, "tt", 27, UNIT, VC2, VCM)
    figures = quad(tables, 2.55)
    assert figures.g_s == pytest.approx(ga - gb, rel=1e-12)
    assert figures.f == pytest.approx((ga + gb) / (ga - gb), rel=1e-12)


def test_quad_scales_with_unit_counts(tables):
    single = quad(tables, 2.55)
    f0 = quad(tables, 2.55, parallel=10, series=1)
    q = quad(tables, 2.55, parallel=2, series=2)
    assert f0.g_s == pytest.approx(10 * single.g_s, rel=1e-12)
    assert q.g_s == pytest.approx(single.g_s, rel=1e-12)
    assert f0.f == pytest.approx(single.f, rel=1e-12) and q.f == pytest.approx(single.f, rel=1e-12)


def test_quad_changes_sign_with_gates_swapped(tables):
    above = quad(tables, vc1=2.55, vc2=2.05)
    below = quad(tables, vc1=2.05, vc2=2.55)
    assert above.g_s > 0 and below.g_s == pytest.approx(-above.g_s, rel=1e-12)
    assert below.f == pytest.approx(-above.f, rel=1e-12)


def test_quad_with_equal_gates_fails(tables):
    with pytest.raises(QuadModelError, match="F is undefined"):
        quad(tables, vc1=VC2)


@pytest.mark.parametrize("parallel, series", [(0, 1), (1, 0), (True, 1), (1, 1.5)])
def test_quad_with_bad_counts_fails(tables, parallel, series):
    with pytest.raises(QuadModelError, match="whole number"):
        quad(tables, 2.55, parallel=parallel, series=series)


def test_unit_with_fingers_fails(tables):
    with pytest.raises(QuadModelError, match="ng = 2"):
        quadmodel.unit_conductance(tables, "tt", 27, {**UNIT, "ng": 2}, 2.0, VCM)


def test_unit_width_off_table_fails(tables):
    with pytest.raises(TableError, match="no table for width"):
        quadmodel.unit_conductance(tables, "tt", 27, {**UNIT, "w_um": 2.0}, 2.0, VCM)


def test_gate_above_table_fails(tables):
    with pytest.raises(gmid.OutsideGrid, match="vgs_v"):
        quad(tables, vc1=VCM + 3.31)


# ------------------------------------------------------------------------------
# Tuning
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", design.QUAD_CELLS)
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_tuned_vc1_gives_wanted_conductance(tables, point, cell, corner):
    entry = next(item for item in point["corners"] if item["name"] == corner)
    wanted = 2e-4 * design.quad_ratio(point, cell) / 10
    vc1 = quadmodel.cell_vc1(tables, point, cell, corner, wanted)
    assert point["bias"]["vc2_v"] + 0.010 <= vc1 <= entry["vdd"]
    assert quadmodel.cell_quad(tables, point, cell, corner, vc1).g_s == pytest.approx(wanted, rel=1e-4)


def test_tuning_reach_edges(tables):
    vdd = 3.3
    lowest = quad(tables, VC2 + 0.010).g_s
    highest = quad(tables, vdd).g_s
    for wanted, expected in ((lowest, VC2 + 0.010), (highest, vdd)):
        vc1 = quadmodel.tune_vc1(tables, "tt", 27, UNIT, 1, 1, VCM, VC2, wanted, vdd)
        assert vc1 == pytest.approx(expected, abs=1e-5)


@pytest.mark.parametrize("side", ["low", "high"])
def test_tuning_just_past_reach_fails(tables, side):
    vdd = 3.3
    wanted = quad(tables, VC2 + 0.010).g_s * 0.999 if side == "low" else quad(tables, vdd).g_s * 1.001
    with pytest.raises(QuadModelError, match="out of reach"):
        quadmodel.tune_vc1(tables, "tt", 27, UNIT, 1, 1, VCM, VC2, wanted, vdd)


def test_tuning_without_room_fails(tables):
    with pytest.raises(QuadModelError, match="no room for VC1"):
        quadmodel.tune_vc1(tables, "tt", 27, UNIT, 1, 1, VCM, VC2, 1e-5, VC2 + 0.010)


def test_tuning_is_bounded_by_corner_supply(tables, point):
    # 3.0 V at ss; the G that VC1 = 3.2 V would give is out of reach there
    wanted = quadmodel.cell_quad(tables, point, "czarnul_quad_f0", "ss", 3.2).g_s
    with pytest.raises(QuadModelError, match="out of reach"):
        quadmodel.cell_vc1(tables, point, "czarnul_quad_f0", "ss", wanted)


@pytest.mark.parametrize("arguments, message", [
    (("czarnul_quad_f0", "sf"), "no corner 'sf'"),
    (("czarnul_quad_x", "tt"), "no quad 'czarnul_quad_x'"),
])
def test_unknown_cell_or_corner_fails(tables, point, arguments, message):
    with pytest.raises(QuadModelError, match=message):
        quadmodel.cell_quad(tables, point, *arguments, 2.55)
