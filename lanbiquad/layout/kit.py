# ==============================================================================
# kit.py   SG13_dev PCells and layers of ihp-sg13g2
# ==============================================================================

import os
import sys
from pathlib import Path

import klayout.db as db

from lanbiquad import KIT

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
METAL1      = (8, 0)
METAL1_PIN  = (8, 2)
METAL1_TEXT = (8, 25)
VIA1        = (19, 0)
METAL2      = (10, 0)
METAL2_PIN  = (10, 2)
METAL2_TEXT = (10, 25)
VIA2        = (29, 0)
METAL3      = (30, 0)
PSD         = (14, 0)
THICKGATEOX = (44, 0)


class KitError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    kit = os.environ.get("PDK", KIT)
    if kit != KIT:
        raise KitError(f"PDK is {kit!r}, the layouts need {KIT}")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"no kit at {path}")
    return path


def load_library():
    """Register the kit's PCell library in this interpreter, once."""
    root = kit_root()
    if LIBRARY in db.Library.library_names():
        return
    python = root / "libs.tech" / "klayout" / "python"
    for folder in (python, python / "pycell4klayout-api" / "source" / "python"):
        if not folder.is_dir():
            raise KitError(f"kit PCell folder missing: {folder}")
        if str(folder) not in sys.path:
            sys.path.append(str(folder))

    # The PCell library reads klayout.db through the pya name
    import pya  # noqa: F401
    import sg13g2_pycell_lib  # noqa: F401

    if LIBRARY not in db.Library.library_names():
        raise KitError(f"kit PCell library {LIBRARY} did not register")


def new_layout():
    load_library()
    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    return layout


def static_pcell(layout, pcell, params, name):
    """Kit PCell drawn once and kept as a plain cell called name."""
    variant = layout.create_cell(pcell, LIBRARY, params)
    if variant is None:
        raise KitError(f"{LIBRARY} has no PCell {pcell}")
    static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    layout.delete_cell(variant.cell_index())
    static.name = name
    return static


def layer(layout, pair):
    return layout.layer(*pair)


def write_gds(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(str(path), options)
    return path
