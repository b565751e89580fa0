# ============================================================================
# sense_amp.py   Mirrored StrongARM sense amplifier cell
# ============================================================================
#
# Usage: python3 layout/sense_amp.py build/layout/sense_amp.gds
# The script starts KLayout on itself through layout/launcher.py.

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def fail(message):
    print(f"sense_amp: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Frame and rows
# ----------------------------------------------------------------------------

# Two column pitches. The cell is mirror-symmetric about the column's centre
# line, and the bit lines pass through it on Metal4.
WIDTH = 5.0
BL_X, BLB_X = 1.5, 3.5

# Bottom of each row's activ, um
Y_TAIL = 1.20      # tail, on the SAE rail
Y_A    = 2.70      # input pair, MIN1 left
Y_B    = 5.80      # input pair, MIN2 left
Y_C    = 10.40     # NMOS pair, MN1 left
Y_D    = 13.30     # NMOS pair, MN2 left
Y_E    = 16.80     # PMOS pair, MP1 left
Y_F    = 19.40     # PMOS pair, MP2 left
Y_R    = 22.70     # reset devices
Y_VDD  = 23.70     # VDD rail with the well taps
Y_L1   = 24.60     # output buffers, PMOS
Y_L2   = 27.20     # NOR latch, upper PMOS
Y_L3   = 29.70     # NOR latch, lower PMOS
Y_L4   = 32.90     # NOR latch, NMOS on Q and QB gates
Y_L5   = 34.20     # NOR latch, NMOS on SET and RST
Y_L6   = 35.80     # output buffers, NMOS
HEIGHT = 37.05

# Long Metal2 lines, left half; each has its twin at WIDTH - x. Twin nets
# that must reach the other side cross on Metal3 tracks 0.42 um apart, the
# only places where the wiring is not mirror-symmetric. The edge lines merge
# with the mirrored neighbour's, so their vias stand 0.215 um inside the
# frame on widened pads, where they clear the neighbour's twins by the Via1
# space.
DP_X   = 1.22      # DP to the input pair, the NMOS pair and MR3
OUTN_X = 2.29      # OUTN from the NMOS pair up to the output buffers
EDGE_X = 0.215     # VDD through the PMOS rows, VSS through the latch NMOS
SET_X  = 1.20      # SET through the latch
QB_X   = 1.62      # QB through the latch

# Devices of the left half: name, kind, total width, length, fingers, activ
# corner. Each has its twin at the mirrored place. Rows A to
# F hold the matched pairs as cross-coupled quads: each device has one finger
# in each of two rows, on opposite sides of the centre line, with a dummy at
# the row's end. Each dummy shares the pair's outer diffusion and has its
# gate on that same net (DP or DN in rows A to D, VDD in rows E and F), so it
# adds no gate or overlap capacitance to the node it sits on.
DEVICES = [
    ("tail", "nmos", 0.80, 0.26, 2, 1.71, Y_TAIL),
    ("rowA", "nmos", 8.00, 0.26, 4, 1.07, Y_A),
    ("rowB", "nmos", 8.00, 0.26, 4, 1.07, Y_B),
    ("MN1c", "nmos", 4.00, 0.50, 2, 0.19, Y_C),
    ("MN2d", "nmos", 4.00, 0.50, 2, 0.19, Y_D),
    ("MP1e", "pmos", 4.00, 0.30, 2, 0.34, Y_E),
    ("MP2f", "pmos", 4.00, 0.30, 2, 0.34, Y_F),
    ("MR3",  "pmos", 0.30, 0.13, 1, 0.56, Y_R),
    ("MR12", "pmos", 1.00, 0.13, 2, 1.84, Y_R),
    ("MBP1", "pmos", 1.50, 0.13, 1, 1.05, Y_L1),
    ("MRP1", "pmos", 2.00, 0.13, 1, 0.45, Y_L2),
    ("MRP2", "pmos", 2.00, 0.13, 1, 0.96, Y_L3),
    ("MRN2", "nmos", 0.50, 0.13, 1, 0.96, Y_L4),
    ("MRN1", "nmos", 0.50, 0.13, 1, 0.96, Y_L5),
    ("MBN1", "nmos", 0.50, 0.13, 1, 1.05, Y_L6),
]
# Centred devices have no twin; the others are mirrored.
CENTRED = ("tail", "rowA", "rowB", "MR12")


# ----------------------------------------------------------------------------
# Drawing inside KLayout
# ----------------------------------------------------------------------------

def draw(output):
    import pya

    library, layout = launcher.kit_layout("sense_amp")
    cell = layout.create_cell("sense_amp")

    layers = {name: layout.layer(number, purpose) for name, (number, purpose) in dict(
        activ=(1, 0), poly=(5, 0), cont=(6, 0), psd=(14, 0), nwell=(31, 0),
        m1=(8, 0), via1=(19, 0), m2=(10, 0), via2=(29, 0), m3=(30, 0), via3=(49, 0), m4=(50, 0),
        m1_label=(8, 25), m2_label=(10, 25), m3_label=(30, 25), m4_label=(50, 25)).items()}

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layers[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pair(layer, x0, y0, x1, y1):
        """A shape and its mirror image about the centre line."""
        box(layer, x0, y0, x1, y1)
        box(layer, WIDTH - x0, y0, WIDTH - x1, y1)

    def label(layer, text, x, y):
        cell.shapes(layers[layer + "_label"]).insert(pya.DText(text, pya.DTrans(x, y)))

    # ------------------------------------------------------------------------
    # Cuts and their landing pads
    # ------------------------------------------------------------------------

    def cut(layer, x, y, size):
        box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contact(x, y, both=False):
        for cx in ((x, WIDTH - x) if both else (x,)):
            cut("cont", cx, y, 0.16)

    def via(names, x, y, both=False):
        """Stacked vias at (x, y): names from via1, via2, via3."""
        for cx in ((x, WIDTH - x) if both else (x,)):
            for name in names:
                cut(name, cx, y, 0.19)

    def column_pad(x, y, both=False):
        """Metal1 widened round a via on a 0.16 um contact column."""
        (pair if both else box)("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)

    def edge_via(y):
        """Via1 on an edge line, with its Metal2 widened round it."""
        pair("m2", 0.0, y - 0.15, EDGE_X + 0.105, y + 0.15)
        via(("via1",), EDGE_X, y, both=True)

    def stack(x, y, both=False, to=3):
        """Via1 and via2 on a contact column, with a Metal2 landing long enough for the area rule."""
        column_pad(x, y, both)
        (pair if both else box)("m2", x - 0.10, y - 0.36, x + 0.10, y + 0.36)
        via(("via1", "via2"), x, y, both)

    # ------------------------------------------------------------------------
    # Devices from the table
    # ------------------------------------------------------------------------

    shapes = {}

    def variant(kind, w, l, ng):
        key = (kind, w, l, ng)
        if key not in shapes:
            parameters = {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(ng)}
            index = layout.add_pcell_variant(library, library.layout().pcell_id(kind), parameters)
            pcell = layout.cell(index)
            active = pya.Box()
            for shape in pcell.shapes(layout.layer(1, 0)).each():
                active += shape.bbox()
            contacts = sorted({round(shape.bbox().center().x * layout.dbu, 3)
                               for shape in pcell.shapes(layout.layer(6, 0)).each()})
            if len(contacts) != ng + 1:
                fail(f"the PCell {kind} w={w} l={l} ng={ng} drew {len(contacts)} contact columns")
            shapes[key] = dict(index=index, width=active.width() * layout.dbu, contacts=contacts)
        return shapes[key]

    placed = {}
    for name, kind, w, l, ng, x0, y0 in DEVICES:
        shape = variant(kind, w, l, ng)
        corners = [x0] if name in CENTRED else [x0, WIDTH - x0 - shape["width"]]
        if name in CENTRED and abs(x0 + shape["width"] / 2 - WIDTH / 2) > 1e-6:
            fail(f"{name} is not centred on the column's centre line")
        for x in corners:
            cell.insert(pya.CellInstArray(shape["index"], pya.Trans(pya.Point(round(x * 1000), round(y0 * 1000)))))
        placed[name] = [x0 + c for c in shape["contacts"]]

    # ------------------------------------------------------------------------
    # Rails, taps and wells
    # ------------------------------------------------------------------------

    def ptap_rail(y):
        box("m1", 0.0, y, WIDTH, y + 0.40)
        box("activ", 0.30, y + 0.05, WIDTH - 0.30, y + 0.35)
        box("psd", 0.23, y, WIDTH - 0.23, y + 0.40)
        for k in range(9):
            contact(0.50 + 0.50 * k, y + 0.20)

    ptap_rail(0.0)
    ptap_rail(HEIGHT - 0.40)

    # VDD rail between the resets and the buffers, with its n-well taps
    box("m1", 0.0, Y_VDD, WIDTH, Y_VDD + 0.40)
    box("activ", 0.30, Y_VDD + 0.05, WIDTH - 0.30, Y_VDD + 0.35)
    for k in range(9):
        contact(0.50 + 0.50 * k, Y_VDD + 0.20)
    box("nwell", 0.0, Y_E - 0.31, WIDTH, Y_L3 + 2.00 + 0.31)

    # SAE: a Metal3 rail under the tail and one under the resets
    SAE_LOW, SAE_HIGH = 0.80, Y_R - 0.40
    for y in (SAE_LOW, SAE_HIGH):
        box("m3", 0.0, y - 0.10, WIDTH, y + 0.10)

    # bit lines straight through
    for x in (BL_X, BLB_X):
        box("m4", x - 0.10, 0.0, x + 0.10, HEIGHT)

    # ------------------------------------------------------------------------
    # Tail
    # ------------------------------------------------------------------------

    box("poly", 2.05, 0.85, 2.95, 1.10)
    box("poly", 2.35, 0.65, 2.65, 0.95)
    contact(2.50, SAE_LOW)
    box("m1", 2.355, 0.64, 2.645, 0.96)
    box("m2", 2.31, 0.61, 2.69, 0.99)
    via(("via1", "via2"), 2.50, SAE_LOW)
    pair("m1", 1.78, 0.30, 1.94, Y_TAIL + 0.20)            # VSS columns down to the rail
    box("m1", 2.42, Y_TAIL + 0.20, 2.58, Y_A + 0.10)        # TAIL up to row A

    # ------------------------------------------------------------------------
    # Input pair, rows A and B
    # ------------------------------------------------------------------------
    # Row A: DP DP TAIL DN DN with gates DP BL BLB DN; row B the mirror
    # image, DN DN TAIL DP DP with gates DN BLB BL DP.

    # row A gates: poly jogs out to contacts under the bit lines
    pair("poly", 2.05, Y_A - 0.70, 2.31, Y_A - 0.10)
    pair("poly", 1.35, Y_A - 0.70, 2.31, Y_A - 0.38)
    contact(BL_X, Y_A - 0.54, both=True)
    pair("m1", 1.355, Y_A - 0.70, 1.645, Y_A - 0.38)
    for x in (BL_X, BLB_X):
        box("m2", x - 0.19, Y_A - 0.73, x + 0.19, Y_A - 0.35)
        box("m3", x - 0.19, Y_A - 0.73, x + 0.19, Y_A - 0.35)
        via(("via1", "via2", "via3"), x, Y_A - 0.54)

    # bridges over the dummies, TAIL between the rows
    for y in (Y_A + 1.30, Y_B + 0.30):
        pair("m1", 1.14, y, 1.94, y + 0.20)
    box("m1", 2.42, Y_A + 1.90, 2.58, Y_B + 0.10)

    # dummy gates onto their own outer column, above row A and below row B
    pair("poly", 1.41, Y_A + 1.90, 1.67, Y_A + 2.45)
    pair("poly", 1.41, Y_B - 0.45, 1.67, Y_B + 0.10)
    pair("poly", 1.39, Y_A + 2.15, 1.69, Y_A + 2.45)
    pair("poly", 1.39, Y_B - 0.45, 1.69, Y_B - 0.15)
    contact(1.54, Y_A + 2.30, both=True)
    contact(1.54, Y_B - 0.30, both=True)
    pair("m1", 1.14, Y_A + 2.18, 1.67, Y_A + 2.46)
    pair("m1", 1.14, Y_A + 1.90, 1.30, Y_A + 2.46)
    pair("m1", 1.14, Y_B - 0.46, 1.67, Y_B - 0.18)
    pair("m1", 1.14, Y_B - 0.46, 1.30, Y_B + 0.10)

    # DP and DN lines: row A feeds them, row B joins them on Metal3
    column_pad(DP_X, Y_A + 0.70, both=True)
    via(("via1",), DP_X, Y_A + 0.70, both=True)
    pair("m2", DP_X - 0.10, Y_A + 0.50, DP_X + 0.10, Y_R + 0.30)
    stack(3.14, Y_B + 0.60)
    box("m3", DP_X - 0.145, Y_B + 0.50, 3.14 + 0.145, Y_B + 0.70)
    via(("via2",), DP_X, Y_B + 0.60)
    stack(1.86, Y_B + 1.10)
    box("m3", 1.86 - 0.145, Y_B + 1.00, WIDTH - DP_X + 0.145, Y_B + 1.20)
    via(("via2",), WIDTH - DP_X, Y_B + 1.10)

    # row B gates: pads above the row, bit lines over on Metal3
    top_b = Y_B + 2.00
    pair("poly", 2.05, top_b - 0.10, 2.31, top_b + 0.50)
    pair("poly", 2.03, top_b + 0.20, 2.33, top_b + 0.50)
    contact(2.18, top_b + 0.35, both=True)
    pair("m1", 2.035, top_b + 0.19, 2.325, top_b + 0.51)
    via(("via1",), 2.18, top_b + 0.35, both=True)
    bl_y, blb_y = top_b + 0.80, top_b + 1.22
    box("m2", 2.08, top_b + 0.205, 2.28, blb_y + 0.145)     # BLB stub
    box("m2", 2.72, top_b + 0.205, 2.92, bl_y + 0.145)      # BL stub
    box("m3", BL_X - 0.145, bl_y - 0.10, 2.82 + 0.145, bl_y + 0.10)
    box("m3", 2.18 - 0.145, blb_y - 0.10, BLB_X + 0.145, blb_y + 0.10)
    via(("via2",), 2.82, bl_y)
    via(("via2",), 2.18, blb_y)
    via(("via3",), BL_X, bl_y)
    via(("via3",), BLB_X, blb_y)

    # ------------------------------------------------------------------------
    # NMOS pair, rows C and D
    # ------------------------------------------------------------------------
    # Left of the centre line row C holds DP DP OUTN (dummy, MN1) and row D
    # DN DN OUTP (dummy, MN2); the right halves are their mirror images.

    pair("m2", OUTN_X - 0.10, Y_C - 0.635, OUTN_X + 0.10, Y_L6 - 0.20)

    # row C gates: pads below the row, over to the long lines on Metal3
    pair("poly", 1.41, Y_C - 0.45, 1.91, Y_C - 0.10)
    contact(1.66, Y_C - 0.28, both=True)
    pair("m1", 1.515, Y_C - 0.44, 1.805, Y_C - 0.12)
    via(("via1",), 1.66, Y_C - 0.28, both=True)
    box("m2", 1.56, Y_C - 0.425, 1.76, Y_C + 0.295)         # MN1 gate, OUTP, up
    via(("via2",), 1.66, Y_C - 0.07)
    box("m3", 1.515, Y_C - 0.17, WIDTH - OUTN_X + 0.145, Y_C + 0.03)
    via(("via2",), WIDTH - OUTN_X, Y_C - 0.07)
    box("m2", 3.24, Y_C - 0.855, 3.44, Y_C - 0.135)         # MN2 gate, OUTN, down
    via(("via2",), 3.34, Y_C - 0.49)
    box("m3", OUTN_X - 0.145, Y_C - 0.59, 3.485, Y_C - 0.39)
    via(("via2",), OUTN_X, Y_C - 0.49)

    # row C drains onto the long lines, DP and DN lines, bridges
    column_pad(2.10, Y_C + 1.00, both=True)
    pair("m2", 2.00, Y_C + 0.855, OUTN_X + 0.10, Y_C + 1.145)
    via(("via1",), 2.10, Y_C + 1.00, both=True)
    column_pad(DP_X, Y_C + 1.00, both=True)
    via(("via1",), DP_X, Y_C + 1.00, both=True)
    for y in (Y_C + 0.30, Y_D + 0.10):
        pair("m1", 0.26, y, 1.30, y + 0.20)

    # dummy gates onto their own outer column, below row C and above row D
    pair("poly", 0.53, Y_C - 0.45, 1.03, Y_C + 0.10)
    pair("poly", 0.53, Y_D + 1.90, 1.03, Y_D + 2.45)
    contact(0.78, Y_C - 0.30, both=True)
    contact(0.78, Y_D + 2.30, both=True)
    pair("m1", 0.26, Y_C - 0.46, 0.92, Y_C - 0.14)
    pair("m1", 0.26, Y_C - 0.46, 0.42, Y_C + 0.10)
    pair("m1", 0.26, Y_D + 2.14, 0.92, Y_D + 2.46)
    pair("m1", 0.26, Y_D + 1.90, 0.42, Y_D + 2.46)

    # row D, left drain (OUTP) under the row to the OUTP line
    box("m1", 2.02, Y_C + 2.30, 2.18, Y_D + 0.10)
    box("m1", 2.02, Y_C + 2.35, WIDTH - OUTN_X + 0.105, Y_C + 2.55)
    column_pad(WIDTH - OUTN_X, Y_C + 2.45)
    via(("via1",), WIDTH - OUTN_X, Y_C + 2.45)

    # row D, DP and DN onto their lines on Metal3
    stack(WIDTH - 0.34, Y_D + 0.70)
    box("m3", DP_X - 0.145, Y_D + 0.60, WIDTH - 0.34 + 0.145, Y_D + 0.80)
    via(("via2",), DP_X, Y_D + 0.70)
    stack(0.34, Y_D + 1.30)
    box("m3", 0.34 - 0.145, Y_D + 1.20, WIDTH - DP_X + 0.145, Y_D + 1.40)
    via(("via2",), WIDTH - DP_X, Y_D + 1.30)

    # row D gates: pads above the row, onto the long lines on Metal2
    top_d = Y_D + 2.00
    pair("poly", 1.41, top_d - 0.10, 1.91, top_d + 0.42)
    contact(1.66, top_d + 0.27, both=True)
    pair("m1", 1.515, top_d + 0.11, 1.805, top_d + 0.43)
    via(("via1",), 1.66, top_d + 0.27, both=True)
    pair("m2", 1.56, top_d + 0.125, OUTN_X + 0.10, top_d + 0.415)

    # row D, right drain (OUTN) over the row to the OUTN line
    box("m1", 2.82, top_d - 0.10, 2.98, top_d + 0.65)
    box("m1", OUTN_X - 0.095, top_d + 0.45, 2.98, top_d + 0.65)
    column_pad(OUTN_X, top_d + 0.55)
    via(("via1",), OUTN_X, top_d + 0.55)

    # ------------------------------------------------------------------------
    # PMOS pair, rows E and F
    # ------------------------------------------------------------------------
    # Left half of row E: VDD VDD OUTN (dummy, MP1); of row F: VDD VDD OUTP
    # (dummy, MP2). The dummies' gates are on VDD.

    # row E gates: pads below the row, over to the long lines on Metal3
    pair("poly", 1.36, Y_E - 0.55, 1.66, Y_E - 0.10)
    contact(1.51, Y_E - 0.40, both=True)
    pair("m1", 1.365, Y_E - 0.56, 1.845, Y_E - 0.24)
    via(("via1",), 1.70, Y_E - 0.40, both=True)
    box("m2", 1.555, Y_E - 0.545, 1.845, Y_E - 0.045)       # MP1 gate, OUTP, up
    via(("via2",), 1.70, Y_E - 0.19)
    box("m3", 1.555, Y_E - 0.29, WIDTH - OUTN_X + 0.145, Y_E - 0.09)
    via(("via2",), WIDTH - OUTN_X, Y_E - 0.19)
    box("m2", 3.155, Y_E - 0.755, 3.445, Y_E - 0.255)       # MP2 gate, OUTN, down
    via(("via2",), 3.30, Y_E - 0.61)
    box("m3", OUTN_X - 0.145, Y_E - 0.71, 3.445, Y_E - 0.51)
    via(("via2",), OUTN_X, Y_E - 0.61)

    # row E drains onto the long lines
    column_pad(1.85, Y_E + 0.60, both=True)
    pair("m2", 1.75, Y_E + 0.455, OUTN_X + 0.10, Y_E + 0.745)
    via(("via1",), 1.85, Y_E + 0.60, both=True)

    # VDD columns of E and F to the edge lines
    pair("m2", 0.0, Y_E + 0.70, 0.22, Y_L2 + 1.85)
    for y in (Y_E + 1.00, Y_F + 1.60):
        pair("m1", 0.0, y - 0.15, 1.25, y + 0.15)
        edge_via(y)

    # dummy gates of E and F share one contact, joined to a VDD column
    pair("poly", 0.68, Y_E + 1.90, 0.98, Y_F + 0.10)
    contact(0.83, Y_E + 2.30, both=True)
    pair("m1", 0.685, Y_E + 2.20, 1.25, Y_E + 2.40)
    pair("m1", 1.09, Y_E + 1.90, 1.25, Y_E + 2.40)

    # row F drains over to the long lines on Metal3
    stack(1.85, Y_F + 0.60)                                  # OUTP
    box("m3", 1.705, Y_F + 0.50, WIDTH - OUTN_X + 0.145, Y_F + 0.70)
    via(("via2",), WIDTH - OUTN_X, Y_F + 0.60)
    stack(WIDTH - 1.85, Y_F + 1.30)                          # OUTN
    box("m3", OUTN_X - 0.145, Y_F + 1.20, WIDTH - 1.85 + 0.145, Y_F + 1.40)
    via(("via2",), OUTN_X, Y_F + 1.30)

    # row F gates: pads above the row, onto the long lines on Metal2
    top_f = Y_F + 2.00
    pair("poly", 1.36, top_f - 0.10, 1.66, top_f + 0.47)
    contact(1.51, top_f + 0.32, both=True)
    pair("m1", 1.365, top_f + 0.18, 1.845, top_f + 0.46)
    via(("via1",), 1.70, top_f + 0.32, both=True)
    pair("m2", 1.55, top_f + 0.22, OUTN_X + 0.10, top_f + 0.42)

    # ------------------------------------------------------------------------
    # Resets
    # ------------------------------------------------------------------------
    # MR3 (VDD, DP) and MR1/MR2 (OUTN, VDD, OUTP) with their mirror images.
    # The gates meet a Metal1 line on contacts under the row, which reaches
    # the upper SAE rail at two points.

    pair("poly", 0.815, SAE_HIGH - 0.15, 1.115, SAE_HIGH + 0.15)
    pair("poly", 0.90, SAE_HIGH, 1.03, Y_R + 0.05)
    box("poly", 1.50, SAE_HIGH - 0.15, 3.50, SAE_HIGH + 0.15)
    pair("poly", 2.18, SAE_HIGH, 2.31, Y_R + 0.05)
    contact(0.965, SAE_HIGH, both=True)
    contact(1.65, SAE_HIGH, both=True)
    pair("m1", 0.82, SAE_HIGH - 0.08, 1.795, SAE_HIGH + 0.08)
    pair("m1", 1.505, SAE_HIGH - 0.16, 1.795, SAE_HIGH + 0.16)
    pair("m2", 1.53, SAE_HIGH - 0.185, 1.92, SAE_HIGH + 0.185)
    via(("via1", "via2"), 1.65, SAE_HIGH, both=True)

    # one implant over the row
    box("psd", 0.38, Y_R - 0.30, WIDTH - 0.38, Y_R + 0.60)

    # drains and DP, DN
    pair("m1", DP_X - 0.105, Y_R + 0.005, DP_X + 0.105, Y_R + 0.45)
    via(("via1",), DP_X, Y_R + 0.15, both=True)
    column_pad(1.99, Y_R + 0.30, both=True)
    pair("m2", 1.89, Y_R + 0.155, OUTN_X + 0.10, Y_R + 0.445)
    via(("via1",), 1.99, Y_R + 0.30, both=True)

    # VDD columns up to the rail
    pair("m1", 0.63, Y_R + 0.20, 0.79, Y_VDD + 0.10)
    box("m1", 2.42, Y_R + 0.20, 2.58, Y_VDD + 0.10)

    # The edge lines meet the rail 1 um inside the frame, clear of the
    # slice's own via stack onto the rail at 0.55 um from the right edge.
    pair("m2", 0.0, Y_VDD + 0.05, 1.10, Y_VDD + 0.35)
    via(("via1",), 1.00, Y_VDD + 0.20, both=True)

    # ------------------------------------------------------------------------
    # Output buffers and NOR latch
    # ------------------------------------------------------------------------
    # Left half: MBP1 (SET, VDD), MRP1 (VDD, SQB), MRP2 (SQB, QB), MRN2
    # (VSS, QB), MRN1 (VSS, QB), MBN1 (SET, VSS), bottom to top. SET and QB
    # run on Metal2 lines through the latch, and Q and QB cross the centre
    # line on Metal3 beside the shared gate of MRP2 and MRN2.

    # MBP1: VDD down to the rail, SET onto its line, gate over to OUTN
    pair("m1", 1.63, Y_VDD + 0.30, 1.79, Y_L1 + 0.20)
    column_pad(SET_X, Y_L1 + 0.75, both=True)
    via(("via1",), SET_X, Y_L1 + 0.75, both=True)
    pair("m2", SET_X - 0.10, Y_L1 + 0.60, SET_X + 0.10, Y_L6 + 0.40)
    top_1 = Y_L1 + 1.50
    pair("poly", 1.39, top_1 - 0.10, 1.52, top_1 + 0.45)
    pair("poly", 1.305, top_1 + 0.15, 1.605, top_1 + 0.45)
    contact(1.455, top_1 + 0.30, both=True)
    pair("m1", 1.31, top_1 + 0.18, 1.91, top_1 + 0.46)
    via(("via1",), 1.76, top_1 + 0.30, both=True)
    pair("m2", 1.61, top_1 + 0.20, OUTN_X + 0.10, top_1 + 0.40)

    # MRP1: gate from SET under the row, VDD to the edge line, SQB up to MRP2
    pair("poly", 0.79, Y_L2 - 0.45, 0.92, Y_L2 + 0.05)
    pair("poly", 0.705, Y_L2 - 0.45, 1.005, Y_L2 - 0.15)
    contact(0.855, Y_L2 - 0.30, both=True)
    pair("m1", 0.71, Y_L2 - 0.46, 1.35, Y_L2 - 0.18)
    via(("via1",), SET_X, Y_L2 - 0.30, both=True)
    pair("m1", 0.0, Y_L2 + 1.45, 0.68, Y_L2 + 1.75)
    edge_via(Y_L2 + 1.60)
    pair("m1", 1.03, Y_L2 + 1.90, 1.19, Y_L3 + 0.10)

    # MRP2: QB onto its line
    column_pad(QB_X, Y_L3 + 1.00, both=True)
    via(("via1",), QB_X, Y_L3 + 1.00, both=True)
    pair("m2", QB_X - 0.10, Y_L3 + 0.85, QB_X + 0.10, Y_L5 + 0.40)

    # shared gate of MRP2 and MRN2 (Q on the left), crossing on Metal3
    top_3 = Y_L3 + 2.00
    pad_y = top_3 + 0.60
    pair("poly", 1.30, top_3 - 0.10, 1.43, Y_L4 + 0.10)
    pair("poly", 1.215, pad_y - 0.15, 1.515, pad_y + 0.15)
    contact(1.365, pad_y, both=True)
    pair("m1", 0.545, pad_y - 0.16, 1.445, pad_y + 0.16)
    via(("via1",), 0.65, pad_y, both=True)
    box("m2", 0.45, pad_y - 0.145, 0.75, pad_y + 0.355)      # Q, up
    via(("via2",), 0.65, pad_y + 0.21)
    box("m3", 0.505, pad_y + 0.11, WIDTH - QB_X + 0.145, pad_y + 0.31)
    via(("via2",), WIDTH - QB_X, pad_y + 0.21)
    box("m2", WIDTH - 0.75, pad_y - 0.355, WIDTH - 0.45, pad_y + 0.145)   # QB, down
    via(("via2",), WIDTH - 0.65, pad_y - 0.21)
    box("m3", QB_X - 0.145, pad_y - 0.31, WIDTH - 0.505, pad_y - 0.11)
    via(("via2",), QB_X, pad_y - 0.21)

    # MRN2 and MRN1: QB onto its line, VSS columns joined to the edge line
    for y in (Y_L4, Y_L5):
        column_pad(QB_X, y + 0.25, both=True)
        via(("via1",), QB_X, y + 0.25, both=True)
    pair("m1", 1.03, Y_L4 + 0.40, 1.19, Y_L5 + 0.10)
    pair("m1", 0.0, Y_L4 + 0.75, 1.19, Y_L4 + 1.05)
    edge_via(Y_L4 + 0.90)
    pair("m2", 0.0, Y_L4 + 0.75, 0.22, HEIGHT - 0.05)
    edge_via(HEIGHT - 0.20)

    # MRN1 gate from SET over the row
    top_5 = Y_L5 + 0.50
    pair("poly", 1.30, top_5 - 0.10, 1.43, top_5 + 0.47)
    pair("poly", 1.215, top_5 + 0.17, 1.515, top_5 + 0.47)
    contact(1.365, top_5 + 0.32, both=True)
    pair("m1", 1.05, top_5 + 0.18, 1.51, top_5 + 0.46)
    via(("via1",), SET_X, top_5 + 0.32, both=True)

    # MBN1: gate from OUTN under the row, SET onto its line, VSS up to the rail
    pair("poly", 1.39, Y_L6 - 0.45, 1.52, Y_L6 + 0.05)
    pair("poly", 1.305, Y_L6 - 0.45, 1.605, Y_L6 - 0.15)
    contact(1.455, Y_L6 - 0.30, both=True)
    pair("m1", 1.31, Y_L6 - 0.46, 1.91, Y_L6 - 0.18)
    via(("via1",), 1.76, Y_L6 - 0.30, both=True)
    pair("m2", 1.61, Y_L6 - 0.40, OUTN_X + 0.10, Y_L6 - 0.20)
    column_pad(SET_X, Y_L6 + 0.25, both=True)
    via(("via1",), SET_X, Y_L6 + 0.25, both=True)
    pair("m1", 1.63, Y_L6 + 0.30, 1.79, HEIGHT - 0.30)

    # ------------------------------------------------------------------------
    # Labels
    # ------------------------------------------------------------------------

    label("m4", "BL", BL_X, HEIGHT - 1.0)
    label("m4", "BLB", BLB_X, HEIGHT - 1.0)
    label("m3", "SAE", WIDTH - 0.30, SAE_LOW)
    label("m3", "SAE", WIDTH - 0.30, SAE_HIGH)
    label("m1", "VDD", WIDTH - 0.30, Y_VDD + 0.20)
    label("m1", "VSS", WIDTH - 0.30, 0.20)
    label("m1", "VSS", WIDTH - 0.30, HEIGHT - 0.20)
    label("m2", "Q", WIDTH - QB_X, Y_L4 + 0.25)

    layout.write(output)
    print(f"sense_amp: wrote {output}, {cell.dbbox().width():.2f} um by {cell.dbbox().height():.2f} um")


sys.path.insert(0, HERE)
import launcher

launcher.main(globals(), draw, "sense_amp")
