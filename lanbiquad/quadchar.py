# ==============================================================================
# quadchar.py   Czarnul quad characterisation runs and their JSON
# ==============================================================================

import argparse
import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from lanbiquad import KIT, design, kit, netlist, spice

ROOT   = Path(__file__).resolve().parent.parent
DECK   = ROOT / "benches" / "quad_char.sp"
POINT  = ROOT / "build" / "design" / "biquad.json"
OUTPUT = ROOT / "build" / "quad" / "characterisation.json"

CELLS = design.QUAD_CELLS
PORTS = ("INP", "INN", "OUTP", "OUTN", "VC1", "VC2", "VSS")

# netlist kind: folder, target that writes it
NETLIST_FOLDERS = {
    "schematic": (ROOT / "cells", "make netlists"),
    "extracted": (ROOT / "build" / "extracted", "make extract"),
}

CORNERS = ("tt", "ss", "ff")
CAPACITORS = ("typ", "wcs", "bcs")

# G sweep, VTUNE - VC2
SWEEP_LOW_V     = -0.5
SWEEP_STEP_V    = 0.025
RATIO_POINTS_V  = (0.5, 1.0)

# tuning search, VC1 above VC2
WINDOW_LOW_V    = 0.010
SEARCH_START_V  = 0.5
SECANT_STEPS    = 8
TUNE_TOLERANCE  = 1e-6

# harmonic runs
TONE_HZ         = 1e6
TONE_STEPS      = 50
SETTLE_PERIODS  = 2
SAMPLED_PERIODS = 16
SWINGS_VPP      = {"1vpp": 1.0, "2vpp": 2.0}
FLOOR_MARGIN_DB = 10.0
ORDERS          = (2, 3)

# VC2 - VCM of the harmonic runs, with the design's own added. At ss the f0
# quad reaches w0*C below VDD = 3.0 V only up to somewhat above 1.4 V, so its
# list stops there.
VC2_ABOVE_VCM_V = {
    "tt": (1.1, 1.2, 1.3, 1.4, 1.5, 1.6),
    "ss": (1.1, 1.2, 1.3, 1.4),
    "ff": (1.1, 1.2, 1.3, 1.4, 1.5, 1.6),
}

POINT_COLUMNS = ("vc1_v", "g_f0_us", "g_q_us", "terminal_f0_us", "terminal_q_us")
TONE_COLUMNS  = ("time", "current_1", "current_2")
BIAS_FIGURES  = ("vcm_v", "vc2_v", "vc1_last_v")

# Values set by the runner, found by the start of their line in the deck
DECK_LINES = {
    "library":     ".lib cornerMOShv.lib ",
    "temperature": ".temp ",
    "bias":        ".param vcm = ",
    "sampling":    ".param tone_hz = ",
    "points":      "compose vc1_v values ",
    "tone":        "set tone_run = ",
}


class CharacterisationError(RuntimeError):
    pass


