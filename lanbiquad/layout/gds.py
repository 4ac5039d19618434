# ==============================================================================
# gds.py   layouts, static PCells and GDS output
# ==============================================================================

from pathlib import Path

import klayout.db as db

from lanbiquad import kit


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
