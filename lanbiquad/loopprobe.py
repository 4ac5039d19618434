# ==============================================================================
# loopprobe.py   Tian loop-gain probes at the op-amp's output drains
# ==============================================================================

import argparse
import json
import math
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from lanbiquad import gmid, kit, loopmodel, quadchar, requirement, spice

ROOT      = Path(__file__).resolve().parent.parent
TEMPLATE  = ROOT / "benches" / "opamp_loop.sp.in"
BIAS      = ROOT / "cells" / "opamp_bias.spice"
POINT     = ROOT / "build" / "design" / "biquad.json"
TABLES    = ROOT / "build" / "gmid"
GENERATOR = "lanbiquad.loopprobe"

CELL      = "opamp_fd"
BIAS_CELL = "opamp_bias"
OUTPUTS   = ("OUTP", "OUTN")
RAILS     = ("VDD", "VSS")
CONTROLS  = ("VTUNE", "VC2")
DEVICES   = {"sg13_hv_nmos": "NMOS", "sg13_hv_pmos": "PMOS"}
PIECE     = "__"

# Rc of a network written without a design point, as in the tests: 23 rppd
# units of 1.098 kohm in parallel. Runs take Rc from the design point.
RC_UNIT  = {"w": "1u", "l": "4u"}
RC_UNITS = 23
LEAD     = ROOT / "build" / "design" / "lead.json"

SWEEP_PER_DECADE   = 50
SWEEP_START_HZ     = 1e-6
SWEEP_STOP_HZ      = 10e9
LOWEST_CROSSING_HZ = 1e3

RUNS    = ("dm_voltage", "dm_current", "cm_voltage", "cm_current")
COLUMNS = ("frequency",) + tuple(name for name in ("drive_p", "load_p", "current_p",
                                                   "drive_n", "load_n", "current_n") for _ in (0, 1))
OP_FIGURES = ("vocm_mv", "vdiff_mv", "idd_ma")
FIGURES    = ("pm_deg", "ugf_mhz", "pm_cm_deg", "ugf_cm_mhz")
FIELD      = re.compile(r"@([a-z_]+)@")

ENVIRONMENT = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER")


class SpliceError(RuntimeError):
    pass


class LoopProbeError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

@dataclass
class Token:
    line:  int
    start: int
    end:   int
    text:  str


@dataclass
class Statement:
    line:   int
    tokens: list = field(default_factory=list)

    @property
    def words(self):
        return [token.text for token in self.tokens]

    @property
    def keyword(self):
        return self.tokens[0].text.lower()


def _statements(lines):
    """Logical statements of a SPICE text, each token with its place in its physical line."""
    statements = []
    for number, line in enumerate(lines):
        body = line.rstrip("\r\n")
        stripped = body.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        tokens = []
        for match in re.finditer(r"\S+", body):
            if match.group().startswith(("$", ";")):
                break
            tokens.append(Token(number, match.start(), match.end(), match.group()))
        if stripped.startswith("+"):
            if not statements:
                raise SpliceError(f"line {number + 1}: continuation before any statement")
            first = tokens[0]
            if first.text == "+":
                tokens = tokens[1:]
            else:
                tokens[0] = Token(number, first.start + 1, first.end, first.text[1:])
            statements[-1].tokens.extend(token for token in tokens if not token.text.startswith(("$", ";")))
        else:
            statements.append(Statement(number, tokens))
    return statements


def base(net):
    """The net that a piece belongs to, NET__* of an extracted netlist being NET, in lower case."""
    return net.split(PIECE, 1)[0].lower()


def _instance(statement):
    """Nodes and model of an X instance: the model is the last word before the first parameter."""
    words = statement.words
    index = next((position for position, word in enumerate(words) if "=" in word), len(words))
    if index < len(words) and words[index].startswith("="):
        index -= 1
    if index < 2:
        raise SpliceError(f"line {statement.line + 1}: instance {words[0]} has no model")
    return statement.tokens[1:index - 1], words[index - 1].lower()


@dataclass
class Cell:
    lines:  list
    header: Statement
    ends:   Statement
    body:   list
    ports:  list


