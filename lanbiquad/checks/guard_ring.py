# ==============================================================================
# guard_ring.py   closed tie rings on their nets around NMOS and NWell
# ==============================================================================

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from lanbiquad import kit
from lanbiquad.layout import gds

# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------
# The top cell is flattened and only drawing layers are read, apart from the
# labels. Layer numbers are read by name from the kit's layer properties.
#
# An NMOS device is one merged piece of n+ Activ (Activ not under pSD) outside
# NWell that carries GatPoly. ThickGateOx is not read, so thin and thick oxide
# devices count alike. The p+ tie is Activ under pSD outside NWell, merged.
# The strap is Metal1 over that tie, merged, keeping only pieces that overlap
# a Cont. An NMOS device passes when it lies inside a hole of the tie and
# inside a hole of the strap, so the ring must be closed in Activ and pSD and
# Metal1 must run all the way round it on top. A hole of the tie with an open
# strap is reported apart from a missing or open ring.
#
# An NWell is one merged NWell polygon. Its n+ tie is the Activ inside it not
# under pSD, and its strap is built as above. An NWell passes when its strap
# has at least one hole and every piece of p+ Activ in the well lies inside a
# hole of the tie and of the strap. A ring drawn with its own NWell apart from
# the device well leaves the device well untied, and that well fails.
#
# Every closed strap round an NMOS device must be on the net labelled VSS, and
# every closed strap round p+ Activ in an NWell (every closed strap of the
# well when it holds none) on the net labelled VDD. The net of a strap is its
# Metal1 and all Metal2 to Metal5 joined to it through Via1 to Via4, where a
# via joins two metals it overlaps. A label is a text of the top cell on the
# text or pin layer of Metal1 to Metal5, and it is on the net when its origin
# lies on or inside a shape of the net in the same metal. Labels in subcells
# are not read. A strap with no label, or with other labels only, fails.
#
# Not checked: distance from tie to device (LU.a, LU.b), ring width, contact
# pitch along the ring, shorts from the ring net to other labelled nets, metal
# above Metal5, nBuLay, PWell block, nSD block (Activ under it counts as n+),
# the Substrate marker, and whether the ring was drawn with the ptap1 or ntap1
# PCell. Any GatPoly over n+ Activ outside NWell counts as an NMOS device.

GROUND = "VSS"
SUPPLY = "VDD"

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS   = ("Via1", "Via2", "Via3", "Via4")
LABELS = ("text", "pin")

CHILD        = "LANBIQUAD_RING_CHILD"
PACKAGE_ROOT = Path(__file__).resolve().parents[2]


class RingError(Exception):
    pass


@dataclass
class Verdict:
    cell: str
    ground: str = GROUND
    supply: str = SUPPLY
    nmos: int = 0
    nwell: int = 0
    nmos_open: list = field(default_factory=list)
    nmos_unstrapped: list = field(default_factory=list)
    nmos_off_net: list = field(default_factory=list)
    nwell_open: list = field(default_factory=list)
    nwell_unstrapped: list = field(default_factory=list)
    nwell_off_net: list = field(default_factory=list)

    @property
    def passed(self):
        return not (self.nmos_open or self.nmos_unstrapped or self.nmos_off_net
                    or self.nwell_open or self.nwell_unstrapped or self.nwell_off_net)


# ------------------------------------------------------------------------------
# Kit layers
# ------------------------------------------------------------------------------

def kit_layers():
    """Every layer read, keyed by its kit name, as (layer, datatype)."""
    names = ("Activ", "GatPoly", "Cont", "pSD", "NWell", *METALS, *VIAS)
    layers = {name: kit.layer(name) for name in names}
    for metal in METALS:
        layers[metal, "labels"] = [kit.layer(metal, purpose) for purpose in LABELS]
    return layers


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def load(path):
    try:
        return gds.read(path)
    except gds.GdsError as error:
        raise RingError(str(error)) from None


def _flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def _top_texts(layout, top, layers):
    texts = db.Texts()
    for layer in layers:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            texts.insert(shape.text)
    return texts


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def _strap(tie, metal1, cont):
    return (metal1 & tie).merged().overlapping(cont)


def _centre(polygon, dbu):
    box = polygon.bbox()
    return (box.center().x * dbu, box.center().y * dbu)