class TuningError(CharacterisationError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def netlists(kind, folders=None):
    """Both quad netlists of a kind, checked for their subcircuit line."""
    folders = NETLIST_FOLDERS if folders is None else folders
    if kind not in folders:
        raise CharacterisationError(f"unknown netlist kind {kind!r}")
    folder, target = folders[kind]
    paths = {}
    for cell in CELLS:
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise CharacterisationError(f"missing {kind} netlist {path}: run {target}")
        try:
            heads = [tokens for tokens in netlist.statements(path.read_text(errors="replace"))
                     if tokens[0].lower() == ".subckt"]
        except design.DesignError as error:
            raise CharacterisationError(f"{path}: {error}") from None
        ports = [tuple(port.upper() for port in head[2:]) for head in heads
                 if len(head) > 1 and head[1].lower() == cell]
        if len(ports) != 1:
            raise CharacterisationError(f"{path}: expected one .subckt {cell}, found {len(ports)}")
        if ports[0] != PORTS:
            raise CharacterisationError(
                f"{path}: ports {' '.join(ports[0])}, expected {' '.join(PORTS)}")
        paths[cell] = path
    return paths


def conditions(target=POINT):
    """Bias, unit ratio and corners from the design point."""
    try:
        point = design.read_point(target)
    except design.DesignError as error:
        raise CharacterisationError(f"{error}, run make point") from None

    quads = point["quads"]
    f0, q = (quads[cell]["parallel"] / quads[cell]["series"] for cell in CELLS)
    table = {entry.get("name"): entry for entry in point["corners"]}
    corners = {}
    for name in CORNERS:
        if name not in table:
            raise CharacterisationError(f"{target}: no corner {name}")
        entry = table[name]
        if entry.get("cap") not in CAPACITORS:
            raise CharacterisationError(f"{target}: corner {name} has unknown cap {entry.get('cap')!r}")
        c_pf = point["c_pf"] * kit.cap_scale(f"cap_{entry['cap']}")
        corners[name] = {
            "library": f"mos_{entry['process']}",
            "temp_c": entry["temp"],
            "vdd_v": entry["vdd"],
            "cap": entry["cap"],
            "c_pf": round(c_pf, 9),
            "g_target_us": 2 * math.pi * point["target"]["f0_hz"] * c_pf * 1e-6,
        }
    return {
        "kit": point["kit"],
        "f0_hz": point["target"]["f0_hz"],
        "bias": point["bias"],
        "unit_ratio": f0 / q,
        "corners": corners,
    }


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _number(value):
    return f"{value:.12g}"


def deck_text(template, corner, vcm, vc2, points, tone):
    """The bench set to a corner, a VC2, a list of VC1 points and the tone switch."""
    if not points:
        raise CharacterisationError("no VC1 points for the run")
    values = {
        "library": f".lib cornerMOShv.lib {corner['library']}",
        "temperature": f".temp {_number(corner['temp_c'])}",
        "bias": f".param vcm = {_number(vcm)}  vc2 = {_number(vc2)}",
        "sampling": (
            f".param tone_hz = {_number(TONE_HZ)}  tone_steps = {TONE_STEPS}  "
            f"settle_periods = {SETTLE_PERIODS}  sampled_periods = {SAMPLED_PERIODS}  "
            + "  ".join(f"swing_{index}_vpp = {_number(swing)}"
                        for index, swing in enumerate(SWINGS_VPP.values(), start=1))),
        "points": "compose vc1_v values " + " ".join(_number(point) for point in points),
        "tone": f"set tone_run = {1 if tone else 0}",
    }
    lines = template.splitlines()
    for key, start in DECK_LINES.items():
        found = [index for index, line in enumerate(lines) if line.strip().startswith(start)]
        if len(found) != 1:
            raise CharacterisationError(f"deck holds {len(found)} lines starting {start.strip()!r}, expected 1")
        lines[found[0]] = values[key]

    includes = [index for index, line in enumerate(lines) if line.startswith(".include ../cells/")]
    names = sorted(lines[index].split("/")[-1] for index in includes)
    if names != sorted(f"{cell}.spice" for cell in CELLS):
        raise CharacterisationError(f"deck includes {names}, expected both quad cells")
    for index in includes:
        lines[index] = lines[index].replace(".include ../cells/", ".include ")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Result files
# ------------------------------------------------------------------------------

def read_table(path, columns):
    """A wrdata file with a header of column names, every value a finite number."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"missing result file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0].split()) != tuple(columns):
        head = lines[0].split() if lines else []
        raise CharacterisationError(f"{path}: header {head}, expected {list(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise CharacterisationError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise CharacterisationError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise CharacterisationError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if not rows:
        raise CharacterisationError(f"{path}: no data rows")
    return numpy.array(rows)


FOURIER_HEAD = re.compile(r"^\s*Fourier analysis for (\S+):\s*$")
FOURIER_ROW = re.compile(r"^\s*(\d+)" + r"\s+(\S+)" * 5 + r"\s*$")


def parse_fourier(text, name):
    """Harmonic magnitudes of ngspice's fourier table for one vector, index = order."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines)
             if (match := FOURIER_HEAD.match(line)) and match.group(1) == name]
    if len(heads) != 1:
        raise CharacterisationError(f"fourier table for {name}: found {len(heads)}, expected 1")

    magnitudes = []
    for line in lines[heads[0] + 1:]:
        match = FOURIER_ROW.match(line)
        if not match:
            if magnitudes:
                break
            continue
        order = int(match.group(1))
        if order != len(magnitudes):
            raise CharacterisationError(f"fourier table for {name}: harmonic {order} out of order")
        try:
            magnitude = float(match.group(3))
        except ValueError:
            raise CharacterisationError(f"fourier table for {name}: unparsed line {line.strip()!r}") from None
        # the DC term is signed
        if not math.isfinite(magnitude) or (order > 0 and magnitude < 0):
            raise CharacterisationError(f"fourier table for {name}: bad magnitude in {line.strip()!r}")
        magnitudes.append(magnitude)
    if len(magnitudes) <= max(ORDERS):
        raise CharacterisationError(f"fourier table for {name}: {len(magnitudes)} harmonics, too few")
    if magnitudes[1] <= 0:
        raise CharacterisationError(f"fourier table for {name}: no fundamental")
    return magnitudes