def read_cell(text, cell=CELL):
    """The one definition of cell in text, with its ports and the statements inside it."""
    lines = text.splitlines(keepends=True)
    statements = _statements(lines)
    headers = [index for index, statement in enumerate(statements)
               if statement.keyword == ".subckt" and len(statement.tokens) > 1
               and statement.words[1].lower() == cell.lower()]
    if len(headers) != 1:
        raise SpliceError(f"the netlist defines {cell} {len(headers)} times, expected once")
    start = headers[0]

    body = []
    for statement in statements[start + 1:]:
        if statement.keyword == ".subckt":
            raise SpliceError(f"line {statement.line + 1}: a subcircuit inside {cell}, expected a flat cell")
        if statement.keyword == ".ends":
            ends = statement
            break
        body.append(statement)
    else:
        raise SpliceError(f"{cell} has no .ends")

    ports = []
    for word in statements[start].words[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word)
    return Cell(lines=lines, header=statements[start], ends=ends, body=body, ports=ports)


def _port(cell, name):
    for port in cell.ports:
        if port.lower() == name.lower():
            return port
    raise SpliceError(f"{name} is not a port of the cell ({' '.join(cell.ports)})")


# ------------------------------------------------------------------------------
# Output devices
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:     str
    kind:     str
    drain:    str
    gate:     str
    source:   str
    bulk:     str
    terminal: int       # node position of the output terminal, 0 drain, 2 source
    rail:     str


def _mos(cell):
    devices = []
    for statement in cell.body:
        if not statement.keyword.startswith("x"):
            continue
        nodes, model = _instance(statement)
        if model not in DEVICES:
            continue
        if len(nodes) != 4:
            raise SpliceError(f"line {statement.line + 1}: {statement.words[0]} of {model} has "
                              f"{len(nodes)} nodes, expected drain, gate, source and bulk")
        devices.append((statement, DEVICES[model], [node.text for node in nodes]))
    return devices


def output_devices(text, cell=CELL, outputs=OUTPUTS, rails=RAILS, controls=CONTROLS):
    """Output devices of each output: one NMOS group and one PMOS group, or SpliceError.

    An output device has drain or source on the output net and the other on a
    rail, and its gate on no control net. A group is the parallel instances
    of one kind with the same gate, rail and bulk nets.
    """
    definition = read_cell(text, cell)
    rail_nets = {base(_port(definition, rail)) for rail in rails}
    control_nets = {control.lower() for control in controls}
    found = {}
    for output in outputs:
        net = base(_port(definition, output))
        groups, devices = {}, []
        for statement, kind, (drain, gate, source, bulk) in _mos(definition):
            if base(gate) in control_nets:
                continue
            for terminal, node, other in ((0, drain, source), (2, source, drain)):
                if base(node) == net and base(other) in rail_nets:
                    device = Device(statement.words[0], kind, drain, gate, source, bulk, terminal, other)
                    groups.setdefault((kind, base(gate), base(other), base(bulk)), []).append(device)
                    devices.append(device)
        for kind in DEVICES.values():
            keys = [key for key in groups if key[0] == kind]
            if len(keys) != 1:
                listed = "; ".join(f"gate {key[1]}, rail {key[2]}: " + " ".join(d.name for d in groups[key])
                                   for key in keys)
                raise SpliceError(f"{output}: {len(keys)} {kind} groups of output devices, expected one"
                                  + (f" ({listed})" if listed else ""))
        found[output] = devices
    return found


# ------------------------------------------------------------------------------
# Splice
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Probe:
    output:    str
    drive:     str
    load:      str
    source:    str
    injection: str
    pieces:    tuple
    devices:   tuple


def probe_names(output):
    name = output.lower()
    return {"drive": f"loop_{name}_drive", "load": f"loop_{name}_load",
            "source": f"Vloop_{name}", "injection": f"Iloop_{name}"}


