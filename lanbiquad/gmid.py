# ==============================================================================
# gmid.py   gm/ID tables of the hv devices and their lookup
# ==============================================================================

import argparse
import json
import lzma
import os
import shutil
import sys
import tempfile
import time
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from lanbiquad import KIT, kit, spice

FORMAT  = 1
LIBRARY = "cornerMOShv.lib"
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")

# Stored quantity, the PSP operating-point values it sums, unit, power of L in
# the lookup. PSP gives cgg, cgs and cgd without the overlaps, so these are added.
QUANTITIES = {
    "id":  (("ids",),                   "A",  1),
    "gm":  (("gm",),                    "S",  1),
    "gds": (("gds",),                   "S",  1),
    "gmb": (("gmb",),                   "S",  1),
    "cgg": (("cgg", "cgsol", "cgdol"),  "F", -1),
    "cgs": (("cgs", "cgsol"),           "F", -1),
    "cgd": (("cgd", "cgdol"),           "F", -1),
    "vt":  (("vth",),                   "V",  0),
}
OPERATING_POINT = tuple(dict.fromkeys(name for names, _, _ in QUANTITIES.values() for name in names))
DERIVED = {"gm_id": "1/V", "id_w": "A/um"}

# block axes inside one corner, temperature and width
AXES = ("l_um", "vsb_v", "vds_v", "vgs_v")

CONVENTION = (
    "Voltages are source referred magnitudes, VGS, VDS and VSB for the nmos and "
    "VSG, VSD and VBS for the pmos. ID is the channel current from drain to source "
    "for the nmos and from source to drain for the pmos, so both devices conduct "
    "with ID > 0. gm, gds, gmb, VT and the capacitances are those of the PSP "
    "operating point, which gives them for the pmos in the same positive sense. "
    "cgg, cgs and cgd include the gate-source and gate-drain overlaps (PSP cgsol "
    "and cgdol). PSP gives no gate-bulk overlap value, so that one is left out.")

# Values keep 10 of the 23 mantissa bits of a float32, a relative error below
# 4.9e-4, so that the LZMA members compress to a quarter of their raw size.
MANTISSA_BITS = 10
PRECISION = (f"float32 rounded to {MANTISSA_BITS} mantissa bits, "
             f"relative error below {2.0 ** -(MANTISSA_BITS + 1):.2g}")

# Snap of a requested value onto a grid node, in the axis unit
SNAP = 1e-9

# 2phi of the body effect in the VSB coordinate of the lookup, V
SURFACE_POTENTIAL = 0.7

# ID and gds are interpolated as log(ID/VDS) and log(gds), and gm and gmb as
# gm/ID and gmb/ID, because ID is exponential in VGS - VT below threshold and
# VT moves by about 0.13 V between neighbouring VSB nodes. Linear values put a
# weak-inversion point between two VSB nodes near the mean of the node
# currents, up to twice the true current. ID is divided by VDS because it
# grows about as VDS in triode.
RATIOS = ("gm", "gds", "gmb")


class TableError(RuntimeError):
    pass


class OutsideGrid(TableError):
    pass


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Grid:
    corners:    tuple
    temps_c:    tuple
    widths_um:  tuple
    lengths_um: dict       # device name to lengths
    vsb_v:      tuple
    vds_v:      tuple
    vgs_stop_v: float
    vgs_step_v: float

    def vgs_axis(self):
        count = round(self.vgs_stop_v / self.vgs_step_v)
        if count < 1 or abs(count * self.vgs_step_v - self.vgs_stop_v) > SNAP:
            raise TableError(f"VGS stop {self.vgs_stop_v} V is not a multiple of the step {self.vgs_step_v} V")
        return np.round(np.arange(count + 1) * self.vgs_step_v, 9)

    def points(self, device):
        return (len(self.corners) * len(self.temps_c) * len(self.widths_um) * len(self.lengths_um[device])
                * len(self.vsb_v) * len(self.vds_v) * len(self.vgs_axis()))


