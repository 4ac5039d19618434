# ==============================================================================
# narrow_metal_gap.py   Metal2 gap cut below rule in a quad
# ==============================================================================
# Deliberate test bug: widens one Metal2 bus of the built czarnul_quad_q GDS
# towards its neighbour over 2 um, leaving 0.15 um where Mn.b asks for 0.21 um.
# The two nets stay apart, so only drc can catch it.

import sys
from pathlib import Path

import klayout.db as db

# run as a script from a copy of the project, so the package is found from this file
ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from lanbiquad import kit  # noqa: E402

GDS = Path("build/gds/czarnul_quad_q.gds")
RUN = 2000

# 60 nm short of Mn.b, a plain violation and not one at the grid edge
SHORTFALL = 60


def narrow(path, gap, run=RUN):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    index = layout.find_layer(*kit.layer("Metal2"))
    if index is None:
        raise SystemExit(f"narrow_metal_gap: {path} has no Metal2")

    boxes = sorted((shape.box for shape in top.shapes(index).each() if shape.is_box()),
                   key=lambda box: (box.bottom, box.left))
    for lower in boxes:
        for upper in boxes:
            space = upper.bottom - lower.top
            left = max(lower.left, upper.left)
            right = min(lower.right, upper.right)
            if space > gap and right - left >= run:
                middle = (left + right) // 2
                cut = db.Box(middle - run // 2, lower.top, middle + run // 2, upper.bottom - gap)
                top.shapes(index).insert(cut)
                layout.write(str(path))
                return cut, layout.dbu
    raise SystemExit(f"narrow_metal_gap: no two Metal2 buses in {path} run side by side")


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    if not target.is_file():
        raise SystemExit(f"narrow_metal_gap: no {target}, run make layout first")
    try:
        gap = kit.rule_nm("M2_b") - SHORTFALL
        box, dbu = narrow(target, gap)
    except kit.KitError as error:
        raise SystemExit(f"narrow_metal_gap: {error}") from None
    print(f"narrow_metal_gap: Metal2 gap cut to {gap * dbu:.3f} um at {box.to_dtype(dbu)}")
