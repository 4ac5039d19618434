# ==============================================================================
# quadhd3.py   unit quad HD3 table and its lookup
# ==============================================================================

import argparse
import json
import math
import numbers
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from lanbiquad import KIT, quadchar, spice

ROOT   = Path(__file__).resolve().parent.parent
DECK   = ROOT / "benches" / "quad_hd3.sp"
OUTPUT = ROOT / "build" / "gmid" / "quad_hd3.json"

GENERATOR = "lanbiquad.quadhd3"
FORMAT    = 1

# corner: model section, temperature
CORNERS = {
    "tt": ("mos_tt", 27.0),
    "ss": ("mos_ss", 85.0),
    "ff": ("mos_ff", -40.0),
}

VCM_V           = 0.75
VC2_ABOVE_VCM_V = (1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.7)
VC1_ABOVE_VC2_V = (0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0)
VC1_LIMIT_V     = 3.6

UNIT        = {"device": "sg13_hv_nmos", "w_um": 1.5, "l_um": 4.0, "ng": 1, "per_device": 1}
UNIT_FIELDS = ["sg13_hv_nmos", "w=1.5u", "l=4u", "ng=1"]

SWINGS_VPP = {"1vpp": 1.0, "2vpp": 2.0}
COLUMNS    = ("time", "current_1", "current_2", "control_1")
FIGURES    = ("vcm_v", "vc2_v")

# Snap of a requested value onto a grid edge or a swing node
SNAP = 1e-9

# Values set by the runner, found by the start of their line in the deck
DECK_LINES = {
    "library":     ".lib cornerMOShv.lib ",
    "temperature": ".temp ",
    "bias":        ".param vcm = ",
    "sampling":    ".param tone_hz = ",
    "points":      "compose vc1_v values ",
}


class Hd3TableError(RuntimeError):
    pass


class OutsideGrid(Hd3TableError):
    pass


# ------------------------------------------------------------------------------
# Grid and deck
# ------------------------------------------------------------------------------

def check_grid(vcm=VCM_V, vc2_offsets=VC2_ABOVE_VCM_V, vc1_offsets=VC1_ABOVE_VC2_V, limit=VC1_LIMIT_V):
    """Refuse a grid whose highest VC1 lies above the limit, before any run."""
    highest = vcm + max(vc2_offsets) + max(vc1_offsets)
    if highest > limit + SNAP:
        raise Hd3TableError(f"grid reaches VC1 = {highest:.6g} V, above the limit of {limit:.6g} V")
    return highest


def _number(value):
    return f"{value:.12g}"


def deck_text(template, corner, vc2, points):
    """The bench set to a corner, a VC2 and a list of VC1 points."""
    library, temp_c = CORNERS[corner]
    swings = "  ".join(f"swing_{index}_vpp = {_number(swing)}"
                       for index, swing in enumerate(SWINGS_VPP.values(), start=1))
    values = {
        "library": f".lib cornerMOShv.lib {library}",
        "temperature": f".temp {_number(temp_c)}",
        "bias": f".param vcm = {_number(VCM_V)}  vc2 = {_number(vc2)}",
        "sampling": (f".param tone_hz = {_number(quadchar.TONE_HZ)}  tone_steps = {quadchar.TONE_STEPS}  "
                     f"settle_periods = {quadchar.SETTLE_PERIODS}  "
                     f"sampled_periods = {quadchar.SAMPLED_PERIODS}  {swings}"),
        "points": "compose vc1_v values " + " ".join(_number(point) for point in points),
    }
    lines = template.splitlines()
    for key, start in DECK_LINES.items():
        found = [index for index, line in enumerate(lines) if line.strip().startswith(start)]
        if len(found) != 1:
            raise Hd3TableError(f"deck holds {len(found)} lines starting {start.strip()!r}, expected 1")
        lines[found[0]] = values[key]

    units = [line.split() for line in lines if UNIT["device"] in line.split()]
    if len(units) != 4 or any(fields[5:] != UNIT_FIELDS for fields in units):
        raise Hd3TableError(f"deck quad is not four units of {' '.join(UNIT_FIELDS)}")
    if any(field.lower().startswith("m=") for line in lines for field in line.split()):
        raise Hd3TableError("deck holds an m= multiplier")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def point_levels(table, vc1):
    """HD3 and HD2 of both swings of one VC1 point, from the written transient."""
    if numpy.max(numpy.abs(table[:, 3] - vc1)) > SNAP:
        raise Hd3TableError(f"VC1 of the run differs from {vc1:.9g} V")
    levels = {}
    for column, name in enumerate(SWINGS_VPP, start=1):
        samples = quadchar.coherent_window(table[:, 0], table[:, column], quadchar.TONE_HZ,
                                           quadchar.SETTLE_PERIODS / quadchar.TONE_HZ,
                                           quadchar.SAMPLED_PERIODS)
        result = quadchar.harmonics(samples, quadchar.SAMPLED_PERIODS)
        if not result["hd3_resolved"]:
            raise Hd3TableError(
                f"HD3 of {name} at VC1 = {vc1:.9g} V is {result['hd3_dbc']:.1f} dBc, not "
                f"{quadchar.FLOOR_MARGIN_DB:g} dB above the floor of {result['floor_dbc']:.1f} dBc")
        levels[name] = (result["hd3_dbc"], result["hd2_dbc"] if result["hd2_resolved"] else None)
    return levels


