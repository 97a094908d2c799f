"""Drawn cells"""

import argparse
import tomllib
from pathlib import Path

import gdstk

from . import rules as rule_table

PRECISION = 1e-9
UNIT = 1e-6


class DrawError(ValueError):
    pass


def _box(cell, layer, box, rules):
    number, datatype = rules.layer(layer)
    x0, y0, x1, y1 = box
    if not (x1 > x0 and y1 > y0):
        raise DrawError(f"{layer} box {box} is empty or inverted")
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def _square(at, size):
    x, y = at
    return [x - size / 2, y - size / 2, x + size / 2, y + size / 2]


def _overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def _merge_close(boxes, space):
    """Join boxes closer than space into their bounding box, so no notch is left under the rule."""
    boxes = [list(box) for box in boxes]
    changed = True
    while changed:
        changed = False
        for i in range(len(boxes)):
            for j in range(i + 1, len(boxes)):
                a, b = boxes[i], boxes[j]
                dx = max(b[0] - a[2], a[0] - b[2], 0)
                dy = max(b[1] - a[3], a[1] - b[3], 0)
                if (dx * dx + dy * dy) ** 0.5 < space - 1e-9:
                    boxes[i] = [min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])]
                    del boxes[j]
                    changed = True
                    break
            if changed:
                break
    return boxes


def load_source(path):
    path = Path(path)
    if not path.is_file():
        raise DrawError(f"layout source {path} does not exist")
    try:
        source = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DrawError(f"{path}: cannot be read as TOML: {error}") from None
    if not isinstance(source.get("sites"), int) or source["sites"] < 1:
        raise DrawError(f"{path}: sites must be a whole number of sites")
    if source.get("implants", "logic") not in ("logic", "tap"):
        raise DrawError(f"{path}: implants must be logic or tap")
    unknown = set(source) - {"sites", "implants", "licon", "mcon", "shape", "pin"}
    if unknown:
        raise DrawError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    for table, keys in (("shape", {"layer", "box"}), ("pin", {"name", "box"})):
        for entry in source.get(table, []):
            if set(entry) != keys:
                raise DrawError(f"{path}: a [[{table}]] needs exactly {', '.join(sorted(keys))}, "
                                f"not {', '.join(sorted(entry))}")
            if len(entry["box"]) != 4:
                raise DrawError(f"{path}: box {entry['box']} needs four numbers")
    for key in ("licon", "mcon"):
        for at in source.get(key, []):
            if len(at) != 2:
                raise DrawError(f"{path}: {key} point {at} needs two numbers")
    return source


def draw(name, source, rules):
    template = rules.template
    width = source["sites"] * template["site_width"]
    height = template["row_height"]
    rails = template["rails"]
    wells = template["wells"]
    library = gdstk.Library(unit=UNIT, precision=PRECISION)
    cell = library.new_cell(name)

    # Drawn shapes
    for shape in source.get("shape", []):
        box = shape["box"]
        if box[0] < -1e-9 or box[2] > width + 1e-9:
            raise DrawError(f"{name}: {shape['layer']} box {box} leaves the cell's width {width:.2f}")
        _box(cell, shape["layer"], box, rules)
    size = rules.kit("licon.1")
    licons = [_square(at, size) for at in source.get("licon", [])]
    for box in licons:
        _box(cell, "licon1", box, rules)
    for at in source.get("mcon", []):
        _box(cell, "mcon", _square(at, rules.kit("ct.1")), rules)

    # npc over poly contacts
    poly = [s["box"] for s in source.get("shape", []) if s["layer"] == "poly"]
    active = [s["box"] for s in source.get("shape", []) if s["layer"] in ("diff", "tap")]
    grow = rules.kit("npc.enclosure")
    npc = []
    for box in licons:
        if any(_overlaps(box, p) for p in poly) and not any(_overlaps(box, a) for a in active):
            npc.append([box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow])
    for box in _merge_close(npc, rules.kit("npc.2")):
        _box(cell, "npc", box, rules)

    # Rails
    half = rails["met1_width"] / 2
    li_half = rails["li1_width"] / 2
    for y in (0.0, height):
        _box(cell, "met1", [0, y - half, width, y + half], rules)
        _box(cell, "li1", [0, y - li_half, width, y + li_half], rules)
        x = rails["mcon_offset"]
        while x < width:
            _box(cell, "mcon", _square((x, y), rules.kit("ct.1")), rules)
            x += rails["mcon_pitch"]

    # Wells and implants
    over = wells["nwell_overhang"]
    _box(cell, "nwell", [-over, wells["nwell_bottom"], width + over, height + over], rules)
    edge = wells["implant_edge"]
    if source.get("implants", "logic") == "logic":
        _box(cell, "nsdm", [0, 0, width, edge], rules)
        _box(cell, "psdm", [0, edge, width, height], rules)
    else:
        low, high = wells["tap_psdm"], wells["tap_nsdm"]
        _box(cell, "nsdm", [0, 0, width, low[0]], rules)
        _box(cell, "psdm", [0, low[0], width, low[1]], rules)
        _box(cell, "nsdm", [0, low[1], width, edge], rules)
        _box(cell, "psdm", [0, edge, width, high[0]], rules)
        _box(cell, "nsdm", [0, high[0], width, high[1]], rules)
        _box(cell, "psdm", [0, high[1], width, height], rules)

    # Markers
    _box(cell, "areaid_sc", [0, 0, width, height], rules)
    _box(cell, "pr_boundary", [0, 0, width, height], rules)

    # Pins and labels
    def label(text, layer, at):
        number, datatype = rules.layer(layer)
        cell.add(gdstk.Label(text, at, layer=number, texttype=datatype))

    for pin in source.get("pin", []):
        box = pin["box"]
        _box(cell, "li1_pin", box, rules)
        label(pin["name"], "li1_pin", ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2))
    _box(cell, "met1_pin", [0, -half, width, half], rules)
    label("VGND", "met1_pin", (width / 2, 0.0))
    vnb = [0, 0, width, wells["nwell_bottom"] - rules.kit("difftap.9")]
    _box(cell, "pwell_pin", vnb, rules)
    label("VNB", "pwell_pin", (width / 2, vnb[3] / 2))
    vpb = [0, wells["nwell_bottom"], width, height]
    _box(cell, "nwell_pin", vpb, rules)
    label("VPB", "nwell_pin", (width / 2, (wells["nwell_bottom"] + height) / 2))
    _box(cell, "met1_pin", [0, height - half, width, height + half], rules)
    label("VPWR", "met1_pin", (width / 2, height))
    return library


def build(name, source_path, rules, out_dir):
    source = load_source(source_path)
    library = draw(name, source, rules)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    out = out_dir / f"{name}.gds"
    library.write_gds(out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw a cell from its layout source")
    parser.add_argument("cell")
    parser.add_argument("--source", default=None)
    parser.add_argument("--rules", default=None)
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    rules = rule_table.load(args.rules)
    source = args.source or f"cells/{args.cell}.draw.toml"
    print(f"draw: wrote {build(args.cell, source, rules, args.out)}")


if __name__ == "__main__":
    main()
