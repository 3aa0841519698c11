"""Render build/gds/sh_core.gds to doc/sh_core_layout.png with KLayout."""
import os
import sys

import pya

SOURCE = "build/gds/sh_core.gds"
TARGET = "doc/sh_core_layout.png"

if not os.path.exists(SOURCE):
    sys.exit(f"{SOURCE} is missing: run make layout first")

view = pya.LayoutView()
view.load_layout(SOURCE, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(TARGET, 900, 900)

size = os.path.getsize(TARGET)
if size > 300_000:
    sys.exit(f"{TARGET} is {size} bytes, over 300 kB")
print(f"generated {TARGET} ({size} bytes) from {SOURCE}")