def _places(region, dbu):
    return sorted(_centre(polygon, dbu) for polygon in region.each_merged())


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

@dataclass
class Ring:
    holes: db.Region
    area: int
    labels: frozenset


class Wiring:
    def __init__(self, layout, top, layers):
        self.metals = [_flat(layout, top, layers[metal]) for metal in METALS]
        self.vias = [_flat(layout, top, layers[via]) for via in VIAS]
        self.texts = [_top_texts(layout, top, layers[metal, "labels"]) for metal in METALS]

    def net(self, seed):
        """Metal1 to Metal5 joined to seed, a piece of Metal1."""
        net = [self.metals[0].overlapping(seed)] + [db.Region() for _ in METALS[1:]]
        counts = None
        while counts != [level.count() for level in net]:
            counts = [level.count() for level in net]
            for level, via in enumerate(self.vias):
                cuts = via.overlapping(net[level]) + via.overlapping(net[level + 1])
                net[level] = self.metals[level].overlapping(cuts + net[level])
                net[level + 1] = self.metals[level + 1].overlapping(cuts + net[level + 1])
        return net

    def labels(self, seed):
        names = set()
        for texts, level in zip(self.texts, self.net(seed)):
            names.update(text.string for text in texts.interacting(level).each())
        return frozenset(names)

    def rings(self, strap):
        """Every closed piece of strap, with its holes and the labels on its net."""
        rings = []
        for polygon in strap.each_merged():
            if polygon.holes() == 0:
                continue
            piece = db.Region(polygon)
            holes = piece.holes()
            rings.append(Ring(holes, holes.area(), self.labels(piece)))
        return rings


def _off_net(parts, rings, name, dbu):
    """Parts inside a ring off net name, each with the labels of the innermost such ring."""
    found = []
    for polygon in parts.each_merged():
        part = db.Region(polygon)
        around = [ring for ring in rings if name not in ring.labels
                  and not part.inside(ring.holes).is_empty()]
        if around:
            innermost = min(around, key=lambda ring: ring.area)
            found.append((_centre(polygon, dbu), innermost.labels))
    return sorted(found, key=lambda entry: entry[0])


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def judge(layout, top, layers, ground=GROUND, supply=SUPPLY):
    dbu = layout.dbu
    activ = _flat(layout, top, layers["Activ"])
    gatpoly = _flat(layout, top, layers["GatPoly"])
    cont = _flat(layout, top, layers["Cont"])
    psd = _flat(layout, top, layers["pSD"])
    nwell = _flat(layout, top, layers["NWell"])
    wiring = Wiring(layout, top, layers)
    metal1 = wiring.metals[0]

    verdict = Verdict(cell=top.name, ground=ground, supply=supply)

    # NMOS against p+ tie
    ndiff = activ - psd - nwell
    gates = (gatpoly & ndiff).merged()
    devices = ndiff.merged().interacting(gates)
    ptie = ((activ & psd) - nwell).merged()
    ring_holes = ptie.holes()
    strap = _strap(ptie, metal1, cont)
    strap_holes = strap.holes()

    verdict.nmos = devices.count()
    ringed = devices.inside(ring_holes)
    strapped = ringed.inside(strap_holes)
    verdict.nmos_open = _places(devices.not_inside(ring_holes), dbu)
    verdict.nmos_unstrapped = _places(ringed.not_inside(strap_holes), dbu)
    if not strapped.is_empty():
        verdict.nmos_off_net = _off_net(strapped, wiring.rings(strap), ground, dbu)

    # NWell against n+ tie
    wells = sorted(nwell.each_merged(), key=lambda polygon: _centre(polygon, dbu))
    verdict.nwell = len(wells)
    for polygon in wells:
        well = db.Region(polygon)
        ntie = ((activ - psd) & well).merged()
        pdiff = (activ & psd & well).merged()
        ring_holes = ntie.holes()
        strap = _strap(ntie, metal1, cont)
        strap_holes = strap.holes()

        open_parts = _places(pdiff.not_inside(ring_holes), dbu)
        unstrapped = _places(pdiff.inside(ring_holes).not_inside(strap_holes), dbu)
        if open_parts or ring_holes.is_empty():
            verdict.nwell_open.append(open_parts[0] if open_parts else _centre(polygon, dbu))
        elif unstrapped or strap_holes.is_empty():
            verdict.nwell_unstrapped.append(unstrapped[0] if unstrapped else _centre(polygon, dbu))
        else:
            rings = wiring.rings(strap)
            if pdiff.is_empty():
                off = [ring.labels for ring in rings if supply not in ring.labels]
                if off:
                    verdict.nwell_off_net.append((_centre(polygon, dbu), off[0]))
            else:
                off = _off_net(pdiff, rings, supply, dbu)
                if off:
                    verdict.nwell_off_net.append(off[0])

    if verdict.nmos == 0 and verdict.nwell == 0:
        raise RingError(f"cell {top.name}: no NMOS device and no NWell, nothing to judge")
    return verdict


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _at(places):
    x, y = min(places)
    return f"first at ({x:.3f}, {y:.3f}) um"


