"""Render each drawn leaf, build/gds/CELL.gds, to doc/CELL_layout.png with KLayout."""
import os
import sys

import pya

LEAVES = ("sh_core", "sh_input", "sh_input_boot")
LIMIT = 300_000


def render(cell):
    source = f"build/gds/{cell}.gds"
    target = f"doc/{cell}_layout.png"
    if not os.path.exists(source):
        sys.exit(f"{source} is missing: run make layout first")
    view = pya.LayoutView()
    view.load_layout(source, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    # the longer side gets 900 pixels, so a narrow leaf keeps its shape
    box = view.active_cellview().cell.dbbox()
    scale = 900 / max(box.width(), box.height())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))
    view.save_image_with_options(target, width, height, 0, 0, 0, box, False)
    size = os.path.getsize(target)
    if size > LIMIT:
        sys.exit(f"{target} is {size} bytes, over {LIMIT // 1000} kB")
    print(f"generated {target} ({size} bytes) from {source}")


for cell in sys.argv[1:] or LEAVES:
    render(cell)
