# ==============================================================================
# placement_cases.py   drawn quads for the placement measurement
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as db

from lanbiquad import kit

PITCH = 3.0         # slot pitch, um
ROW_Y = (0.0, 6.0)  # gate centre of each row, um

ACTIV       = kit.layer("Activ")
GATPOLY     = kit.layer("GatPoly")
CONT        = kit.layer("Cont")
METAL1      = kit.layer("Metal1")
METAL1_TEXT = kit.layer("Metal1", "text")
PSD         = kit.layer("pSD")
NWELL       = kit.layer("NWell")

# unit nets (gate, source, drain); "" leaves a terminal unlabelled
UNITS = {
    "x":  ("VSS", "VSS", "VSS"),
    "A":  ("VC1", "INP", "OUTP"),
    "B":  ("VC2", "INN", "OUTP"),
    "C":  ("VC2", "INP", "OUTN"),
    "D":  ("VC1", "INN", "OUTN"),
    "A1": ("VC1", "INP", ""),
    "A2": ("VC1", "", "OUTP"),
    "B1": ("VC2", "INN", ""),
    "B2": ("VC2", "", "OUTP"),
    "C1": ("VC2", "INP", ""),
    "C2": ("VC2", "", "OUTN"),
    "D1": ("VC1", "INN", ""),
    "D2": ("VC1", "", "OUTN"),
    "cross":    ("VC1", "INN", "OUTP"),
    "tied":     ("VSS", "INP", "OUTP"),
    "floating": ("", "VSS", "VSS"),
    "shorted":  ("VC1", "INP", "INP"),
    "open":     ("VC1", "", ""),
}

CENTRED = ("x A B C D x", "x D C B A x")
SERIES  = ("x A1 A2 B1 B2 C1 C2 D1 D2 x", "x D1 D2 C1 C2 B1 B2 A1 A2 x")


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, pair, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*pair)).insert(db.DBox(x0, y0, x1, y1))

    def label(self, net, x, y):
        if net:
            text = db.DText(net, db.DTrans(db.DVector(x, y)))
            self.top.shapes(self.layout.layer(*METAL1_TEXT)).insert(text)

    def unit(self, nets, x, y):
        """Single-gate n-channel unit with its gate centre at (x, y)."""
        gate, source, drain = nets
        self.box(ACTIV, x - 1.0, y - 0.75, x + 1.0, y + 0.75)
        self.box(GATPOLY, x - 0.25, y - 1.5, x + 0.25, y + 0.9)

        # gate pad below the channel
        self.box(CONT, x - 0.08, y - 1.3, x + 0.08, y - 1.14)
        self.box(METAL1, x - 0.2, y - 1.4, x + 0.2, y - 1.04)
        self.label(gate, x, y - 1.22)

        for side, net in ((-1, source), (1, drain)):
            middle = x + side * 0.65
            self.box(CONT, middle - 0.08, y - 0.08, middle + 0.08, y + 0.08)
            self.box(METAL1, middle - 0.2, y - 0.6, middle + 0.2, y + 0.6)
            self.label(net, middle, y + 0.3)

    def rows(self, rows, moves, cuts):
        for row, (line, y) in enumerate(zip(rows, ROW_Y)):
            for slot, token in enumerate(line.split()):
                dx, dy = moves.get((row, slot), (0.0, 0.0))
                x = slot * PITCH
                self.unit(UNITS[token], x + dx, y + dy)
                # series node: this drain to the next source
                if token[-1:] == "1" and (row, slot) not in cuts:
                    self.box(METAL1, x + 0.45, y + 0.4, x + PITCH - 0.45, y + 0.6)

    def write(self, folder):
        path = Path(folder) / f"{self.top.name}.gds"
        self.layout.write(str(path))
        return path


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def quad(name, rows=CENTRED, moves=None, cuts=()):
    sheet = Sheet(name)
    sheet.rows(rows, moves or {}, cuts)
    return sheet


def with_pmos(name):
    """Centred quad with an unlabelled p-channel unit in NWell beside it."""
    sheet = quad(name)
    x, y = 7 * PITCH, ROW_Y[0]
    sheet.unit(("", "", ""), x, y)
    sheet.box(PSD, x - 1.3, y - 1.0, x + 1.3, y + 1.0)
    sheet.box(NWELL, x - 1.6, y - 1.8, x + 1.6, y + 1.3)
    return sheet


def no_devices(name):
    sheet = Sheet(name)
    sheet.box(METAL1, 0.0, 0.0, 2.0, 2.0)
    sheet.label("VSS", 1.0, 1.0)
    return sheet


def two_tops(name):
    sheet = quad(name)
    sheet.layout.create_cell(f"{name}_other").shapes(sheet.layout.layer(*METAL1)).insert(
        db.DBox(0.0, 0.0, 1.0, 1.0))
    return sheet


def misfit(name, token, rows=CENTRED):
    """Centred quad with its row 1 slot 2 unit replaced by token."""
    first = rows[0].split()
    first[2] = token
    return quad(name, (" ".join(first), rows[1]))


CASES = {
    "centred":              lambda name: quad(name),
    "series":               lambda name: quad(name, SERIES),
    "series_open":          lambda name: quad(name, SERIES, cuts={(0, 1)}),
    "series_crossed":       lambda name: quad(name, ("x A1 B2 B1 A2 C1 C2 D1 D2 x", SERIES[1])),
    "shifted_right_past":   lambda name: quad(name, moves={(0, 2): (0.022, 0.0)}),
    "shifted_left_past":    lambda name: quad(name, moves={(0, 2): (-0.022, 0.0)}),
    "shifted_right_inside": lambda name: quad(name, moves={(0, 2): (0.018, 0.0)}),
    "lifted_past":          lambda name: quad(name, moves={(0, 3): (0.0, 0.022)}),
    "lowered_past":         lambda name: quad(name, moves={(0, 3): (0.0, -0.022)}),
    "lifted_inside":        lambda name: quad(name, moves={(0, 3): (0.0, 0.018)}),
    "no_branch_d":          lambda name: quad(name, ("x A B C x", "x C B A x")),
    "dummy_inside_left":    lambda name: quad(name, ("A x B C D x", "x D C B A x")),
    "dummy_inside_right":   lambda name: quad(name, ("x A B C x D", "x D C B A x")),
    "cross_unit":           lambda name: misfit(name, "cross"),
    "tied_gate":            lambda name: misfit(name, "tied"),
    "shorted_unit":         lambda name: misfit(name, "shorted"),
    "open_unit":            lambda name: misfit(name, "open"),
    "floating_dummy":       lambda name: quad(name, ("floating A B C D x", "x D C B A x")),
    "with_pmos":            with_pmos,
    "no_devices":           no_devices,
    "two_tops":             two_tops,
}


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CASES.items():
        draw(name).write(folder)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: placement_cases.py FOLDER")
    main(sys.argv[1])
