import argparse
import json
import os
import re
import stat
import sys

LIBRARY = "SG13_dev"
DBU = 0.001

# METAL PIN AND TEXT LAYERS
METALS = {
    8: "Metal1",
    10: "Metal2",
    30: "Metal3",
    50: "Metal4",
    67: "Metal5",
    126: "TopMetal1",
    134: "TopMetal2",
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25
TEXT_LAYER = (63, 0)

NAME_PATTERN = re.compile(r"[A-Za-z0-9_]+")


class InputError(Exception):
    pass


class CommitError(Exception):
    pass


def load_kit():
    if not os.environ.get("PDK_ROOT"):
        raise InputError("PDK_ROOT is not set, so the SG13G2 PCell library cannot be found")
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    if not os.path.isdir(kit):
        raise InputError(f"{kit}: no such folder")

    os.environ.setdefault("KLAYOUT_PATH", kit)
    sys.path.append(os.path.join(kit, "python"))
    sys.path.append(os.path.join(kit, "python", "pycell4klayout-api", "source", "python"))
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        raise InputError(f"library {LIBRARY} did not register from {kit}")
    return pya, library


# PLACEMENT RECORDS

def read_variants(paths):
    variants = {}
    for path in paths:
        try:
            with open(path) as stream:
                record = json.load(stream)
        except OSError as error:
            raise InputError(f"{path}: cannot read ({error.strerror})")
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise InputError(f"{path}: not valid JSON ({error})")

        if not isinstance(record, dict) or "variants" not in record:
            raise InputError(f"{path}: key 'variants' is missing")
        if not isinstance(record["variants"], list):
            raise InputError(f"{path}: key 'variants' is not a list")

        for index, entry in enumerate(record["variants"]):
            key = f"variants[{index}]"
            variant = parse_variant(path, key, entry)
            earlier = variants.get(variant["name"])
            if earlier is None:
                variants[variant["name"]] = variant
            elif (earlier["pcell"], earlier["params"]) != (variant["pcell"], variant["params"]):
                raise InputError(
                    f"variant {variant['name']} differs between {earlier['source']} "
                    f"({earlier['pcell']} {earlier['params']}) and {path}: {key} "
                    f"({variant['pcell']} {variant['params']})"
                )
    return variants


def parse_variant(where, key, entry):
    if not isinstance(entry, dict):
        raise InputError(f"{where}: {key} is not an object")
    for field in ("name", "pcell"):
        if not isinstance(entry.get(field), str) or not entry[field]:
            raise InputError(f"{where}: {key}.{field} is missing or not a string")
    name = entry["name"]
    if not NAME_PATTERN.fullmatch(name):
        raise InputError(f"{where}: {key}.name {name!r} may hold only letters, digits and '_'")

    params = entry.get("params", {})
    if not isinstance(params, dict):
        raise InputError(f"{where}: {key}.params is not an object")
    text = {}
    for param, value in params.items():
        # Floats are refused because the kit reads a bare 0.9 as 0.9 m, and bool passes as an int.
        if isinstance(value, bool) or not isinstance(value, (str, int)):
            raise InputError(f"{where}: {key}.params.{param} must be a string or an integer, not {value!r}")
        text[param] = str(value)
    return {"name": name, "pcell": entry["pcell"], "params": text, "source": f"{where}: {key}"}


# DEVICE CELL

def build_cell(pya, library, variant):
    where = variant["source"]
    declaration = library.layout().pcell_declaration(variant["pcell"])
    if declaration is None:
        raise InputError(f"{where}.pcell: no PCell {variant['pcell']!r} in library {LIBRARY}")
    known = {parameter.name for parameter in declaration.get_parameters()}
    unknown = sorted(set(variant["params"]) - known)
    if unknown:
        raise InputError(f"{where}.params: {variant['pcell']} has no parameter {', '.join(unknown)}")

    scratch = pya.Layout()
    scratch.dbu = DBU
    scratch.technology_name = "sg13g2"
    device = scratch.create_cell(variant["pcell"], LIBRARY, variant["params"])
    if device is None:
        raise InputError(f"{where}.pcell: {LIBRARY} did not create {variant['pcell']!r}")

    # Copy into a fresh layout and flatten, so the PCell's own cell names stay out of the file.
    layout = pya.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(variant["name"])
    cell.copy_tree(device)
    cell.flatten(True)

    names = [other.name for other in layout.each_cell()]
    if names != [variant["name"]]:
        raise InputError(f"{where}: flattening {variant['pcell']} left cells {names}")
    if cell.bbox().empty():
        raise InputError(
            f"{where}: {variant['pcell']} with params {variant['params']} drew an empty cell"
        )
    return layout, cell


def find_pins(layout, cell, where):
    labels = []
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        general = (info.layer, info.datatype) == TEXT_LAYER
        own = info.layer in METALS and info.datatype == TEXT_DATATYPE
        if not (general or own):
            continue
        for shape in cell.shapes(layer_index).each():
            if shape.is_text():
                labels.append({
                    "text": shape.text_string,
                    "point": shape.text.position(),
                    "metal": None if general else info.layer,
                })

    boxes = []
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        if info.layer not in METALS or info.datatype != PIN_DATATYPE:
            continue
        for shape in cell.shapes(layer_index).each():
            if not (shape.is_box() or shape.is_polygon() or shape.is_path()):
                continue
            boxes.append({"layer": info.layer, "polygon": shape.polygon, "box": shape.bbox()})

    # LABEL TO BOX
    layers_of_label = {}
    pins = []
    for box in boxes:
        names = set()
        for number, label in enumerate(labels):
            if label["metal"] not in (None, box["layer"]):
                continue
            if box["polygon"].inside(label["point"]):
                names.add(label["text"])
                if label["metal"] is None:
                    layers_of_label.setdefault(number, set()).add(box["layer"])
        pin_box = box["box"]
        seen = f"{METALS[box['layer']]}.pin box {pin_box}"
        if not names:
            raise InputError(f"{where}: {seen} has no label inside it")
        if len(names) > 1:
            raise InputError(f"{where}: {seen} holds labels {sorted(names)}")
        pins.append({
            "name": names.pop(),
            "layer": box["layer"],
            "datatype": PIN_DATATYPE,
            "box_nm": [pin_box.left, pin_box.bottom, pin_box.right, pin_box.top],
        })

    for number, layers in layers_of_label.items():
        if len(layers) > 1:
            label = labels[number]
            metals = ", ".join(METALS[layer] for layer in sorted(layers))
            raise InputError(
                f"{where}: label {label['text']!r} at {label['point']} lies on pin boxes of {metals}"
            )

    pins.sort(key=lambda pin: (pin["layer"], pin["name"], pin["box_nm"]))
    return pins


# OUTPUT

def write_outputs(pya, out, results):
    os.makedirs(out, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False

    staged = []
    try:
        for name, layout, summary in results:
            gds_part = os.path.join(out, f".{name}.gds.{os.getpid()}.part")
            staged.append((gds_part, os.path.join(out, f"{name}.gds")))
            layout.write(gds_part, options)

            json_part = os.path.join(out, f".{name}.json.{os.getpid()}.part")
            staged.append((json_part, os.path.join(out, f"{name}.json")))
            with open(json_part, "w") as stream:
                json.dump(summary, stream, indent=2)
                stream.write("\n")

        commit(staged)
    finally:
        for part, _ in staged:
            if os.path.exists(part):
                os.remove(part)


def commit(staged):
    backups = []
    placed = []
    try:
        # A directory in the way is left where it is, so the rename onto it fails and the run is undone.
        for part, final in staged:
            try:
                mode = os.lstat(final).st_mode
            except FileNotFoundError:
                continue
            if stat.S_ISDIR(mode):
                continue
            backup = f"{part[:-len('.part')]}.backup"
            os.replace(final, backup)
            backups.append((backup, final))

        for part, final in staged:
            os.replace(part, final)
            placed.append(final)
    except BaseException as error:
        stuck = restore(backups, placed)
        if not isinstance(error, OSError):
            raise
        message = f"{final}: cannot replace ({error.strerror}), so the earlier outputs were restored"
        if stuck:
            message += f" except {', '.join(stuck)}"
        raise CommitError(message) from error

    for backup, _ in backups:
        os.remove(backup)


def restore(backups, placed):
    stuck = []
    earlier = {final for _, final in backups}
    for final in placed:
        if final not in earlier:
            try:
                os.remove(final)
            except OSError:
                stuck.append(final)
    for backup, final in backups:
        try:
            os.replace(backup, final)
        except OSError:
            stuck.append(backup)
    return stuck


# STALE OUTPUTS

def remove_stale(out, names):
    for entry in sorted(os.listdir(out)):
        stem, extension = os.path.splitext(entry)
        if extension != ".json" or stem in names or not NAME_PATTERN.fullmatch(stem):
            continue
        summary_path = os.path.join(out, entry)
        if not is_summary(summary_path, stem):
            continue

        # The GDS goes first, so a run stopped in between leaves a lone summary that the next run still finds.
        gds_path = os.path.join(out, f"{stem}.gds")
        if os.path.isfile(gds_path):
            os.remove(gds_path)
        os.remove(summary_path)
        print(f"devices.py: removed stale variant {stem} from {out}")


def is_summary(path, name):
    if not os.path.isfile(path):
        return False
    try:
        with open(path) as stream:
            summary = json.load(stream)
    except (OSError, ValueError, RecursionError):
        return False
    if not isinstance(summary, dict) or summary.get("name") != name:
        return False
    return all(key in summary for key in ("pcell", "bbox_nm", "pins"))


def main():
    parser = argparse.ArgumentParser(description="Write one flat GDS cell and pin summary per device variant.")
    parser.add_argument("--out", required=True, help="folder for NAME.gds and NAME.json")
    parser.add_argument("records", nargs="+", help="placement records (JSON)")
    arguments = parser.parse_args()

    try:
        variants = read_variants(arguments.records)
        pya, library = load_kit()

        results = []
        for name in sorted(variants):
            variant = variants[name]
            layout, cell = build_cell(pya, library, variant)
            box = cell.bbox()
            summary = {
                "name": name,
                "pcell": variant["pcell"],
                "params": variant["params"],
                "bbox_nm": [box.left, box.bottom, box.right, box.top],
                "pins": find_pins(layout, cell, variant["source"]),
            }
            results.append((name, layout, summary))

        write_outputs(pya, arguments.out, results)
        remove_stale(arguments.out, {name for name, _, _ in results})
    except (InputError, CommitError) as error:
        sys.exit(f"devices.py: {error}")
    except OSError as error:
        sys.exit(f"devices.py: {error.filename}: {error.strerror}")
    except RuntimeError as error:
        sys.exit(f"devices.py: KLayout failed ({error})")

    print(f"devices.py: wrote {len(results)} variant(s) to {arguments.out}")


if __name__ == "__main__":
    main()
