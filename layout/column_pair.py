# ============================================================================
# column_pair.py   Column slice beside its mirror image
# ============================================================================
#
# Usage: python3 layout/column_pair.py build/layout/column_slice.gds build/layout/column_pair.gds

import os
import sys

WIDTH = 5.0
SLOTS = ("0", "1")

# Nets that each slot keeps apart. Every other port is shared by abutment.
OWN_NETS = ("D", "Q", "BL", "BLB")


def fail(message):
    print(f"column_pair: {message}", file=sys.stderr)
    sys.exit(1)


def own(net):
    return net in OWN_NETS or (net.startswith("WL") and net[2:].isdigit())


def main(argv):
    if len(argv) != 3:
        fail("usage: python3 layout/column_pair.py SLICE.gds OUTPUT.gds")
    source, output = argv[1], argv[2]
    try:
        import klayout.db as db
    except ImportError:
        fail("the klayout Python module is missing")
    if not os.path.exists(source):
        fail(f"no column slice {source}; make layout draws it first")

    if os.path.exists(output):
        os.remove(output)

    layout = db.Layout()
    layout.read(source)
    slice_cell = layout.cell("column_slice")
    if slice_cell is None:
        fail(f"{source} holds no cell column_slice")

    # ports of the slice from the labels of its top cell
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in slice_cell.shapes(index).each():
            if shape.is_text():
                position = shape.dtext.trans.disp
                labels.append((info.layer, info.datatype, shape.text.string, position.x, position.y))
    missing = [net for net in OWN_NETS if net not in {label[2] for label in labels}]
    if missing:
        fail(f"{source}: the slice has no label {', '.join(missing)} in its top cell")

    # slot 0 as drawn, slot 1 its mirror image about x = WIDTH
    placements = (db.DTrans(), db.DTrans(db.DTrans.M90, db.DVector(2 * WIDTH, 0)))
    pair = layout.create_cell("column_pair")
    for placement in placements:
        pair.insert(db.DCellInstArray(slice_cell.cell_index(), placement))

    # Flattened, so that the labels of both slots can be renamed. Labels of
    # shared nets stand in slot 0 only, so that a track or supply that does
    # not meet its twin at the abutment shows as an open in LVS.
    pair.flatten(True)
    for index in layout.layer_indexes():
        shapes = pair.shapes(index)
        texts = [shape for shape in shapes.each() if shape.is_text()]
        for shape in texts:
            shapes.erase(shape)
    for slot, placement in zip(SLOTS, placements):
        for layer, datatype, net, x, y in labels:
            if not own(net) and slot != SLOTS[0]:
                continue
            name = f"{net}_{slot}" if own(net) else net
            point = placement * db.DPoint(x, y)
            pair.shapes(layout.layer(layer, datatype)).insert(db.DText(name, db.DTrans(point.x, point.y)))

    options = db.SaveLayoutOptions()
    options.add_cell(pair.cell_index())
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output, options)
    print(f"column_pair: wrote {output}, {pair.dbbox().width():.2f} um by {pair.dbbox().height():.2f} um")


if __name__ == "__main__":
    main(sys.argv)