# ------------------------------------------------------------------------------
# Coherent sampling and harmonics
# ------------------------------------------------------------------------------

def coherent_window(time_s, values, frequency, start_s, periods):
    """The samples of exactly periods whole periods from start_s, at one fixed step."""
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise CharacterisationError(f"period count must be a whole number, got {periods!r}")
    time_s = numpy.asarray(time_s, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time_s.shape != values.shape or time_s.ndim != 1:
        raise CharacterisationError("time and values differ in shape")

    first = int(numpy.searchsorted(time_s, start_s - 1e-15))
    if first + 2 > len(time_s):
        raise CharacterisationError(f"no samples after {start_s:g} s")
    step = time_s[first + 1] - time_s[first]
    per_period = 1 / (frequency * step)
    if step <= 0 or abs(per_period - round(per_period)) > 1e-6 * per_period:
        raise CharacterisationError(
            f"step {step:.6g} s holds {per_period:.6f} samples per period, not a whole number")

    count = periods * round(per_period)
    if first + count > len(time_s):
        raise CharacterisationError(
            f"{len(time_s) - first} samples after {start_s:g} s, {count} needed for {periods} periods")
    window = time_s[first:first + count]
    steps = numpy.diff(window)
    if numpy.max(numpy.abs(steps - step)) > 1e-6 * step:
        raise CharacterisationError("sample step is not fixed across the window")
    span = count * step * frequency
    if abs(span - periods) > 1e-6:
        raise CharacterisationError(f"window spans {span:.6f} periods, not {periods}")
    return values[first:first + count]


def _dbc(ratio):
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


def harmonics(samples, periods, orders=ORDERS):
    """Fundamental and harmonics in dBc of a coherent window, from one FFT."""
    samples = numpy.asarray(samples, dtype=float)
    count = len(samples)
    if count % periods:
        raise CharacterisationError(f"{count} samples do not hold {periods} whole periods")
    if not numpy.all(numpy.isfinite(samples)):
        raise CharacterisationError("samples are not finite")
    if max(orders) * periods >= count // 2:
        raise CharacterisationError(f"harmonic {max(orders)} is above half the sample rate")

    spectrum = numpy.abs(numpy.fft.rfft(samples)) * 2 / count
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise CharacterisationError("no fundamental in the samples")

    bins = numpy.arange(len(spectrum))
    others = (bins > 0) & (bins % periods != 0)
    floor = _dbc(float(numpy.max(spectrum[others])) / fundamental)
    result = {"fundamental": float(fundamental), "floor_dbc": floor}
    for order in orders:
        level = _dbc(float(spectrum[order * periods]) / fundamental)
        result[f"hd{order}_dbc"] = level
        result[f"hd{order}_resolved"] = resolved(level, floor)
    return result


def resolved(level_dbc, floor_dbc):
    """A harmonic counts once it stands the margin above the floor of other bins."""
    return bool(level_dbc >= floor_dbc + FLOOR_MARGIN_DB)


def worst(levels):
    """Key of the highest level in dBc."""
    if not levels:
        raise CharacterisationError("nothing to pick the worst of")
    return max(levels, key=lambda key: levels[key])


# ------------------------------------------------------------------------------
# Tuning search
# ------------------------------------------------------------------------------

def within(g, target, tolerance=TUNE_TOLERANCE):
    return abs(g / target - 1) <= tolerance


def _check_rising(points):
    ordered = sorted(points)
    for (x0, g0), (x1, g1) in zip(ordered, ordered[1:]):
        if x1 > x0 and not g1 > g0:
            raise TuningError(
                f"G does not rise with VC1 in the window: {g0:.6g} uS at {x0:.6g} V, "
                f"{g1:.6g} uS at {x1:.6g} V")


def tune(measure, target, low, high, start, steps=SECANT_STEPS, tolerance=TUNE_TOLERANCE):
    """VC1 in [low, high] where G = target, by secant steps kept inside the bracket.

    measure takes a list of VC1 values and returns G at each. Returns
    (VC1, G, number of VC1 points measured).
    """
    for name, value in (("target", target), ("low", low), ("high", high), ("start", start)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TuningError(f"{name} is not a finite number: {value!r}")
    if target <= 0 or not low < high:
        raise TuningError(f"need target > 0 and low < high, got {target}, {low}, {high}")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise TuningError(f"step count must be a whole number of at least 1, got {steps!r}")
    start = min(max(start, low), high)

    def evaluate(points):
        values = list(measure(points))
        if len(values) != len(points) or not all(math.isfinite(value) for value in values):
            raise TuningError(f"measure returned {values!r} for {points!r}")
        return values

    g_low, g_start, g_high = evaluate([low, start, high])
    count = 3
    seen = [(low, g_low), (start, g_start), (high, g_high)]
    if not g_low < target < g_high:
        raise TuningError(
            f"G = {target:.6g} uS is not bracketed between VC1 = {low:.6g} V "
            f"(G = {g_low:.6g} uS) and {high:.6g} V (G = {g_high:.6g} uS)")
    _check_rising(seen)
    if within(g_start, target, tolerance):
        return start, g_start, count

    lower, upper = low, high
    if g_start < target:
        lower, previous = start, (high, g_high - target)
    else:
        upper, previous = start, (low, g_low - target)
    current = (start, g_start - target)

    for _ in range(steps):
        (x0, f0), (x1, f1) = previous, current
        x = x1 - f1 * (x1 - x0) / (f1 - f0) if f1 != f0 else None
        if x is None or not lower < x < upper:
            x = (lower + upper) / 2
        (g,) = evaluate([x])
        count += 1
        seen.append((x, g))
        _check_rising(seen)
        if within(g, target, tolerance):
            return x, g, count
        if g < target:
            lower = x
        else:
            upper = x
        previous, current = current, (x, g - target)

    raise TuningError(
        f"G not within {tolerance:.1e} of {target:.6g} uS after {steps} secant steps "
        f"(last {current[1] + target:.6g} uS at VC1 = {current[0]:.6g} V)")


def sign_change(offsets, values):
    """VTUNE - VC2 where G goes from negative to not negative, linear between points."""
    crossings = []
    for (x0, g0), (x1, g1) in zip(zip(offsets, values), zip(offsets[1:], values[1:])):
        if (g0 < 0) != (g1 < 0):
            crossings.append(x0 + (x1 - x0) * (0 - g0) / (g1 - g0))
    if len(crossings) != 1:
        raise CharacterisationError(f"G changes sign {len(crossings)} times in the sweep, expected once")
    if not values[0] < 0 < values[-1]:
        raise CharacterisationError("G does not go from negative to positive across the sweep")
    return crossings[0]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_points(template, includes, corner, bias, vc2, points, folder, tone=False):
    """One bench run: conductances at every VC1 point, and the tone run if asked."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "deck").mkdir(parents=True)
    deck = folder / "deck" / "quad_char.sp"

    # A one-value vector is a scalar in ngspice and cannot be indexed, so a
    # single point is listed twice
    listed = list(points) if len(points) > 1 else [points[0], points[0]]
    deck.write_text(deck_text(template, corner, bias["vcm_v"], vc2, listed, tone))
    output = spice.run(deck, folder, includes)

    figures = spice.parse_figures(output, BIAS_FIGURES)
    for name, expected in (("vcm_v", bias["vcm_v"]), ("vc2_v", vc2), ("vc1_last_v", points[-1])):
        if abs(figures[name] - expected) > 1e-9:
            raise CharacterisationError(f"{folder}: {name} = {figures[name]}, expected {expected}")

    table = read_table(folder / "quad_char_points.txt", POINT_COLUMNS)
    if len(table) != len(listed) or numpy.max(numpy.abs(table[:, 0] - listed)) > 1e-9:
        raise CharacterisationError(f"{folder}: VC1 points of the run differ from those asked")
    result = {"table": table[:len(points)]}
    if tone:
        result["tone"] = read_table(folder / "quad_char_tone.txt", TONE_COLUMNS)
        result["fourier"] = {name: parse_fourier(output, name) for name in TONE_COLUMNS[1:]}
    return result


def sweep_points(corner, vc2):
    span = corner["vdd_v"] - vc2 - SWEEP_LOW_V
    count = math.floor(span / SWEEP_STEP_V + 1e-9) + 1
    offsets = [round(SWEEP_LOW_V + index * SWEEP_STEP_V, 9) for index in range(count)]
    if offsets[-1] < corner["vdd_v"] - vc2 - 1e-9:
        offsets.append(round(corner["vdd_v"] - vc2, 9))
    return offsets


def sweep_job(template, includes, corner, bias, unit_ratio, folder):
    vc2 = bias["vc2_v"]
    offsets = sweep_points(corner, vc2)
    points = [vc2 + offset for offset in (*offsets, *RATIO_POINTS_V)]
    table = run_points(template, includes, corner, bias, vc2, points, folder)["table"]

    rows = table[:len(offsets)]
    sweep = {
        "columns": ["vtune_minus_vc2_v", "g_f0_us", "g_q_us", "terminal_f0_us", "terminal_q_us"],
        "rows": [[offset, *map(float, row[1:])] for offset, row in zip(offsets, rows)],
    }
    crossings = {
        cell: sign_change(offsets, [float(value) for value in rows[:, column]])
        for cell, column in zip(CELLS, (1, 2))
    }
    ratio = []
    for offset, row in zip(RATIO_POINTS_V, table[len(offsets):]):
        g_f0, g_q = float(row[1]), float(row[2])
        ratio.append({
            "vc1_minus_vc2_v": offset,
            "g_f0_us": g_f0,
            "g_q_us": g_q,
            "ratio": g_f0 / g_q,
            "error_pct": (g_f0 / g_q / unit_ratio - 1) * 100,
        })
    return {"sweep": sweep, "sign_change_v": crossings, "ratio": ratio}


def tone_job(template, includes, corner, bias, vc2, folder):
    """Tune the f0 quad to w0*C at this VC2, then measure its harmonics."""
    folder = Path(folder)
    runs = []

    def measure(points):
        table = run_points(template, includes, corner, bias, vc2, points,
                           folder / f"search_{len(runs)}")["table"]
        runs.append(points)
        return [float(value) for value in table[:, 1]]

    target = corner["g_target_us"]
    vc1, _, _ = tune(measure, target, vc2 + WINDOW_LOW_V, corner["vdd_v"], vc2 + SEARCH_START_V)

    run = run_points(template, includes, corner, bias, vc2, [vc1], folder / "tone", tone=True)
    _, g_f0, _, terminal, _ = (float(value) for value in run["table"][0])
    if not within(g_f0, target):
        raise CharacterisationError(f"{folder}: G = {g_f0:.6g} uS at the tuned VC1, target {target:.6g} uS")
    entry = {
        "vc2_v": vc2,
        "vc2_minus_vcm_v": round(vc2 - bias["vcm_v"], 9),
        "vc1_v": vc1,
        "vc1_minus_vc2_v": vc1 - vc2,
        "headroom_v": corner["vdd_v"] - vc1,
        "g_f0_us": g_f0,
        "g_target_us": target,
        "terminal_us": terminal,
        "excess": terminal / g_f0,
        "search_runs": len(runs),
        "swings": {},
    }

    tone = run["tone"]
    for column, (name, swing) in enumerate(SWINGS_VPP.items(), start=1):
        samples = coherent_window(tone[:, 0], tone[:, column], TONE_HZ,
                                  SETTLE_PERIODS / TONE_HZ, SAMPLED_PERIODS)
        own = harmonics(samples, SAMPLED_PERIODS)
        fourier = run["fourier"][TONE_COLUMNS[column]]
        entry["swings"][name] = {
            "swing_vpp": swing,
            "fundamental_ua": own["fundamental"] * 1e6,
            **{key: value for key, value in own.items() if key != "fundamental"},
            "fourier_fundamental_ua": fourier[1] * 1e6,
            **{f"fourier_hd{order}_dbc": _dbc(fourier[order] / fourier[1]) for order in ORDERS},
        }
    return entry


# ------------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------------

def workers():
    return len(os.sched_getaffinity(0))


def vc2_offsets(corner_name, bias):
    """VC2 - VCM of the harmonic runs of a corner, the design bias among them."""
    if corner_name not in VC2_ABOVE_VCM_V:
        raise CharacterisationError(f"no VC2 - VCM list for corner {corner_name}")
    return sorted({round(bias["vc2_v"] - bias["vcm_v"], 9), *VC2_ABOVE_VCM_V[corner_name]})


def worst_corners(results, corners):
    """Corner of the highest HD3 at every VC2 - VCM that all corners share."""
    table = {}
    for kind, by_corner in results.items():
        table[kind] = {}
        for swing in SWINGS_VPP:
            levels = {}
            for name in corners:
                for entry in by_corner[name]["distortion"]:
                    offset = f"{entry['vc2_minus_vcm_v']:.3f}"
                    levels.setdefault(offset, {})[name] = entry["swings"][swing]["hd3_dbc"]
            table[kind][swing] = {offset: worst(values) for offset, values in sorted(levels.items())
                                  if len(values) == len(corners)}
    return table


def characterise(work, target=POINT, deck=DECK):
    setup = conditions(target)
    files = {kind: netlists(kind) for kind in NETLIST_FOLDERS}
    if not Path(deck).is_file():
        raise CharacterisationError(f"missing bench {deck}")
    template = Path(deck).read_text()
    bias = setup["bias"]
    corners = setup["corners"]
    offsets = {name: vc2_offsets(name, bias) for name in corners}

    # Harmonic runs first, since they are the longest
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        try:
            for kind, paths in files.items():
                for name, corner in corners.items():
                    for offset in offsets[name]:
                        vc2 = round(bias["vcm_v"] + offset, 9)
                        jobs[kind, name, offset] = pool.submit(
                            tone_job, template, list(paths.values()), corner, bias, vc2,
                            Path(work) / kind / name / f"tone_{offset:.3f}")
            for kind, paths in files.items():
                for name, corner in corners.items():
                    jobs[kind, name, "sweep"] = pool.submit(
                        sweep_job, template, list(paths.values()), corner, bias,
                        setup["unit_ratio"], Path(work) / kind / name / "sweep")
            done = {key: job.result() for key, job in jobs.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    results = {}
    for kind in files:
        results[kind] = {}
        for name in corners:
            distortion = [done[kind, name, offset] for offset in offsets[name]]
            tuned = next(entry for entry in distortion if abs(entry["vc2_v"] - bias["vc2_v"]) < 1e-9)
            results[kind][name] = {
                **done[kind, name, "sweep"],
                "tuned": {key: tuned[key] for key in (
                    "vc2_v", "vc1_v", "vc1_minus_vc2_v", "headroom_v", "g_f0_us",
                    "g_target_us", "terminal_us", "excess")},
                "distortion": distortion,
            }

    return {
        "generated": "Generated by lanbiquad.quadchar from benches/quad_char.sp and "
                     "design/biquad.toml, do not edit.",
        "kit": setup["kit"],
        "bench": "benches/quad_char.sp",
        "f0_hz": setup["f0_hz"],
        "bias": bias,
        "unit_ratio": setup["unit_ratio"],
        "corners": corners,
        "sweep": {"low_v": SWEEP_LOW_V, "step_v": SWEEP_STEP_V, "ratio_points_v": list(RATIO_POINTS_V)},
        "search": {
            "window_low_above_vc2_v": WINDOW_LOW_V,
            "start_above_vc2_v": SEARCH_START_V,
            "secant_steps": SECANT_STEPS,
            "tolerance": TUNE_TOLERANCE,
        },
        "tone": {
            "frequency_hz": TONE_HZ,
            "steps_per_period": TONE_STEPS,
            "settle_periods": SETTLE_PERIODS,
            "sampled_periods": SAMPLED_PERIODS,
            "swings_vpp": SWINGS_VPP,
            "vc2_minus_vcm_v": offsets,
            "floor_margin_db": FLOOR_MARGIN_DB,
        },
        "netlists": {kind: {cell: shown(path) for cell, path in paths.items()}
                     for kind, paths in files.items()},
        "results": results,
        "worst_hd3_corner": worst_corners(results, list(corners)),
    }


def shown(path):
    """A path as the files of the project name it, from the root of the checkout."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def write(data, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(json.dumps(data, indent=1, allow_nan=False) + "\n")
    os.replace(partial, path)


def read(path=OUTPUT):
    """The characterisation file, refused when absent, garbled or not this generator's."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise CharacterisationError(f"{path}: cannot read ({error.strerror}), run make quadchar") from None
    except json.JSONDecodeError as error:
        raise CharacterisationError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(data, dict) or not str(data.get("generated", "")).startswith(
            "Generated by lanbiquad.quadchar"):
        raise CharacterisationError(f"{path}: not written by lanbiquad.quadchar")
    if data.get("kit") != KIT:
        raise CharacterisationError(f"{path}: unknown kit {data.get('kit')!r}")
    for key in ("corners", "bias", "results", "worst_hd3_corner"):
        if key not in data:
            raise CharacterisationError(f"{path}: no '{key}'")
    return data


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lanbiquad.quadchar")
    parser.add_argument("-o", "--output", default=str(OUTPUT))
    parser.add_argument("--work", help="run folders (default: runs beside the output)")
    args = parser.parse_args(argv)

    output = Path(args.output)
    work = Path(args.work) if args.work else output.parent / "runs"
    output.unlink(missing_ok=True)
    began = time.monotonic()
    try:
        data = characterise(work)
    except (CharacterisationError, spice.SimulationError, OSError) as error:
        print(f"quadchar: {error}", file=sys.stderr)
        return 2
    write(data, output)
    print(f"wrote {output} in {time.monotonic() - began:.1f} s with {workers()} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
