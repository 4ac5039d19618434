# ==============================================================================
# quad.py   Czarnul quad layouts, two rows common centroid
# ==============================================================================

from pathlib import Path

import klayout.db as db

from lanbiquad import kit
from lanbiquad.cells import quad as quad_cell
from lanbiquad.design import QUAD_CELLS, DesignError
from lanbiquad.layout import gds

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

ACTIV       = kit.layer("Activ")
GATPOLY     = kit.layer("GatPoly")
CONT_LAYER  = kit.layer("Cont")
METAL1      = kit.layer("Metal1")
METAL1_TEXT = kit.layer("Metal1", "text")
VIA1        = kit.layer("Via1")
METAL2      = kit.layer("Metal2")
METAL2_PIN  = kit.layer("Metal2", "pin")
METAL2_TEXT = kit.layer("Metal2", "text")
VIA2        = kit.layer("Via2")
METAL3      = kit.layer("Metal3")
METAL3_PIN  = kit.layer("Metal3", "pin")
METAL3_TEXT = kit.layer("Metal3", "text")
THICKGATEOX = kit.layer("ThickGateOx")

# ------------------------------------------------------------------------------
# Rules and spacings (nm)
# ------------------------------------------------------------------------------

CONT         = kit.rule_nm("Cnt_a")
CONT_SPACE   = kit.rule_nm("Cnt_b")
CONT_ENCLOSE = kit.rule_nm("Cnt_c")
M1_ENDCAP    = kit.rule_nm("M1_c1")
VIA          = kit.rule_nm("V1_a")
VIA_SPACE    = kit.rule_nm("V1_b")
VIA2_SPACE   = kit.rule_nm("V2_b")
M2_ENDCAP    = kit.rule_nm("M2_c1")
VIA_LAND     = VIA + 2 * M1_ENDCAP

GAP          = 1020     # Activ to Activ between units
PAD_POLY     = 520      # gate poly below the PCell endcap
BUS          = 400      # gate buses
BUS_PITCH    = 800
SIGNAL_BUS   = 1200     # channel buses, Metal2 under Metal3
SIGNAL_PITCH = 1600
BUS_CLEAR    = 500      # from Activ or gate pad to the first bus edge
TGO_MARGIN   = 300
RING_CLEAR   = 700
RING_WIDTH   = 780      # ptap1 minimum
JUMPER       = 300

# nearest row 1 first; read backwards it is the same with P and N exchanged
CHANNEL = ("INP", "OUTP", "OUTN", "INN")
GATES   = ("VC1", "VC2")    # inner, outer


def _grid(value, step=10):
    return int(round(value / step)) * step


def _box(x0, y0, x1, y1):
    return db.Box(int(round(x0)), int(round(y0)), int(round(x1)), int(round(y1)))


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def strings(point, cell):
    """Device records of each series string by branch and string, from input to output."""
    groups = {}
    for device in quad_cell.devices(point, cell):
        groups.setdefault((device.branch, device.string), []).append(device)
    return {key: sorted(units, key=lambda device: device.step) for key, units in groups.items()}


