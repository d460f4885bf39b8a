import argparse
import os
import struct
import sys

import klayout.db as db

# GDSII RECORD TYPES
HEADER = 0x00
UNITS = 0x03
ENDLIB = 0x04
BGNSTR = 0x05
STRNAME = 0x06
ENDSTR = 0x07
SNAME = 0x12

# KLayout writes PCell and library context into this structure. It is skipped because it is no design cell
# and every file written from a PCell layout carries one.
CONTEXT_CELL = "$$$CONTEXT_INFO$$$"

METRES_PER_DBU = 1e-9


class MergeError(Exception):
    pass


def gds_real(data):
    sign = -1.0 if data[0] & 0x80 else 1.0
    exponent = (data[0] & 0x7F) - 64
    mantissa = int.from_bytes(data[1:8], "big")
    return sign * mantissa * 16.0 ** (exponent - 14)


def scan(path):
    """Cell names defined and referenced in one GDS file, read from the raw record stream."""
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise MergeError(f"{path}: cannot read ({error.strerror})")

    defined = []
    referenced = {}
    current = None
    metres_per_dbu = None
    position = 0
    first = True
    while True:
        if position + 4 > len(data):
            raise MergeError(f"{path}: not a GDSII stream (ends at byte {position} without ENDLIB)")
        length, kind, _ = struct.unpack_from(">HBB", data, position)
        if length < 4 or length % 2 or position + length > len(data):
            raise MergeError(f"{path}: not a GDSII stream (bad record length {length} at byte {position})")
        if first and kind != HEADER:
            raise MergeError(f"{path}: not a GDSII stream (no HEADER record)")
        first = False
        body = data[position + 4:position + length]
        position += length

        if kind == ENDLIB:
            break
        if kind == UNITS and len(body) == 16:
            metres_per_dbu = gds_real(body[8:16])
        elif kind == BGNSTR:
            current = ""
        elif kind == STRNAME:
            current = body.rstrip(b"\0").decode("ascii", "replace")
            if current != CONTEXT_CELL:
                defined.append(current)
        elif kind == ENDSTR:
            current = None
        elif kind == SNAME and current != CONTEXT_CELL:
            name = body.rstrip(b"\0").decode("ascii", "replace")
            referenced.setdefault(name, current)

    if metres_per_dbu is None or abs(metres_per_dbu / METRES_PER_DBU - 1.0) > 1e-6:
        raise MergeError(f"{path}: database unit is {metres_per_dbu} m, expected 1 nm")
    seen = set()
    for name in defined:
        if name in seen:
            raise MergeError(f"cell {name} is defined twice in {path}")
        seen.add(name)
    return defined, referenced


def locate(name, folders):
    if "/" in name or name in ("", ".", ".."):
        raise MergeError(f"cell {name!r}: the name cannot be used as a file name")
    paths = [os.path.join(folder, f"{name}.gds") for folder in folders]
    paths = [path for path in paths if os.path.isfile(path)]
    if len(paths) > 1:
        raise MergeError(f"cell {name} is defined twice, in {' and '.join(paths)}")
    return paths[0] if paths else None


def collect(top, folders):
    """Files needed to define top and every cell below it, in reading order."""
    owner = {}
    files = []
    wanted = [(top, None, None)]
    while wanted:
        name, parent, user = wanted.pop(0)
        if name in owner:
            continue

        # A file read since the name was queued may already define it, so look it up only now.
        path = locate(name, folders)
        if path is None and user is None:
            raise MergeError(f"cell {name}: no {name}.gds in {', '.join(folders)}")
        if path is None:
            raise MergeError(
                f"cell {name} is used by {parent} in {user} and defined in no file "
                f"({name}.gds is in none of {', '.join(folders)})"
            )

        defined, referenced = scan(path)
        if name not in defined:
            raise MergeError(f"cell {name}: {path} does not define it")
        for cell in defined:
            if cell in owner:
                raise MergeError(f"cell {cell} is defined in both {owner[cell]} and {path}")
            owner[cell] = path
        files.append(path)
        wanted.extend((cell, parent, path) for cell, parent in referenced.items() if cell not in owner)
    return files, owner


def merge(top, folders):
    files, owner = collect(top, folders)

    layout = db.Layout()
    layout.dbu = 0.001
    for path in files:
        try:
            layout.read(path)
        except RuntimeError as error:
            raise MergeError(f"{path}: KLayout could not read it ({error})")

    # CHECK RESULT
    names = sorted(cell.name for cell in layout.each_cell())
    if names != sorted(owner):
        extra = sorted(set(names) - set(owner))
        missing = sorted(set(owner) - set(names))
        raise MergeError(f"cell {top}: merged layout differs from the files (extra {extra}, missing {missing})")
    ghosts = sorted(cell.name for cell in layout.each_cell() if cell.is_ghost_cell())
    if ghosts:
        raise MergeError(f"cell {top}: cells {ghosts} are used but never drawn")
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [top]:
        sources = ", ".join(f"{name} from {owner.get(name, '?')}" for name in sorted(tops))
        raise MergeError(f"cell {top}: merged layout has top cells {sources}")
    return layout


def main():
    parser = argparse.ArgumentParser(description="Merge a cell and every cell below it into one GDS file.")
    parser.add_argument("cell", help="top cell name")
    parser.add_argument("--search", action="append", required=True, help="folder with NAME.gds files, in order")
    parser.add_argument("--out", required=True, help="merged GDS file")
    arguments = parser.parse_args()

    part = f"{arguments.out}.{os.getpid()}.part"
    try:
        layout = merge(arguments.cell, arguments.search)

        folder = os.path.dirname(arguments.out)
        if folder:
            os.makedirs(folder, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        layout.write(part, options)
        os.replace(part, arguments.out)
    except (MergeError, OSError) as error:
        # A stale result from an earlier run is removed too, so no later step can pick it up.
        for path in (part, arguments.out):
            if os.path.exists(path):
                os.remove(path)
        if isinstance(error, OSError):
            sys.exit(f"merge.py: {error.filename}: {error.strerror}")
        sys.exit(f"merge.py: {error}")
    except RuntimeError as error:
        if os.path.exists(part):
            os.remove(part)
        sys.exit(f"merge.py: cannot write {arguments.out} ({error})")

    print(f"merge.py: wrote {arguments.out} ({len(list(layout.each_cell()))} cells)")


if __name__ == "__main__":
    main()
