# ==============================================================================
# ring_cases.py   hand-drawn layouts for the guard-ring check
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as db

# run as a script, so the package is found from this file
ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lanbiquad import kit  # noqa: E402
from lanbiquad.layout import gds  # noqa: E402

TIE       = 0.78    # ring width, um (ptap1 and ntap1 minimum)
CLEARANCE = 1.0     # device box to inner ring edge, um
WELL_OVER = 0.24    # NWell over ntap1 Activ, um
GAP       = 1.0     # open ring, um
APART     = 2.0     # loose label pad to ring, um

NMOS = ("nmosHV", {"w": "1.5u", "l": "4u", "ng": "1"})
PMOS = ("pmosHV", {"w": "1.5u", "l": "4u", "ng": "1"})
NETS = {"ptap1": "VSS", "ntap1": "VDD"}

METAL1      = kit.layer("Metal1")
METAL1_TEXT = kit.layer("Metal1", "text")
METAL1_PIN  = kit.layer("Metal1", "pin")
METAL2      = kit.layer("Metal2")
METAL2_TEXT = kit.layer("Metal2", "text")
VIA1        = kit.layer("Via1")
PSD         = kit.layer("pSD")
NWELL       = kit.layer("NWell")
VIA         = kit.rule("V1_a")
VIA_OVER    = kit.rule("M2_c1")


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Sheet:
    def __init__(self, name):
        self.layout = gds.new_layout()
        self.top = self.layout.create_cell(name)
        self.outer = None
        self.strap = None

    def place(self, device, params, x, y):
        cell = self.layout.create_cell(device, kit.LIBRARY, dict(params))
        if cell is None:
            raise SystemExit(f"ring_cases: PCell {kit.LIBRARY}.{device} not found")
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

    def label(self, net, point, layer=METAL1_TEXT, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*layer)).insert(db.DText(net, db.DTrans(point.x, point.y)))

    def ring(self, tap, inner, gap=None, bridge=None, net="default"):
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

        # net label on the middle of the bottom strap
        net = NETS[tap] if net == "default" else net
        if net is not None:
            self.label(net, bottom.center())
        self.outer, self.strap = outer, bottom
        return outer

    def write(self, folder):
        # context info kept, so that a loaded library would rebuild these cells on reading
        path = Path(folder) / f"{self.top.name}.gds"
        self.layout.write(str(path))
        return path


def ring_inner(box):
    return box.enlarged(CLEARANCE, CLEARANCE)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def nmos_ringed(name, gap=None, bridge=None, net="default"):
    sheet = Sheet(name)
    device = sheet.device(NMOS, 0.0, 0.0)
    sheet.ring("ptap1", ring_inner(device), gap, bridge, net)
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


def nmos_groups(name, places, rings):
    """NMOS devices at places, those indexed in rings ringed and labelled with its value."""
    sheet = Sheet(name)
    for index, (x, y) in enumerate(places):
        device = sheet.device(NMOS, x, y)
        if index in rings:
            sheet.ring("ptap1", ring_inner(device), net=rings[index])
    return sheet


def nmos_nested(name, inner_net, outer_net):
    sheet = Sheet(name)
    device = sheet.device(NMOS, 0.0, 0.0)
    inner = sheet.ring("ptap1", ring_inner(device), net=inner_net)
    sheet.ring("ptap1", inner.enlarged(CLEARANCE, CLEARANCE), net=outer_net)
    return sheet


def label_apart(name):
    """Unlabelled ring, with a VSS label on a Metal1 pad beside it."""
    sheet = nmos_ringed(name, net=None)
    x, y = sheet.outer.right + APART, sheet.outer.bottom
    pad = db.DBox(x, y, x + TIE, y + TIE)
    sheet.box(METAL1, pad)
    sheet.label("VSS", pad.center())
    return sheet