def rows(point, cell):
    """Two rows of unit slots: ABCD strings in row 1, DCBA in row 2, a dummy at each end."""
    parallel, _ = quad_cell.counts(point, cell)
    if parallel % 2:
        raise DesignError(f"{cell}: {parallel} parallel strings do not split over two rows")
    groups = strings(point, cell)
    branches = [branch for branch, *_ in quad_cell.BRANCHES]

    first, second = [None], [None]
    half = parallel // 2
    for string in range(1, half + 1):
        for branch in branches:
            first += groups[(branch, string)]
    for string in range(half + 1, parallel + 1):
        for branch in reversed(branches):
            second += groups[(branch, string)]
    return first + [None], second + [None]


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Unit:
    """Geometry of the unit transistor read from the kit PCell."""

    def __init__(self, layout, point):
        size = quad_cell.unit(point)
        if size.ng != 1:
            raise DesignError(f"layout draws single-finger units, design point has ng={size.ng}")
        params = {"w": f"{size.w_um:g}u", "l": f"{size.l_um:g}u", "ng": "1"}
        self.cell = gds.static_pcell(layout, "nmosHV", params, "quad_unit_nmos")

        def boxes(pair):
            index = layout.find_layer(*pair)
            shapes = [] if index is None else list(self.cell.shapes(index).each())
            return sorted((shape.box for shape in shapes if shape.is_box()), key=lambda box: box.left)

        activ = boxes(ACTIV)
        poly = boxes(GATPOLY)
        metal = boxes(METAL1)
        oxide = boxes(THICKGATEOX)
        if not (activ and len(poly) == 1 and len(metal) == 2 and len(oxide) == 1):
            raise DesignError("nmosHV PCell drew an unexpected unit (want one poly, two Metal1 strips)")
        self.activ = db.Box()
        for box in activ:
            self.activ += box
        self.poly = poly[0]
        self.source, self.drain = metal
        self.oxide = oxide[0]
        # a multiple of 20 nm keeps the half-pitch shift of row 2 on grid
        self.pitch = -(-(self.activ.width() + GAP) // 20) * 20


class QuadLayout:

    def __init__(self, layout, point, cell):
        self.layout = layout
        self.name = cell
        self.top = layout.create_cell(cell)
        self.unit = Unit(layout, point)
        self.rows = rows(point, cell)
        self.layers = {pair: layout.layer(*pair) for pair in (
            GATPOLY, CONT_LAYER, METAL1, METAL1_TEXT, VIA1, METAL2, METAL2_PIN, METAL2_TEXT,
            VIA2, METAL3, METAL3_PIN, METAL3_TEXT, THICKGATEOX)}

        unit = self.unit
        self.pad_bottom = unit.poly.bottom - PAD_POLY
        self.pad_metal = (self.pad_bottom + CONT_ENCLOSE - M1_ENDCAP,
                          self.pad_bottom + CONT_ENCLOSE + CONT + M1_ENDCAP)
        inner = self.pad_metal[0] - BUS_CLEAR - BUS / 2
        self.gate_centre = {GATES[0]: inner, GATES[1]: inner - BUS_PITCH}
        self.channel_centre = {
            net: unit.activ.top + BUS_CLEAR + SIGNAL_BUS / 2 + index * SIGNAL_PITCH
            for index, net in enumerate(CHANNEL)}
        top_bus = max(self.channel_centre.values()) + SIGNAL_BUS / 2
        # row 2 is row 1 mirrored about the channel and shifted half a pitch
        self.row_trans = (db.Trans(0, 0),
                          db.Trans(db.Trans.M0, unit.pitch // 2,
                                   top_bus + BUS_CLEAR + unit.activ.top))
        self.slots = max(len(row) for row in self.rows)

    def shape(self, pair, box, trans=db.Trans()):
        self.top.shapes(self.layers[pair]).insert(box.transformed(trans))

    # --------------------------------------------------------------------------
    # Units
    # --------------------------------------------------------------------------

    def gate_pad(self, x, trans):
        unit = self.unit
        poly = unit.poly.moved(x, 0)
        self.shape(GATPOLY, _box(poly.left, self.pad_bottom, poly.right, poly.bottom), trans)

        span = poly.width() - 2 * CONT_ENCLOSE
        count = (span + CONT_SPACE) // (CONT + CONT_SPACE)
        used = count * CONT + (count - 1) * CONT_SPACE
        start = poly.left + CONT_ENCLOSE + ((span - used) // 2) // 5 * 5
        y0 = self.pad_bottom + CONT_ENCLOSE
        for index in range(count):
            x0 = start + index * (CONT + CONT_SPACE)
            self.shape(CONT_LAYER, _box(x0, y0, x0 + CONT, y0 + CONT), trans)
        self.shape(METAL1, _box(poly.left, self.pad_metal[0], poly.right, self.pad_metal[1]), trans)
        # a gate of an odd count of 5 nm steps has its centre between grid points
        return _grid(poly.center().x, 5)

    def via1(self, x, y, trans, count=1):
        half, land = VIA / 2, VIA_LAND / 2
        step = VIA + VIA_SPACE
        first = y - (count - 1) * step / 2
        for index in range(count):
            centre = first + index * step
            self.shape(VIA1, _box(x - half, centre - half, x + half, centre + half), trans)
        self.shape(METAL1, _box(x - land, first - land, x + land, first + (count - 1) * step + land), trans)

    def strip_to_bus(self, strip, x, net, trans):
        # the channel is shared, so find the bus in this row's own frame
        centre = trans.inverted().trans(db.Point(0, int(self.channel_centre[net]))).y
        middle = _grid(strip.center().x + x, 5)
        land = VIA_LAND / 2
        self.shape(METAL1, _box(middle - land, strip.top, middle + land, centre), trans)
        # An f0 unit has a bus strap at each end and a series Q unit at one, so strap
        # resistance shifts the ratio. Two vias halve it.
        self.via1(middle, centre, trans, count=2)
        self.vias[net].append(trans.trans(db.Point(middle, int(centre))).x)

    def place(self, slot, device, x, trans, row):
        unit = self.unit
        self.top.insert(db.CellInstArray(unit.cell.cell_index(), trans * db.Trans(x, 0)))
        gate_x = self.gate_pad(x, trans)

        if device is None:
            # dummy: gate, source and drain to the ring
            source, drain = unit.source.moved(x, 0), unit.drain.moved(x, 0)
            self.shape(METAL1, _box(source.left, self.pad_metal[0], source.right, source.bottom), trans)
            self.shape(METAL1, _box(drain.left, self.pad_metal[0], drain.right, drain.bottom), trans)
            self.shape(METAL1, _box(source.left, self.pad_metal[0], drain.right, self.pad_metal[1]), trans)
            half = VIA_LAND / 2
            self.shape(METAL1, _box(gate_x - half, self.ring_middle, gate_x + half, self.pad_metal[0]), trans)
            return

        centre = self.gate_centre[device.gate]
        half = VIA_LAND / 2
        self.shape(METAL1, _box(gate_x - half, centre - half, gate_x + half, self.pad_metal[0]), trans)
        self.via1(gate_x, centre, trans)

        for strip, net in ((unit.source, device.source), (unit.drain, device.drain)):
            if net in self.channel_centre:
                self.strip_to_bus(strip, x, net, trans)

        # series node: drain of this unit to the source of the next slot
        if device.drain not in self.channel_centre:
            following = self.rows[row][slot + 1]
            if following is None or following.source != device.drain:
                raise DesignError(f"{self.name}: series node {device.drain} of {device.name} "
                                  "has no neighbour")
            left = unit.drain.left + x
            right = unit.source.right + x + unit.pitch
            middle = unit.activ.center().y
            self.shape(METAL1, _box(left, middle - JUMPER / 2, right, middle + JUMPER / 2), trans)
        if device.source not in self.channel_centre:
            previous = self.rows[row][slot - 1]
            if previous is None or previous.drain != device.source:
                raise DesignError(f"{self.name}: series node {device.source} of {device.name} "
                                  "has no neighbour")

    # --------------------------------------------------------------------------
    # Whole cell
    # --------------------------------------------------------------------------

    def outline(self):
        unit = self.unit
        last = (self.slots - 1) * unit.pitch + unit.pitch // 2
        bottom = self.gate_centre[GATES[1]] - BUS / 2 - RING_CLEAR
        top = self.row_trans[1].disp.y - bottom
        left = unit.oxide.left - TGO_MARGIN - RING_CLEAR
        right = last + unit.oxide.right + TGO_MARGIN + RING_CLEAR
        return _box(left, bottom, right, top)

    def draw(self):
        unit = self.unit
        inside = self.outline()
        self.ring_middle = inside.bottom - RING_WIDTH / 2
        self.vias = {net: [] for net in CHANNEL}

        for row, trans in enumerate(self.row_trans):
            for slot, device in enumerate(self.rows[row]):
                self.place(slot, device, slot * unit.pitch, trans, row)

        # one thick-oxide region over every unit and gate pad
        last = (self.slots - 1) * unit.pitch + unit.pitch // 2
        oxide = _box(unit.oxide.left - TGO_MARGIN, self.pad_bottom - TGO_MARGIN,
                     last + unit.oxide.right + TGO_MARGIN,
                     self.row_trans[1].disp.y - self.pad_bottom + TGO_MARGIN)
        self.shape(THICKGATEOX, oxide)

        self.buses(inside)
        guard_ring(self.layout, self.top, inside)
        self.labels(inside)
        return self.top

    def signal_span(self):
        xs = [x for places in self.vias.values() for x in places]
        return min(xs) - SIGNAL_BUS / 2, max(xs) + SIGNAL_BUS / 2

    def buses(self, inside):
        # channel buses in Metal2 and Metal3 over the same span, joined by two rows of Via2
        left, right = self.signal_span()
        half = SIGNAL_BUS / 2
        step = VIA + VIA2_SPACE
        columns = int((right - left - 2 * M2_ENDCAP - VIA) // (3 * step)) + 1
        start = _grid((left + right) / 2 - (columns - 1) * 3 * step / 2)
        offset = half - M2_ENDCAP - VIA / 2
        for centre in self.channel_centre.values():
            for pair in (METAL2, METAL3):
                self.shape(pair, _box(left, centre - half, right, centre + half))
            for column in range(columns):
                x = start + column * 3 * step
                for y in (centre - offset, centre + offset):
                    self.shape(VIA2, _box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))

        half = BUS / 2

        # gate buses of both rows, joined by Metal3 at the two ends
        left = inside.left + RING_CLEAR
        right = inside.right - RING_CLEAR
        ends = {GATES[0]: left, GATES[1]: right}
        for trans in self.row_trans:
            for net, centre in self.gate_centre.items():
                y = trans.trans(db.Point(0, int(centre))).y
                self.shape(METAL2, _box(left - half, y - half, right + half, y + half))
        for net, x in ends.items():
            low = self.gate_centre[net]
            high = self.row_trans[1].trans(db.Point(0, int(low))).y
            self.shape(METAL3, _box(x - half, low - half, x + half, high + half))
            for y in (low, high):
                self.shape(VIA2, _box(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))

    def labels(self, inside):
        # signal pins at the middle of their buses, so that each half of a bus feeds half the units
        middle = _grid(sum(self.signal_span()) / 2)
        half = SIGNAL_BUS / 2
        for net, y in self.channel_centre.items():
            self.shape(METAL3_PIN, _box(middle - half, y - half, middle + half, y + half))
            self.top.shapes(self.layers[METAL3_TEXT]).insert(db.Text(net, db.Trans(int(middle), int(y))))

        half = BUS / 2
        left = inside.left + RING_CLEAR
        for net, y in self.gate_centre.items():
            x = left + BUS_PITCH * (2 if net == GATES[0] else 3)
            self.shape(METAL2_PIN, _box(x - half, y - half, x + half, y + half))
            self.top.shapes(self.layers[METAL2_TEXT]).insert(db.Text(net, db.Trans(int(x), int(y))))
        x, y = inside.center().x, inside.bottom - RING_WIDTH // 2
        self.top.shapes(self.layers[METAL1_TEXT]).insert(db.Text("VSS", db.Trans(int(x), int(y))))


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

def guard_ring(layout, top, inside):
    """Closed ptap1 ring just outside box inside, four bars with a Metal1 strap over all."""
    width = RING_WIDTH
    outside = inside.enlarged(width, width)
    span_x = outside.width()
    span_y = inside.height()
    bars = (
        (span_x, width, outside.left, outside.bottom),
        (span_x, width, outside.left, inside.top),
        (width, span_y, outside.left, inside.bottom),
        (width, span_y, inside.right, inside.bottom),
    )
    for index, (w, l, x, y) in enumerate(bars):
        params = {"w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u"}
        bar = gds.static_pcell(layout, "ptap1", params, f"{top.name}_tie{index}")
        top.insert(db.CellInstArray(bar.cell_index(), db.Trans(int(x), int(y))))

    # the bars meet edge to edge, so the strap closes the ring in Metal1
    strap = db.Region(outside) - db.Region(inside)
    top.shapes(layout.layer(*METAL1)).insert(strap)


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def draw_cell(point, cell):
    layout = gds.new_layout()
    QuadLayout(layout, point, cell).draw()
    layout.cleanup()
    return layout


def write_cells(point, folder):
    folder = Path(folder)
    written = []
    for cell in QUAD_CELLS:
        layout = draw_cell(point, cell)
        written.append(gds.write_gds(layout, folder / f"{cell}.gds"))
    return written
