# ==============================================================================
# budgets.py   noise, mismatch, current and HD3 budgets of the sizer
# ==============================================================================

import cmath
import math
import numbers
import re
from collections.abc import Mapping, Sequence
from pathlib import Path
from typing import NamedTuple

from lanbiquad import equations, kit

BOLTZMANN_J_K  = 1.380649e-23
ZERO_CELSIUS_K = 273.15

# Names in the worst pick whose values agree this closely count as a tie
TIE_TOLERANCE = 1e-12

MISMATCH_FILE = "sg13g2_moshv_mismatch.lib"

# device: parameter prefix of the kit's mismatch file
MISMATCH_DEVICES = {
    "sg13_hv_nmos": "sg13g2_hv_nmos",
    "sg13_hv_pmos": "sg13g2_hv_pmos",
}

# one sigma each: VT in V um, mobility factor in um, width and length in m
MISMATCH_PARAMETERS = ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm")

PARAMETER = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)")


class BudgetError(ValueError):
    pass


class Mismatch(NamedTuple):
    vt_v_um:     float
    mobility_um: float


class UnitSigma(NamedTuple):
    vt_v: float
    beta: float


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise BudgetError(f"{name} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise BudgetError(f"{name} must be finite, got {value!r}")
    return float(value)


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise BudgetError(f"{name} must be positive, got {value!r}")
    return value


def _at_least(name, value, low):
    value = _number(name, value)
    if value < low:
        raise BudgetError(f"{name} must be at least {low:g}, got {value!r}")
    return value


def _kelvin(temp_c):
    kelvin = _number("temperature", temp_c) + ZERO_CELSIUS_K
    if kelvin <= 0:
        raise BudgetError(f"temperature {temp_c} C is not above absolute zero")
    return kelvin


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise BudgetError(f"{name} must be a whole number of at least 1, got {value!r}")
    return value


def _rms(swing_vpp):
    return _positive("swing", swing_vpp) / (2 * math.sqrt(2))


# ------------------------------------------------------------------------------
# Noise and capacitance
# ------------------------------------------------------------------------------

def _noise_power(temp_c, excess, q, opamp_share):
    kelvin = _kelvin(temp_c)
    excess = _at_least("excess factor", excess, 1.0)
    q = _positive("Q", q)
    opamp_share = _at_least("op-amp noise share", opamp_share, 0.0)
    return 2 * BOLTZMANN_J_K * kelvin * (2 * q + 2) * excess * (1 + opamp_share)


def noise_vrms(temp_c, excess, c_f, q, opamp_share):
    """Integrated differential BP output noise in V rms, both half circuits, C1 = C2 = c_f."""
    power = _noise_power(temp_c, excess, q, opamp_share)
    return math.sqrt(power / _positive("C", c_f))


def dynamic_range_db(swing_vpp, noise_vrms):
    """Sine of swing_vpp differential over the rms noise, in dB."""
    return 20 * math.log10(_rms(swing_vpp) / _positive("noise", noise_vrms))


def capacitance_for_range(dr_db, temp_c, excess, q, opamp_share, swing_vpp):
    """C1 = C2 in F that gives exactly dr_db."""
    dr_db = _positive("dynamic range", dr_db)
    noise = _rms(swing_vpp) / 10 ** (dr_db / 20)
    return _noise_power(temp_c, excess, q, opamp_share) / noise**2


def worst_noise(points):
    """Name and T*F/C in K/F of the noisiest point, from name: (temp_c, excess, c_f).

    Names tied within TIE_TOLERANCE resolve to the first in sorted order, so
    the pick does not depend on the order of the map.
    """
    if not isinstance(points, Mapping):
        raise BudgetError(f"points must map a name to (temp_c, excess, c_f), got {type(points).__name__}")
    if not points:
        raise BudgetError("no corner or crossing to pick the worst noise of")

    values = {}
    for name, point in points.items():
        if not isinstance(point, Sequence) or isinstance(point, str) or len(point) != 3:
            raise BudgetError(f"{name}: expected (temp_c, excess, c_f), got {point!r}")
        temp_c, excess, c_f = point
        try:
            values[name] = (_kelvin(temp_c) * _at_least("excess factor", excess, 1.0)
                            / _positive("C", c_f))
        except BudgetError as error:
            raise BudgetError(f"{name}: {error}") from None

    largest = max(values.values())
    tied = sorted(name for name, value in values.items()
                  if math.isclose(value, largest, rel_tol=TIE_TOLERANCE))
    return tied[0], values[tied[0]]


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def _mismatch_file():
    try:
        return kit.root() / "libs.tech" / "ngspice" / "models" / MISMATCH_FILE
    except kit.KitError as error:
        raise BudgetError(f"no kit mismatch file ({error})") from None


def _mismatch_parameters(device, path):
    if device not in MISMATCH_DEVICES:
        raise BudgetError(f"no mismatch data for {device!r}, known: {', '.join(MISMATCH_DEVICES)}")
    path = _mismatch_file() if path is None else Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BudgetError(f"{path}: cannot read ({error.strerror})") from None

    wanted = {f"{MISMATCH_DEVICES[device]}_{suffix}": suffix for suffix in MISMATCH_PARAMETERS}
    found = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        fields = line.split(None, 1)
        if not fields or fields[0].lower() != ".param" or len(fields) < 2:
            continue
        for name, value in PARAMETER.findall(fields[1]):
            if name not in wanted:
                continue
            suffix = wanted[name]
            if suffix in found:
                raise BudgetError(f"{path}:{line_number}: {name} given twice")
            try:
                sigma = float(value)
            except ValueError:
                raise BudgetError(f"{path}:{line_number}: {name} is not a number: {value!r}") from None
            if not math.isfinite(sigma) or sigma <= 0:
                raise BudgetError(f"{path}:{line_number}: {name} must be a positive sigma, got {value!r}")
            found[suffix] = sigma

    missing = [name for name, suffix in wanted.items() if suffix not in found]
    if missing:
        raise BudgetError(f"{path}: missing mismatch parameter(s) {', '.join(missing)}")
    return found


def kit_mismatch(device="sg13_hv_nmos", path=None):
    """VT sigma coefficient in V*um and mobility factor coefficient in um, from the kit."""
    found = _mismatch_parameters(device, path)
    return Mismatch(vt_v_um=found["delvto_mm"], mobility_um=found["factuo_mm"])


def unit_sigma(w_um, l_um, device="sg13_hv_nmos", path=None):
    """Sigma of VT in V and relative sigma of beta of one device of w_um x l_um.

    The kit draws VT and the mobility factor over the square root of the area,
    and W and L each by a fixed sigma in metres, which beta sees as dW/W and dL/L.
    """
    w_um, l_um = _positive("W", w_um), _positive("L", l_um)
    found = _mismatch_parameters(device, path)
    root_area = math.sqrt(w_um * l_um)
    width = found["dw_mm"] / (w_um * 1e-6)
    length = found["dl_mm"] / (l_um * 1e-6)
    mobility = found["factuo_mm"] / root_area
    return UnitSigma(vt_v=found["delvto_mm"] / root_area,
                     beta=math.sqrt(mobility**2 + width**2 + length**2))


# Unit g = beta (Vgs - VT): dg/g = dbeta/beta - dVT/Vov, and p x s units average to 1/(p s) of the variance.
# G = (gA + gD - gB - gC)/2, gA and gD at Vov1, gB and gC at Vov2, each beta (p/s) Vov, all independent.
# (sG/G)^2 = ((Vov1^2 + Vov2^2) sbeta^2 + 2 sVT^2) / (2 p s (Vov1 - Vov2)^2)
def quad_sigma(sigma_vt_unit_v, sigma_beta_unit, parallel, series, vov1_v, vov2_v):
    """Relative sigma of G of a Czarnul quad in deep triode, devices of parallel strings of series units."""
    sigma_vt = _at_least("unit VT sigma", sigma_vt_unit_v, 0.0)
    sigma_beta = _at_least("unit beta sigma", sigma_beta_unit, 0.0)
    units = _count("parallel", parallel) * _count("series", series)
    vov1, vov2 = _positive("VC1 overdrive", vov1_v), _positive("VC2 overdrive", vov2_v)
    if vov1 <= vov2:
        raise BudgetError(f"VC1 overdrive {vov1} V is not above VC2 overdrive {vov2} V, so G is not positive")
    variance = ((vov1**2 + vov2**2) * sigma_beta**2 + 2 * sigma_vt**2) / (2 * units)
    return math.sqrt(variance) / (vov1 - vov2)


def q_sigma(g1_sigma, g2_sigma, g3_sigma):
    """Relative sigma of Q = sqrt(G2 G3 C1/C2)/G1 from independent quads, capacitors matched.

    VTUNE scales G1, G2 and G3 together, so tuning f0 back leaves this ratio
    error in Q.
    """
    g1 = _at_least("G1 sigma", g1_sigma, 0.0)
    g2 = _at_least("G2 sigma", g2_sigma, 0.0)
    g3 = _at_least("G3 sigma", g3_sigma, 0.0)
    return math.sqrt(g1**2 + (g2 / 2)**2 + (g3 / 2)**2)


# ------------------------------------------------------------------------------
# Output current
# ------------------------------------------------------------------------------

def output_admittance(excess, g_driven, c_feedback_f, c_pin_f, f0_hz):
    """|Y| in S that one op-amp output side drives at f0.

    Each quad input presents F*G to its virtual ground, and the integrating
    capacitor carries its current from the output into the virtual ground.
    """
    excess = _at_least("excess factor", excess, 1.0)
    if isinstance(g_driven, (str, bytes)) or not isinstance(g_driven, Sequence) or not g_driven:
        raise BudgetError(f"g_driven must list the G of every quad driven, got {g_driven!r}")
    conductance = excess * sum(_positive("driven G", g) for g in g_driven)
    capacitance = _positive("feedback C", c_feedback_f) + _at_least("pin C", c_pin_f, 0.0)
    return abs(complex(conductance, 2 * math.pi * _positive("f0", f0_hz) * capacitance))


def output_current_a(swing_vpp, loads):
    """Peak current in A of each output side, from name: |Y| at f0."""
    if not isinstance(loads, Mapping) or not loads:
        raise BudgetError(f"loads must map an output to its |Y|, got {loads!r}")
    peak_v = _positive("swing", swing_vpp) / 4
    return {name: peak_v * _positive(f"|Y| of {name}", y) for name, y in loads.items()}


# Class A: a side that must deliver I peak both ways needs a bias of at least
# I. Each op-amp has two sides, so the floor is 2 (swing_bp/4)|Y_bp| +
# 2 (swing_lp/4)|Y_lp|. First stages, CMFB, the bias cell and the VC2 replica
# come on top. A class-AB output draws less than this at rest.
def supply_floor_a(swing_vpp, y_bp, y_lp, lp_swing_vpp=None):
    """Least supply current in A of the two class-A output stages, LP swing equal to BP unless given."""
    lp_swing_vpp = swing_vpp if lp_swing_vpp is None else lp_swing_vpp
    peaks = (output_current_a(swing_vpp, {"bp": y_bp})["bp"],
             output_current_a(lp_swing_vpp, {"lp": y_lp})["lp"])
    return 2 * sum(peaks)


# ------------------------------------------------------------------------------
# BP third harmonic from the quads
# ------------------------------------------------------------------------------

def bp_hd3_dbc(g1, g2, g3, g4, c1, c2, quad_hd3, swing_vpp):
    """HD3 in dBc at the BP output for a tone at f0 of swing_vpp differential at BP.

    Each quad adds a cubic term of its own voltage. Its third-harmonic current,
    G |V| h at three times the phase of V, with h from quad_hd3 at the quad's
    swing, enters the virtual ground that the quad feeds, and the ideal loop
    carries it to BP. Every quad is taken to have a cubic term of the same sign.
    """
    g1, g2, g3, g4, c1, c2 = (_positive(name, value) for name, value in
                              (("G1", g1), ("G2", g2), ("G3", g3), ("G4", g4), ("C1", c1), ("C2", c2)))
    if not callable(quad_hd3):
        raise BudgetError(f"quad_hd3 must be a function of the swing in Vpp, got {quad_hd3!r}")
    bp = _positive("swing", swing_vpp) / 2
    w0 = equations.tow_thomas(g1, g2, g3, g4, c1, c2).w0

    # fundamentals at f0, BP at zero phase
    s = 1j * w0
    lp = -g2 * bp / (s * c2)
    source = -bp * (s * c1 + g1 + g2 * g3 / (s * c2)) / g4

    def third(g, voltage):
        swing = 2 * abs(voltage)
        level = quad_hd3(swing)
        if isinstance(level, bool) or not isinstance(level, numbers.Real) or not math.isfinite(level):
            raise BudgetError(f"quad_hd3({swing:.6g}) gave {level!r}, not a finite dBc")
        return g * abs(voltage) * 10 ** (level / 20) * cmath.exp(3j * cmath.phase(voltage))

    # the G3 pair is crossed, so its current enters with the opposite sign
    node1 = third(g4, source) + third(g1, bp) - third(g3, lp)
    node2 = third(g2, bp)

    # loop at 3 f0 driven by node1 into integrator 1 and node2 into integrator 2
    s = 3j * w0
    bp_third = -(node1 + g3 * node2 / (s * c2)) / (s * c1 + g1 + g2 * g3 / (s * c2))
    if bp_third == 0:
        raise BudgetError("the quads' third harmonics cancel exactly at BP, so HD3 has no finite dBc")
    return 20 * math.log10(abs(bp_third) / bp)
