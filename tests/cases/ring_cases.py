# ==============================================================================
# ring_cases.py   hand-drawn layouts for the guard-ring check
# ==============================================================================

import os
import sys
from pathlib import Path

import klayout.db as db

LIBRARY = "SG13_dev"
TIE = 0.78          # ring width, um (ptap1 and ntap1 minimum)
CLEARANCE = 1.0     # device box to inner ring edge, um
WELL_OVER = 0.24    # NWell over ntap1 Activ, um
GAP = 1.0           # open ring, um

NMOS = ("nmosHV", {"w": "1.5u", "l": "4u", "ng": "1"})
PMOS = ("pmosHV", {"w": "1.5u", "l": "4u", "ng": "1"})

METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)


def load_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("ring_cases: PDK_ROOT is not set")
    klayout = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    for folder in (klayout / "python", klayout / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    import pya  # noqa: F401
    import sg13g2_pycell_lib  # noqa: F401


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def place(self, device, params, x, y):
        cell = self.layout.create_cell(device, LIBRARY, dict(params))
        if cell is None:
            raise SystemExit(f"ring_cases: PCell {LIBRARY}.{device} not found")
        shift = db.DTrans(db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), shift))
        return cell, shift

    def device(self, kind, x, y):
        cell, shift = self.place(*kind, x, y)
        return cell.dbbox().transformed(shift)

    def tap(self, tap, x, y, width, length):
        params = {"w": f"{width:.3f}u", "l": f"{length:.3f}u"}
        cell, shift = self.place(tap, params, x, y)
        metal = self.layout.find_layer(*METAL1)
        return cell.dbbox_per_layer(metal).transformed(shift)

    def box(self, layer, box):
        self.top.shapes(self.layout.layer(*layer)).insert(box)

    def ring(self, tap, inner, gap=None, bridge=None):
        outer = inner.enlarged(TIE, TIE)
        bottom = self.tap(tap, outer.left, outer.bottom, outer.width(), TIE)
        top = self.tap(tap, outer.left, inner.top, outer.width(), TIE)
        left = self.tap(tap, outer.left, inner.bottom, TIE, inner.height())
        if gap is None:
            right = [self.tap(tap, inner.right, inner.bottom, TIE, inner.height())]
        else:
            middle = round((inner.bottom + inner.top) / 2, 2)
            lower = self.tap(tap, inner.right, inner.bottom, TIE, middle - inner.bottom)
            upper = self.tap(tap, inner.right, middle + gap, TIE, inner.top - middle - gap)
            right = [lower, upper]
            if bridge is not None:
                self.box(METAL1, db.DBox(lower.left, lower.top - 0.5, lower.right, upper.bottom - bridge))

        # corner joins
        # The sides abut the top and bottom pieces, because overlapping
        # pieces stack offset contacts into contact bars. The PCell Metal1
        # stops short of each end, so it is joined by hand.
        for side in (left, right[0]):
            self.box(METAL1, db.DBox(side.left, bottom.bottom, side.right, side.bottom + 0.2))
        for side in (left, right[-1]):
            self.box(METAL1, db.DBox(side.left, side.top - 0.2, side.right, top.top))
        return outer

    def write(self, folder):
        path = Path(folder) / f"{self.top.name}.gds"
        self.layout.write(str(path))
        return path


def ring_inner(box):
    return box.enlarged(CLEARANCE, CLEARANCE)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def nmos_ringed(name, gap=None, bridge=None):
    sheet = Sheet(name)
    device = sheet.device(NMOS, 0.0, 0.0)
    sheet.ring("ptap1", ring_inner(device), gap, bridge)
    return sheet


def nplus_ring(name):
    sheet = nmos_ringed(name)
    sheet.top.flatten(-1, True)
    sheet.layout.clear_layer(sheet.layout.find_layer(*PSD))
    return sheet


def nmos_bare(name):
    sheet = Sheet(name)
    sheet.device(NMOS, 0.0, 0.0)
    return sheet


def nmos_groups(name, places, ringed):
    sheet = Sheet(name)
    for index, (x, y) in enumerate(places):
        device = sheet.device(NMOS, x, y)
        if index in ringed:
            sheet.ring("ptap1", ring_inner(device))
    return sheet


def pmos_ringed(name, gap=None, well=True):
    sheet = Sheet(name)
    device = sheet.device(PMOS, 0.0, 0.0)
    outer = sheet.ring("ntap1", ring_inner(device), gap)
    if well:
        sheet.box(NWELL, outer.enlarged(WELL_OVER, WELL_OVER))
    return sheet


def ring_only(name):
    sheet = Sheet(name)
    sheet.ring("ptap1", db.DBox(0.0, 0.0, 5.0, 5.0))
    return sheet


def two_tops(name):
    sheet = nmos_ringed(name)
    spare = sheet.layout.create_cell(f"{name}_spare")
    spare.shapes(sheet.layout.layer(*METAL1)).insert(db.DBox(0.0, 0.0, 1.0, 1.0))
    return sheet


def write_cases(folder):
    load_kit()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    ringed_place = (0.0, 0.0)
    bare_place = (20.0, 0.0)
    sheets = [
        nmos_ringed("nmos_ringed"),
        nmos_ringed("nmos_ring_gap", gap=GAP),
        nmos_bare("nmos_bare"),
        nplus_ring("nmos_nplus_ring"),
        nmos_groups("groups_ringed_first", [ringed_place, bare_place], ringed={0}),
        nmos_groups("groups_bare_first", [bare_place, ringed_place], ringed={1}),
        nmos_groups("pick_forward", [ringed_place, (20.0, 5.0), (40.0, 0.0)], ringed={0}),
        nmos_groups("pick_reverse", [(40.0, 0.0), (20.0, 5.0), ringed_place], ringed={2}),
        nmos_ringed("activ_gap_0p01", gap=0.01, bridge=0.0),
        nmos_ringed("activ_gap_closed", gap=0.0, bridge=0.0),
        nmos_ringed("metal_gap_0p01", gap=0.0, bridge=0.01),
        nmos_ringed("metal_gap_open", gap=0.0),
        pmos_ringed("pmos_ringed"),
        pmos_ringed("pmos_ring_gap", gap=GAP),
        pmos_ringed("pmos_well_apart", well=False),
        ring_only("ring_only"),
        two_tops("two_tops"),
    ]

    paths = {}
    for sheet in sheets:
        paths[sheet.top.name] = sheet.write(folder)

    # layout without any cell
    empty = db.Layout()
    paths["no_top"] = folder / "no_top.gds"
    empty.write(str(paths["no_top"]))
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: ring_cases.py FOLDER")
    for path in write_cases(sys.argv[1]).values():
        print(f"wrote {path}")
