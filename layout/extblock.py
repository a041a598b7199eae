import sys

import klayout.db as db

EXTBLOCK = (111, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: extblock.py LAYOUT.gds")
    layout = db.Layout()
    layout.read(argv[1])
    target = layout.layer(*EXTBLOCK)
    count = 0

    # Magic's rppd cells carry pSD and SalBlock but no EXTBlock, which the kit's LVS needs.
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        cover = db.Box()
        for layer in (PSD, SALBLOCK):
            index = layout.find_layer(*layer)
            if index is not None:
                cover += cell.bbox_per_layer(index)
        if cover.empty():
            sys.exit(f"extblock.py: {cell.name} has no pSD or SalBlock")
        cell.shapes(target).clear()
        cell.shapes(target).insert(cover)
        count += 1

    layout.write(argv[1])
    print(f"extblock.py: EXTBlock on {count} rppd cell(s) in {argv[1]}")


if __name__ == "__main__":
    main(sys.argv)
