# ==============================================================================
# guard_ring.py   closed tie rings around NMOS and NWell
# ==============================================================================

import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------
# The top cell is flattened and only drawing layers (datatype 0) are read.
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
# Not checked: distance from tie to device (LU.a, LU.b), ring width, contact
# pitch along the ring, the net or pin the ring connects to, metal above
# Metal1, nBuLay, PWell block, nSD block (Activ under it counts as n+), the
# Substrate marker, and whether the ring was drawn with the ptap1 or ntap1
# PCell. Any GatPoly over n+ Activ outside NWell counts as an NMOS device.

LAYERS = {
    "activ":   (1, 0),
    "gatpoly": (5, 0),
    "cont":    (6, 0),
    "metal1":  (8, 0),
    "psd":     (14, 0),
    "nwell":   (31, 0),
}

GDS_HEADER = b"\x00\x06\x00\x02"
CHILD = "LANBIQUAD_RING_CHILD"
PACKAGE_ROOT = Path(__file__).resolve().parents[2]


class RingError(Exception):
    pass


@dataclass
class Verdict:
    cell: str
    nmos: int = 0
    nwell: int = 0
    nmos_open: list = field(default_factory=list)
    nmos_unstrapped: list = field(default_factory=list)
    nwell_open: list = field(default_factory=list)
    nwell_unstrapped: list = field(default_factory=list)

    @property
    def passed(self):
        return not (self.nmos_open or self.nmos_unstrapped
                    or self.nwell_open or self.nwell_unstrapped)


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def load(path):
    path = Path(path)
    if not path.exists():
        raise RingError("no such file")
    if not path.is_file():
        raise RingError("not a regular file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise RingError("not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read error"
        raise RingError(f"unreadable GDS ({reason})") from None

    rebuilt = sorted({cell.name for cell in layout.each_cell() if cell.is_library_cell()})
    if rebuilt:
        raise RingError(f"cells rebuilt from a PCell library loaded in this process "
                        f"({', '.join(rebuilt[:3])}) instead of read from the file")

    tops = layout.top_cells()
    if not tops:
        raise RingError("GDS has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RingError(f"GDS has {len(tops)} top cells ({names})")
    return layout, tops[0]


def _flat(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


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


def judge(layout, top):
    dbu = layout.dbu
    activ = _flat(layout, top, "activ")
    gatpoly = _flat(layout, top, "gatpoly")
    cont = _flat(layout, top, "cont")
    metal1 = _flat(layout, top, "metal1")
    psd = _flat(layout, top, "psd")
    nwell = _flat(layout, top, "nwell")

    verdict = Verdict(cell=top.name)

    # NMOS against p+ tie
    ndiff = activ - psd - nwell
    gates = (gatpoly & ndiff).merged()
    devices = ndiff.merged().interacting(gates)
    ptie = ((activ & psd) - nwell).merged()
    ring_holes = ptie.holes()
    strap_holes = _strap(ptie, metal1, cont).holes()

    verdict.nmos = devices.count()
    ringed = devices.inside(ring_holes)
    verdict.nmos_open = _places(devices.not_inside(ring_holes), dbu)
    verdict.nmos_unstrapped = _places(ringed.not_inside(strap_holes), dbu)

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

    if verdict.nmos == 0 and verdict.nwell == 0:
        raise RingError(f"cell {top.name}: no NMOS device and no NWell, nothing to judge")
    return verdict


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _at(places):
    x, y = min(places)
    return f"first at ({x:.3f}, {y:.3f}) um"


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
    if verdict.nwell_open:
        parts.append(f"{len(verdict.nwell_open)} of {verdict.nwell} nwell without a closed "
                     f"ntap1 ring, {_at(verdict.nwell_open)}")
    if verdict.nwell_unstrapped:
        parts.append(f"{len(verdict.nwell_unstrapped)} of {verdict.nwell} nwell in an ntap1 ring "
                     f"without closed Metal1, {_at(verdict.nwell_unstrapped)}")
    return f"rings FAIL {verdict.cell}: " + "; ".join(parts)


def _fresh(paths):
    environment = dict(os.environ)
    environment[CHILD] = "1"
    environment["PYTHONPATH"] = os.pathsep.join(
        filter(None, [str(PACKAGE_ROOT), environment.get("PYTHONPATH")]))
    result = subprocess.run([sys.executable, "-m", "lanbiquad.checks.guard_ring", *map(str, paths)],
                            capture_output=True, text=True, env=environment)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    return result.returncode if result.returncode in (0, 1) else 2


def main(paths):
    if not paths:
        print("check-rings: no GDS given", file=sys.stderr)
        return 2

    # A registered library rebuilds its PCells on reading and drops the
    # geometry stored in the file, so judge in a fresh interpreter then.
    if db.Library.library_names() and not os.environ.get(CHILD):
        return _fresh(paths)

    status = 0
    for path in paths:
        try:
            layout, top = load(path)
            verdict = judge(layout, top)
        except RingError as error:
            print(f"check-rings: {path}: {error}", file=sys.stderr)
            status = 2
            continue
        print(describe(verdict))
        if not verdict.passed:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