def _labelled(entries):
    place, labels = min(entries, key=lambda entry: entry[0])
    named = f"ring labelled {', '.join(sorted(labels))}" if labels else "ring has no label"
    return f"({named}), {_at([place])}"


def describe(verdict):
    if verdict.passed:
        return f"rings pass {verdict.cell}: {verdict.nmos} nmos, {verdict.nwell} nwell"

    parts = []
    if verdict.nmos_open:
        parts.append(f"{len(verdict.nmos_open)} of {verdict.nmos} nmos outside a closed "
                     f"ptap1 ring, {_at(verdict.nmos_open)}")
    if verdict.nmos_unstrapped:
        parts.append(f"{len(verdict.nmos_unstrapped)} of {verdict.nmos} nmos in a ptap1 ring "
                     f"without closed Metal1, {_at(verdict.nmos_unstrapped)}")
    if verdict.nmos_off_net:
        parts.append(f"{len(verdict.nmos_off_net)} of {verdict.nmos} nmos in a ptap1 ring "
                     f"not on {verdict.ground} {_labelled(verdict.nmos_off_net)}")
    if verdict.nwell_open:
        parts.append(f"{len(verdict.nwell_open)} of {verdict.nwell} nwell without a closed "
                     f"ntap1 ring, {_at(verdict.nwell_open)}")
    if verdict.nwell_unstrapped:
        parts.append(f"{len(verdict.nwell_unstrapped)} of {verdict.nwell} nwell in an ntap1 ring "
                     f"without closed Metal1, {_at(verdict.nwell_unstrapped)}")
    if verdict.nwell_off_net:
        parts.append(f"{len(verdict.nwell_off_net)} of {verdict.nwell} nwell in an ntap1 ring "
                     f"not on {verdict.supply} {_labelled(verdict.nwell_off_net)}")
    return f"rings FAIL {verdict.cell}: " + "; ".join(parts)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def _fresh(paths, ground, supply):
    environment = dict(os.environ)
    environment[CHILD] = "1"
    environment["PYTHONPATH"] = os.pathsep.join(
        filter(None, [str(PACKAGE_ROOT), environment.get("PYTHONPATH")]))
    command = [sys.executable, "-m", "lanbiquad.checks.guard_ring",
               "--ground", ground, "--supply", supply, *map(str, paths)]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    return result.returncode if result.returncode in (0, 1) else 2


def main(paths, ground=GROUND, supply=SUPPLY):
    if not paths:
        print("check-rings: no GDS given", file=sys.stderr)
        return 2
    try:
        layers = kit_layers()
    except kit.KitError as error:
        print(f"check-rings: cannot read the kit layers ({error})", file=sys.stderr)
        return 2

    # A registered library rebuilds its PCells on reading and drops the
    # geometry stored in the file, so judge in a fresh interpreter then.
    if db.Library.library_names() and not os.environ.get(CHILD):
        return _fresh(paths, ground, supply)

    status = 0
    for path in paths:
        try:
            layout, top = load(path)
            verdict = judge(layout, top, layers, ground, supply)
        except RingError as error:
            print(f"check-rings: {path}: {error}", file=sys.stderr)
            status = 2
            continue
        print(describe(verdict))
        if not verdict.passed:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="check-rings")
    parser.add_argument("--ground", default=GROUND, help="net of ptap1 rings")
    parser.add_argument("--supply", default=SUPPLY, help="net of ntap1 rings")
    parser.add_argument("gds", nargs="*")
    args = parser.parse_args()
    sys.exit(main(args.gds, args.ground, args.supply))
