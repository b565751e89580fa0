# ============================================================================
# launcher.py   KLayout started on a layout script
# ============================================================================
#
# The kit's PCells load only inside KLayout with its technology path set, so
# each layout script run by python3 starts KLayout on itself through here.

import os
import shutil
import subprocess
import sys


def fail(name, message):
    print(f"{name}: {message}", file=sys.stderr)
    sys.exit(1)


def launch(script, name, argv=None):
    """Run `script` inside KLayout, which writes the GDS named as the one argument."""
    argv = sys.argv if argv is None else argv
    if len(argv) != 2:
        fail(name, f"usage: python3 layout/{name}.py OUTPUT.gds")
    klayout = shutil.which("klayout")
    if klayout is None:
        fail(name, "klayout is not on the PATH")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail(name, "PDK_ROOT is not set")
    tech = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout")
    if not os.path.isdir(tech):
        fail(name, f"the IHP SG13G2 kit is missing: no {tech}")
    output = os.path.abspath(argv[1])
    os.makedirs(os.path.dirname(output), exist_ok=True)
    if os.path.exists(output):
        os.remove(output)
    root = os.path.dirname(os.path.dirname(os.path.abspath(script)))
    environment = dict(os.environ, KLAYOUT_PATH=tech)
    result = subprocess.run([klayout, "-zz", "-r", os.path.abspath(script), "-rd", f"output={output}"],
                            env=environment, cwd=root)
    if result.returncode != 0 or not os.path.exists(output):
        fail(name, f"KLayout stopped (exit {result.returncode}) and wrote no {output}")
    sys.exit(0)


def main(namespace, draw, name):
    """Draw inside KLayout, where the GDS path arrives as `output`, or start KLayout from python3."""
    if "output" in namespace:
        try:
            draw(namespace["output"])
        except SystemExit:
            raise
        except Exception as error:
            fail(name, f"drawing stopped: {error!r}")
    elif namespace.get("__name__") == "__main__":
        launch(namespace["__file__"], name)


def kit_layout(name):
    """Inside KLayout: the kit's PCell library and an empty layout in its technology."""
    import pya

    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        fail(name, "the kit's PCell library SG13_dev is not loaded (KLAYOUT_PATH must point at the kit's klayout folder)")
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return library, layout