def probe_terminals(text, terminals, cell=CELL):
    """Move the given terminals of each output to a probe node and join it to the net there.

    terminals maps each output to (element name, node position) pairs. Every
    line of the text stays as it was except for the moved node names and the
    probe lines before .ends.
    """
    definition = read_cell(text, cell)
    statements = {statement.words[0].lower(): statement for statement in definition.body}
    used = {token.text.lower() for statement in definition.body for token in statement.tokens}
    edits, probes, inserted = {}, {}, []
    newline = "\r\n" if definition.lines[definition.ends.line].endswith("\r\n") else "\n"

    for output, places in terminals.items():
        if not places:
            raise SpliceError(f"{output}: no terminal to probe")
        names = probe_names(output)
        pieces = []
        for element, position in places:
            statement = statements.get(element.lower())
            if statement is None:
                raise SpliceError(f"{output}: no element {element} in {cell}")
            if not 1 <= position + 1 < len(statement.tokens):
                raise SpliceError(f"{output}: {element} has no node {position}")
            token = statement.tokens[position + 1]
            if token.text.lower() not in [piece.lower() for piece in pieces]:
                pieces.append(token.text)
            edits.setdefault(token.line, []).append((token.start, token.end, names["drive"]))

        # Each piece that the terminals sat on is joined to the load node by a
        # 0 V source. Several pieces are thereby tied together, which drops the
        # wiring between the output devices' own terminals; the rest of the net
        # keeps its resistors.
        joins = [f"{names['source']}_{index}" for index in range(1, len(pieces) + 1)]
        for name in [names["drive"], names["load"], names["source"], names["injection"], *joins]:
            if name.lower() in used:
                raise SpliceError(f"{output}: {name} is already a name in {cell}")
        inserted += [
            f"* loop-gain probe of {output} for the loop bench, inserted by {GENERATOR}",
            f"{names['source']} {names['drive']} {names['load']} dc 0 ac 0",
            f"{names['injection']} 0 {names['load']} dc 0 ac 0",
            *[f"{join} {names['load']} {piece} dc 0" for join, piece in zip(joins, pieces)],
        ]
        probes[output] = Probe(output=output, pieces=tuple(pieces), devices=tuple(name for name, _ in places),
                               **names)

    lines = list(definition.lines)
    for number, changes in edits.items():
        line = lines[number]
        for start, end, name in sorted(changes, reverse=True):
            line = line[:start] + name + line[end:]
        lines[number] = line
    lines[definition.ends.line:definition.ends.line] = [line + newline for line in inserted]
    return "".join(lines), probes


def splice(text, cell=CELL, outputs=OUTPUTS, rails=RAILS, controls=CONTROLS):
    """The netlist with a probe between each output's output devices and the rest of its net."""
    devices = output_devices(text, cell, outputs, rails, controls)
    terminals = {output: [(device.name, device.terminal) for device in found]
                 for output, found in devices.items()}
    return probe_terminals(text, terminals, cell)


# ------------------------------------------------------------------------------
# Loop gain and margin
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Reading:
    drive:   numpy.ndarray
    load:    numpy.ndarray
    current: numpy.ndarray


@dataclass(frozen=True)
class Margin:
    phase_deg:   float
    crossing_hz: float


def mode_reading(table, sign):
    """One mode of a run's table, (P + sign*N)/2 of each quantity."""
    table = numpy.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(COLUMNS):
        raise LoopProbeError(f"a run table has shape {table.shape}, expected {len(COLUMNS)} columns")
    values = table[:, 1::2] + 1j * table[:, 2::2]
    halves = (values[:, :3] + sign * values[:, 3:]) / 2
    return Reading(drive=halves[:, 0], load=halves[:, 1], current=halves[:, 2])


def loop_gain(voltage, current):
    """Loop gain from the voltage-injection run and the unit current-injection run of a probe.

    Middlebrook's double injection, 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti) with
    Tv = -v(drive)/v(load) and Ti = -i/(i + 1), reduces to T = -X/(1 + X),
    where X = i - v(load)/(v(drive) - v(load)). This form needs no division
    by v(load), which stays at zero behind an ideal current-source driver.
    T is positive for negative feedback.
    """
    with numpy.errstate(divide="ignore", invalid="ignore"):
        x = current.current - voltage.load / (voltage.drive - voltage.load)
        gain = -x / (1 + x)
    if not numpy.all(numpy.isfinite(gain)):
        raise LoopProbeError("the loop gain is not finite at every frequency")
    return gain