# The kit's hv model file gives L from 0.45 um (nmos) and 0.40 um (pmos) to 10 um
# and W from 0.30 um to 10 um as its valid range.
GRID = Grid(
    corners    = ("tt", "ss", "ff"),
    temps_c    = (-40.0, 27.0, 85.0),
    widths_um  = (1.5, 10.0),
    lengths_um = {
        "sg13_hv_nmos": (0.45, 0.6, 0.8, 1.2, 2.0, 3.0, 4.0, 8.0),
        "sg13_hv_pmos": (0.40, 0.6, 0.8, 1.2, 2.0, 3.0, 4.0, 8.0),
    },
    vsb_v      = (0.0, 0.4, 0.75, 1.25, 2.0),
    vds_v      = (0.0, 0.01, 0.05, 0.1, 0.2, 0.3, 0.45, 0.65, 0.9, 1.2, 1.6, 2.0, 2.6, 3.3),
    vgs_stop_v = 3.3,
    vgs_step_v = 0.05,
)


# ------------------------------------------------------------------------------
# Sweep deck
# ------------------------------------------------------------------------------

def _instance(device):
    return f"@n.xm1.n{device}"


def _columns(device):
    instance = _instance(device)
    return ["v(d)", "v(b)", f"{instance}[l]", *(f"{instance}[{name}]" for name in OPERATING_POINT)]


def _number(value):
    return f"{value:.9g}"


def sweep_deck(device, corner, temp_c, w_um, grid):
    """Deck of one device, corner, temperature and width over L, VSB, VDS and VGS."""
    # The pmos is driven with its terminals below the source and its bulk above
    sign = -1.0 if device == "sg13_hv_pmos" else 1.0
    columns = " ".join(_columns(device))
    lengths = " ".join(f"{_number(length)}u" for length in grid.lengths_um[device])
    bulks = " ".join(_number(-sign * vsb + 0.0) for vsb in grid.vsb_v)
    drains = " ".join(_number(sign * vds + 0.0) for vds in grid.vds_v)
    return "\n".join([
        f"* gm/ID sweep of {device}, {corner}, {_number(temp_c)} C, W = {_number(w_um)} um",
        "* Generated by lanbiquad.gmid, do not edit.",
        "",
        f".param length={_number(grid.lengths_um[device][0])}u",
        f".lib {LIBRARY} mos_{corner}",
        f".temp {_number(temp_c)}",
        "",
        f"XM1 d g 0 b {device} w={_number(w_um)}u l={{length}} ng=1",
        "Vd d 0 0",
        "Vg g 0 0",
        "Vb b 0 0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set appendwrite",
        f"foreach lvalue {lengths}",
        "  alterparam length = $lvalue",
        "  reset",
        f"  foreach bvalue {bulks}",
        "    alter Vb dc = $bvalue",
        f"    foreach dvalue {drains}",
        "      alter Vd dc = $dvalue",
        f"      save {columns}",
        f"      dc Vg 0 {_number(sign * grid.vgs_stop_v)} {_number(sign * grid.vgs_step_v)}",
        f"      wrdata sweep.txt {columns}",
        "      destroy all",
        "    end",
        "  end",
        "end",
        ".endc",
        ".end",
        "",
    ])


# ------------------------------------------------------------------------------
# Sweep data
# ------------------------------------------------------------------------------

