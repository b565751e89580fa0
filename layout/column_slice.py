# ============================================================================
# column_slice.py   Column slice at the column pitch
# ============================================================================
#
# Usage: python3 layout/column_slice.py build/layout/column_slice.gds
# The script starts KLayout on itself through layout/launcher.py.

import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
SENSE_AMP = os.path.join(ROOT, "build", "layout", "sense_amp.gds")


def fail(message):
    print(f"column_slice: {message}", file=sys.stderr)
    sys.exit(1)


# ----------------------------------------------------------------------------
# Netlist of one block
# ----------------------------------------------------------------------------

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
    lines, inside, devices, ports = [], False, {}, None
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
            unit = dict(name=words[0].upper(), kind=MODELS[model], d=drain, g=gate, s=source, b=bulk,
                        w=microns(values["w"]), l=microns(values["l"]),
                        ng=int(values.get("ng", "1")), m=int(values.get("m", "1")))
            if unit["ng"] != 1 or unit["m"] != 1:
                fail(f"{name}: {words[0]} has ng or m above 1, and every device here is one finger")
            devices[unit["name"]] = unit
    if ports is None:
        fail(f"{path} holds no subcircuit {name}")
    return ports, devices


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The frame is 5.0 um wide, two column pitches. Its column's cells sit at
# x = 1.25 to 3.75, so BL (x = 1.5) and BLB (x = 3.5) are symmetric about
# x = 2.5, and the neighbouring slots are its mirror images about x = 0 and
# x = 5. Only supply and cross-array nets reach the frame edges.
#
# Each row is a list of devices as (name, x of the activ's left edge, net of
# the left column). Devices that follow each other with no gap share the
# column between them. Gate contacts stand on the side of the row named in
# the table and the source and drain pads on the other, except the pads of
# the nets named after the list, which turn to the gates' side. A gate on a
# net named after those joins its own row's column of that net in Metal1, or
# in Metal2 where the net is marked :m2, and takes no track. Neighbouring
# pads of one net meet in Metal1 and leave on one stub. A long device may
# stand upright, its ends on Metal1 pads and its gate contact beside it.
# Every pin rises or falls on Metal2 to its net's Metal3 track in the channel
# on its side, and a net in several channels climbs between them on its own
# riser. Rows are stacked so that the nets of each device group stay within
# a few rows, and the bit lines reach only the top rows.

WIDTH = 5.0
PITCH = 0.42                # Metal3 track pitch
IMPLANT_MARGIN = 0.155      # half of pSD.b: an implant nearer a frame edge is carried to it

DRIVER_ROWS = [
    # VDD latch, NMOS then PMOS
    ("nmos", "below", [("XMDEN", 0.25, "D"), ("XMDGN", 0.76, "dg"), ("XMDKN", 1.27, "dq"), ("XMDKC", 1.84, "dkn"),
                       ("XMWRN", 2.41, "VSS"), ("ptap", 3.54, "VSS")]),
    ("pmos", "above", [("XMDEP", 0.25, "D"), ("XMDGP", 1.27, "dg"), ("XMDKP", 2.29, "dq"), ("XMDKD", 2.86, "dkp"),
                       ("XMWRP", 3.43, "VDD"), ("ntap", 4.45, "VDD")]),
    # data inverter and clamp select
    ("nmos", "below", [("XMCC", 0.15, "VSS"), ("XMCD", 0.72, "clamp_bl"), ("XMDIN", 1.29, "VSS"), ("ptap", 2.42, "VSS"),
                       ("XMCH", 3.05, "VSS"), ("XMCG", 3.62, "clamp_blb")]),
    ("pmos", "above", [("XMDIP", 0.15, "dqb"), ("XMCB", 0.66, "VDD"), ("XMCA", 1.23, "cb1"), ("ntap", 2.35, "VDD"),
                       ("XMCF", 2.94, "VDD"), ("XMCE", 3.51, "cb2")]),
    # pre-lift and the shifter's pull-downs
    ("nmosHV", "below", [("XMQB", 0.18, "VDD"), ("XMLB", 1.52, "ls"), ("XMLA", 2.35, "VSS"),
                         ("XMQA", 3.69, "lsb")]),
    # data shifter on VDDH, its well taps above the supply columns so that the
    # row sits low over the pull-downs, and its cross-coupled gates joined to
    # the outputs inside the row, lsb in Metal1 over ls in Metal2
    ("pmosHV", "above", [("XMSB", 0.32, "VDDH"), ("XMPB", 1.30, "nlb"), ("XMPA", 2.62, "lsb"),
                         ("XMSA", 3.40, "nla"), ("ntap", 0.12, "VDDH", 0.80), ("ntap", 4.52, "VDDH", 0.80)],
     (), ("lsb", "ls:m2")),
    # charging and emptying of the isolation nodes, whose shared columns
    # stand under the gates of the switches
    ("nmosHV", "below", [("XM2A", 0.69, "ls"), ("XMRA", 1.52, "iso_bl"), ("XMRB", 2.35, "VSS"),
                         ("XM2B", 3.18, "iso_blb")], ("ls", "lsb")),
    # switches from PHI1 to the bit lines, with the bleeders stood upright
    # beside them, each bottom end level with its switch's gate contact
    ("nmosHV", "below", [("XBA1", 0.31, "iso_bl", "upright"), ("XM3A", 1.105, "PHI1"), ("XM3B", 2.765, "BLB"),
                         ("XBB1", 4.39, "iso_blb", "upright")]),
    # clamps
    ("nmos", "above", [("XM4A", 1.425, "VSS"), ("XM4B", 2.765, "BLB")]),
    # bleeder diodes, standing along the bit lines
    ("diode", "", [("XBA3", 0.40, "VSS"), ("XBA2", 1.40, "nba1"), ("XBB2", 3.30, "nbb1"), ("XBB3", 4.30, "VSS")]),
]