def run_corner_bias(template, corner, vc2_offset, folder):
    """One ngspice run over every VC1 point at one corner and VC2."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    vc2 = round(VCM_V + vc2_offset, 9)
    points = [round(vc2 + offset, 9) for offset in VC1_ABOVE_VC2_V]
    deck = folder / DECK.name
    deck.write_text(deck_text(template, corner, vc2, points))
    figures = spice.parse_figures(spice.run(deck, folder), FIGURES)

    for name, expected in (("vcm_v", VCM_V), ("vc2_v", vc2)):
        if abs(figures[name] - expected) > SNAP:
            raise Hd3TableError(f"{folder}: {name} = {figures[name]}, expected {expected}")
    try:
        return [point_levels(quadchar.read_table(folder / f"quad_hd3_{index}.txt", COLUMNS), vc1)
                for index, vc1 in enumerate(points)]
    except Hd3TableError as error:
        raise Hd3TableError(f"{folder}: {error}") from None


def build(work, deck=None):
    check_grid()
    deck = Path(deck or DECK)
    if not deck.is_file():
        raise Hd3TableError(f"missing bench {deck}")
    template = deck.read_text()

    with ThreadPoolExecutor(max_workers=quadchar.workers()) as pool:
        jobs = {(corner, offset): pool.submit(run_corner_bias, template, corner, offset,
                                              Path(work) / corner / f"vc2_{offset:.3f}")
                for corner in CORNERS for offset in VC2_ABOVE_VCM_V}
        try:
            done = {key: job.result() for key, job in jobs.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    results = {}
    for corner in CORNERS:
        results[corner] = {}
        for order, name in ((0, "hd3_dbc"), (1, "hd2_dbc")):
            for swing in SWINGS_VPP:
                rows = [[point[swing][order] for point in done[corner, offset]] for offset in VC2_ABOVE_VCM_V]
                results[corner].setdefault(swing, {})[name] = rows

    return {
        "generated": f"Generated by {GENERATOR} from benches/quad_hd3.sp, do not edit.",
        "generator": GENERATOR,
        "format": FORMAT,
        "kit": KIT,
        "bench": "benches/quad_hd3.sp",
        "unit": UNIT,
        "tone": {
            "frequency_hz": quadchar.TONE_HZ,
            "steps_per_period": quadchar.TONE_STEPS,
            "settle_periods": quadchar.SETTLE_PERIODS,
            "sampled_periods": quadchar.SAMPLED_PERIODS,
            "floor_margin_db": quadchar.FLOOR_MARGIN_DB,
        },
        "grid": {
            "corners": {name: {"library": library, "temp_c": temp_c}
                        for name, (library, temp_c) in CORNERS.items()},
            "vcm_v": VCM_V,
            "vc1_limit_v": VC1_LIMIT_V,
            "swings_vpp": SWINGS_VPP,
            "axes": ["vc2_minus_vcm_v", "vc1_minus_vc2_v"],
            "vc2_minus_vcm_v": list(VC2_ABOVE_VCM_V),
            "vc1_minus_vc2_v": list(VC1_ABOVE_VC2_V),
        },
        "note": "hd2_dbc is null where HD2 is not resolved above the floor of the other bins.",
        "results": results,
    }


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

def _position(axis, value, name):
    """Lower node index and share towards the next node of a value on a rising axis."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not (
            axis[0] - SNAP <= value <= axis[-1] + SNAP):
        raise OutsideGrid(f"{name} = {value!r} is outside the table, {axis[0]:g} to {axis[-1]:g}")
    value = min(max(value, axis[0]), axis[-1])
    index = min(int(numpy.searchsorted(axis, value, side="right")) - 1, len(axis) - 2)
    return index, (value - axis[index]) / (axis[index + 1] - axis[index])


