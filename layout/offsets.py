import argparse
import pathlib
import sys

import klayout.db as db

import rules

SITE, ROW = rules.read(("site_width", "row_height"))
TAP = "chime_tap_1"


def load(out, build, name):
    path = build / f"{name}.gds"
    if not path.is_file():
        sys.exit(f"offsets.py: error: {path} does not exist")
    source = db.Layout()
    source.read(str(path))
    cell = out.create_cell(name)
    cell.copy_tree(source.top_cell())
    return cell


def sites(cell):
    box = cell.dbbox_per_layer(cell.layout().layer(81, 4))
    if box.empty():
        sys.exit(f"offsets.py: error: {cell.name} has no areaid.standardc")
    return round(box.width() / SITE)


def place(top, cell, site, y, mirrored, flipped=False):
    # A flipped cell in a mirrored row is turned by 180 degrees, so that it is
    # mirrored about its own vertical centre line as well, as a placer may put
    # any cell of a SYMMETRY Y site.
    x = site * SITE
    width = sites(cell) * SITE
    if mirrored and flipped:
        trans = db.DTrans(db.DTrans.R180, db.DVector(x + width, y + ROW))
    elif mirrored:
        trans = db.DTrans(db.DTrans.M0, db.DVector(x, y + ROW))
    else:
        trans = db.DTrans(x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


# Each stack holds cell A in a row and cell B in a mirrored row that shares
# one rail with it, VPWR above or VGND below, with B moved right by every
# whole number of sites from 0 to A's width, as drawn and flipped. A tap
# closes each row at both ends, so the taps of the two rows also meet at
# every offset. Flipping A as well would only mirror a stack already built.
def main(argv=None):
    parser = argparse.ArgumentParser(description="Write mirrored rows of cells at every site offset.")
    parser.add_argument("--build", type=pathlib.Path, default=pathlib.Path("build/gds"))
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    out = db.Layout()
    out.dbu = 0.001
    top = out.create_cell(args.output.stem)
    cells = {name: load(out, args.build, name) for name in set(args.cells) | {TAP}}
    tap = sites(cells[TAP])
    y = 0.0
    count = 0

    for rail in ("VPWR", "VGND"):
        for flipped in (False, True):
            for a in args.cells:
                for b in args.cells:
                    width_a = sites(cells[a])
                    width_b = sites(cells[b])
                    for offset in range(width_a + 1):
                        own = y if rail == "VPWR" else y + ROW
                        partner = y + ROW if rail == "VPWR" else y
                        below = {-tap: TAP, 0: a, width_a: TAP}
                        above = {offset - tap: TAP, offset: b, offset + width_b: TAP}
                        for site, name in below.items():
                            place(top, cells[name], site + tap, own, False)
                        for site, name in above.items():
                            place(top, cells[name], site + tap, partner, True, flipped and name == b)
                        y += 2 * ROW + 4.0
                        count += 1

    out.write(str(args.output))
    print(f"offsets.py: wrote {count} stacks to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
