# ============================================================================
# column_slice_png.py   Picture of the drawn column slice
# ============================================================================
#
# Usage: python3 layout/column_slice_png.py build/layout/column_slice.gds doc/column_slice.png

import os
import shutil
import subprocess
import sys


def fail(message):
    print(f"column_slice_png: {message}", file=sys.stderr)
    sys.exit(1)


def launch():
    if len(sys.argv) != 3:
        fail("usage: python3 layout/column_slice_png.py LAYOUT.gds PICTURE.png")
    klayout = shutil.which("klayout")
    if klayout is None:
        fail("klayout is not on the PATH")
    source, picture = (os.path.abspath(path) for path in sys.argv[1:])
    if not os.path.exists(source):
        fail(f"no layout {source}")
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.exists(properties):
        fail(f"no layer properties {properties}")
    result = subprocess.run([klayout, "-zz", "-r", os.path.abspath(__file__), "-rd", f"source={source}",
                             "-rd", f"picture={picture}", "-rd", f"properties={properties}"])
    if result.returncode != 0 or not os.path.exists(picture):
        fail(f"KLayout stopped (exit {result.returncode}) and wrote no {picture}")


def render():
    import pya

    view = pya.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    height = 1600
    width = max(200, round(height * box.width() / box.height()))
    view.save_image(picture, width, height)


if "picture" in globals():
    render()
elif __name__ == "__main__":
    launch()