PRECHARGE_ROWS = [
    ("pmos", "below", [("ntap", 0.18, "VDD"), ("XMP1", 0.84, "VDD"), ("XMEQ", 2.095, "BL"), ("XMP2", 3.35, "BLB"),
                       ("ntap", 4.46, "VDD")]),
]

# Metal3 tracks of each channel, bottom up. Channel k lies below row k, and
# the last lies above the top row. A net marked * runs the full width of the
# frame, so it abuts in the neighbouring slot. Nets joined by / share one
# track end to end, and - leaves a track empty between two nets that swing
# apart or beside the shifter outputs. dqb and the clamp nodes also keep an
# empty track from most of their neighbours, because VDD charges them in a
# changed write at about 1.5 fJ a fF. A net marked @ takes no track and
# meets in Metal1, which keeps each isolation node to its shared column, its
# switch's gate and its bleeder. A stub that rises to a track must stay below
# every stub that falls beside it, which sets the order of the tracks.
DRIVER_CHANNELS = [
    ["PHI2B*", "-", "PHI2*", "WR*", "dqb"],
    ["VSS*", "D/dq", "dg/wrb", "VDD*"],
    ["PHI2B/PHI2", "WR", "dqb", "-", "wrb", "dq", "WQB"],
    ["VSS*", "-", "dqb", "clamp_bl/clamp_blb", "-", "VDD*"],
    ["WQB*", "-", "dqb", "-", "dq"],
    ["VSS*", "VDD*", "VDDH*", "-", "ls/lsb"],
    ["dqb/dq", "-", "ls/lsb", "WQB", "WS*"],
    ["VSS*", "VDD*", "iso_bl@", "iso_blb@"],
    ["nba1/nbb1", "PHI1*", "BL/BLB", "VSS*"],
    ["clamp_bl/clamp_blb", "-", "nba1/nbb1", "VSS*"],
    ["nba2/nbb2"],
]

PRECHARGE_CHANNELS = [
    ["PCB*"],
    ["BL/BLB", "VDD*"],
]

# Risers, x and metal of each net that climbs between channels. Risers on
# Metal5 pass over the Metal4 ones and land on a Metal4 pad. Each latch node
# climbs beside the clamp node that swings with it (dqb by clamp_bl, dq by
# clamp_blb), so no Metal5 riser runs next to one that swings the other way
# in a write. The supplies climb 0.21 um inside the frame edges, so that
# their vias keep clear of the mirrored neighbour's. The bit lines' risers
# are drawn by the top cell.
DRIVER_RISERS = {"VSS": (0.21, "m4"), "VDD": (4.79, "m4"),
                 "D": (0.64, "m4"), "PHI2B": (1.41, "m4"), "PHI2": (2.75, "m4"), "WR": (3.59, "m4"),
                 "wrb": (4.36, "m5"), "dq": (3.17, "m5"), "dqb": (1.95, "m5"), "WQB": (2.50, "m4"),
                 "clamp_bl": (1.06, "m5"), "clamp_blb": (4.01, "m5"), "ls": (1.20, "m4"), "lsb": (3.80, "m4"),
                 "nba1": (0.64, "m4"), "nbb1": (4.43, "m4"), "BL": (1.50, "m4"), "BLB": (3.50, "m4")}

# Heights kept free between rows whose wells and oxide need room, um
CHANNEL_FLOOR = {("pmos", "nmos"): 1.30, ("nmos", "pmos"): 1.30, ("pmos", "nmosHV"): 2.20,
                 ("nmosHV", "pmosHV"): 2.20, ("pmosHV", "nmosHV"): 2.20, ("nmosHV", "nmos"): 1.60,
                 ("nmos", "diode"): 1.00}


# ----------------------------------------------------------------------------
# Drawing inside KLayout
# ----------------------------------------------------------------------------

