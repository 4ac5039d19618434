# ==============================================================================
# design.py   filter target and design point
# ==============================================================================

import json
import math
import tomllib
from pathlib import Path

from lanbiquad import KIT

QUAD_CELLS = ("czarnul_quad_f0", "czarnul_quad_q")


class DesignError(ValueError):
    pass


def _number(table, key, where, positive=True):
    if key not in table:
        raise DesignError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}.{key}: expected a number, got {value!r}")
    if not math.isfinite(value) or (positive and value <= 0):
        raise DesignError(f"{where}.{key}: must be a positive number, got {value!r}")
    return float(value)


def _count(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{where}.{key}: must be a whole number of at least 1, got {value!r}")
    return value


def load_target(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"{path}: cannot read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None

    kit = data.get("kit")
    if kit != KIT:
        raise DesignError(f"{path}: unknown kit {kit!r}, only {KIT} is supported")

    target = data.get("target")
    if not isinstance(target, dict):
        raise DesignError(f"{path}: missing table [target]")
    for key in ("f0_hz", "q", "swing_vpp", "dr_db", "idd_ma"):
        _number(target, key, "target")

    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise DesignError(f"{path}: no [[corner]] entries")
    names = [corner.get("name") for corner in corners]
    if "tt" not in names:
        raise DesignError(f"{path}: corner table has no tt corner")
    return data


def design_point(data):
    """Design point from the provisional hand sizes, until the sizer exists."""
    hand = data.get("provisional")
    if not isinstance(hand, dict):
        raise DesignError("missing table [provisional]")

    unit = {
        "w_um": _number(hand, "unit_w_um", "provisional"),
        "l_um": _number(hand, "unit_l_um", "provisional"),
        "ng": _count(hand, "unit_ng", "provisional"),
    }
    if unit["w_um"] < 0.30 or unit["l_um"] < 0.45:
        raise DesignError("provisional unit below the sg13_hv_nmos minimum (W 0.30 um, L 0.45 um)")

    quads = {}
    table = hand.get("quad", {})
    for cell in QUAD_CELLS:
        if cell not in table:
            raise DesignError(f"missing table [provisional.quad.{cell}]")
        entry = table[cell]
        quads[cell] = {
            "parallel": _count(entry, "parallel", f"provisional.quad.{cell}"),
            "series": _count(entry, "series", f"provisional.quad.{cell}"),
        }

    vcm = _number(hand, "vcm_v", "provisional")
    vc2 = _number(hand, "vc2_v", "provisional")
    if vc2 <= vcm:
        raise DesignError(f"provisional VC2 {vc2} V is not above VCM {vcm} V")

    return {
        "kit": data["kit"],
        "source": "provisional hand sizes (design/biquad.toml)",
        "target": data["target"],
        "corners": data["corner"],
        "c_pf": _number(hand, "c_pf", "provisional"),
        "bias": {"vcm_v": vcm, "vc2_v": vc2},
        "unit": unit,
        "quads": quads,
    }


def quad_ratio(point, cell):
    quad = point["quads"][cell]
    return quad["parallel"] / quad["series"]


def write_point(point, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(point, indent=2) + "\n")


def read_point(path):
    path = Path(path)
    try:
        point = json.loads(path.read_text())
    except OSError as error:
        raise DesignError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: not valid JSON ({error})") from None
    for key in ("kit", "unit", "quads", "bias"):
        if key not in point:
            raise DesignError(f"{path}: design point has no '{key}'")
    if point["kit"] != KIT:
        raise DesignError(f"{path}: unknown kit {point['kit']!r}")
    return point