def label_on_metal2(name, via=True):
    """Unlabelled ring, with a VSS label on a Metal2 pad over its strap."""
    sheet = nmos_ringed(name, net=None)
    centre = sheet.strap.center()
    half = VIA / 2 + VIA_OVER
    sheet.box(METAL2, db.DBox(centre.x - half, centre.y - half, centre.x + half, centre.y + half))
    if via:
        sheet.box(VIA1, db.DBox(centre.x - VIA / 2, centre.y - VIA / 2, centre.x + VIA / 2, centre.y + VIA / 2))
    sheet.label("VSS", centre, METAL2_TEXT)
    return sheet


def label_on_pin(name):
    sheet = nmos_ringed(name, net=None)
    sheet.label("VSS", sheet.strap.center(), METAL1_PIN)
    return sheet


def label_in_subcell(name):
    """Unlabelled ring, with VSS on its strap drawn in a cell below the top."""
    sheet = nmos_ringed(name, net=None)
    child = sheet.layout.create_cell(f"{name}_label")
    sheet.label("VSS", sheet.strap.center(), cell=child)
    sheet.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    return sheet


def pmos_ringed(name, gap=None, well=True, net="default"):
    sheet = Sheet(name)
    device = sheet.device(PMOS, 0.0, 0.0)
    outer = sheet.ring("ntap1", ring_inner(device), gap, net=net)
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
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    ringed_place = (0.0, 0.0)
    bare_place = (20.0, 0.0)
    sheets = [
        nmos_ringed("nmos_ringed"),
        nmos_ringed("nmos_ring_gap", gap=GAP),
        nmos_bare("nmos_bare"),
        nplus_ring("nmos_nplus_ring"),
        nmos_groups("groups_ringed_first", [ringed_place, bare_place], {0: "VSS"}),
        nmos_groups("groups_bare_first", [bare_place, ringed_place], {1: "VSS"}),
        nmos_groups("pick_forward", [ringed_place, (20.0, 5.0), (40.0, 0.0)], {0: "VSS"}),
        nmos_groups("pick_reverse", [(40.0, 0.0), (20.0, 5.0), ringed_place], {2: "VSS"}),
        nmos_ringed("activ_gap_0p01", gap=0.01, bridge=0.0),
        nmos_ringed("activ_gap_closed", gap=0.0, bridge=0.0),
        nmos_ringed("metal_gap_0p01", gap=0.0, bridge=0.01),
        nmos_ringed("metal_gap_closed", gap=0.0, bridge=0.0),
        nmos_ringed("metal_gap_open", gap=0.0),
        nmos_ringed("ptap_unlabelled", net=None),
        nmos_ringed("ptap_labelled_outp", net="OUTP"),
        label_apart("ptap_label_apart"),
        label_on_metal2("ptap_label_metal2"),
        label_on_metal2("ptap_label_metal2_no_via", via=False),
        label_on_pin("ptap_label_pin"),
        label_in_subcell("ptap_label_in_subcell"),
        nmos_groups("nets_forward", [ringed_place, (20.0, 5.0), (40.0, 0.0)],
                    {0: "VSS", 1: "OUTP", 2: None}),
        nmos_groups("nets_reverse", [(40.0, 0.0), (20.0, 5.0), ringed_place],
                    {0: None, 1: "OUTP", 2: "VSS"}),
        nmos_nested("nested_inner_unlabelled", None, "VSS"),
        nmos_nested("nested_outer_unlabelled", "VSS", None),
        pmos_ringed("pmos_ringed"),
        pmos_ringed("pmos_ring_gap", gap=GAP),
        pmos_ringed("pmos_well_apart", well=False),
        pmos_ringed("well_apart_unlabelled", well=False, net=None),
        pmos_ringed("ntap_unlabelled", net=None),
        pmos_ringed("ntap_labelled_vss", net="VSS"),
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
    try:
        written = write_cases(sys.argv[1])
    except kit.KitError as error:
        raise SystemExit(f"ring_cases: {error}") from None
    for path in written.values():
        print(f"wrote {path}")
