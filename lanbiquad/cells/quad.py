# ==============================================================================
# quad.py   Czarnul quad: ports, unit and device records
# ==============================================================================

from dataclasses import dataclass

from lanbiquad.design import QUAD_CELLS, DesignError

PORTS  = ("INP", "INN", "OUTP", "OUTN", "VC1", "VC2", "VSS")
DEVICE = "sg13_hv_nmos"
BULK   = "VSS"

# branch, input, output, gate
BRANCHES = (
    ("A", "INP", "OUTP", "VC1"),
    ("B", "INN", "OUTP", "VC2"),
    ("C", "INP", "OUTN", "VC2"),
    ("D", "INN", "OUTN", "VC1"),
)

# smallest drawn size of the hv nmos unit, um
MIN_W_UM = 0.30
MIN_L_UM = 0.45


@dataclass(frozen=True)
class Unit:
    w_um: float
    l_um: float
    ng:   int


@dataclass(frozen=True)
class Device:
    """One unit of a quad, its string of the branch and its place from input (step 1) to output."""
    name:   str
    branch: str
    string: int
    step:   int
    drain:  str
    gate:   str
    source: str
    bulk:   str


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _count(value, name, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{where}: {name} must be a whole number of at least 1, got {value!r}")
    return value


def _size(value, name, low, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= low:
        raise DesignError(f"{where}: {name} must be a number of at least {low} um, got {value!r}")
    return float(value)


def unit(point):
    """The unit transistor of a design point."""
    entry = point.get("unit")
    if not isinstance(entry, dict):
        raise DesignError("design point has no unit")
    return Unit(w_um=_size(entry.get("w_um"), "W", MIN_W_UM, "unit"),
                l_um=_size(entry.get("l_um"), "L", MIN_L_UM, "unit"),
                ng=_count(entry.get("ng"), "ng", "unit"))


def counts(point, cell):
    """Parallel strings and series units per device of a quad cell of a design point."""
    if cell not in QUAD_CELLS:
        raise DesignError(f"unknown quad cell '{cell}'")
    quad = point.get("quads", {}).get(cell)
    if not isinstance(quad, dict):
        raise DesignError(f"design point has no quad '{cell}'")
    return _count(quad.get("parallel"), "parallel", cell), _count(quad.get("series"), "series", cell)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def device_records(parallel, series):
    """Every unit of a quad of parallel strings of series units, strings from input to output."""
    _count(parallel, "parallel", "quad")
    _count(series, "series", "quad")
    devices = []
    for branch, source_net, drain_net, gate in BRANCHES:
        for string in range(1, parallel + 1):
            nodes = [source_net, *(f"n{branch}{string}_{step}" for step in range(1, series)), drain_net]
            for step in range(1, series + 1):
                name = f"X{branch}{string}" if series == 1 else f"X{branch}{string}_{step}"
                devices.append(Device(name=name, branch=branch, string=string, step=step,
                                      drain=nodes[step], gate=gate, source=nodes[step - 1], bulk=BULK))
    return devices


def devices(point, cell):
    """Device records of a quad cell of a design point."""
    return device_records(*counts(point, cell))