def margin(frequency_hz, gain, lowest_hz=LOWEST_CROSSING_HZ):
    """Phase margin at the unity-gain crossing, the least if several.

    Only crossings where the gain falls through one above lowest_hz count.
    The phase is unwrapped and taken on the turn where the loop's largest
    gain has its phase within +-180 degrees, and that gain must have a
    positive real part, since a loop of the wrong sign has no margin to read.
    """
    frequency = numpy.asarray(frequency_hz, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 2:
        raise LoopProbeError("frequency and gain must be equal one-dimensional sweeps of two points or more")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(frequency > 0)
            and numpy.all(numpy.diff(frequency) > 0)):
        raise LoopProbeError("the sweep frequencies must be positive, finite and rising")
    magnitude = numpy.abs(gain)
    if not (numpy.all(numpy.isfinite(gain)) and numpy.all(magnitude > 0)):
        raise LoopProbeError("the loop gain must be finite and nonzero at every frequency")

    phase = numpy.unwrap(numpy.angle(gain))
    largest = int(numpy.argmax(magnitude))
    phase -= 2 * math.pi * round(phase[largest] / (2 * math.pi))
    if abs(phase[largest]) >= math.pi / 2:
        raise LoopProbeError(f"the loop gain is largest at {frequency[largest]:.4g} Hz, {magnitude[largest]:.4g} at "
                             f"{math.degrees(phase[largest]):.1f} deg: positive feedback or an open-loop pole in the "
                             f"right half-plane, so no phase margin can be read")

    log_f, log_m = numpy.log10(frequency), numpy.log10(magnitude)
    margins = []
    for index in numpy.nonzero((log_m[:-1] >= 0) & (log_m[1:] < 0))[0]:
        step = log_m[index] / (log_m[index] - log_m[index + 1])
        crossing = 10 ** (log_f[index] + step * (log_f[index + 1] - log_f[index]))
        if crossing <= lowest_hz:
            continue
        angle = phase[index] + step * (phase[index + 1] - phase[index])
        margins.append(Margin(phase_deg=180 + math.degrees(angle), crossing_hz=float(crossing)))
    if not margins:
        raise LoopProbeError(f"the loop gain never falls through 1 between {lowest_hz:g} Hz and "
                             f"{frequency[-1]:g} Hz")
    return min(margins, key=lambda entry: entry.phase_deg)


def read_runs(folder):
    """The four run tables of a folder, on one frequency grid."""
    tables = {}
    for run in RUNS:
        try:
            tables[run] = quadchar.read_table(Path(folder) / f"loop_{run}.txt", COLUMNS)
        except quadchar.CharacterisationError as error:
            raise LoopProbeError(str(error)) from None
    frequency = tables[RUNS[0]][:, 0]
    for run, table in tables.items():
        if table.shape != tables[RUNS[0]].shape or numpy.any(table[:, 0] != frequency):
            raise LoopProbeError(f"{folder}: run {run} has another frequency grid")
    return frequency, tables


def margins(frequency, tables):
    """Differential and common-mode margins of the four run tables."""
    result = {}
    for mode, sign in (("dm", -1), ("cm", 1)):
        gain = loop_gain(mode_reading(tables[f"{mode}_voltage"], sign), mode_reading(tables[f"{mode}_current"], sign))
        try:
            result[mode] = margin(frequency, gain)
        except LoopProbeError as error:
            raise LoopProbeError(f"{'differential' if mode == 'dm' else 'common-mode'} loop: {error}") from None
    return result


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    cap:     str
    res:     str


