import sys

import klayout.db as db


def element_text(layout, cell_index, trans):
    return "%s@%.4f,%.4f" % (layout.cell(cell_index).name, trans.disp.x * layout.dbu, trans.disp.y * layout.dbu)


def chain_text(layout, walk, own=False):
    parts = [element_text(layout, e.cell_inst().cell_index, e.specific_trans()) for e in walk.path()]
    if own:
        parts.append(element_text(layout, walk.inst_cell().cell_index(), walk.inst_trans()))
    return "/".join(parts) if parts else "-"


def box_text(box, layout):
    b = box.to_dtype(layout.dbu)
    return "%.4f %.4f %.4f %.4f" % (b.left, b.bottom, b.right, b.top)


# python3 leaves.py GDS TOP KIND ...
#
# The placed cells of a macro's layout; prints, boxes in um:
#   top X0 Y0 X1 Y1                  TOP's bounding box
#   cell NAME CHAIN X0 Y0 X1 Y1      each instance one and two levels under TOP
#                                    of a cell of 1 um2 or more (the contact
#                                    and via cells are smaller)
#   leaf KIND CHAIN X0 Y0 X1 Y1      each placed instance of each KIND under TOP
#   kinds FOUND MISSING              MISSING: the kinds with no cell in the layout
#   end CELLS LEAVES                 the counts of the cell and leaf lines
# CHAIN: the instances from TOP's child down to the leaf's parent (for a
# cell line, down to the cell itself), each NAME@X,Y (its cell and its
# displacement in its parent, um) joined by '/', or '-' for a leaf placed
# in TOP itself. Arrays are taken member by member; a box is the cell's
# bounding box moved by the instance's whole transformation.
def main(argv):
    if len(argv) < 4:
        sys.stderr.write("usage: leaves.py GDS TOP KIND ...\n")
        return 2
    path, top_name, kinds = argv[1], argv[2], argv[3:]
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(top_name)
    if top is None:
        sys.stderr.write("leaves.py: %s has no cell %s\n" % (path, top_name))
        return 1
    out = sys.stdout
    out.write("top %s\n" % box_text(top.bbox(), layout))

    # the cells one and two levels down
    cells = 0
    walk = top.begin_instances_rec()
    walk.max_depth = 1
    while not walk.at_end():
        cell = walk.inst_cell()
        placed = cell.bbox().transformed(walk.trans() * walk.inst_trans())
        if placed.to_dtype(layout.dbu).area() < 1.0:
            walk.next()
            continue
        out.write("cell %s %s %s\n" % (cell.name, chain_text(layout, walk, True), box_text(placed, layout)))
        cells += 1
        walk.next()

    # the leaves
    found = []
    missing = []
    count = 0
    for kind in kinds:
        cell = layout.cell(kind)
        if cell is None:
            missing.append(kind)
            continue
        found.append(kind)
        walk = top.begin_instances_rec()
        walk.targets = [cell.cell_index()]
        while not walk.at_end():
            placed = cell.bbox().transformed(walk.trans() * walk.inst_trans())
            out.write("leaf %s %s %s\n" % (kind, chain_text(layout, walk), box_text(placed, layout)))
            count += 1
            walk.next()
    out.write("kinds %s %s\n" % (",".join(found) or "-", ",".join(missing) or "-"))
    out.write("end %d %d\n" % (cells, count))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
