# ==============================================================================
# gds.py   layouts, static PCells and GDS output
# ==============================================================================

from pathlib import Path

import klayout.db as db

from lanbiquad import kit

GDS_HEADER = b"\x00\x06\x00\x02"


class GdsError(ValueError):
    pass


def new_layout():
    kit.load_library()
    layout = db.Layout()
    layout.technology_name = kit.TECHNOLOGY
    layout.dbu = 0.001
    return layout


def static_pcell(layout, pcell, params, name):
    """Kit PCell drawn once and kept as a plain cell called name."""
    variant = layout.create_cell(pcell, kit.LIBRARY, params)
    if variant is None:
        raise kit.KitError(f"{kit.LIBRARY} has no PCell {pcell}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    layout.delete_cell(variant.cell_index())
    static.name = name
    return static


def write_gds(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(str(path), options)
    return path


def read(path):
    """Layout and its single top cell, as stored in the file."""
    path = Path(path)
    if not path.exists():
        raise GdsError("no such file")
    if not path.is_file():
        raise GdsError("not a regular file")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise GdsError("not a GDS file (no GDS header record)")

    # KLayout prints reader warnings on stdout among the verdicts, and a file
    # that it cannot read raises anyway
    options = db.LoadLayoutOptions()
    options.warn_level = 0
    layout = db.Layout()
    try:
        layout.read(str(path), options)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read error"
        raise GdsError(f"unreadable GDS ({reason})") from None

    # A PCell library registered in this process redraws its cells on reading
    rebuilt = sorted({cell.name for cell in layout.each_cell() if cell.is_library_cell()})
    if rebuilt:
        raise GdsError(f"cells rebuilt from a PCell library loaded in this process "
                       f"({', '.join(rebuilt[:3])}) instead of read from the file")

    tops = layout.top_cells()
    if not tops:
        raise GdsError("GDS has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise GdsError(f"GDS has {len(tops)} top cells ({names})")
    return layout, tops[0]
