# ============================================================================
# column_slice.py   Column slice drawn from the kit's PCells
# ============================================================================
#
# Usage: python3 layout/column_slice.py build/layout/column_slice.gds
# The script starts KLayout on itself, because the kit's PCells load only
# inside KLayout with its technology path set.

import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def fail(message):
    print(f"column_slice: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Launcher outside KLayout
# ----------------------------------------------------------------------------

def launch():
    if len(sys.argv) != 2:
        fail("usage: python3 layout/column_slice.py OUTPUT.gds")
    klayout = shutil.which("klayout")
    if klayout is None:
        fail("klayout is not on the PATH")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    tech = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout")
    if not os.path.isdir(tech):
        fail(f"the IHP SG13G2 kit is missing: no {tech}")
    output = os.path.abspath(sys.argv[1])
    os.makedirs(os.path.dirname(output), exist_ok=True)
    if os.path.exists(output):
        os.remove(output)
    environment = dict(os.environ, KLAYOUT_PATH=tech)
    result = subprocess.run([klayout, "-zz", "-r", os.path.abspath(__file__), "-rd", f"output={output}"],
                            env=environment, cwd=ROOT)
    if result.returncode != 0 or not os.path.exists(output):
        fail(f"KLayout stopped (exit {result.returncode}) and wrote no {output}")
    sys.exit(0)


# ----------------------------------------------------------------------------
# Netlist of one block
# ----------------------------------------------------------------------------

# Nets of bl_driver that swing in opposite directions in one write. Side by
# side on a track their coupling is charged through twice the swing.
COMPLEMENTS = (("dq", "dqb"), ("clamp_bl", "clamp_blb"), ("ls", "lsb"), ("iso_bl", "iso_blb"), ("WS", "WQB"),
               ("dq", "clamp_bl"), ("dqb", "clamp_blb"), ("dq", "lsb"), ("dqb", "ls"))

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n)?", text.strip().lower())
    if not match:
        fail(f"cannot read the size {text}")
    value = float(match.group(1))
    return value * 1e-3 if match.group(2) == "n" else value if match.group(2) == "u" else value * 1e6


def read_block(name):
    path = os.path.join(ROOT, "circuits", f"{name}.spice")
    if not os.path.exists(path):
        fail(f"no schematic {path}")
    lines, inside, devices, ports = [], False, [], None
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, ports = True, words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            drain, gate, source, bulk, model = words[1:6]
            if model not in MODELS:
                fail(f"{name}: {words[0]} uses {model}, which has no PCell here")
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            devices.append(dict(name=words[0], kind=MODELS[model], d=drain, g=gate, s=source, b=bulk,
                                w=microns(values["w"]), l=microns(values["l"]),
                                ng=int(values.get("ng", "1")), m=int(values.get("m", "1"))))
    if ports is None:
        fail(f"{path} holds no subcircuit {name}")
    return ports, devices


# ----------------------------------------------------------------------------
# Drawing inside KLayout
# ----------------------------------------------------------------------------