class Hd3Table:
    """The quad HD3 table, read and checked, with a lookup linear in dB."""

    def __init__(self, path=OUTPUT):
        self.path = Path(path)
        if not self.path.is_file():
            raise Hd3TableError(f"missing table file {self.path} (run make tables)")
        try:
            data = json.loads(self.path.read_text())
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            self._fail(f"unreadable table file ({error})")
        if not isinstance(data, dict) or data.get("generator") != GENERATOR:
            self._fail(f"not a table of {GENERATOR}")
        if data.get("kit") != KIT:
            self._fail(f"unknown kit {data.get('kit')!r}, expected {KIT}")
        if data.get("format") != FORMAT:
            self._fail(f"format {data.get('format')!r}, expected {FORMAT}")
        try:
            self._read(data["grid"], data["results"])
        except (KeyError, TypeError, ValueError) as error:
            self._fail(f"garbled table ({type(error).__name__}: {error})")

    def _fail(self, message):
        raise Hd3TableError(f"{self.path}: {message}")

    def _read(self, grid, results):
        if grid["swings_vpp"] != SWINGS_VPP:
            self._fail(f"swings {grid['swings_vpp']!r}, expected {SWINGS_VPP}")
        self.axes = []
        for name in ("vc2_minus_vcm_v", "vc1_minus_vc2_v"):
            axis = numpy.array(grid[name], dtype=float)
            if axis.ndim != 1 or len(axis) < 2 or not numpy.all(numpy.isfinite(axis)) or numpy.any(
                    numpy.diff(axis) <= 0):
                self._fail(f"axis {name} is not a rising list of at least two numbers")
            self.axes.append(axis)
        self.corners = list(grid["corners"])
        shape = tuple(len(axis) for axis in self.axes)
        self.values = {}
        for corner in self.corners:
            for swing in SWINGS_VPP:
                values = numpy.array(results[corner][swing]["hd3_dbc"], dtype=float)
                if values.shape != shape or not numpy.all(numpy.isfinite(values)):
                    self._fail(f"HD3 of {corner} {swing} is not a {shape[0]} x {shape[1]} array of numbers")
                self.values[corner, swing] = values

    def _level(self, corner, swing, vc2_minus_vcm_v, vc1_minus_vc2_v):
        (row, down), (column, across) = (
            _position(axis, value, name) for axis, value, name in zip(
                self.axes, (vc2_minus_vcm_v, vc1_minus_vc2_v), ("VC2 - VCM", "VC1 - VC2")))
        cell = self.values[corner, swing][row:row + 2, column:column + 2]
        return float((1 - down) * ((1 - across) * cell[0, 0] + across * cell[0, 1])
                     + down * ((1 - across) * cell[1, 0] + across * cell[1, 1]))

    def hd3_dbc(self, corner, vc2_minus_vcm_v, vc1_minus_vc2_v, swing_vpp):
        """HD3 in dBc of a unit quad at a corner, bias point and differential swing."""
        if corner not in self.corners:
            raise Hd3TableError(f"no table for corner {corner!r}, the table holds {self.corners}")
        _position(numpy.array([1.0, 2.0]), swing_vpp, "swing in Vpp")
        low, high = (self._level(corner, swing, vc2_minus_vcm_v, vc1_minus_vc2_v) for swing in SWINGS_VPP)
        if abs(swing_vpp - 1.0) <= SNAP:
            return low
        if abs(swing_vpp - 2.0) <= SNAP:
            return high
        return low + (high - low) * math.log10(swing_vpp) / math.log10(2.0)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lanbiquad.quadhd3")
    parser.add_argument("-o", "--output", default=str(OUTPUT))
    parser.add_argument("--work", help="run folders (default: quad_hd3_runs beside the output)")
    args = parser.parse_args(argv)

    output = Path(args.output)
    work = Path(args.work) if args.work else output.parent / "quad_hd3_runs"
    output.unlink(missing_ok=True)
    began = time.monotonic()
    try:
        data = build(work)
    except (Hd3TableError, quadchar.CharacterisationError, spice.SimulationError, OSError) as error:
        print(f"quadhd3: {error}", file=sys.stderr)
        return 2
    quadchar.write(data, output)
    points = len(CORNERS) * len(VC2_ABOVE_VCM_V) * len(VC1_ABOVE_VC2_V)
    print(f"wrote {output}, {points} points in {time.monotonic() - began:.1f} s "
          f"with {quadchar.workers()} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
