# ==============================================================================
# quadmodel.py   Czarnul quad conductance from the triode tables
# ==============================================================================

import math
from dataclasses import dataclass

from lanbiquad.cells.quad import DEVICE as NMOS

# Gate drives of the K' and VT fit, those of tests/cases/unit_triode.sp
# (gate at 2.0 V and 2.6 V with the source at VCM = 0.75 V)
FIT_VGS_V = (1.25, 1.85)

TUNE_MARGIN_V    = 0.010     # lowest VC1 above VC2
TUNE_TOLERANCE_V = 1e-6

BOLTZMANN_V_K    = 8.617333e-5
STRONG_INVERSION = 4          # least overdrive of the fit, in kT/q


class QuadModelError(ValueError):
    pass


@dataclass(frozen=True)
class Triode:
    kprime_a_v2: float
    vt_v:        float


@dataclass(frozen=True)
class Quad:
    g_s:  float      # differential conductance, ga - gb
    f:    float      # excess factor, (ga + gb) / (ga - gb)
    ga_s: float      # VC1 devices
    gb_s: float      # VC2 devices


# ------------------------------------------------------------------------------
# Unit
# ------------------------------------------------------------------------------

def _unit(unit):
    for key in ("w_um", "l_um", "ng"):
        if key not in unit:
            raise QuadModelError(f"unit has no '{key}'")
    if unit["ng"] != 1:
        raise QuadModelError(f"the tables hold single-finger units, the unit has ng = {unit['ng']}")
    return float(unit["w_um"]), float(unit["l_um"])


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise QuadModelError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def unit_conductance(tables, corner, temp_c, unit, vgate, vcm, vds=0.0):
    """Conductance of one unit with source at vcm and bulk at 0 V.

    At vds = 0 this is gds of the tables, otherwise the chord ID/VDS with the
    drain vds above the source.
    """
    w_um, l_um = _unit(unit)
    vgate, vcm, vds = (_finite(name, value) for name, value in (("gate", vgate), ("VCM", vcm), ("VDS", vds)))
    if vds < 0:
        raise QuadModelError(f"VDS must not be negative, got {vds} V")
    if vds == 0:
        return tables.lookup(NMOS, "gds", corner, temp_c, w_um, l_um, vgate - vcm, 0.0, vcm)
    return tables.lookup(NMOS, "id", corner, temp_c, w_um, l_um, vgate - vcm, vds, vcm) / vds


# K' and VT follow from the unit conductance at two gate drives, with g linear in
# VGS in triode: the slope is K' * W / L and the zero of the line is VT.
def triode_parameters(tables, corner, temp_c, unit, vsb, vgs=FIT_VGS_V, vds=0.0):
    """K' and VT(VSB) of the unit from the triode tables."""
    w_um, l_um = _unit(unit)
    low, high = sorted(_finite("VGS", value) for value in vgs)
    if high - low < 0.01:
        raise QuadModelError(f"the two gate drives {low} V and {high} V are less than 10 mV apart")
    g_low = unit_conductance(tables, corner, temp_c, unit, vsb + low, vsb, vds)
    g_high = unit_conductance(tables, corner, temp_c, unit, vsb + high, vsb, vds)
    slope = (g_high - g_low) / (high - low)
    if g_low <= 0 or slope <= 0:
        raise QuadModelError(f"the unit does not conduct more at VGS {high} V than at {low} V")

    # Below strong inversion g rises exponentially and the line has no meaning
    vt = low - g_low / slope
    thermal = BOLTZMANN_V_K * (temp_c + 273.15)
    if low - vt < STRONG_INVERSION * thermal:
        raise QuadModelError(
            f"the unit is not in strong inversion at VGS {low} V, overdrive {(low - vt) * 1e3:.1f} mV")
    return Triode(kprime_a_v2=slope * l_um / w_um, vt_v=vt)


# ------------------------------------------------------------------------------
# Quad
# ------------------------------------------------------------------------------

def quad(tables, corner, temp_c, unit, parallel, series, vcm, vc2, vc1):
    """G and F of a quad of parallel strings of series units, at VDS = 0.

    corner is the process corner of the tables (tt, ss, ff). VC1 below VC2 gives
    a negative G.
    """
    for name, count in (("parallel", parallel), ("series", series)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise QuadModelError(f"{name} must be a whole number of at least 1, got {count!r}")
    ratio = parallel / series
    ga = ratio * unit_conductance(tables, corner, temp_c, unit, vc1, vcm)
    gb = ratio * unit_conductance(tables, corner, temp_c, unit, vc2, vcm)
    if ga == gb:
        raise QuadModelError(f"G is zero at VC1 = {vc1} V and VC2 = {vc2} V, so F is undefined")
    return Quad(g_s=ga - gb, f=(ga + gb) / (ga - gb), ga_s=ga, gb_s=gb)


def tune_vc1(tables, corner, temp_c, unit, parallel, series, vcm, vc2, g_s, vdd):
    """The VC1 that gives a quad conductance g_s, from VC2 + 10 mV up to VDD."""
    g_s, vdd, vc2 = _finite("G", g_s), _finite("VDD", vdd), _finite("VC2", vc2)
    low, high = vc2 + TUNE_MARGIN_V, vdd
    if high <= low:
        raise QuadModelError(
            f"no room for VC1 between VC2 + {TUNE_MARGIN_V * 1e3:.0f} mV = {low:.3f} V and VDD = {vdd} V")

    def conductance(vc1):
        return quad(tables, corner, temp_c, unit, parallel, series, vcm, vc2, vc1).g_s

    g_low, g_high = conductance(low), conductance(high)
    if not g_low <= g_s <= g_high:
        raise QuadModelError(
            f"G = {g_s * 1e6:.3f} uS is out of reach at {corner} {temp_c:g} C, VC1 from {low:.3f} V to "
            f"{high:.3f} V gives {g_low * 1e6:.3f} uS to {g_high * 1e6:.3f} uS")

    # g rises with the gate voltage in triode, so the bracket holds the root
    while high - low > TUNE_TOLERANCE_V:
        middle = 0.5 * (low + high)
        if conductance(middle) < g_s:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# ------------------------------------------------------------------------------
# Design point
# ------------------------------------------------------------------------------

def _corner(point, name):
    for corner in point["corners"]:
        if corner["name"] == name:
            return corner
    raise QuadModelError(f"design point has no corner {name!r}")


def _cell(point, cell):
    if cell not in point["quads"]:
        raise QuadModelError(f"design point has no quad {cell!r}")
    return point["quads"][cell]


def cell_quad(tables, point, cell, corner_name, vc1, vc2=None):
    """G and F of a quad cell of the design point at a corner, VC2 from the point unless given."""
    corner, counts, bias = _corner(point, corner_name), _cell(point, cell), point["bias"]
    return quad(tables, corner["process"], corner["temp"], point["unit"], counts["parallel"], counts["series"],
                bias["vcm_v"], bias["vc2_v"] if vc2 is None else vc2, vc1)


def cell_vc1(tables, point, cell, corner_name, g_s):
    """The VC1 of a quad cell of the design point for g_s at a corner, up to the corner's VDD."""
    corner, counts, bias = _corner(point, corner_name), _cell(point, cell), point["bias"]
    return tune_vc1(tables, corner["process"], corner["temp"], point["unit"], counts["parallel"], counts["series"],
                    bias["vcm_v"], bias["vc2_v"], g_s, corner["vdd"])