def draw(output):
    import pya

    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        fail("the kit's PCell library SG13_dev is not loaded (KLAYOUT_PATH must point at the kit's klayout folder)")
    for pcell in MODELS.values():
        if library.layout().pcell_declaration(pcell) is None:
            fail(f"the kit has no PCell {pcell}")

    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"

    layers = {name: layout.layer(number, purpose) for name, (number, purpose) in dict(
        activ=(1, 0), poly=(5, 0), cont=(6, 0), psd=(14, 0), nwell=(31, 0), tgo=(44, 0),
        m1=(8, 0), via1=(19, 0), m2=(10, 0), via2=(29, 0), m3=(30, 0), via3=(49, 0), m4=(50, 0),
        via4=(66, 0), m5=(67, 0), m4_label=(50, 25), m5_label=(67, 25),
        m1_label=(8, 25), m2_label=(10, 25), m3_label=(30, 25)).items()}

    def box(cell, layer, x0, y0, x1, y1):
        cell.shapes(layers[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(cell, layer, text, x, y):
        cell.shapes(layers[layer + "_label"]).insert(pya.DText(text, pya.DTrans(x, y)))

    # ------------------------------------------------------------------------
    # PCell variants and their pins
    # ------------------------------------------------------------------------

    variants = {}

    def variant(kind, w, l, ng):
        key = (kind, round(w, 3), round(l, 3), ng)
        if key not in variants:
            parameters = {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(ng)}
            index = layout.add_pcell_variant(library, library.layout().pcell_id(kind), parameters)
            cell = layout.cell(index)
            contacts = sorted({round(shape.bbox().center().x * layout.dbu, 3)
                               for shape in cell.shapes(layout.layer(6, 0)).each()})
            fingers = sorted({(shape.bbox().left * layout.dbu, shape.bbox().right * layout.dbu)
                              for shape in cell.shapes(layout.layer(5, 0)).each()})
            metal_top = max(shape.bbox().top for shape in cell.shapes(layout.layer(8, 0)).each()) * layout.dbu
            active = pya.Box()
            for shape in cell.shapes(layout.layer(1, 0)).each():
                active += shape.bbox()
            if len(contacts) != ng + 1 or len(fingers) != ng:
                fail(f"the PCell {kind} w={w} l={l} ng={ng} drew {len(contacts)} contact columns "
                     f"and {len(fingers)} gates")
            variants[key] = dict(index=index, contacts=contacts, fingers=fingers, metal_top=metal_top,
                                 width=active.width() * layout.dbu, height=active.height() * layout.dbu)
        return variants[key]

    # ------------------------------------------------------------------------
    # Device with its gate contact and pin vias
    # ------------------------------------------------------------------------

    def device(cell, unit, x, y, flip=False, left=None, bare=(), rail=None, right=None, under=None, diode=False,
               drop=()):
        """One PCell with its activ corner at (x, y), with a gate contact below and a via on every
        source and drain. Left is (net, x, gate x) of the neighbour's last column: a column that faces
        it on the same net is bridged in Metal1, and so is a gate on that net where the gate pad
        clears the neighbour's. Returns the pins as (net, x, y of the stub end, side), the size and
        the last column. A column on the net of rail, given as (net, top), joins that Metal1 rail
        above the row instead. Right is (net, x, gate x, gate net) of the next device's first column,
        which takes the gate the same way as left, or in Metal2 from a cross-coupled neighbour. A
        column on a net of under drops to that net's Metal1 line below the row and notes its x there.
        A column on a net of drop takes its via at the foot of the row and leaves downwards. With
        diode, a column on the gate's net joins the gate pad in Metal1. With no cell, draws nothing."""
        shape = variant(unit["kind"], unit["w"], unit["l"], unit["ng"])
        if cell is not None:
            cell.insert(pya.CellInstArray(shape["index"], pya.Trans(pya.Point(round(x * 1000), round(y * 1000)))))
        pins = []

        fingers = shape["fingers"]
        middle = fingers[unit["ng"] // 2]

        # source and drain columns, alternating
        top = max(shape["metal_top"], 0.30)
        tied = left is not None and left[0] == unit["g"]
        joined = None
        for column, cx in enumerate(shape["contacts"]):
            net = (unit["s"], unit["d"])[(column + flip) % 2]
            px = x + cx
            if column == 0 and left is not None and left[0] == net:
                if cell is not None:
                    box(cell, "m1", left[1], y + 0.03, px, y + 0.28)
                # a dropped net leaves from the middle of the bridge, clear of both gates
                if net in drop:
                    centre = round((left[1] + px) * 100) / 200
                    if cell is not None and net not in bare:
                        box(cell, "via1", centre - 0.095, y + 0.055, centre + 0.095, y + 0.245)
                    pins.append((net, centre, y + 0.295, "down"))
                continue
            if net in drop and right is not None and right[0] == net and column == len(shape["contacts"]) - 1:
                continue
            if diode and not tied and joined is None and net == unit["g"]:
                joined = px
                continue
            if net in drop:
                # A lone column steps 0.25 um away from its own gate before it drops,
                # because its stub and the gate stub would stand too close for Metal2.
                sx = px + (0.25 if cx > (middle[0] + middle[1]) / 2 else -0.25)
                if cell is not None:
                    drop_pad(cell, px, sx, y, net not in bare)
                pins.append((net, sx, y + 0.295, "down"))
                continue
            if rail is not None and net == rail[0]:
                # a column that the next device bridges below meets the bridge, leaving no notch
                low = y + top - 0.30
                if right is not None and right[0] == net and column == len(shape["contacts"]) - 1 \
                        and low - (y + 0.28) < 0.18:
                    low = y + 0.03
                if cell is not None:
                    box(cell, "m1", px - 0.155, low, px + 0.155, rail[1])
                continue
            if under is not None and net in under:
                if cell is not None:
                    box(cell, "m1", px - 0.08, y - 1.05, px + 0.08, y + 0.15)
                under[net].append(px)
                continue
            if cell is not None:
                box(cell, "m1", px - 0.155, y + top - 0.30, px + 0.155, y + top)
                if net not in bare:
                    box(cell, "via1", px - 0.095, y + top - 0.245, px + 0.095, y + top - 0.055)
            pins.append((net, px, y + top - 0.295, "up"))

        # gate strap below the activ, one contact
        gx = round((x + (middle[0] + middle[1]) / 2) * 200) / 200
        routed = left is not None and left[0] == unit["g"] and left[1] - 0.08 - (left[2] + 0.13) >= 0.18 - 1e-6
        last = (unit["s"], unit["d"])[(len(shape["contacts"]) - 1 + flip) % 2]
        # a neighbour that takes its own gate from this device's last column keeps that space
        if not routed and right is not None and right[0] == unit["g"] and right[3] != last \
                and right[1] - 0.08 - (gx + 0.13) >= 0.18 - 1e-6 and right[2] - 0.13 - (right[1] + 0.08) >= 0.18 - 1e-6:
            routed, left = True, None
            if cell is not None:
                box(cell, "m1", right[1] - 0.08, y - 0.62, right[1] + 0.08, y + 0.03)
                box(cell, "m1", gx, y - 0.52, right[1] + 0.08, y - 0.36)
        # A cross-coupled neighbour takes this gate from its first column in Metal2. The Metal2
        # passes below the Metal1 link of the other gate, because the two nets swing apart.
        crossed = not routed and right is not None and right[0] == unit["g"] and right[3] == last
        # the neighbour's Metal1 link drops beside this gate pad, so the pad moves 0.15 um away from it
        if crossed:
            gx = round((gx - 0.15) * 200) / 200
        if crossed and cell is not None:
            box(cell, "m2", gx - 0.10, y - 1.05, gx + 0.10, y - 0.295)
            box(cell, "m2", gx - 0.10, y - 1.05, right[1] + 0.10, y - 0.85)
            box(cell, "m2", right[1] - 0.10, y - 1.05, right[1] + 0.10, y + top)
        if cell is not None:
            # a long single gate takes a strap only as wide as its contact
            long = unit["ng"] == 1 and fingers[0][1] - fingers[0][0] > 1.0
            poly = (gx - 0.15, gx + 0.15) if long else (min(x + fingers[0][0], gx - 0.15), max(x + fingers[-1][1], gx + 0.15))
            box(cell, "poly", poly[0], y - 0.60, poly[1], y - 0.07)
            box(cell, "cont", gx - 0.08, y - 0.52, gx + 0.08, y - 0.36)
            box(cell, "m1", gx - 0.13, y - 0.62, gx + 0.13, y - 0.26)
            # gate links are minimum lines level with the contact, clear of the pads around them
            if routed and left is not None:
                box(cell, "m1", left[1] - 0.08, y - 0.62, left[1] + 0.08, y + 0.03)
                box(cell, "m1", left[1] - 0.08, y - 0.52, gx, y - 0.36)
            elif not routed and unit["g"] not in bare:
                box(cell, "via1", gx - 0.095, y - 0.535, gx + 0.095, y - 0.345)
            if joined is not None:
                box(cell, "m1", joined - 0.08, y - 0.62, joined + 0.08, y + 0.15)
                box(cell, "m1", min(joined, gx) - 0.08, y - 0.52, max(joined, gx) + 0.08, y - 0.36)
        if not routed and not crossed:
            pins.append((unit["g"], gx, y - 0.295, "down"))
        last = (unit["s"], unit["d"])[(len(shape["contacts"]) - 1 + flip) % 2]
        return pins, shape["width"], max(shape["height"], 0.30), (last, x + shape["contacts"][-1], gx)

    def drop_pad(cell, px, sx, y, via):
        """Metal1 pad of a column that leaves downwards, with its via and a Metal2 jog to sx."""
        box(cell, "m1", px - 0.155, y, px + 0.155, y + 0.30)
        if via:
            box(cell, "via1", px - 0.095, y + 0.055, px + 0.095, y + 0.245)
            box(cell, "m2", min(px, sx) - 0.10, y + 0.005, max(px, sx) + 0.10, y + 0.295)

    def first_column(unit, x, flip):
        """Net, x and gate x of a device's first column, as device draws it at x."""
        shape = variant(unit["kind"], unit["w"], unit["l"], unit["ng"])
        middle = shape["fingers"][unit["ng"] // 2]
        gx = round((x + (middle[0] + middle[1]) / 2) * 200) / 200
        return (unit["s"], unit["d"])[flip % 2], x + shape["contacts"][0], gx

    def tap(cell, net, kind, x, y, rail=None, pin=True):
        """Own substrate or well tap, 0.36 um square, one contact, joined to the rail if there is one."""
        cx = x + 0.18
        if cell is not None:
            box(cell, "activ", x, y, x + 0.36, y + 0.36)
            box(cell, "cont", x + 0.10, y + 0.10, x + 0.26, y + 0.26)
            if kind == "p":
                box(cell, "psd", x - 0.075, y - 0.075, x + 0.435, y + 0.435)
            box(cell, "m1", cx - 0.155, y + 0.03, cx + 0.155, y + 0.33 if rail is None else rail[1])
            if pin:
                box(cell, "via1", cx - 0.095, y + 0.085, cx + 0.095, y + 0.275)
        return [(net, cx, y + 0.035, "up")] if pin else []

    # ------------------------------------------------------------------------
    # Block generator: rows of devices, nets on packed Metal3 tracks
    # ------------------------------------------------------------------------
    # Every row has a channel below for its gates and one above for its sources
    # and drains, so stubs from the two sides never meet. A net in several
    # channels is joined by a Metal4 riser near its pins, and a net with a bus
    # runs its tracks to the bus.

    PITCH = 0.42
    GAP = 0.30

    # ------------------------------------------------------------------------
    # VDD latch and clamp select drawn by hand
    # ------------------------------------------------------------------------
    # Two rows, PMOS below and NMOS above, with each column's two gates on one
    # vertical. A shared gate is one poly line across the gap between the rows.
    # Gate contacts sit on four Metal1 tracks in the gap, and every output
    # joins its two rows in one short Metal2 line. Only the ports, the latch
    # nodes towards the shifter and the clamp nodes leave the latch. The
    # supply rails stand 0.38 um off the rows, clear of the output pads.

    LATCH_TRACKS = (0.32, 0.77, 1.22, 1.67)   # gate tracks over the tallest PMOS, 0.18 um clear in Metal1

    def latch_pins(row, x, base, cell=None):
        """Columns of (pmos, nmos, gate tracks) left to right, drawn in local x from the taps' well
        edge at x. Returns the pins, the right edge and the height like row_pins."""
        columns = row["columns"]
        placed, gx = [], 0.0
        for index, (pmos, nmos, tracks) in enumerate(columns):
            units = []
            for unit, flip in (pmos, nmos):
                shape = variant(unit["kind"], unit["w"], unit["l"], 1)
                offset = (shape["fingers"][0][0] + shape["fingers"][0][1]) / 2
                units.append((unit, flip, shape, offset))
            if index:
                gx += max(previous[2]["width"] - previous[3] + GAP + current[3]
                          for previous, current in zip(placed[-1]["units"], units))
            placed.append(dict(gx=round(gx * 200) / 200, units=units, tracks=tracks))
        extent = placed[-1]["gx"] + max(unit[2]["width"] - unit[3] for unit in placed[-1]["units"]) + 0.31
        tall = [max(max(column["units"][side][2]["height"], 0.30) for column in placed) for side in (0, 1)]
        tracks = [tall[0] + track for track in LATCH_TRACKS]
        top = tracks[-1] + 0.32

        def X(value):
            return x + 1.64 + value

        def rect(layer, x0, y0, x1, y1):
            if cell is not None:
                box(cell, layer, X(x0), base + y0, X(x1), base + y1)

        def via(vx, vy):
            rect("via1", vx - 0.095, vy - 0.095, vx + 0.095, vy + 0.095)

        rows_y = (0.0, top)
        rails = ((-0.68, -0.38), (top + tall[1] + 0.38, top + tall[1] + 0.68))
        supplies = (row["bulk"][0], row["bulk"][1])
        pins, outputs, bridged = [], {}, set()

        # devices, their source and drain columns and the rails
        for side in (0, 1):
            y = rows_y[side]
            last = None
            for column in placed:
                unit, flip, shape, offset = column["units"][side]
                dx = column["gx"] - offset
                if cell is not None:
                    transform = pya.Trans(pya.Point(round(X(dx) * 1000), round((base + y) * 1000)))
                    cell.insert(pya.CellInstArray(shape["index"], transform))
                nets = [(unit["s"], unit["d"])[(k + flip) % 2] for k in range(2)]
                xs = [dx + shape["contacts"][0], dx + shape["contacts"][-1]]
                if last is not None and last[0] == nets[0]:
                    rect("m1", last[1], y + 0.03, xs[0], y + 0.28)
                    if nets[0] != supplies[side]:
                        outputs.setdefault(nets[0], {})[side] = (last[1] + xs[0]) / 2
                        bridged.add((nets[0], side))
                for net, px in zip(nets, xs):
                    if net == supplies[side]:
                        rail = rails[side]
                        rect("m1", px - 0.08, min(rail[0], y + 0.15), px + 0.08, max(rail[1], y + 0.15))
                    elif side not in outputs.get(net, {}):
                        outputs.setdefault(net, {})[side] = px
                last = (nets[1], xs[1])

        # rails and their taps at the left end
        for side, kind in ((0, "n"), (1, "p")):
            y, rail = rows_y[side], rails[side]
            rect("m1", -1.375, rail[0], extent - 0.31, rail[1])
            rect("activ", -1.40, y, -1.04, y + 0.36)
            rect("cont", -1.30, y + 0.10, -1.14, y + 0.26)
            if kind == "p":
                rect("psd", -1.475, y - 0.075, -0.965, y + 0.435)
            rect("m1", -1.375, min(rail[0], y + 0.03), -1.065, max(rail[1], y + 0.33))
            via(-1.22, y + 0.18)
            pins.append((supplies[side], X(-1.22), base + y + (0.325 if side == 0 else 0.035), "down" if side == 0 else "up"))
        first = placed[0]["units"][0]
        rect("nwell", -1.64, -0.31, extent, tall[0] + 0.40)
        rect("psd", placed[0]["gx"] - first[3] - 0.18, -0.30, extent - 0.13, tall[0] + 0.30)

        # outputs: a via in each row and one Metal2 line between them. A net in
        # turns rises at its PMOS column and turns at the NMOS row, away from a
        # gate exit beside its NMOS column.
        for net, ends in outputs.items():
            if len(ends) < 2 and net not in row["ports"] and net not in row["leave"]:
                continue
            for side, vx in ends.items():
                y = rows_y[side]
                if (net, side) not in bridged:
                    rect("m1", vx - 0.155, y, vx + 0.155, y + 0.30)
                via(vx, y + 0.15)
            if len(ends) == 2 and net in row["turns"]:
                low, high = ends[0], ends[1]
                rect("m2", low - 0.10, 0.0, low + 0.10, top + 0.25)
                rect("m2", min(low, high) - 0.15, top + 0.05, max(low, high) + 0.15, top + 0.25)
                rect("m2", high - 0.10, top + 0.05, high + 0.10, top + 0.30)
            elif len(ends) == 2:
                low, high = ends[0], ends[1]
                rect("m2", high - 0.10, 0.0, high + 0.10, top + 0.30)
                rect("m2", min(low, high) - 0.15, 0.05, max(low, high) + 0.15, 0.25)
            if (net in row["ports"] or net in row["leave"]) and net not in row["gate_exits"]:
                down = net in row["down"]
                side = 0 if down and 0 in ends else 1 if 1 in ends else 0
                vy = rows_y[side] + 0.15
                pins.append((net, X(ends[side]), base + vy + (0.145 if down else -0.145), "down" if down else "up"))

        # gates: poly to the track, contacts, Metal1 along the track, vias to leave
        lines = {}
        for column in placed:
            gx = column["gx"]
            (pmos, _, pshape, _), (nmos, _, _, _) = column["units"]
            above = max(pshape["height"], 0.30)
            half = pmos["l"] / 2
            shared = pmos["g"] == nmos["g"]
            for side, unit, track in ((0, pmos, column["tracks"][0]), (1, nmos, column["tracks"][-1])):
                if shared and side == 1:
                    continue
                ty = tracks[track]
                if shared:
                    rect("poly", gx - half, above, gx + half, top)
                elif side == 0:
                    rect("poly", gx - half, above, gx + half, ty)
                else:
                    rect("poly", gx - half, ty, gx + half, top)
                rect("poly", gx - max(half, 0.15), ty - 0.15, gx + max(half, 0.15), ty + 0.15)
                rect("cont", gx - 0.08, ty - 0.08, gx + 0.08, ty + 0.08)
                lines.setdefault((unit["g"], track), []).append(gx)
        for (net, track), xs in lines.items():
            ty = tracks[track]
            stops = list(xs)
            # a net with an output joins its Metal2 line; a port leaves on its own via
            spot = None
            if net in row["gate_exits"]:
                column, offset = row["gate_exits"][net]
                exit_x = placed[column]["gx"] + offset
                rect("m1", exit_x - 0.18, ty - 0.13, exit_x + 0.18, ty + 0.13)
                via(exit_x, ty)
                pins.append((net, X(exit_x), base + ty - 0.145, "up"))
            if net in outputs and len(outputs[net]) == 2:
                spot = outputs[net][1]
            elif net in row["ports"]:
                column, offset = row["gate_vias"].get((net, track), (None, 0.0))
                spot = sum(xs) / len(xs) if column is None else placed[column]["gx"] + offset
            if spot is not None:
                stops.append(spot)
                rect("m1", spot - 0.18, ty - 0.13, spot + 0.18, ty + 0.13)
                via(spot, ty)
                if net in row["ports"] and not (net in outputs and len(outputs[net]) == 2):
                    down = track == 0 or net in row["down"] or (net, track) in row["down"]
                    pins.append((net, X(spot), base + ty + (0.145 if down else -0.145), "down" if down else "up"))
            rect("m1", min(stops) - 0.13, ty - 0.08, max(stops) + 0.13, ty + 0.08)

        return pins, X(extent), rails[1][1]

    def stacked(cell, unit, flip, host, host_flip, x, base, height, rail, drop):
        """A device over its host in a thick-oxide row, columns aligned, with its gate contact above it.
        A column on the host's net below it joins that column in Metal1, a column on the rail's net
        runs up to the rail, and a column on a net of drop leaves downwards in Metal2 through the gap
        beside it. The gate pin is an over pin, which block joins in Metal3 inside the row.
        Returns the pins."""
        shape = variant(unit["kind"], unit["w"], unit["l"], unit["ng"])
        under = variant(host["kind"], host["w"], host["l"], host["ng"])
        if shape["contacts"] != under["contacts"] or unit["ng"] != 1:
            fail(f"{unit['name']} cannot stand on {host['name']}: their columns differ")
        # 0.55 um keeps the two gates' poly ends 0.19 um apart
        y = base + height + 0.55
        top = y + max(shape["height"], 0.30)
        if rail is None or top + 0.62 > rail[1] - 0.48:
            fail(f"{unit['name']} does not fit under the rail of its row")
        if cell is not None:
            cell.insert(pya.CellInstArray(shape["index"], pya.Trans(pya.Point(round(x * 1000), round(y * 1000)))))
        pins = []
        for column, cx in enumerate(shape["contacts"]):
            net = (unit["s"], unit["d"])[(column + flip) % 2]
            px = x + cx
            if net == (host["s"], host["d"])[(column + host_flip) % 2]:
                if cell is not None:
                    box(cell, "m1", px - 0.08, base + height - 0.05, px + 0.08, y + 0.05)
            elif net == rail[0]:
                if cell is not None:
                    box(cell, "m1", px - 0.08, top - 0.05, px + 0.08, rail[1])
            elif net in drop:
                sx = x + shape["width"] + GAP / 2 if column else x - GAP / 2
                if cell is not None:
                    drop_pad(cell, px, sx, y, True)
                pins.append((net, sx, y + 0.295, "down"))
            else:
                fail(f"{unit['name']}: {net} has no way out of the stack")

        # gate contact above the activ, like the strap below a row device
        middle = shape["fingers"][0]
        gx = round((x + (middle[0] + middle[1]) / 2) * 200) / 200
        if cell is not None:
            box(cell, "poly", min(x + middle[0], gx - 0.15), top + 0.07, max(x + middle[1], gx + 0.15), top + 0.60)
            box(cell, "cont", gx - 0.08, top + 0.36, gx + 0.08, top + 0.52)
            box(cell, "m1", gx - 0.13, top + 0.26, gx + 0.13, top + 0.62)
            box(cell, "via1", gx - 0.095, top + 0.345, gx + 0.095, top + 0.535)
        return pins + [(unit["g"], gx, top + 0.44, "over")]

    def row_pins(row, x, base, cell=None, bare=()):
        if row["kind"] == "cmos":
            return latch_pins(row, x + row.get("shift", 0.0), base, cell)
        well = "n" if row["kind"] in ("pmos", "pmosHV") else "p"
        x += row.get("shift", 0.0)
        # The supply columns of a railed row join a Metal1 rail above the row,
        # so only its left tap needs a track to the supply.
        rail = None
        if row.get("rail"):
            tall = max([0.36] + [max(variant(unit["kind"], unit["w"], unit["l"], unit["ng"])["height"], 0.30)
                                 for unit in row["units"]])
            rail = (row["bulk"], base + tall + row.get("rail_gap", 0.55))
        # Nets named under join in Metal1 below the gate pads, with no track.
        under = {net: [] for net in row.get("under", ())}
        start = x
        pins = tap(cell, row["bulk"], well, x, base, rail)
        x += 0.36 + GAP
        tall = 0.36
        left = None
        flips = row.get("flips", [False] * len(row["units"]))
        gaps = row.get("gaps", {})
        for index, (unit, flip) in enumerate(zip(row["units"], flips)):
            # a gap under 1 um keeps the links between the two devices
            if index in gaps:
                x, left = x + gaps[index], left if gaps[index] < 1.0 else None
            right = None
            if row.get("reach") and index + 1 < len(row["units"]):
                width = variant(unit["kind"], unit["w"], unit["l"], unit["ng"])["width"]
                right = first_column(row["units"][index + 1], x + width + GAP + gaps.get(index + 1, 0.0),
                                     flips[index + 1]) \
                    + (row["units"][index + 1]["g"],)
            unit_pins, width, height, left = device(cell, unit, x, base, flip, left, bare, rail, right, under,
                                                    row.get("diodes", False), row.get("drop", ()))
            pins += unit_pins
            if index in row.get("stacks", {}):
                upper, upper_flip = row["stacks"][index]
                pins += stacked(cell, upper, upper_flip, unit, flip, x, base, height, rail, row.get("drop", ()))
            tall = max(tall, height)
            x += width + GAP
        pins += tap(cell, row["bulk"], well, x, base, rail, pin=rail is None)
        if rail is not None and cell is not None:
            box(cell, "m1", start + 0.025, rail[1] - 0.30, x + 0.335, rail[1])
        for net, xs in under.items():
            if len(xs) > 1 and cell is not None:
                box(cell, "m1", min(xs) - 0.08, base - 1.05, max(xs) + 0.08, base - 0.89)
        return pins, x + 0.36, tall

    def block(name, rows, device_x0, buses, ports, pitch=PITCH, first=(), apart=(), direct=(), far=(), early=(),
              quiet=(), rising=(), together=(), alone=(), lines=()):
        """Rows bottom first, each dict(kind, bulk, units, flips). Buses map a net to (x, layer) of its
        vertical bus through the periphery. Nets paired in apart never take neighbouring tracks, and
        their risers keep 2.1 um apart. A net in direct joins one pin above a row to one pin below the
        next row in Metal2 alone, with one jog between the two channels, or just above the lower pin
        for a net in early. A net in far places its riser near its pin in the highest channel. The riser
        of a net in quiet keeps 0.95 um from the supply buses. A bus in rising starts at its lowest
        channel here, so risers wholly below it keep no distance from it. Risers of two nets paired in
        together, which swing the same way, may run 0.84 um apart over any length. The nets in alone take
        the tracks nearest the row, ahead of those in first, and the tracks beside them stay empty along
        their spans. Gates over their hosts join on Metal3 lines inside their row, stacked in the order
        of lines. Returns the cell, its height and its channels."""
        cell = layout.create_cell(name)
        partner, alike = {}, {}
        for pairs, table in ((apart, partner), (together, alike)):
            for pair in pairs:
                for a, b in (pair, pair[::-1]):
                    table.setdefault(a, set()).add(b)

        # channels from the pins' x alone
        channels = []
        for row in rows:
            pins, right, tall = row_pins(row, device_x0, 0.0)
            gate, drain = dict(nets={}, side="down"), dict(nets={}, side="up")
            for net, px, py, side in pins:
                if side == "over":
                    gate.setdefault("over", {}).setdefault(net, []).append(px)
                    continue
                (gate if side == "down" else drain)["nets"].setdefault(net, []).append(px)
            channels += [gate, drain]
            row.update(right=right, tall=tall)

        # a net with one pin and no port needs no wire
        pins = {}
        for channel in channels:
            for net, xs in list(channel["nets"].items()) + list(channel.get("over", {}).items()):
                pins[net] = pins.get(net, 0) + len(xs)
        bare = {net for net in pins if pins[net] < 2 and net not in buses and net not in ports}
        for channel in channels:
            for net in (bare | set(direct)) & set(channel["nets"]):
                del channel["nets"][net]

        # Risers near the median pin, clear of the buses and of each other. A net
        # joined inside a row counts as present in that row's gate channel.
        def present_in(channel):
            return list(channel["nets"]) + [net for net in channel.get("over", {}) if net not in channel["nets"]]

        def xs_in(channel, net):
            return channel["nets"].get(net, []) + channel.get("over", {}).get(net, [])

        count = {}
        for channel in channels:
            for net in present_in(channel):
                count[net] = count.get(net, 0) + 1
        risers, reaches = {}, {}
        bottom = {net: min(index for index, channel in enumerate(channels) if net in channel["nets"])
                  for net in rising if any(net in channel["nets"] for channel in channels)}

        def clear(net, x, high):
            for other, (bx, _) in buses.items():
                if other in bottom and high < bottom[other]:
                    continue
                if abs(x - bx) < (0.60 if other in ("BL", "BLB") else 0.95 if net in quiet else 0.45):
                    return False
            return True

        for net in sorted(count, key=lambda n: (list(first).index(n) if n in first else len(first), -count[n])):
            if net in buses or count[net] < 2:
                continue
            present = [index for index, channel in enumerate(channels) if net in present_in(channel)]
            low, high = min(present), max(present)
            xs = sorted(px for channel in channels for px in xs_in(channel, net))
            start = min(xs_in(channels[high], net)) if net in far else xs[len(xs) // 2]
            for step in range(800):
                x = round((start + (step + 1) // 2 * 0.21 * (1 if step % 2 else -1)) * 200) / 200
                if clear(net, x, high) \
                        and all(abs(x - risers[other]) >= (2.10 if other in partner.get(net, ()) else
                                                           1.26 if min(high, reaches[other][1]) - max(low, reaches[other][0]) > 2
                                                           and other not in alike.get(net, ()) else 0.84)
                                or high < reaches[other][0] or low > reaches[other][1]
                                for other in risers):
                    risers[net], reaches[net] = x, (low, high)
                    break
            else:
                fail(f"{name}: no room for the riser of {net}")

        # left-edge packing, several short nets to a track
        for channel in channels:
            ends, channel["tracks"] = [], {}
            spans = {}
            for net, xs in channel["nets"].items():
                xs = xs + [x for x in (risers.get(net), buses.get(net, (None,))[0]) if x is not None]
                x0, x1 = min(xs) - 0.145, max(xs) + 0.145
                spans[net] = (x0, max(x1, x0 + 0.80))
            def beside(net, k):
                # a net never runs on the track next to its complement, or to a net in alone, where their spans overlap
                tracks = [channel["tracks"][other] for other in partner.get(net, set()) | (set(alone) - {net})
                          if other in channel["tracks"]]
                return any(abs(track[0] - k) == 1 and track[1] < spans[net][1] and spans[net][0] < track[2]
                           for track in tracks)

            def pack(net):
                x0, x1 = spans[net]
                index = next((k for k, end in enumerate(ends) if end + 0.25 <= x0 and not beside(net, k)),
                             None)
                if index is None:
                    index = len(ends) + beside(net, len(ends))
                    ends.extend([-1e9] * (index + 1 - len(ends)))
                ends[index] = x1
                channel["tracks"][net] = [index, x0, x1]

            # nets in alone, then those named first, take the tracks nearest the row
            for net in alone:
                if net in spans:
                    pack(net)
            for net in sorted((net for net in first if net in spans and net not in alone), key=lambda n: (spans[n][0], n)):
                pack(net)

            # bit lines next, each with an empty track on both sides along its span
            index = len(ends) + 1
            for net in ("BL", "BLB"):
                if net in spans:
                    ends += [-1e9] * (index + 2 - len(ends))
                    for k in (index - 1, index, index + 1):
                        ends[k] = max(ends[k], spans[net][1])
                    channel["tracks"][net] = [index, *spans[net]]
                    index += 2
            for net in sorted(spans, key=lambda n: (spans[n][0], str(n))):
                if net not in channel["tracks"]:
                    pack(net)
            if first and channel["side"] == "down":
                for track in channel["tracks"].values():
                    track[0] = len(ends) - 1 - track[0]
            channel["count"] = len(ends)

        # rows and channels bottom up
        y, previous = 0.0, None
        for index, row in enumerate(rows):
            gate, drain = channels[2 * index], channels[2 * index + 1]
            if previous is not None and (previous["kind"], previous["bulk"]) != (row["kind"], row["bulk"]):
                y += 2.0 if row["kind"] in ("pmos", "pmosHV") and previous["kind"] in ("pmos", "pmosHV") else 1.0
            previous = row
            gate["y0"] = y + 0.10
            base = gate["y0"] + 0.10 + pitch * (gate["count"] - 1) + 0.65
            drain["y0"] = base + row["tall"] - 0.05
            y = drain["y0"] + 0.10 + pitch * (drain["count"] - 1) + pitch - 0.10
            row["base"] = base
        height = y + 0.20

        # devices, wells, implant and thick oxide
        links, overs = {}, {}
        for index, row in enumerate(rows):
            pins, right, tall = row_pins(row, device_x0, row["base"], cell, bare)
            for net, px, py, side in pins:
                if side == "over":
                    overs.setdefault((index, net), []).append((px, py))
                    continue
                if net in direct:
                    links.setdefault(net, []).append((index, side, px, py))
                channel = channels[2 * index + (side == "up")]
                if net in channel["nets"]:
                    channel.setdefault("stubs", {}).setdefault(net, []).append((px, py))
            x0, y0, x1, y1 = device_x0 + row.get("shift", 0.0), row["base"], right, row["base"] + tall
            if row["kind"] in ("pmos", "pmosHV"):
                well = 0.70 if row["kind"] == "pmosHV" else 0.62
                box(cell, "nwell", x0 - well, y0 - well, x1 + well, y1 + well)
                box(cell, "psd", x0 + 0.68, y0 - 0.70, x1 + 0.18, y1 + 0.45)
            if row["kind"] in ("nmosHV", "pmosHV"):
                margin = 0.93 if row["kind"] == "pmosHV" else 0.58
                box(cell, "tgo", x0 - margin, y0 - margin, x1 + margin, y1 + margin)

        # direct nets: up from the lower row, across between the channels, up to the next row
        for net in direct:
            ends = sorted(links.get(net, []))
            if len(ends) != 2 or [end[:2] for end in ends] != [(ends[0][0], "up"), (ends[0][0] + 1, "down")]:
                fail(f"{name}: {net} is not one pin above a row and one below the next")
            (index, _, x0, y0), (_, _, x1, y1) = ends
            lower, upper = channels[2 * index + 1], channels[2 * index + 2]
            jog = round((lower["y0"] + 0.20 + pitch * (lower["count"] - 1) + upper["y0"]) / 2 * 200) / 200
            if net in early:
                jog = round((y0 + 0.40) * 200) / 200
            box(cell, "m2", x0 - 0.10, y0, x0 + 0.10, jog + 0.10)
            box(cell, "m2", min(x0, x1) - 0.10, jog - 0.10, max(x0, x1) + 0.10, jog + 0.10)
            box(cell, "m2", x1 - 0.10, jog - 0.10, x1 + 0.10, y1)

        # tracks, stubs, vias and risers
        reach = {}
        for channel in channels:
            for net, track in channel["tracks"].items():
                ty = round((channel["y0"] + 0.10 + pitch * track[0]) * 200) / 200
                track[0] = ty
                x0, x1 = track[1], track[2]
                box(cell, "m3", x0, ty - 0.10, x1, ty + 0.10)
                for px, py in channel["stubs"][net]:
                    # wide only where the stub is too short for the area rule
                    low, high = (py, ty + 0.145) if channel["side"] == "up" else (ty - 0.145, py)
                    half = 0.15 if high - low < 0.75 else 0.10
                    box(cell, "m2", px - half, low, px + half, high)
                    box(cell, "via2", px - 0.095, ty - 0.095, px + 0.095, ty + 0.095)
                for x in (risers.get(net), buses.get(net, (None,))[0]):
                    if x is not None:
                        box(cell, "via3", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
                if net in buses and buses[net][1] == "m5":
                    x = buses[net][0]
                    box(cell, "m4", x - 0.20, ty - 0.20, x + 0.20, ty + 0.20)
                    box(cell, "via4", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
                if net in risers:
                    reach.setdefault(net, []).append(ty)

        # Gates over their hosts meet on a Metal3 line inside their row, and the
        # net's riser climbs to it. The lines of a row start level with its
        # highest gate via and stand 0.70 um apart in the order of lines.
        for index in sorted({row for row, _ in overs}):
            nets = [net for net in lines if (index, net) in overs]
            if len(nets) < len([key for key in overs if key[0] == index]):
                fail(f"{name}: a gate over its host has no line in row {index}")
            level = max(py for (row, _), ends in overs.items() if row == index for _, py in ends)
            for order, net in enumerate(nets):
                ly = round((level + 0.70 * order) * 200) / 200
                xs = [px for px, _ in overs[(index, net)]]
                for px, py in overs[(index, net)]:
                    # a short piece is widened for the area rule
                    half = max(0.10, round(0.075 / (ly - py + 0.29) * 200 + 0.5) / 200)
                    box(cell, "m2", px - half, py - 0.145, px + half, ly + 0.145)
                    box(cell, "via2", px - 0.095, ly - 0.095, px + 0.095, ly + 0.095)
                if net in risers:
                    xs.append(risers[net])
                    box(cell, "via3", risers[net] - 0.095, ly - 0.095, risers[net] + 0.095, ly + 0.095)
                    reach.setdefault(net, []).append(ly)
                box(cell, "m3", min(xs) - 0.145, ly - 0.10, max(xs) + 0.145, ly + 0.10)

        for net, ys in reach.items():
            box(cell, "m4", risers[net] - 0.10, min(ys) - 0.145, risers[net] + 0.10, max(max(ys) + 0.145, min(ys) + 0.60))
        return cell, height, channels

    # ------------------------------------------------------------------------
    # Bitcell, 2.5 um by 3.0 um
    # ------------------------------------------------------------------------
    # Word line at the bottom edge, shared ntap and VDD at the top edge, so
    # the column mirrors every other cell. Q is the left inverter's output.

    WIDTH, HEIGHT = 2.50, 3.00
    bitcell = layout.create_cell("bitcell")

    def half(mirror):
        def X(value):
            return WIDTH - value if mirror else value

        def rect(layer, x0, y0, x1, y1):
            box(bitcell, layer, X(x0), y0, X(x1), y1)

        def place(kind, w, l, x, y):
            shape = variant(kind, w, l, 1)
            if mirror:
                transform = pya.Trans(pya.Trans.M90, pya.Point(round(X(x) * 1000), round(y * 1000)))
            else:
                transform = pya.Trans(pya.Point(round(x * 1000), round(y * 1000)))
            bitcell.insert(pya.CellInstArray(shape["index"], transform))

        place("nmos", 0.15, 0.13, 0.10, 0.35)     # access
        place("nmos", 0.30, 0.13, 0.05, 1.12)     # pull-down
        place("pmos", 0.15, 0.20, 0.02, 2.24)     # pull-up

        # storage node line
        rect("m1", 0.63, 0.37, 0.94, 2.52)

        # bit-line contact up to Metal4
        rect("m1", 0.14, 0.35, 0.36, 0.81)
        rect("via1", 0.155, 0.57, 0.345, 0.76)
        rect("m2", 0.05, 0.565, 0.45, 0.925)
        rect("via2", 0.155, 0.57, 0.345, 0.76)
        rect("m3", 0.05, 0.565, 0.45, 0.925)
        rect("via3", 0.155, 0.57, 0.345, 0.76)

        # pull-down source to the VSS rail
        rect("m1", 0.07, 1.12, 0.33, 1.48)
        rect("via1", 0.105, 1.185, 0.295, 1.375)

        # pull-up source to the ntap
        rect("m1", 0.09, 2.26, 0.25, 3.00)

        # gate of the inverter, joined through the gap
        rect("poly", 0.39, 1.55, 0.52, 2.18)

        # cross-coupling: the other inverter's node onto this gate
        if not mirror:
            rect("poly", 0.82, 1.56, 1.12, 1.86)
            rect("poly", 0.82, 1.56, 2.11, 1.69)
            rect("cont", 0.89, 1.63, 1.05, 1.79)
            rect("m1", 0.63, 1.63, 1.10, 1.79)
        else:
            rect("poly", 0.82, 1.87, 1.12, 2.17)
            rect("poly", 0.82, 2.04, 2.11, 2.17)
            rect("cont", 0.89, 1.94, 1.05, 2.10)
            rect("m1", 0.63, 1.94, 1.10, 2.10)

        # bit line
        rect("m4", 0.15, 0.0, 0.35, HEIGHT)

    half(False)
    half(True)

    # word line: poly strap, contact and Metal2 rail
    box(bitcell, "poly", 0.47, 0.09, 2.03, 0.27)
    box(bitcell, "poly", 1.10, 0.09, 1.40, 0.39)
    box(bitcell, "cont", 1.17, 0.16, 1.33, 0.32)
    box(bitcell, "m1", 1.12, 0.10, 1.38, 0.46)
    box(bitcell, "via1", 1.155, 0.155, 1.345, 0.345)
    box(bitcell, "m2", 0.0, 0.105, WIDTH, 0.355)

    # substrate tap between the pull-downs and the VSS rail
    box(bitcell, "activ", 1.10, 1.06, 1.40, 1.48)
    box(bitcell, "psd", 1.04, 0.93, 1.46, 1.53)
    box(bitcell, "cont", 1.17, 1.19, 1.33, 1.35)
    box(bitcell, "m1", 1.12, 1.06, 1.38, 1.425)
    box(bitcell, "via1", 1.155, 1.185, 1.345, 1.375)
    box(bitcell, "m2", 0.0, 1.18, WIDTH, 1.38)

    # one implant over both pull-ups
    box(bitcell, "psd", -0.11, 2.015, WIDTH + 0.11, 2.765)

    # well tap on the top edge, shared with the mirrored neighbour
    box(bitcell, "nwell", -0.29, 1.93, WIDTH + 0.29, HEIGHT)
    box(bitcell, "activ", 0.0, HEIGHT - 0.15, WIDTH, HEIGHT)
    for cx in (0.22, 0.72, 1.25, 1.78, 2.28):
        box(bitcell, "cont", cx - 0.08, HEIGHT - 0.08, cx + 0.08, HEIGHT + 0.08)
    box(bitcell, "m1", 0.0, HEIGHT - 0.13, WIDTH, HEIGHT)
    box(bitcell, "via1", 1.455, HEIGHT - 0.095, 1.645, HEIGHT + 0.095)
    box(bitcell, "m2", 0.0, HEIGHT - 0.10, WIDTH, HEIGHT + 0.10)

    # ------------------------------------------------------------------------
    # Periphery blocks
    # ------------------------------------------------------------------------

    device_x0 = 0.50
    buses = {}

    def place_buses(array_x):
        # Supplies reach the cells' rails from the array edge, away from the bit lines.
        buses.update({"BL": (array_x + 0.25, "m5"), "BLB": (array_x + 2.25, "m5"),
                      "VSS": (array_x - 1.00, "m4"), "VDD": (array_x - 1.50, "m4")})

    def rows_of(devices, row_width=16.0, order=("nmos", "nmosHV", "pmosHV", "pmos"), hints=()):
        """Groups devices by kind and bulk into rows no wider than row_width, in the kinds' order.
        Devices named in hints come first and in that order, the others in netlist order."""
        groups = {}
        rank = {name.upper(): index for index, name in enumerate(hints)}
        devices = sorted(devices, key=lambda unit: rank.get(unit["name"].upper(), len(rank)))
        for unit in devices:
            for _ in range(unit["m"]):
                groups.setdefault((unit["kind"], unit["b"]), []).append(unit)
        rows = []
        for (kind, bulk), units in sorted(groups.items(), key=lambda item: order.index(item[0][0])):
            sizes = [variant(kind, unit["w"], unit["l"], unit["ng"])["width"] + GAP for unit in units]
            share = sum(sizes) / -(-sum(sizes) // row_width)
            row, width = [], 0.0
            for unit, size in zip(units, sizes):
                if row and width + size / 2 > share:
                    rows.append(dict(kind=kind, bulk=bulk, units=row, rail=True))
                    row, width = [], 0.0
                row.append(unit)
                width += size
            rows.append(dict(kind=kind, bulk=bulk, units=row, rail=True))
        return rows

    def build(name, rows, ports, start=device_x0, **options):
        return block(name, rows, start, buses, ports, **options)

    def centred(rows):
        """Start of the rows that puts their bit-line pins under the bit-line buses."""
        pins = [px for row in rows for net, px, _, _ in row_pins(row, 0.0, 0.0)[0] if net in ("BL", "BLB")]
        return round(((buses["BL"][0] + buses["BLB"][0]) / 2 - sum(pins) / len(pins)) * 200) / 200

    # sense amplifier: matched pairs by hand, common centroid with dummies
    _, devices = read_block("sense_amp")
    named = {unit["name"][1:].upper(): unit for unit in devices}

    def units(a, b, dummy_net, pattern):
        row = []
        for letter in pattern:
            source = {"A": named[a], "B": named[b]}.get(letter)
            if source is None:
                template = named[a]
                row.append(dict(name="dummy", kind=template["kind"], d=dummy_net, g=dummy_net, s=dummy_net,
                                b=template["b"], w=template["w"] / template["ng"], l=template["l"], ng=1, m=1))
            else:
                row.append(dict(source, w=source["w"] / source["ng"], ng=1, m=1))
        return row

    matched = {"MIN1", "MIN2", "MN1", "MN2", "MP1", "MP2"}
    rest = [unit for unit in devices if unit["name"][1:].upper() not in matched]
    # The other devices share the matched rows, which keeps the block short
    # and with it the bit lines that pass it.
    sense_rows = []
    flips = [False, False, True, False, True, False]
    for pairs, net in (((("MIN1", "MIN2"), ("MN1", "MN2")), "VSS"), (((("MP1", "MP2"),)), "VDD")):
        kind = named[pairs[0][0]]["kind"]
        others = [unit for unit in rest if unit["kind"] == kind]
        for order, pattern in enumerate(("DABBAD", "DBAABD")):
            row = dict(kind=kind, bulk=named[pairs[0][0]]["b"], units=[], flips=[], rail=True)
            for a, b in pairs:
                row["units"] += units(a, b, net, pattern)
                row["flips"] += flips
            share = others[order::2]
            row["units"] += share
            row["flips"] += [False] * len(share)
            sense_rows.append(row)
    if any(unit["kind"] not in ("nmos", "pmos") for unit in rest):
        fail("sense_amp: only thin-oxide devices are expected")

    # The array sits over the input pair, so the bit lines drop straight onto its gates.
    place_buses(0.0)
    trial, _, trial_channels = build("sense_amp", sense_rows, ["SAE", "Q"])
    inputs = [px for channel in trial_channels for net in ("BL", "BLB") for px in channel["nets"].get(net, [])]
    layout.delete_cell(trial.cell_index())
    array_x = round((sum(inputs) / len(inputs) - WIDTH / 2) * 200) / 200
    place_buses(array_x)
    sense, sense_height, sense_channels = build("sense_amp", sense_rows, ["SAE", "Q"])

    _, devices = read_block("precharge")
    precharge_rows = rows_of(devices)
    precharge, precharge_height, precharge_channels = build("precharge", precharge_rows, ["PCB"],
                                                            centred(precharge_rows))

    blocks = [("precharge", precharge, precharge_height, precharge_channels, ["PCB"]),
              ("sense_amp", sense, sense_height, sense_channels, ["SAE", "Q"])]
    _, devices = read_block("bl_driver")
    for unit in devices:
        if "VDDH" in (unit["d"], unit["s"], unit["b"]) and unit["kind"] not in ("nmosHV", "pmosHV"):
            fail(f"bl_driver: {unit['name']} is a thin-oxide device on VDDH")

    # Rows bottom first, placed by hand: the VDD latch and clamp select, the
    # data shifter's PMOS on VDDH, then the charging, dump and bleeder devices
    # with the switches between the rails, then the clamps and the bleeders'
    # diodes. The latch lies under the shifter it drives, so dq and dqb rise
    # to it over short risers, and the clamp nodes are the only latch nets
    # that cross the thick-oxide rows. Each name ending in ^ is flipped, so
    # the columns that two neighbours share face each other and are bridged
    # in Metal1. In the thick-oxide rows a gate on the net of the column
    # beside it is joined to that column in Metal1: each switch to its
    # isolation node, and in the shifter one cross-coupled gate to the other
    # side's output. Each isolation node is one Metal1 line under its row,
    # with no track, because its every femtofarad lowers the bootstrap of the
    # switch's gate. A word +N leaves N um empty before the next device, and
    # a word A/B stands device B over device A, their shared column joined in
    # Metal1.
    #
    # Each shifter output drives three thick-oxide devices, and a row column
    # serves only two, so XMQB stands over XM2A and XMLA over XM2B. A third
    # device in the row would lengthen lsb or iso_blb by a whole device, and
    # each femtofarad there costs about 6 fJ per write. Both stacked gates are
    # dq, which crosses the row on its own Metal3 line inside it, because dq
    # is charged through the data input rather than from VDD. dqb crosses to
    # XMQA on the gate channel instead, on a track with empty tracks beside
    # it. The pre-lift devices take VDD from the VDD track of that channel.
    #
    # The bleeder node charges from VDDH through M2 whenever its isolation
    # node is charged, and the shifter outputs swing the full VDDH, so these
    # nets take no tracks. Each diode pair sits right above its bleeder's
    # column, and the diodes tie their gates to their drains in Metal1, so
    # the bleeder node is one straight Metal2 line. ls and lsb leave the
    # thick-oxide row from its foot and reach the shifter in Metal2 alone.
    # The cross-coupled PMOS stand 0.6 um apart, because their facing
    # columns, gate links and risers carry ls and lsb side by side, and the
    # VDDH rail stands 1.15 um above the shifter, clear of their columns.
    plan = [("cmos",   "VDD VSS", "XMWRP XMDEP^ XMDGP^ XMDKP^ XMDKD^ XMDIP XMCB XMCA XMCF XMCE / "
                                  "XMWRN XMDEN^ XMDGN^ XMDKN^ XMDKC^ XMDIN XMCD XMCC^ XMCH XMCG^"),
            ("pmosHV", "VDDH", "XMSB XMPB +0.60 XMPA^ XMSA^"),
            ("nmosHV", "VSS",  "XBA1 XMRA^ XMLB XM2A^/XMQB XM3A XM3B^ XM2B/XMLA XMQA XMRB XBB1^"),
            ("nmos",   "VSS",  "XBA3 XBA2 +5.77 XM4A^ XM4B +5.77 XBB2^ XBB3^")]
    # Gate tracks of the latch columns, counted up from the PMOS row: one for a
    # shared gate, else the PMOS track and the NMOS track. dq and dqb run on
    # tracks 0 and 2 so that they never lie side by side, and each leaves the
    # latch from its gate line above the column nearest its shifter gates. The
    # dqb column of clamp_blb comes before its WQB column, which ends the dqb
    # line one column earlier. clamp_bl turns at the NMOS row, clear of the dq
    # exit, and WQB runs on track 3 and leaves from the clamp_blb side, so its
    # via climbs beside the clamp_bl turn for the shortest length. The dqb exit
    # and the PHI2 via stand off their columns to keep clear of dq and each
    # other.
    latch_tracks = [(3,), (0, 3), (0, 3), (2,), (1, 3), (0,), (0,), (3,), (2,), (3,)]
    named = {unit["name"].upper(): unit for unit in devices}
    placed, driver_rows = set(), []

    def take(word, kind, bulk):
        unit = named.get(word.rstrip("^"))
        if unit is None:
            fail(f"bl_driver: the layout places {word.rstrip('^')}, which the schematic does not hold")
        if (unit["kind"], unit["b"], unit["m"], unit["ng"]) != (kind, bulk, 1, 1):
            fail(f"bl_driver: {unit['name']} does not fit its row ({kind} on {bulk}, single finger)")
        placed.add(word.rstrip("^"))
        return unit, word.endswith("^")

    for kind, bulk, names in plan:
        if kind == "cmos":
            pmos_names, nmos_names = (part.split() for part in names.split("/"))
            columns = [(take(p, "pmos", "VDD"), take(n, "nmos", "VSS"), tracks)
                       for p, n, tracks in zip(pmos_names, nmos_names, latch_tracks)]
            if len(columns) != len(latch_tracks) or len(pmos_names) != len(nmos_names):
                fail("bl_driver: the latch columns and their gate tracks differ in number")
            driver_rows.append(dict(kind="cmos", bulk=bulk.split(), columns=columns,
                                    ports=("D", "WR", "WQB", "PHI2", "PHI2B"),
                                    leave=("dq", "dqb", "clamp_bl", "clamp_blb"), down=("D", "WR", ("PHI2B", 3)),
                                    gate_vias={("WR", 3): (0, -0.50), ("PHI2", 1): (4, -0.30), ("PHI2B", 3): (4, 0.50),
                                               ("WQB", 3): (8, -0.30)},
                                    gate_exits={"dq": (6, 0.0), "dqb": (3, 0.25)}, turns=("clamp_bl",)))
            continue
        thick = kind in ("nmosHV", "pmosHV")
        row = dict(kind=kind, bulk=bulk, units=[], flips=[], rail=True, reach=thick, diodes=kind == "nmos",
                   under=("iso_bl", "iso_blb") if kind == "nmosHV" else (),
                   drop=("ls", "lsb", "VDD") if kind == "nmosHV" else (), rail_gap=1.15 if kind == "pmosHV" else 0.55)
        for word in names.split():
            if word.startswith("+"):
                row.setdefault("gaps", {})[len(row["units"])] = float(word[1:])
                continue
            word, _, upper = word.partition("/")
            if upper:
                row.setdefault("stacks", {})[len(row["units"])] = take(upper, kind, bulk)
            unit, flip = take(word, kind, bulk)
            row["units"].append(unit)
            row["flips"].append(flip)
        driver_rows.append(row)
    if set(named) - placed:
        fail(f"bl_driver: no place for {' '.join(sorted(set(named) - placed))}")

    # Each row is centred on the bit-line pair, and a row that reaches the
    # bit lines puts their pins under the buses.
    middle = (buses["BL"][0] + buses["BLB"][0]) / 2

    def align(row):
        row["shift"] = 0.0
        pins = row_pins(row, 0.0, 0.0)
        lines = [px for net, px, _, _ in pins[0] if net in ("BL", "BLB")]
        centre = sum(lines) / len(lines) if lines else pins[1] / 2
        row["shift"] = round((middle - centre) * 200) / 200

    for row in driver_rows:
        align(row)
    driver_ports = [port for port in "D WR WS WQB PHI1 PHI2 PHI2B VDDH".split()
                    if any(port in (unit["d"], unit["g"], unit["s"]) for unit in devices)]
    # The isolation and shifter nodes take the tracks nearest their rows and
    # place their risers first, then the latch nodes. No net runs beside its
    # complement. lsb turns away from ls just above the shifter. Each clamp
    # node's riser is sought from its M4 gate outwards, which keeps the two
    # clamp tracks from running side by side over the M4 row. WS takes the
    # track nearest its row, so its gate stubs beside ls and lsb stay short,
    # and dqb the track after the next, and the tracks beside both stay empty.
    # The risers of the latch and clamp nodes keep clear of the supply buses,
    # and those of dqb and clamp_bl, which rise together, may run closer.
    driver, driver_height, driver_channels = build("bl_driver", driver_rows, driver_ports, 0.0,
                                                   first=("iso_bl", "iso_blb", "ls", "lsb", "dq", "dqb"),
                                                   apart=COMPLEMENTS, direct=("nba1", "nbb1", "ls", "lsb"),
                                                   far=("clamp_bl", "clamp_blb"), early=("lsb",),
                                                   quiet=("dq", "dqb", "clamp_bl", "clamp_blb"), rising=("BL", "BLB"),
                                                   together=(("dqb", "clamp_bl"),), alone=("WS", "dqb"), lines=("dq",))
    blocks.insert(0, ("bl_driver", driver, driver_height, driver_channels, driver_ports))

    # ------------------------------------------------------------------------
    # Top cell: periphery, then 16 cells along the bit lines
    # ------------------------------------------------------------------------

    top = layout.create_cell("column_slice")
    y, lowest = 0.0, {}
    for name, cell, height, channels, labelled in blocks:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, y)))
        for channel in channels:
            for net, (ty, _, _) in channel["tracks"].items():
                if net in buses:
                    lowest[net] = min(lowest.get(net, y + ty), y + ty)
        for net in labelled:
            for channel in channels:
                if net in channel.get("tracks", {}):
                    ty, x0, x1 = channel["tracks"][net]
                    label(top, "m3", net, x1 - 0.20, y + ty)
                    break
            else:
                fail(f"{name}: port {net} has no track")
        y += height + 0.60
    periphery_top = y
    array_y = periphery_top + 0.75
    for net, (x, metal) in buses.items():
        if net in ("BL", "BLB"):
            box(top, metal, x - 0.10, lowest[net] - 0.145, x + 0.10, array_y + 0.30)
            box(top, "via4", x - 0.095, array_y + 0.05, x + 0.095, array_y + 0.24)
        else:
            box(top, metal, x - 0.10, lowest[net] - 0.145, x + 0.10, periphery_top + 0.34)
            box(top, "via3", x - 0.095, periphery_top + 0.10, x + 0.095, periphery_top + 0.29)
            box(top, "m3", x - 0.10, periphery_top + 0.05, x + 0.10, periphery_top + 0.75)

    # The 16 cells and their rails form a cell of their own, so that signoff
    # extracts their load apart for the column load of the other 48 cells.
    array = layout.create_cell("column_array")
    rows = ["0", "1", "4", "15", "16", "21", "22", "25", "37", "42", "43", "46", "51", "58", "60", "63"]
    array_top = array_y + len(rows) * HEIGHT
    for index, row in enumerate(rows):
        if index % 2 == 0:
            transform = pya.DTrans(array_x, array_y + index * HEIGHT)
            rail = array_y + index * HEIGHT + 0.23
        else:
            transform = pya.DTrans(pya.DTrans.M0, pya.DVector(array_x, array_y + (index + 1) * HEIGHT))
            rail = array_y + (index + 1) * HEIGHT - 0.23
        array.insert(pya.DCellInstArray(bitcell.cell_index(), transform))
        for cell in (array, top):
            label(cell, "m2", f"WL{row}", array_x + 0.60, rail)
        supply = transform * pya.DBox(-1.20, 1.18, 0.0, 1.38)
        box(array, "m2", supply.left, supply.bottom, supply.right, supply.top)
        box(array, "via2", array_x - 1.095, supply.bottom + 0.005, array_x - 0.905, supply.top - 0.005)
        if index % 2 == 0:
            supply = transform * pya.DBox(-1.70, HEIGHT - 0.10, 0.0, HEIGHT + 0.10)
            box(array, "m2", supply.left, supply.bottom, supply.right, supply.top)
            box(array, "via2", array_x - 1.595, supply.bottom + 0.005, array_x - 1.405, supply.top - 0.005)
    for net in ("VSS", "VDD"):
        x = buses[net][0]
        box(array, "m3", x - 0.10, array_y, x + 0.10, array_top)
        box(top, "m3", x - 0.10, periphery_top + 0.05, x + 0.10, array_y + 0.30)
    top.insert(pya.DCellInstArray(array.cell_index(), pya.DTrans()))
    for cell in (array, top):
        label(cell, "m4", "BL", buses["BL"][0], array_top - 1.0)
        label(cell, "m4", "BLB", buses["BLB"][0], array_top - 1.0)
        label(cell, "m3", "VSS", buses["VSS"][0], array_top - 1.0)
        label(cell, "m3", "VDD", buses["VDD"][0], array_top - 1.0)

    options = pya.SaveLayoutOptions()
    options.add_cell(array.cell_index())
    layout.write(os.path.join(os.path.dirname(output), "column_array.gds"), options)
    layout.write(output)
    print(f"column_slice: wrote {output}, {top.dbbox().width():.2f} um by {top.dbbox().height():.2f} um")


if "output" in globals():
    try:
        draw(output)
    except SystemExit:
        raise
    except Exception as error:
        fail(f"drawing stopped: {error!r}")
elif __name__ == "__main__":
    launch()
