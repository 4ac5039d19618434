# ==============================================================================
# placement.py   quad units and dummies extracted from GDS
# ==============================================================================

from dataclasses import dataclass

import klayout.db as db

from lanbiquad import kit
from lanbiquad.layout import gds
from lanbiquad.cells.quad import BRANCHES as QUAD_BRANCHES

TIE        = "VSS"
DUMMY      = "dummy"
BRANCHES   = tuple(branch for branch, *_ in QUAD_BRANCHES)

# One step of the 10 nm drawing grid, far below the shift of a branch centroid
# when one of its units moves by one slot (the slot pitch over its unit count).
TOLERANCE_UM = 0.01


class PlacementError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    """One extracted MOS unit, nets by label ("" when unlabelled), gate centre in um."""
    gate:   str
    source: str
    drain:  str
    x:      float
    y:      float
    width:  float
    length: float
    branch: str

    @property
    def dummy(self):
        return self.branch == DUMMY

    def describe(self):
        nets = ", ".join(f"{terminal} {name or 'unlabelled'}" for terminal, name in
                         (("gate", self.gate), ("source", self.source), ("drain", self.drain)))
        return f"({self.x:.3f}, {self.y:.3f}) um, {nets}"


# ------------------------------------------------------------------------------
# Branches
# ------------------------------------------------------------------------------

def classify(gate, source, drain):
    """Branch of a unit from its net names, DUMMY when tied to VSS, None when neither."""
    if gate == source == drain == TIE:
        return DUMMY
    # an unlabelled terminal is the inner node of a series string
    named = [net for net in (source, drain) if net]
    if not named or len(set(named)) != len(named):
        return None
    for branch, start, end, control in QUAD_BRANCHES:
        if gate == control and set(named) <= {start, end}:
            return branch
    return None


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def load(path):
    try:
        return gds.read(path)
    except gds.GdsError as error:
        raise PlacementError(f"{path}: {error}") from None


def _region(layout, top, name):
    index = layout.find_layer(*kit.layer(name))
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def _labels(layout, top, name):
    # labels of the top cell only, never those inside the unit cells
    texts = db.Texts()
    index = layout.find_layer(*kit.layer(name, "text"))
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.insert(shape.text)
    return texts


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def extract(layout, top):
    """Flat netlist of the top cell with its n-channel MOS devices."""
    activ   = _region(layout, top, "Activ")
    gatpoly = _region(layout, top, "GatPoly")
    psd     = _region(layout, top, "pSD")
    nwell   = _region(layout, top, "NWell")

    ndiff = activ - psd - nwell
    layers = {
        "sd":      ndiff - gatpoly,
        "gate":    gatpoly & ndiff,
        "poly":    gatpoly,
        "tie":     (activ & psd) - nwell,
        "bulk":    db.Region(),
        "cont":    _region(layout, top, "Cont"),
        "metal1":  _region(layout, top, "Metal1"),
        "via1":    _region(layout, top, "Via1"),
        "metal2":  _region(layout, top, "Metal2"),
        "via2":    _region(layout, top, "Via2"),
        "metal3":  _region(layout, top, "Metal3"),
    }
    texts = {metal: _labels(layout, top, name)
             for metal, name in (("metal1", "Metal1"), ("metal2", "Metal2"), ("metal3", "Metal3"))}

    netlist = db.LayoutToNetlist(top.name, layout.dbu)
    for name, region in layers.items():
        netlist.register(region, name)
    for metal, text in texts.items():
        netlist.register(text, f"{metal}_text")

    netlist.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"), {
        "SD": layers["sd"], "G": layers["gate"], "P": layers["poly"], "W": layers["bulk"]})

    # conductors
    for name in ("sd", "poly", "tie", "bulk", "cont", "metal1", "via1", "metal2", "via2", "metal3"):
        netlist.connect(layers[name])
    netlist.connect_global(layers["bulk"], "SUB")

    # stack
    for lower, upper in (("sd", "cont"), ("poly", "cont"), ("tie", "cont"), ("cont", "metal1"),
                         ("metal1", "via1"), ("via1", "metal2"), ("metal2", "via2"), ("via2", "metal3")):
        netlist.connect(layers[lower], layers[upper])
    for metal, text in texts.items():
        netlist.connect(layers[metal], text)

    try:
        netlist.extract_netlist()
        netlist.check_extraction_errors()
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "extraction error"
        raise PlacementError(f"{top.name}: extraction failed ({reason})") from None
    return netlist


