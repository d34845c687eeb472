"""Adds EXTBlock (111/0) over every rppd that Magic wrote, body and contact ends, so that LVS sees the device."""

import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(14, 0)
    extblock = layout.layer(111, 0)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        cover = db.Region(cell.shapes(psd))
        if cover.is_empty():
            sys.exit(f"{cell.name}: no pSD over the resistor")
        cell.shapes(extblock).insert(cover)
        count += 1
    if count == 0:
        sys.exit(f"{path}: no rppd cell")
    layout.write(path)
    print(f"EXTBlock added to {count} rppd cells")


if __name__ == "__main__":
    main(sys.argv[1])