def parse_sweep(path, device, grid):
    """Block array (L, VSB, VDS, VGS, quantity) of one sweep file, checked against the grid."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise spice.SimulationError(f"{path}: cannot read sweep data ({error.strerror})") from None

    sign = -1.0 if device == "sg13_hv_pmos" else 1.0
    vgs = grid.vgs_axis()
    lengths, vsbs, vdss = grid.lengths_um[device], grid.vsb_v, grid.vds_v
    blocks = len(lengths) * len(vsbs) * len(vdss)
    header = ["v-sweep", *_columns(device)]
    width = len(header)

    if len(lines) != blocks * (len(vgs) + 1):
        raise spice.SimulationError(
            f"{path}: {len(lines)} lines, expected {blocks} blocks of {len(vgs) + 1}")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if (number - 1) % (len(vgs) + 1) == 0:
            if fields != header:
                raise spice.SimulationError(f"{path}:{number}: unexpected header {line.strip()!r}")
            continue
        if len(fields) != width:
            raise spice.SimulationError(f"{path}:{number}: unparsed line {line.strip()!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise spice.SimulationError(f"{path}:{number}: unparsed line {line.strip()!r}") from None

    data = np.array(rows).reshape(len(lengths), len(vsbs), len(vdss), len(vgs), width)
    if not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{path}: value is not a finite number")

    # every block carries its own bias and length, checked against the grid
    expected = {
        "VGS": (sign * data[..., 0], vgs[None, None, None, :]),
        "VDS": (sign * data[..., 1], np.array(vdss)[None, None, :, None]),
        "VSB": (-sign * data[..., 2], np.array(vsbs)[None, :, None, None]),
        "L":   (data[..., 3] * 1e6, np.array(lengths)[:, None, None, None]),
    }
    for name, (found, nominal) in expected.items():
        if not np.allclose(found, nominal, rtol=1e-7, atol=1e-7):
            raise spice.SimulationError(f"{path}: {name} of the sweep does not follow the grid")

    column = {name: 4 + index for index, name in enumerate(OPERATING_POINT)}
    return np.stack([sum(data[..., column[name]] for name in names) for names, _, _ in QUANTITIES.values()],
                    axis=-1)


# ------------------------------------------------------------------------------
# Table files
# ------------------------------------------------------------------------------

def _round_mantissa(values):
    bits = np.ascontiguousarray(values, dtype=np.float32).view(np.uint32)
    drop = 23 - MANTISSA_BITS
    rounded = (bits + np.uint32(1 << (drop - 1))) & ~np.uint32((1 << drop) - 1)
    return rounded.view(np.float32)


def header(device, grid):
    return {
        "generator":   "lanbiquad.gmid",
        "format":      FORMAT,
        "kit":         KIT,
        "device":      device,
        "library":     LIBRARY,
        "corners":     list(grid.corners),
        "temps_c":     list(grid.temps_c),
        "widths_um":   list(grid.widths_um),
        "ng":          1,
        "axes":        ["corner", "temp_c", "w_um", *AXES],
        "quantities":  {name: unit for name, (_, unit, _) in QUANTITIES.items()},
        "convention":  CONVENTION,
        "precision":   PRECISION,
    }


def write_table(path, device, grid, blocks):
    """Table file of one device; blocks maps (corner, temp, width) to a block array."""
    arrays = {
        "header": np.array(json.dumps(header(device, grid))),
        "corner": np.array(grid.corners),
        "temp_c": np.array(grid.temps_c, dtype=float),
        "w_um":   np.array(grid.widths_um, dtype=float),
        "l_um":   np.array(grid.lengths_um[device], dtype=float),
        "vsb_v":  np.array(grid.vsb_v, dtype=float),
        "vds_v":  np.array(grid.vds_v, dtype=float),
        "vgs_v":  grid.vgs_axis(),
    }
    stacked = np.array([[[blocks[corner, temp, width] for width in grid.widths_um]
                         for temp in grid.temps_c] for corner in grid.corners])
    for index, name in enumerate(QUANTITIES):
        arrays[name] = _round_mantissa(stacked[..., index])

    # written beside the target and moved, so a failed build leaves no table
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    try:
        with zipfile.ZipFile(partial, "w", compression=zipfile.ZIP_LZMA) as archive:
            for name, array in arrays.items():
                with archive.open(f"{name}.npy", "w", force_zip64=True) as member:
                    np.lib.format.write_array(member, np.asanyarray(array), allow_pickle=False)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return path


def table_path(folder, device):
    return Path(folder) / f"{device}.npz"


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def workers():
    return len(os.sched_getaffinity(0))


def _sweep(work, device, corner, temp_c, w_um, grid):
    name = f"{device}_{corner}_{_number(temp_c)}c_w{_number(w_um)}"
    deck = work / "decks" / f"{name}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(sweep_deck(device, corner, temp_c, w_um, grid))
    folder = work / "runs" / name
    if folder.exists():
        shutil.rmtree(folder)
    spice.run(deck, folder)
    return parse_sweep(folder / "sweep.txt", device, grid)


def build(folder, grid=GRID, devices=DEVICES, jobs=None, work=None):
    """Sweep every device, corner, temperature and width and write one table per device."""
    kit.root()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    scratch = Path(work) if work else Path(tempfile.mkdtemp(prefix="lanbiquad_gmid_"))

    runs = [(device, corner, temp, width) for device in devices for corner in grid.corners
            for temp in grid.temps_c for width in grid.widths_um]
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        futures = {run: pool.submit(_sweep, scratch, *run, grid) for run in runs}
        try:
            blocks = {run: future.result() for run, future in futures.items()}
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise

        # LZMA releases the interpreter lock, so the tables compress side by side
        writes = []
        for device in devices:
            mine = {run[1:]: block for run, block in blocks.items() if run[0] == device}
            writes.append(pool.submit(write_table, table_path(folder, device), device, grid, mine))
        written = [future.result() for future in writes]

    if not work:
        shutil.rmtree(scratch, ignore_errors=True)
    return written


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

def _nearest(values, wanted, name):
    for index, value in enumerate(values):
        if abs(value - wanted) <= SNAP * max(1.0, abs(value)):
            return index
    raise TableError(f"no table for {name} {wanted!r}, the tables hold {[float(value) for value in values]}")


class Table:
    """The table file of one device, read and checked."""

    def __init__(self, path, device):
        self.path = Path(path)
        self.device = device
        if not self.path.is_file():
            raise TableError(f"missing table file {self.path} (run make tables)")
        try:
            with np.load(self.path, allow_pickle=False) as archive:
                arrays = {name: archive[name] for name in archive.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error, lzma.LZMAError) as error:
            raise TableError(f"{self.path}: unreadable table file ({error})") from None
        self._check(arrays)

    def _fail(self, message):
        raise TableError(f"{self.path}: {message}")

    def _check(self, arrays):
        if "header" not in arrays:
            self._fail("no header")
        try:
            head = json.loads(str(arrays["header"]))
        except json.JSONDecodeError as error:
            self._fail(f"garbled header ({error})")
        if not isinstance(head, dict):
            self._fail("garbled header")
        for key, wanted in (("generator", "lanbiquad.gmid"), ("format", FORMAT),
                            ("kit", KIT), ("device", self.device), ("ng", 1)):
            if head.get(key) != wanted:
                self._fail(f"header {key} is {head.get(key)!r}, expected {wanted!r}")
        self.header = head

        for name in ("corner", "temp_c", "w_um", *AXES, *QUANTITIES):
            if name not in arrays:
                self._fail(f"no array {name}")
        self.corners = [str(value) for value in arrays["corner"]]
        if arrays["corner"].ndim != 1 or not self.corners or len(set(self.corners)) != len(self.corners):
            self._fail("garbled corner list")
        self.axes = {}
        for name in ("temp_c", "w_um", *AXES):
            axis = arrays[name]
            if (axis.ndim != 1 or axis.dtype.kind != "f" or len(axis) < 1 or not np.all(np.isfinite(axis))
                    or np.any(np.diff(axis) <= 0)):
                self._fail(f"axis {name} is not a rising list of numbers")
            if name in AXES and len(axis) < 4:
                self._fail(f"axis {name} has fewer than the four points of a pchip interpolation")
            self.axes[name] = axis
        if self.axes["l_um"][0] <= 0:
            self._fail("axis l_um holds a length that is not positive")
        vds = self.axes["vds_v"]
        if vds[0] != 0 or len(vds) < 5:
            self._fail("axis vds_v must start at 0 and hold four more points for the log interpolation")

        shape = (len(self.corners), *(len(self.axes[name]) for name in ("temp_c", "w_um", *AXES)))
        self.values = {}
        for name in QUANTITIES:
            array = arrays[name]
            if array.shape != shape or array.dtype != np.float32:
                self._fail(f"quantity {name} has shape {array.shape} {array.dtype}, expected {shape} float32")
            if not np.all(np.isfinite(array)):
                self._fail(f"quantity {name} holds a value that is not finite")
            self.values[name] = array
        self._interpolators = {}

    def block_index(self, corner, temp_c, w_um):
        if corner not in self.corners:
            raise TableError(f"no table for corner {corner!r}, the tables hold {self.corners}")
        return (self.corners.index(corner),
                _nearest(self.axes["temp_c"], temp_c, "temperature"),
                _nearest(self.axes["w_um"], w_um, "width"))

    # Currents and conductances go about as 1/L and capacitances as L, so they are
    # interpolated as q*L and q/L over log L, and VSB over sqrt(2phi + VSB), over
    # which the threshold is about linear. Piecewise cubic Hermite (pchip) is used
    # because a cubic spline rings across the knee of gds at small VDS.
    @staticmethod
    def coordinates(l_um, vsb, vds, vgs):
        return np.log(l_um), np.sqrt(SURFACE_POTENTIAL + vsb), vds, vgs

    def interpolator(self, quantity, block):
        key = (quantity, block)
        if key not in self._interpolators:
            power = QUANTITIES[quantity][2]
            lengths = self.axes["l_um"]
            values = self.values[quantity][block].astype(float) * lengths[:, None, None, None] ** power
            grid = self.coordinates(*(self.axes[name] for name in AXES))
            self._interpolators[key] = RegularGridInterpolator(grid, values, method="pchip", bounds_error=True)
        return self._interpolators[key]

    def logarithmic_interpolator(self, quantity, block):
        """log(ID*L/VDS), log(gds*L), gm/ID or gmb/ID over the VDS nodes above 0."""
        key = ("log", quantity, block)
        if key not in self._interpolators:
            lengths, vsb, vds, vgs = (self.axes[name] for name in AXES)
            current = self.values["id"][block][:, :, 1:, :].astype(float)
            if np.any(current <= 0):
                self._fail("ID is not positive at every VDS node above 0")
            drain = vds[None, None, 1:, None]
            values = self.values[quantity][block][:, :, 1:, :].astype(float)
            if quantity == "id":
                values = np.log(current * lengths[:, None, None, None] / drain)
            elif quantity == "gds":
                if np.any(values <= 0):
                    self._fail("gds is not positive at every VDS node above 0")
                values = np.log(values * lengths[:, None, None, None])
            else:
                values = values / current
            grid = self.coordinates(lengths, vsb, vds[1:], vgs)
            self._interpolators[key] = RegularGridInterpolator(grid, values, method="pchip", bounds_error=True)
        return self._interpolators[key]

    def _current_based(self, quantity, block, coordinates):
        """ID, gm, gds or gmb from log ID and the ratios, blended linearly to the VDS = 0 node."""
        lengths, vsb, vds, vgs = (np.asarray(values, dtype=float) for values in coordinates)
        first = self.axes["vds_v"][1]
        result = np.zeros(lengths.shape)

        # forms over the VDS nodes above 0, at VDS or at the first node above 0
        lifted = vds > 0
        if np.any(lifted):
            raised = np.maximum(vds[lifted], first)
            points = np.stack(self.coordinates(lengths[lifted], vsb[lifted], raised, vgs[lifted]), axis=-1)
            if quantity == "gds":
                values = np.exp(self.logarithmic_interpolator("gds", block)(points)) / lengths[lifted]
            else:
                values = np.exp(self.logarithmic_interpolator("id", block)(points)) * raised / lengths[lifted]
                if quantity != "id":
                    values = values * self.logarithmic_interpolator(quantity, block)(points)
            result[lifted] = values

        # Below the first VDS node above 0 ID is close to linear in VDS, and at
        # VDS = 0 it is zero, so these points are blended from the VDS = 0 node.
        near = vds < first
        if np.any(near):
            zero = [values[near] for values in (lengths, vsb, np.zeros_like(vds), vgs)]
            points = np.stack(self.coordinates(*zero), axis=-1)
            power = QUANTITIES[quantity][2]
            at_zero = self.interpolator(quantity, block)(points) / zero[0] ** power
            share = vds[near] / first
            result[near] = at_zero + (result[near] - at_zero) * share
        return result

    def inside(self, coordinates):
        for name, values in zip(AXES, coordinates):
            axis = self.axes[name]
            low, high = axis[0], axis[-1]
            outside = ~np.isfinite(values) | (values < low - SNAP) | (values > high + SNAP)
            if np.any(outside):
                wrong = values[outside].flat[0]
                raise OutsideGrid(
                    f"{self.device}: {name} = {wrong:.6g} is outside the table, {low:.6g} to {high:.6g}")

    def lookup(self, quantity, corner, temp_c, w_um, l_um, vgs, vds, vsb):
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity {quantity!r}, the tables hold {list(QUANTITIES)}")
        block = self.block_index(corner, temp_c, w_um)
        arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (l_um, vsb, vds, vgs)))
        self.inside(arrays)
        clipped = [np.clip(values, self.axes[name][0], self.axes[name][-1]) for name, values in zip(AXES, arrays)]
        lengths = clipped[0]
        if quantity == "id" or quantity in RATIOS:
            result = self._current_based(quantity, block, clipped)
            return result if result.ndim else float(result)
        points = np.stack([values.ravel() for values in self.coordinates(*clipped)], axis=-1)
        result = self.interpolator(quantity, block)(points).reshape(lengths.shape)
        result = result / lengths ** QUANTITIES[quantity][2]
        return result if result.ndim else float(result)


class Tables:
    """The gm/ID tables of a build folder, with an interpolating lookup."""

    def __init__(self, folder):
        kit.root()
        self.folder = Path(folder)
        self._tables = {}

    def table(self, device):
        if device not in DEVICES:
            raise TableError(f"unknown device {device!r}, the tables hold {list(DEVICES)}")
        if device not in self._tables:
            self._tables[device] = Table(table_path(self.folder, device), device)
        return self._tables[device]

    def lookup(self, device, quantity, corner, temp_c, w_um, l_um, vgs, vds, vsb):
        """A quantity at one bias point, or at arrays of points that broadcast together.

        Width and L are in um, voltages in V and in the sign convention of the tables.
        Corner, temperature and width must be those of a table. L, VSB, VDS and VGS are
        interpolated inside the grid and never beyond it.
        """
        table = self.table(device)
        if quantity == "gm_id":
            gm = table.lookup("gm", corner, temp_c, w_um, l_um, vgs, vds, vsb)
            current = table.lookup("id", corner, temp_c, w_um, l_um, vgs, vds, vsb)
            if np.any(np.asarray(current) <= 0):
                raise TableError(f"{device}: gm/ID is undefined where ID is not positive (VDS = 0)")
            return gm / current
        if quantity == "id_w":
            return table.lookup("id", corner, temp_c, w_um, l_um, vgs, vds, vsb) / w_um
        if quantity not in QUANTITIES:
            raise TableError(f"unknown quantity {quantity!r}, the tables hold "
                             f"{[*QUANTITIES, *DERIVED]}")
        return table.lookup(quantity, corner, temp_c, w_um, l_um, vgs, vds, vsb)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lanbiquad.gmid", description="build the gm/ID tables")
    parser.add_argument("-o", "--output", default="build/gmid")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="workers, one ngspice run each")
    parser.add_argument("--work", default=None, help="keep the decks and runs in this folder")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        written = build(args.output, jobs=args.jobs, work=args.work)
    except (spice.SimulationError, kit.KitError, TableError) as error:
        print(f"lanbiquad.gmid: {error}", file=sys.stderr)
        return 1
    points = sum(GRID.points(device) for device in DEVICES)
    print(f"{points} points with {args.jobs or workers()} workers in {time.monotonic() - start:.1f} s")
    for path in written:
        print(f"wrote {path} ({path.stat().st_size / 1e6:.2f} MB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