def _place(device):
    return device.y, device.x


def read_devices(path):
    """Every MOS unit of the GDS at path with its nets, place and branch."""
    layout, top = load(path)
    netlist = extract(layout, top)
    circuit = netlist.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise PlacementError(f"{path}: extraction gave no circuit {top.name}")

    devices = []
    inner = {}
    for device in circuit.each_device():
        terminals = {}
        for definition in device.device_class().terminal_definitions():
            net = device.net_for_terminal(definition.id())
            terminals[definition.name] = net.name if net is not None else ""
            if definition.name in ("S", "D") and not terminals[definition.name]:
                key = net.cluster_id if net is not None else (len(devices), definition.name)
                inner.setdefault(key, []).append(len(devices))
        # the extractor places a device at the centre of its gate
        place = device.trans.disp
        gate, source, drain = terminals["G"], terminals["S"], terminals["D"]
        devices.append(Device(
            gate=gate, source=source, drain=drain,
            x=round(place.x, 6), y=round(place.y, 6),
            width=device.parameter("W"), length=device.parameter("L"),
            branch=classify(gate, source, drain)))

    if not devices:
        raise PlacementError(f"{path}: no MOS device found in {top.name}")
    misfits = sorted((device for device in devices if device.branch is None), key=_place)
    if misfits:
        raise PlacementError(f"{path}: {len(misfits)} of {len(devices)} devices fit no branch and are "
                             f"no dummy, first at {misfits[0].describe()}")

    # an unlabelled node joins exactly two units of one series string
    for members in sorted(inner.values(), key=lambda members: _place(devices[members[0]])):
        units = sorted((devices[index] for index in members), key=_place)
        branches = sorted({unit.branch for unit in units})
        if len(units) != 2 or len(branches) != 1:
            count = f"{len(units)} unit" + ("s" if len(units) != 1 else "")
            raise PlacementError(f"{path}: an unlabelled node joins {count} of branch {', '.join(branches)}, "
                                 f"want two of one branch, first at {units[0].describe()}")
    return sorted(devices, key=_place)


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def centroids(devices):
    """Mean gate centre (x, y) in um of the units of each branch."""
    result = {}
    for branch in BRANCHES:
        members = [device for device in devices if device.branch == branch]
        if not members:
            raise PlacementError(f"branch {branch} has no unit")
        result[branch] = (sum(device.x for device in members) / len(members),
                          sum(device.y for device in members) / len(members))
    return result


def spread(places):
    """Greatest distance between two branch centroids along x and along y, in um."""
    if not places:
        raise PlacementError("no branch centroid to compare")
    xs = [x for x, _ in places.values()]
    ys = [y for _, y in places.values()]
    return max(xs) - min(xs), max(ys) - min(ys)


def dummies(devices):
    return [device for device in devices if device.dummy]


def rows(devices):
    """Devices grouped by gate centre height, rows from the bottom, each from the left."""
    grouped = {}
    for device in devices:
        grouped.setdefault(device.y, []).append(device)
    return [sorted(grouped[y], key=lambda device: device.x) for y in sorted(grouped)]


def misplaced_dummies(devices):
    """Row ends that are no dummy and dummies away from a row end."""
    faults = []
    for number, row in enumerate(rows(devices), start=1):
        for index, device in enumerate(row):
            end = index in (0, len(row) - 1)
            if end and not device.dummy:
                faults.append(f"row {number} ends in a branch {device.branch} unit at {device.describe()}")
            elif device.dummy and not end:
                faults.append(f"row {number} holds a dummy inside at {device.describe()}")
    return faults