def draw(output):
    import pya

    library, layout = launcher.kit_layout("column_slice")

    layers = {name: layout.layer(number, purpose) for name, (number, purpose) in dict(
        activ=(1, 0), poly=(5, 0), cont=(6, 0), psd=(14, 0), nwell=(31, 0), tgo=(44, 0),
        m1=(8, 0), via1=(19, 0), m2=(10, 0), via2=(29, 0), m3=(30, 0), via3=(49, 0), m4=(50, 0),
        via4=(66, 0), m5=(67, 0),
        m1_label=(8, 25), m2_label=(10, 25), m3_label=(30, 25), m4_label=(50, 25)).items()}

    def box(cell, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (round(value * 200) / 200 for value in (x0, y0, x1, y1))
        cell.shapes(layers[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(cell, layer, text, x, y):
        cell.shapes(layers[layer + "_label"]).insert(pya.DText(text, pya.DTrans(x, y)))

    # ------------------------------------------------------------------------
    # PCell variants
    # ------------------------------------------------------------------------

    variants = {}

    def variant(kind, w, l):
        key = (kind, round(w, 3), round(l, 3))
        if key not in variants:
            parameters = {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": "1"}
            index = layout.add_pcell_variant(library, library.layout().pcell_id(kind), parameters)
            cell = layout.cell(index)
            contacts = [shape.bbox() for shape in cell.shapes(layout.layer(6, 0)).each()]
            columns = sorted({round(box.center().x * layout.dbu, 3) for box in contacts})
            poly = list({shape.bbox() for shape in cell.shapes(layout.layer(5, 0)).each()})
            active = pya.Box()
            for shape in cell.shapes(layout.layer(1, 0)).each():
                active += shape.bbox()
            implant = pya.Box()
            for shape in cell.shapes(layout.layer(14, 0)).each():
                implant += shape.bbox()
            if len(columns) != 2 or len(poly) != 1:
                fail(f"the PCell {kind} w={w} l={l} drew {len(columns)} contact columns and {len(poly)} gates")
            variants[key] = dict(index=index, columns=columns,
                                 low=min(box.center().y for box in contacts) * layout.dbu,
                                 gate=(poly[0].left * layout.dbu, poly[0].right * layout.dbu),
                                 width=active.width() * layout.dbu, height=active.height() * layout.dbu,
                                 implant=None if implant.empty() else tuple(
                                     value * layout.dbu for value in (implant.left, implant.bottom,
                                                                      implant.right, implant.top)))
        return variants[key]

    # ------------------------------------------------------------------------
    # Pads and wires
    # ------------------------------------------------------------------------

    def horizontal(cell, layer, y, x0, x1):
        low, high = min(x0, x1) - 0.145, max(x0, x1) + 0.145
        if high - low < 0.75:
            middle = (low + high) / 2
            low, high = middle - 0.375, middle + 0.375
        box(cell, layer, low, y - 0.10, high, y + 0.10)

    def gate_pad(cell, gx, half, edge, side):
        """Poly pad, contact and Metal1 beyond the activ's edge on side; returns the via y."""
        sign = -1 if side == "below" else 1
        near, far = edge + sign * 0.07, edge + sign * 0.60
        box(cell, "poly", gx - half, near, gx + half, far)
        box(cell, "cont", gx - 0.08, edge + sign * 0.36, gx + 0.08, edge + sign * 0.52)
        box(cell, "m1", gx - 0.13, edge + sign * 0.26, gx + 0.13, edge + sign * 0.62)
        return edge + sign * 0.44

    # ------------------------------------------------------------------------
    # Rows of devices
    # ------------------------------------------------------------------------

    def tap(cell, kind, x, yc):
        """Substrate or well tap, 0.36 um square with one contact; returns its pad."""
        box(cell, "activ", x, yc - 0.18, x + 0.36, yc + 0.18)
        box(cell, "cont", x + 0.10, yc - 0.08, x + 0.26, yc + 0.08)
        if kind == "ptap":
            box(cell, "psd", x - 0.075, yc - 0.255, x + 0.435, yc + 0.255)
        box(cell, "m1", x + 0.025, yc - 0.15, x + 0.335, yc + 0.15)
        return x + 0.18

    def row_pins(row, devices, cell=None, yc=0.0):
        """Pins of one row as (net, x, y, kind), kind 'gate', 'pad', 'tap', or 'low' and 'high' for
        the ends of an upright device, and the row's extent in y about its contact line yc. Draws
        the row into cell if one is given."""
        kind, side, entries = row[:3]
        turned = row[3] if len(row) > 3 else ()
        pins, columns, bottom, top = [], {}, -0.18, 0.18
        for entry in entries:
            name, x, left = entry[:3]
            standing = "upright" in entry[3:]
            if name in ("ptap", "ntap"):
                ty = yc + (entry[3] if len(entry) > 3 else 0.0)
                bottom, top = min(bottom, ty - yc - 0.18), max(top, ty - yc + 0.18)
                px = tap(cell, name, x, ty) if cell is not None else x + 0.18
                pins.append((left, px, ty, "tap"))
                continue
            unit = devices.get(name)
            if unit is None:
                fail(f"the layout places {name}, which the schematic does not hold")
            unit["placed"] = True
            expected = "nmos" if kind == "diode" else kind
            if unit["kind"] != expected:
                fail(f"{name} is {unit['kind']} and does not fit its {kind} row")
            if left not in (unit["s"], unit["d"]):
                fail(f"{name} has no terminal on {left}")
            right = unit["d"] if left == unit["s"] else unit["s"]
            shape = variant(unit["kind"], unit["w"], unit["l"])
            if kind == "diode" or standing:
                # Beside other devices an upright one's bottom end sits level with their gate contacts.
                y0 = yc - 0.15 if kind == "diode" else yc - 0.74
                if kind != "diode" and side != "below":
                    fail(f"{name} stands upright in a row with its gates above, which is not drawn")
                pins += upright(cell, unit, shape, x, y0, left, right)
                bottom, top = min(bottom, y0 - yc), max(top, y0 + shape["width"] - yc)
                continue
            y0 = yc - shape["low"]
            bottom, top = min(bottom, y0 - yc), max(top, y0 + shape["height"] - yc)
            if cell is not None:
                cell.insert(pya.CellInstArray(shape["index"], pya.Trans(pya.Point(round(x * 1000), round(y0 * 1000)))))
            for column, net in zip(shape["columns"], (left, right)):
                cx = round(x + column, 3)
                if cx in columns:
                    if columns[cx] != net:
                        fail(f"{name} shares a column on {net} with a device on {columns[cx]}")
                    continue
                columns[cx] = net
                pad_y = y0 + shape["height"] - 0.15 if side == "below" else y0 + 0.15
                if cell is not None:
                    box(cell, "m1", cx - 0.155, pad_y - 0.15, cx + 0.155, pad_y + 0.15)
                pins.append((net, cx, pad_y, "turned" if net in turned else "pad"))
            gx = x + sum(shape["gate"]) / 2
            length = shape["gate"][1] - shape["gate"][0]
            half = 0.15 if length > 0.6 else max(0.15, length / 2)
            edge = y0 if side == "below" else y0 + shape["height"]
            if cell is not None:
                gy = gate_pad(cell, gx, half, edge, side)
            else:
                gy = edge + (-0.44 if side == "below" else 0.44)
            pins.append((unit["g"], gx, gy, "gate"))
        # gates joined to their own net's column
        for link in (row[4] if len(row) > 4 else ()):
            net, metal = (link.split(":") + ["m1"])[:2]
            gates = [pin for pin in pins if pin[0] == net and pin[3] == "gate"]
            pads = [pin for pin in pins if pin[0] == net and pin[3] in ("pad", "turned")]
            if not gates or not pads:
                fail(f"the row link on {net} finds no gate or no column of it")
            for gate in gates:
                column = min(pads, key=lambda pin: abs(pin[1] - gate[1]))
                half, cap = (0.08, 0.08) if metal == "m1" else (0.10, 0.145)
                if cell is not None:
                    box(cell, metal, min(gate[1] - cap, column[1] - half), gate[2] - half,
                        max(gate[1] + cap, column[1] + half), gate[2] + half)
                    box(cell, metal, column[1] - half, min(gate[2], column[2]), column[1] + half,
                        max(gate[2], column[2]))
                    if metal == "m2":
                        box(cell, "via1", gate[1] - 0.095, gate[2] - 0.095, gate[1] + 0.095, gate[2] + 0.095)
                pins.remove(gate)
        # pads of one net side by side
        if kind != "diode" and not any("upright" in entry[3:] for entry in entries):
            pads = sorted((pin for pin in pins if pin[3] in ("pad", "turned", "tap")), key=lambda pin: pin[1])
            for first, second in zip(pads, pads[1:]):
                if (first[0] == second[0] and first[3] == second[3] != "tap" and second[1] - first[1] < 0.80
                        and abs(second[2] - first[2]) < 0.10 and first in pins):
                    if cell is not None:
                        box(cell, "m1", first[1], max(first[2], second[2]) - 0.15, second[1],
                            min(first[2], second[2]) + 0.15)
                    pins.remove(second)
        if kind != "diode":
            if side == "below":
                bottom = min(bottom, bottom - 0.62)
            else:
                top = top + 0.62
        return pins, bottom, top

    def upright(cell, unit, shape, x, y0, low, high):
        """A long device stood upright with its bottom end on net low at y0, and its gate pad to the
        inside of the frame. A gate on the net of an end is joined to it in Metal1. Returns its pins:
        the two ends, and the gate unless it is joined."""
        length = shape["width"]
        cx = x + 0.15
        if cell is not None:
            transform = pya.Trans(pya.Trans.R90, pya.Point(round((x + 0.30) * 1000), round(y0 * 1000)))
            cell.insert(pya.CellInstArray(shape["index"], transform))
        inward = 1 if cx < WIDTH / 2 else -1
        ends = {low: y0 + 0.15, high: y0 + length - 0.15}
        gy = y0 + length / 2
        # a thick-oxide gate keeps its contact further from the activ
        clear = 0.10 if unit["kind"].endswith("HV") else 0.07
        near = x + 0.30 + clear if inward > 0 else x - clear
        far = near + inward * 0.30
        px = (near + far) / 2
        if cell is not None:
            for ey in ends.values():
                box(cell, "m1", cx - 0.155, ey - 0.15, cx + 0.155, ey + 0.15)
            box(cell, "poly", near - inward * clear, gy - 0.15, far, gy + 0.15)
            box(cell, "cont", px - 0.08, gy - 0.08, px + 0.08, gy + 0.08)
            box(cell, "m1", px - 0.13, gy - 0.18, px + 0.13, gy + 0.18)
            if unit["g"] in ends:
                ey = ends[unit["g"]]
                box(cell, "m1", px - 0.08, min(gy, ey), px + 0.08, max(gy, ey))
                box(cell, "m1", min(px, cx) - 0.08, ey - 0.15, max(px, cx) + 0.08, ey + 0.15)
        pins = [(low, cx, ends[low], "low"), (high, cx, ends[high], "high")]
        if unit["g"] not in ends:
            pins.append((unit["g"], px, gy, "gate"))
        return pins

    # ------------------------------------------------------------------------
    # Block: rows, channels, tracks and risers
    # ------------------------------------------------------------------------

    def block(name, rows, channels, risers, devices, ports):
        if len(channels) != len(rows) + 1:
            fail(f"{name}: {len(rows)} rows need {len(rows) + 1} channels")
        cell = layout.create_cell(name)
        tables, joins, counts = [], [], []
        for listed in channels:
            tracks = [word for word in listed if not word.endswith("@")]
            table = {net: (order, word.endswith("*"))
                     for order, word in enumerate(tracks) if word != "-"
                     for net in word.rstrip("*").split("/")}
            tables.append(table)
            counts.append(len(tracks))
            joins.append({word[:-1] for word in listed if word.endswith("@")})

        # extents first, then rows and channels bottom up
        extents = [row_pins(row, dict((k, dict(v)) for k, v in devices.items()))[1:] for row in rows]
        y, lines, bases = 0.0, [], []
        for index, row in enumerate(rows):
            count = counts[index]
            height = PITCH * count + 0.30
            if index:
                key = (rows[index - 1][0], row[0])
                height = max(height, CHANNEL_FLOOR.get(key, 0.0))
            start = y
            lines.append([start + 0.35 + PITCH * k for k in range(count)])
            y = start + height - extents[index][0]
            bases.append(y)
            y += extents[index][1]
        start = y
        count = counts[-1]
        lines.append([start + 0.35 + PITCH * k for k in range(count)])
        height = start + PITCH * count + 0.10

        # devices, then each pin to its track
        spans, reach, joined, stubs, landings = {}, {}, {}, [], {}
        for index, row in enumerate(rows):
            pins, _, _ = row_pins(row, devices, cell, bases[index])
            kind, side = row[:2]
            for net, px, py, what in pins:
                if what in ("low", "high"):
                    channel = index if what == "low" else index + 1
                elif kind == "diode":
                    channel = index + 1
                elif (what in ("gate", "turned")) == (side == "below"):
                    channel = index
                else:
                    channel = index + 1
                if net in joins[channel]:
                    joined.setdefault((channel, net), []).append((px, py))
                    continue
                if net not in tables[channel]:
                    if sum(1 for n, *_ in pins if n == net) > 1 or net in ports:
                        fail(f"{name}: {net} has no track in channel {channel}")
                    if not any(net in table for table in tables):
                        continue
                    fail(f"{name}: {net} has no track in channel {channel}")
                order = tables[channel][net][0]
                stubs.append((channel, net, px, py, lines[channel][order], order))

        # A landing takes its end cap across the stub where a stub from the other
        # side comes close by on the next track or on the same net, so that the
        # two keep apart or meet flat, and along it otherwise, which keeps it
        # clear of the stubs that pass beside it.
        for channel, net, px, py, ty, order in stubs:
            sign = 1 if ty > py else -1
            facing = any(other[0] == channel and abs(other[2] - px) < 0.45 and (other[4] > other[3]) != (ty > py)
                         and (abs(other[5] - order) == 1 or other[1] == net) for other in stubs)
            box(cell, "via1", px - 0.095, py - 0.095, px + 0.095, py + 0.095)
            back = max(0.145, 0.144 / 0.20 - abs(ty - py) - 0.05)
            box(cell, "m2", px - 0.10, py - sign * back, px + 0.10, ty + (0.0 if facing else sign * 0.145))
            box(cell, "m2", px - (0.145 if facing else 0.10), ty - 0.10, px + (0.145 if facing else 0.10), ty + 0.10)
            # a second pin of the net right beside the first lands through the first one's via
            landings.setdefault((channel, net), []).append(px)
            if any(abs(px - other) < 0.20 for other in spans.get((channel, net), [])):
                continue
            box(cell, "via2", px - 0.095, ty - 0.095, px + 0.095, ty + 0.095)
            spans.setdefault((channel, net), []).append(px)

        # A net marked @ in a channel takes no track: its pins there meet on one
        # Metal1 line level with the highest of them.
        for (channel, net), ends in joined.items():
            level = max(py for _, py in ends)
            for px, py in ends:
                box(cell, "m1", px - 0.08, py, px + 0.08, level)
            box(cell, "m1", min(px for px, _ in ends) - 0.08, level - 0.08, max(px for px, _ in ends) + 0.08,
                level + 0.08)

        # tracks, and risers where a net sits in several channels
        for channel, table in enumerate(tables):
            for net, (order, full) in table.items():
                ty = lines[channel][order]
                xs = list(spans.get((channel, net), []))
                # landings of one net too close for the Metal2 space are joined
                near = sorted(landings.get((channel, net), []))
                for a, b in zip(near, near[1:]):
                    if 0.0 < b - a < 0.50:
                        box(cell, "m2", a, ty - 0.10, b, ty + 0.10)
                if net in risers:
                    x, metal = risers[net]
                    xs.append(x)
                    box(cell, "via3", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
                    if metal == "m5":
                        box(cell, "m4", x - 0.10, ty - 0.375, x + 0.10, ty + 0.375)
                        box(cell, "via4", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
                    reach.setdefault(net, []).append(ty)
                if full:
                    box(cell, "m3", -0.05, ty - 0.10, WIDTH + 0.05, ty + 0.10)
                elif xs:
                    horizontal(cell, "m3", ty, min(xs), max(xs))
                else:
                    fail(f"{name}: {net} has a track in channel {channel} and nothing on it")
        for net, ys in reach.items():
            if len(ys) > 1:
                x, metal = risers[net]
                box(cell, metal, x - 0.10, min(ys) - 0.145, x + 0.10, max(ys) + 0.145)

        # Wells, and one thick-oxide marker over each run of thick-oxide rows. Both
        # cross the frame edges, where they merge with the mirrored neighbour's.
        thick = []
        for index, row in enumerate(rows):
            kind = row[0]
            low, high = bases[index] + extents[index][0], bases[index] + extents[index][1]
            placed = [entry for entry in row[2] if entry[0] not in ("ptap", "ntap")]
            shapes = [variant(devices[entry[0]]["kind"], devices[entry[0]]["w"], devices[entry[0]]["l"])
                      for entry in placed]
            if kind == "pmos":
                box(cell, "nwell", -0.31, low - 0.31, WIDTH + 0.31, high + 0.31)
                # one implant over the devices of a row with no tap between them
                taps = [entry[1] for entry in row[2] if entry[0] == "ntap"]
                first = min(entry[1] for entry in placed)
                last = max(entry[1] + shape["width"] for entry, shape in zip(placed, shapes))
                # an implant that comes near a frame edge meets the mirrored neighbour's there
                if not any(first < x < last for x in taps):
                    left = first - 0.18 if first - 0.18 >= IMPLANT_MARGIN else 0.0
                    right = last + 0.18 if last + 0.18 <= WIDTH - IMPLANT_MARGIN else WIDTH
                    box(cell, "psd", left, low - 0.45, right, high + 0.45)
            if kind == "pmosHV":
                box(cell, "nwell", -0.62, low - 0.62, WIDTH + 0.62, high + 0.62)
                # a device's own implant that ends near a frame edge is carried to
                # it, where it meets the mirrored neighbour's
                for entry, shape in zip(placed, shapes):
                    if shape["implant"] is None:
                        continue
                    y0 = bases[index] - shape["low"]
                    left, bottom, right, top = shape["implant"]
                    if WIDTH - IMPLANT_MARGIN < entry[1] + right < WIDTH:
                        box(cell, "psd", entry[1] + right - 0.01, y0 + bottom, WIDTH, y0 + top)
                    if 0.0 < entry[1] + left < IMPLANT_MARGIN:
                        box(cell, "psd", 0.0, y0 + bottom, entry[1] + left + 0.01, y0 + top)
            if kind in ("nmosHV", "pmosHV"):
                if thick and thick[-1][1] == index - 1:
                    thick[-1] = (thick[-1][0], index, thick[-1][2], high + 0.62)
                else:
                    thick.append((index, index, low - 0.62, high + 0.62))
        for _, _, low, high in thick:
            box(cell, "tgo", -0.62, low, WIDTH + 0.62, high)
        return cell, height, lines, tables

    # ------------------------------------------------------------------------
    # Bitcell, 2.5 um by 3.0 um
    # ------------------------------------------------------------------------
    # Word line at the bottom edge, shared ntap and VDD at the top edge, so
    # the column mirrors every other cell. Q is the left inverter's output.

    CELL_WIDTH, HEIGHT = 2.50, 3.00
    bitcell = layout.create_cell("bitcell")

    def half(mirror):
        def X(value):
            return CELL_WIDTH - value if mirror else value

        def rect(layer, x0, y0, x1, y1):
            box(bitcell, layer, X(x0), y0, X(x1), y1)

        def place(kind, w, l, x, y):
            shape = variant(kind, w, l)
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
    box(bitcell, "m2", 0.0, 0.105, CELL_WIDTH, 0.355)

    # substrate tap between the pull-downs and the VSS rail
    box(bitcell, "activ", 1.10, 1.06, 1.40, 1.48)
    box(bitcell, "psd", 1.04, 0.93, 1.46, 1.53)
    box(bitcell, "cont", 1.17, 1.19, 1.33, 1.35)
    box(bitcell, "m1", 1.12, 1.06, 1.38, 1.425)
    box(bitcell, "via1", 1.155, 1.185, 1.345, 1.375)
    box(bitcell, "m2", 0.0, 1.18, CELL_WIDTH, 1.38)

    # one implant over both pull-ups
    box(bitcell, "psd", -0.11, 2.015, CELL_WIDTH + 0.11, 2.765)

    # well tap on the top edge, shared with the mirrored neighbour
    box(bitcell, "nwell", -0.29, 1.93, CELL_WIDTH + 0.29, HEIGHT)
    box(bitcell, "activ", 0.0, HEIGHT - 0.15, CELL_WIDTH, HEIGHT)
    for cx in (0.22, 0.72, 1.25, 1.78, 2.28):
        box(bitcell, "cont", cx - 0.08, HEIGHT - 0.08, cx + 0.08, HEIGHT + 0.08)
    box(bitcell, "m1", 0.0, HEIGHT - 0.13, CELL_WIDTH, HEIGHT)
    box(bitcell, "via1", 1.455, HEIGHT - 0.095, 1.645, HEIGHT + 0.095)
    box(bitcell, "m2", 0.0, HEIGHT - 0.10, CELL_WIDTH, HEIGHT + 0.10)

    # ------------------------------------------------------------------------
    # Periphery blocks
    # ------------------------------------------------------------------------

    ports, devices = read_block("bl_driver")
    for unit in devices.values():
        if "VDDH" in (unit["d"], unit["s"], unit["b"]) and unit["kind"] not in ("nmosHV", "pmosHV"):
            fail(f"bl_driver: {unit['name']} is a thin-oxide device on VDDH")
    driver, driver_height, driver_lines, driver_tables = block("bl_driver", DRIVER_ROWS, DRIVER_CHANNELS,
                                                               DRIVER_RISERS, devices, ports)
    missing = sorted(name for name, unit in devices.items() if not unit.get("placed"))
    if missing:
        fail(f"bl_driver: no row places {' '.join(missing)}")

    ports, devices = read_block("precharge")
    precharge, precharge_height, precharge_lines, precharge_tables = block(
        "precharge", PRECHARGE_ROWS, PRECHARGE_CHANNELS, {}, devices, ports)
    missing = sorted(name for name, unit in devices.items() if not unit.get("placed"))
    if missing:
        fail(f"precharge: no row places {' '.join(missing)}")

    # ------------------------------------------------------------------------
    # Top cell: driver, precharge, sense amplifier, then 16 cells
    # ------------------------------------------------------------------------

    def stack(cell, x, y, half_x, half_y=None):
        """Vias from Metal1 to Metal4 at (x, y), with landings that meet the area rule."""
        half_y = half_x if half_y is None else half_y
        for step in (1, 2, 3):
            box(cell, f"via{step}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in ("m2", "m3", "m4"):
            box(cell, metal, x - half_x, y - half_y, x + half_x, y + half_y)

    def track_y(lines, tables, channel, net, base):
        return base + lines[channel][tables[channel][net][0]]

    top = layout.create_cell("column_slice")
    top.insert(pya.DCellInstArray(driver.cell_index(), pya.DTrans(0, 0)))
    precharge_y = driver_height
    top.insert(pya.DCellInstArray(precharge.cell_index(), pya.DTrans(0, precharge_y)))
    sense_y = precharge_y + precharge_height + 0.70

    # The sense amplifier is its own cell. Its pins are found from its labels,
    # each as (metal, x, y) in the slice, and its bit lines meet the slice's.
    if not os.path.exists(SENSE_AMP):
        fail(f"no sense amplifier {SENSE_AMP}; make draws it from layout/sense_amp.py first")
    source = pya.Layout()
    source.read(SENSE_AMP)
    if not source.has_cell("sense_amp"):
        fail(f"{SENSE_AMP} holds no cell sense_amp")
    sense = layout.create_cell("sense_amp")
    sense.copy_tree(source.cell("sense_amp"))
    frame = sense.dbbox()
    if abs(frame.left) > 1e-6 or abs(frame.right - WIDTH) > 1e-6:
        fail(f"{SENSE_AMP}: the sense amplifier spans x = {frame.left} to {frame.right}, not the 5.0 um frame")
    top.insert(pya.DCellInstArray(sense.cell_index(), pya.DTrans(0, sense_y - frame.bottom)))
    sense_top = sense_y + frame.height()
    sense_pins = {}
    metals = {(number, 25): f"m{level}" for level, number in ((1, 8), (2, 10), (3, 30), (4, 50))}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = sense.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and (info.layer, info.datatype) in metals:
                point = shapes.dtrans() * shape.dtext.trans.disp
                sense_pins.setdefault(shape.text.string, []).append(
                    (metals[(info.layer, info.datatype)], point.x, point.y - frame.bottom + sense_y))
            shapes.next()
    for net in ("BL", "BLB", "SAE", "Q", "VDD", "VSS"):
        if net not in sense_pins:
            fail(f"{SENSE_AMP}: the sense amplifier has no label {net} on metal")
    for net, x in (("BL", 1.5), ("BLB", 3.5)):
        if not any(metal == "m4" and abs(px - x) < 1e-6 for metal, px, _ in sense_pins[net]):
            fail(f"{SENSE_AMP}: {net} does not pass at x = {x} on Metal4")
    array_y = sense_top + 0.60

    def highest(tables, net):
        return max(k for k, table in enumerate(tables) if net in table)

    # bit lines from the switches' channel up to the cells
    for net, x in (("BL", 1.5), ("BLB", 3.5)):
        low = track_y(driver_lines, driver_tables, highest(driver_tables, net), net, 0.0)
        pre = track_y(precharge_lines, precharge_tables, 1, net, precharge_y)
        box(top, "m4", x - 0.10, low - 0.145, x + 0.10, sense_y)
        box(top, "m4", x - 0.10, sense_top, x + 0.10, array_y + 0.30)
        for y in (low, pre):
            box(top, "via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # supplies up the frame edges to the cells' rails
    edges = {"VSS": DRIVER_RISERS["VSS"][0], "VDD": DRIVER_RISERS["VDD"][0]}
    vss_low = track_y(driver_lines, driver_tables, highest(driver_tables, "VSS"), "VSS", 0.0)
    vdd_low = track_y(driver_lines, driver_tables, highest(driver_tables, "VDD"), "VDD", 0.0)
    vdd_pre = track_y(precharge_lines, precharge_tables, 1, "VDD", precharge_y)

    # The Metal5 supply lines lie on the frame edges and merge with the
    # neighbour's. Their vias stand inside, clear of the neighbour's vias.
    lines_x = {"VSS": 0.0, "VDD": WIDTH}

    def drop(net, y, via3=False, pad=True):
        """The Metal5 line of net onto a Metal4 pad at its edge riser's x and height y, and on to
        Metal3 if asked."""
        x = edges[net]
        box(top, "via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(top, "m5", min(x - 0.10, lines_x[net]), y - 0.20, max(x + 0.10, lines_x[net]), y + 0.20)
        if pad:
            box(top, "m4", x - 0.10, y - 0.375, x + 0.10, y + 0.375)
        if via3:
            box(top, "via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    drop("VSS", vss_low)
    drop("VDD", vdd_low)
    drop("VDD", vdd_pre, True)

    # The 16 cells and their rails form a cell of their own, so that signoff
    # extracts their load apart for the column load of the other 48 cells.
    array_x = 1.25
    buses = {"VSS": (0.0, 0.20), "VDD": (WIDTH - 0.20, WIDTH)}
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
        rails = [("VSS", (transform * pya.DPoint(0.0, 1.28)).y, array_x)]
        if index % 2 == 0:
            rails.append(("VDD", (transform * pya.DPoint(0.0, HEIGHT)).y, array_x + CELL_WIDTH))
        for net, centre, end in rails:
            x, (left, right) = edges[net], buses[net]
            box(array, "m2", min(left, end), centre - 0.10, max(right, end), centre + 0.10)
            box(array, "m2", x - 0.10, centre - 0.15, x + 0.10, centre + 0.15)
            box(array, "via2", x - 0.095, centre - 0.095, x + 0.095, centre + 0.095)
            box(array, "m3", min(x - 0.10, left), centre - 0.15, max(x + 0.10, right), centre + 0.15)

    # The cells' supplies run on Metal3, a layer below the bit lines, on the
    # frame edges, so that they add the least to the bit lines' capacitance.
    # VDD drops to its bus under the first cell, and VSS meets its bus from
    # the strip over the sense amplifier.
    for net, (left, right) in buses.items():
        box(array, "m3", left, array_y, right, array_top)
    box(top, "m3", WIDTH - 0.31, array_y - 0.35, WIDTH, array_y + 0.40)
    drop("VDD", array_y - 0.10, True)

    # The supplies climb past the sense amplifier on Metal5 at the frame edges,
    # clear of its bit lines. VSS meets its rails at the cell's edges through
    # Metal1 strips outside the cell, and VDD drops onto its rail beside the edge.
    box(top, "m1", 0.0, sense_y - 0.44, WIDTH, sense_y)
    stack(top, edges["VSS"], sense_y - 0.22, 0.21)
    drop("VSS", sense_y - 0.22, pad=False)
    box(top, "m1", 0.0, sense_top, WIDTH, sense_top + 0.40)
    stack(top, 0.75, sense_top + 0.25, 0.21)
    box(top, "m4", 0.0, sense_top + 0.05, 0.96, sense_top + 0.45)
    drop("VSS", sense_top + 0.25, True, pad=False)
    box(top, "m3", 0.0, sense_top + 0.05, 0.31, array_y + 0.40)
    for metal, px, py in sense_pins["VDD"]:
        if metal != "m1":
            fail(f"{SENSE_AMP}: VDD is labelled on {metal}, and the slice meets it on Metal1")
        stack(top, WIDTH - 0.55, py, 0.10, 0.375)
        box(top, "m4", WIDTH - 0.65, py - 0.20, edges["VDD"] + 0.10, py + 0.20)
        drop("VDD", py, pad=False)

    # Its SAE rails are joined on Metal5 over the centre line, so that both
    # bit lines see the same coupling to SAE.
    saes = sorted(py for metal, _, py in sense_pins["SAE"] if metal == "m3")
    if len(saes) > 1:
        box(top, "m5", WIDTH / 2 - 0.10, saes[0] - 0.145, WIDTH / 2 + 0.10, saes[-1] + 0.145)
        for py in saes:
            box(top, "via3", WIDTH / 2 - 0.095, py - 0.095, WIDTH / 2 + 0.095, py + 0.095)
            box(top, "via4", WIDTH / 2 - 0.095, py - 0.095, WIDTH / 2 + 0.095, py + 0.095)
            box(top, "m4", WIDTH / 2 - 0.10, py - 0.375, WIDTH / 2 + 0.10, py + 0.375)
    box(top, "m5", lines_x["VSS"], vss_low - 0.20, lines_x["VSS"] + 0.20, array_y + 0.30)
    box(top, "m5", lines_x["VDD"] - 0.20, vdd_low - 0.20, lines_x["VDD"], array_y + 0.30)
    top.insert(pya.DCellInstArray(array.cell_index(), pya.DTrans()))
    for cell in (array, top):
        label(cell, "m4", "BL", 1.5, array_top - 1.0)
        label(cell, "m4", "BLB", 3.5, array_top - 1.0)
        label(cell, "m3", "VSS", sum(buses["VSS"]) / 2, array_top - 1.0)
        label(cell, "m3", "VDD", sum(buses["VDD"]) / 2, array_top - 1.0)

    # ports of the periphery on their tracks
    for net in ("WR", "WS", "WQB", "PHI1", "PHI2", "PHI2B", "VDDH"):
        channel = next(k for k, table in enumerate(driver_tables) if table.get(net, (0, False))[1])
        label(top, "m3", net, WIDTH - 0.30, track_y(driver_lines, driver_tables, channel, net, 0.0))
    label(top, "m3", "PCB", WIDTH - 0.30, track_y(precharge_lines, precharge_tables, 0, "PCB", precharge_y))
    for net in ("SAE", "Q"):
        metal, px, py = sense_pins[net][0]
        label(top, metal, net, px, py)
    x = DRIVER_RISERS["D"][0]
    box(top, "m4", x - 0.10, 0.0, x + 0.10, track_y(driver_lines, driver_tables, 1, "D", 0.0) + 0.145)
    label(top, "m4", "D", x, 0.30)

    options = pya.SaveLayoutOptions()
    options.add_cell(array.cell_index())
    layout.write(os.path.join(os.path.dirname(output), "column_array.gds"), options)
    layout.write(output)
    print(f"column_slice: wrote {output}, frame {WIDTH:.2f} um by {top.dbbox().height():.2f} um, "
          f"cells from y = {array_y:.2f} um")


sys.path.insert(0, HERE)
import launcher

launcher.main(globals(), draw, "column_slice")
