# ==============================================================================
# equations.py   Tow-Thomas loop with Czarnul quads
# ==============================================================================

import math
from dataclasses import dataclass


class EquationError(ValueError):
    pass


@dataclass(frozen=True)
class Response:
    w0: float
    f0: float
    q: float
    bp_gain: float
    lp_gain: float


def _positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise EquationError(f"{name} must be a number, got {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise EquationError(f"{name} must be positive, got {value!r}")


# ------------------------------------------------------------------------------
# Quad
# ------------------------------------------------------------------------------

def quad_conductance(kp, w_over_l, vc1, vc2):
    """Differential conductance K'(W/L)(VC1 - VC2) of a Czarnul quad."""
    _positive(kp=kp, w_over_l=w_over_l)
    if vc1 <= vc2:
        raise EquationError(
            f"VC1 {vc1} V is not above VC2 {vc2} V: the quad conductance is not positive")
    return kp * w_over_l * (vc1 - vc2)


def excess_factor(vov2, vc1_minus_vc2):
    """Terminal over differential conductance, (ga + gb)/(ga - gb)."""
    _positive(vc1_minus_vc2=vc1_minus_vc2)
    if vov2 < 0:
        raise EquationError(f"VC2 overdrive {vov2} V is negative: the VC2 devices are off")
    return 1.0 + 2.0 * vov2 / vc1_minus_vc2


# ------------------------------------------------------------------------------
# Ideal loop
# ------------------------------------------------------------------------------

def tow_thomas(g1, g2, g3, g4, c1, c2):
    """Ideal response: damping G1, loop G2 and G3, input G4."""
    _positive(g1=g1, g2=g2, g3=g3, g4=g4, c1=c1, c2=c2)
    w0 = math.sqrt(g2 * g3 / (c1 * c2))
    return Response(
        w0=w0,
        f0=w0 / (2 * math.pi),
        q=w0 * c1 / g1,
        bp_gain=g4 / g1,
        lp_gain=g4 / g3,
    )


def reference_form(k, vg1, vg2, vg3, vg4, c1, c2):
    """Equation (10) of the reference, each conductance K*VG."""
    _positive(k=k, vg1=vg1, vg2=vg2, vg3=vg3, vg4=vg4)
    return tow_thomas(k * vg1, k * vg2, k * vg3, k * vg4, c1, c2)


# ------------------------------------------------------------------------------
# Finite op-amp DC gain
# ------------------------------------------------------------------------------

def finite_gain(g1, g2, g3, g4, c1, c2, a0, f):
    """Loop with op-amps of DC gain a0 driving quads of excess factor f.

    The error a0 leaves at a virtual ground drives the terminal conductance
    F*G of every quad there, not G, so each integrator leaks F*sum(G)/a0.
    """
    _positive(g1=g1, g2=g2, g3=g3, g4=g4, c1=c1, c2=c2, a0=a0, f=f)
    leak1 = f * (g1 + g3 + g4) / a0
    leak2 = f * g2 / a0
    c1_eff = c1 * (1 + 1 / a0)
    c2_eff = c2 * (1 + 1 / a0)

    # s^2 C1 C2 + s (C1 L2 + C2 (G1 + L1)) + (G1 + L1) L2 + G2 G3
    a = c1_eff * c2_eff
    b = c1_eff * leak2 + c2_eff * (g1 + leak1)
    c = (g1 + leak1) * leak2 + g2 * g3
    w0 = math.sqrt(c / a)
    damping = g1 + leak1 + c1_eff * leak2 / c2_eff
    return Response(
        w0=w0,
        f0=w0 / (2 * math.pi),
        q=w0 * a / b,
        bp_gain=g4 / damping,
        lp_gain=g4 * g2 / c,
    )
