import sys

import klayout.db as db


def main(arguments):
    if len(arguments) != 2:
        print("usage: gds_extent.py GDS CELL", file=sys.stderr)
        return 2
    path, name = arguments
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"cannot read {path}: {error}", file=sys.stderr)
        return 1
    if not layout.has_cell(name):
        print(f"{path} has no cell {name}", file=sys.stderr)
        return 1
    box = layout.cell(name).dbbox()
    if box.empty():
        print(f"cell {name} in {path} is empty", file=sys.stderr)
        return 1
    print(f"{box.width():.4f} {box.height():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
