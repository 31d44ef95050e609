import argparse
import pathlib
import sys

import klayout.db as db

AREAID_SC = db.LayerInfo(81, 4)
ORIENTATIONS = ("N", "FN")


def fail(message):
    sys.exit(f"pairs.py: error: {message}")


def load(path):
    if not path.is_file():
        fail(f"{path} does not exist")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as error:
        fail(f"cannot read {path}: {str(error).splitlines()[0]}")
    tops = [cell.name for cell in ly.top_cells()]
    if tops != [path.stem]:
        fail(f"{path} must hold one top cell {path.stem}, not {tops}")
    return ly


def boundary(cell):
    ly = cell.layout()
    layer = ly.find_layer(AREAID_SC)
    box = cell.bbox_per_layer(layer) if layer is not None else db.Box()
    if box.empty():
        box = cell.bbox()
    if box.empty():
        fail(f"cell {cell.name} is empty")
    return box.to_dtype(ly.dbu)


def placed(box, orientation, x):
    """Put the boundary's lower left corner at (x, 0), mirrored in x for FN."""
    if orientation == "FN":
        return db.DTrans(x + box.right, -box.bottom) * db.DTrans.M90
    return db.DTrans(x - box.left, -box.bottom)


def build(ly, name, placements, copies):
    top = ly.create_cell(name)
    for cell, trans in placements:
        if cell.name not in copies:
            copy = ly.create_cell(cell.name)
            copy.copy_tree(cell)
            copies[cell.name] = copy
        top.insert(db.DCellInstArray(copies[cell.name].cell_index(), trans))
    return top


def write(path, name, placements, dbu):
    ly = db.Layout()
    ly.dbu = dbu
    build(ly, name, placements, {})
    ly.write(str(path))


# One file holds every layout on a grid, 2 um apart, so a deck runs once.
def write_combined(path, layouts, dbu):
    ly = db.Layout()
    ly.dbu = dbu
    top = ly.create_cell(path.stem)
    copies = {}
    tops = [build(ly, name, placements, copies) for name, placements in layouts]
    pitch_x = max(cell.dbbox().width() for cell in tops) + 2.0
    pitch_y = max(cell.dbbox().height() for cell in tops) + 2.0
    columns = max(1, round(len(tops) ** 0.5))
    for index, cell in enumerate(tops):
        row, column = divmod(index, columns)
        corner = cell.dbbox().p1
        top.insert(db.DCellInstArray(cell.cell_index(),
                                     db.DTrans(column * pitch_x - corner.x, row * pitch_y - corner.y)))
    ly.write(str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write abutted pairs and mirrored stacks of row cells.")
    parser.add_argument("--out", type=pathlib.Path, required=True, help="output folder")
    parser.add_argument("--combined", type=pathlib.Path, help="also write every layout into this one file")
    parser.add_argument("gds", type=pathlib.Path, nargs="+", help="row cell GDS files")
    args = parser.parse_args(argv)

    layouts = [load(path) for path in args.gds]
    cells = [ly.top_cell() for ly in layouts]
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        fail("a cell is given twice")
    boxes = {cell.name: boundary(cell) for cell in cells}
    if len({round(box.height(), 6) for box in boxes.values()}) > 1:
        print("pairs.py: warning: the cells differ in height", file=sys.stderr)
    dbu = min(ly.dbu for ly in layouts)
    args.out.mkdir(parents=True, exist_ok=True)
    arrangements = []

    # PAIRS
    for a in cells:
        for b in cells:
            for oa in ORIENTATIONS:
                for ob in ORIENTATIONS:
                    name = f"PAIR_{a.name}_{b.name}_{oa}_{ob}"
                    width = boxes[a.name].width()
                    placements = [(a, placed(boxes[a.name], oa, 0.0)),
                                  (b, placed(boxes[b.name], ob, width))]
                    arrangements.append((name, placements))

    # STACKS
    # The upper copy is the lower one mirrored about y = height (DEF FS).
    for a in cells:
        name = f"STACK_{a.name}"
        below = placed(boxes[a.name], "N", 0.0)
        above = db.DTrans(0.0, 2 * boxes[a.name].height()) * db.DTrans.M0 * below
        arrangements.append((name, [(a, below), (a, above)]))

    for name, placements in arrangements:
        write(args.out / f"{name}.gds", name, placements, dbu)
    if args.combined:
        write_combined(args.combined, arrangements, dbu)
    print(f"pairs.py: wrote {len(arrangements)} layouts to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