def design_corner(point_path, name):
    """A corner of the design point with its resistor corner, which the bench's view leaves out."""
    try:
        data = json.loads(Path(point_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LoopProbeError(f"design point {point_path}: unreadable ({error})") from None
    listed = data.get("corners") if isinstance(data, dict) else None
    if not isinstance(listed, list):
        raise LoopProbeError(f"design point {point_path}: no list of corners")
    entries = [entry for entry in listed if isinstance(entry, dict) and entry.get("name") == name]
    if len(entries) != 1:
        raise LoopProbeError(f"the design point has {len(entries)} corners named {name!r}, expected one")
    entry = entries[0]
    try:
        return Corner(name=name, process=entry["process"], vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                      cap=entry["cap"], res=entry["res"])
    except (KeyError, TypeError, ValueError) as error:
        raise LoopProbeError(f"design point corner {name}: unreadable ({error})") from None


def loads(point, tables, name):
    """Quad conductance at each virtual ground and each output of integrator 1, in S."""
    try:
        corner = loopmodel.Corner(tables, point, name)
        loop = corner.loop(corner.ideal_vc1())
        return requirement.integrators(loop)["integrator_1"]
    except (loopmodel.LoopModelError, gmid.TableError, kit.KitError) as error:
        raise LoopProbeError(f"loads at {name}: {error}") from None


def header_text(corner):
    """Models, temperature and supply of a corner, for runs outside signoff."""
    return "\n".join([
        f"* corner {corner.name} of the loop bench, written by {GENERATOR}",
        f".lib cornerMOShv.lib mos_{corner.process}",
        f".lib cornerCAP.lib cap_{corner.cap}",
        f".lib cornerRES.lib res_{corner.res}",
        f".temp {corner.temp:g}",
        f".param vdd = {corner.vdd:g}",
        "",
    ])


def lead_resistor(point_path, lead_path=LEAD):
    """Rc of the lead calibration: parallel strings, the bias cell's rppd unit and the series count."""
    try:
        lead = json.loads(Path(lead_path).read_text())
        series, parallel = lead["rc_series"], lead["rc_parallel"]
        unit = json.loads(Path(point_path).read_text())["opamp_cells"]["opamp_bias"]["rppd_unit"]
        size = {"w": f"{unit['w_um']:g}u", "l": f"{unit['l_um']:g}u"}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LoopProbeError(f"{lead_path}: no lead calibration or rppd unit ({error!r}), run make lead") from None
    return parallel, size, series


def network_text(capacitor, rc_units=RC_UNITS, rc_unit=RC_UNIT, rc_series=1):
    """C from each output and Rc to the opposite input, as kit units, Rc of rc_units strings."""
    unit, count = capacitor["unit"], capacitor["count"]
    size = f"w={unit['w_um']:g}u l={unit['l_um']:g}u"
    resistor = " ".join(f"{key}={value}" for key, value in rc_unit.items())
    lines = [f"* integrating capacitors and lead resistors, written by {GENERATOR}",
             f"* C: {count} cap_cmim units of {unit['w_um']:g} x {unit['l_um']:g} um, "
             f"Rc: {rc_units} strings of {rc_series} rppd units of {resistor} in parallel"]
    for side, output, node, virtual in (("P", "outp", "kp", "inn"), ("N", "outn", "kn", "inp")):
        lines += [f"XC{side}_{index} {node} {output} cap_cmim {size}" for index in range(1, count + 1)]
        for index in range(1, rc_units + 1):
            nodes = [virtual, *(f"rc{side.lower()}{index}_{step}" for step in range(1, rc_series)), node]
            lines += [f"XRC{side}_{index}" + (f"_{step + 1}" if rc_series > 1 else "")
                      + f" {nodes[step]} {nodes[step + 1]} 0 rppd {resistor}" for step in range(rc_series)]
    return "\n".join(lines) + "\n"


def deck_text(template, values):
    """The template with each field filled; a field left over or not in the template fails."""
    missing = [name for name in values if f"@{name}@" not in template]
    if missing:
        raise LoopProbeError(f"the bench template has no field {', '.join(missing)}")
    text = FIELD.sub(lambda match: values.get(match.group(1), match.group(0)), template)
    left = sorted(set(FIELD.findall(text)))
    if left:
        raise LoopProbeError(f"the bench template field(s) {', '.join(left)} have no value")
    return text


def _read(path, what):
    path = Path(path)
    if not path.is_file():
        raise LoopProbeError(f"missing {what} {path}")
    return path.read_text()


@dataclass(frozen=True)
class Result:
    figures:   dict
    operating: dict
    gvg_s:     float
    gbp_s:     float
    rc_ohm:    float


def measure(netlist, header, folder, corner_name, point_path=POINT, tables_folder=TABLES, bias=BIAS,
            template=TEMPLATE, terminals=None, lead_path=LEAD):
    """Splice, run and read the loop bench in folder.

    terminals, as probe_terminals takes them, replaces the search for output
    devices, for an op-amp macro that has none.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = _read(netlist, "netlist")
    _read(header, "corner header")
    template_text = _read(template, "bench template")
    try:
        point = loopmodel.read_point(point_path)
    except loopmodel.LoopModelError as error:
        raise LoopProbeError(str(error)) from None
    gvg, gbp = loads(point, gmid.Tables(tables_folder), corner_name)

    spliced, _ = splice(text) if terminals is None else probe_terminals(text, terminals)
    (folder / "opamp_fd_loop.spice").write_text(
        f"* {CELL} of {netlist} with loop-gain probes, written by {GENERATOR}, do not edit\n" + spliced)
    rc_units, rc_unit, rc_series = lead_resistor(point_path, lead_path)
    (folder / "loop_network.inc").write_text(network_text(point["capacitor"], rc_units, rc_unit, rc_series))
    if defines(spliced, BIAS_CELL):
        bias_line = f"* {BIAS_CELL} comes with the netlist"
    else:
        _read(bias, "bias cell netlist")
        shutil.copy(bias, folder / "opamp_bias.spice")
        bias_line = ".include opamp_bias.spice"

    deck = folder / "opamp_loop.sp"
    deck.write_text(deck_text(template_text, {
        "header": str(Path(header).resolve()), "netlist": "opamp_fd_loop.spice", "bias": bias_line,
        "network": "loop_network.inc", "vcm": f"{point['bias']['vcm_v']:g}", "gvg": f"{gvg:.9g}",
        "gbp": f"{gbp:.9g}", "per_decade": str(SWEEP_PER_DECADE), "start_hz": f"{SWEEP_START_HZ:g}",
        "stop_hz": f"{SWEEP_STOP_HZ:g}"}))

    # result files of an earlier run in the folder must not stand in for a failed one
    for run in RUNS:
        (folder / f"loop_{run}.txt").unlink(missing_ok=True)
    try:
        operating = spice.parse_figures(spice.run(deck, folder), OP_FIGURES)
    except spice.SimulationError as error:
        raise LoopProbeError(str(error)) from None

    found = margins(*read_runs(folder))
    figures = {"pm_deg": found["dm"].phase_deg, "ugf_mhz": found["dm"].crossing_hz / 1e6,
               "pm_cm_deg": found["cm"].phase_deg, "ugf_cm_mhz": found["cm"].crossing_hz / 1e6}
    unit = json.loads(Path(point_path).read_text())["opamp_cells"]["opamp_bias"]["rppd_unit"]
    return Result(figures=figures, operating=operating, gvg_s=gvg, gbp_s=gbp,
                  rc_ohm=unit["r_ohm"] * rc_series / rc_units)


def defines(text, cell):
    return any(statement.keyword == ".subckt" and len(statement.tokens) > 1
               and statement.words[1].lower() == cell.lower()
               for statement in _statements(text.splitlines(keepends=True)))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def _signoff_inputs(environment):
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise LoopProbeError(f"{', '.join(missing)} not set; outside signoff give --netlist and --corner")
    return (environment["SIGNOFF_NETLIST"], environment["SIGNOFF_HEADER"], environment["SIGNOFF_DIR"],
            environment["SIGNOFF_CORNER"])


def _check_corner(corner, environment):
    """signoff's corner against the design point's corner of the same name."""
    expected = {"SIGNOFF_PROCESS": corner.process, "SIGNOFF_VDD": corner.vdd, "SIGNOFF_TEMP": corner.temp}
    for name, value in expected.items():
        given = environment.get(name)
        if given is None:
            continue
        same = given == value if isinstance(value, str) else _close(given, value)
        if not same:
            raise LoopProbeError(f"{name} is {given}, the design point's corner {corner.name} has {value}")


def _close(text, value):
    try:
        return abs(float(text) - value) <= 1e-9 * max(1.0, abs(value))
    except ValueError:
        return False


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(prog=f"python3.11 -m {GENERATOR}")
    parser.add_argument("--netlist", help="opamp_fd netlist to run outside signoff")
    parser.add_argument("--corner", help="design point corner of a run outside signoff (tt, ss, ff)")
    parser.add_argument("--work", help="run folder outside signoff, default build/loopprobe/CORNER")
    parser.add_argument("--bias", default=str(BIAS), help="opamp_bias netlist, unless the netlist holds it")
    parser.add_argument("--point", default=str(POINT))
    parser.add_argument("--tables", default=str(TABLES), help="folder of the gm/ID tables")
    args = parser.parse_args(argv)
    environment = os.environ if environment is None else environment

    started = time.monotonic()
    try:
        if args.netlist:
            if not args.corner:
                raise LoopProbeError("--netlist needs --corner")
            folder = Path(args.work or ROOT / "build" / "loopprobe" / args.corner)
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "corner.inc"
            header.write_text(header_text(design_corner(args.point, args.corner)))
            netlist, corner = args.netlist, args.corner
        else:
            netlist, header, folder, corner = _signoff_inputs(environment)
            _check_corner(design_corner(args.point, corner), environment)
        result = measure(netlist, header, folder, corner, args.point, args.tables, args.bias)
    except (SpliceError, LoopProbeError, OSError) as error:
        print(f"loopprobe: {error}", file=sys.stderr)
        return 1

    operating = result.operating
    print(f"loopprobe: {corner}: output common mode {operating['vocm_mv']:+.3f} mV from VCM, differential "
          f"{operating['vdiff_mv']:+.3f} mV, supply {operating['idd_ma']:.4f} mA, Gvg {result.gvg_s * 1e3:.4f} mS, "
          f"Gbp {result.gbp_s * 1e3:.4f} mS, {time.monotonic() - started:.1f} s", file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {result.figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
