"""Cell build driver"""

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from . import draw
from . import rules as rule_table

GENERATORS = ("gdstk", "lclayout")


class BuildError(RuntimeError):
    pass


def load_list(path):
    path = Path(path)
    if not path.is_file():
        raise BuildError(f"cell list {path} does not exist")
    try:
        cells = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BuildError(f"{path}: cannot be read as TOML: {error}") from None
    for name, entry in cells.items():
        if entry.get("generator") not in GENERATORS:
            raise BuildError(f"{path}: {name} names generator {entry.get('generator')!r}, "
                             f"not one of {', '.join(GENERATORS)}")
        for key in ("inputs", "outputs"):
            if not isinstance(entry.get(key), list):
                raise BuildError(f"{path}: {name} needs a list of {key}")
    return cells


def build_gds(name, entry, rules, cells_dir, out_dir):
    if entry["generator"] == "gdstk":
        return draw.build(name, Path(cells_dir) / f"{name}.draw.toml", rules, out_dir)
    from . import layout
    return layout.build(name, rules, cells_dir, out_dir)


def cell_width(gds_path, rules):
    import gdstk
    library = gdstk.read_gds(str(gds_path))
    number, datatype = rules.layer("pr_boundary")
    for cell in library.top_level():
        for polygon in cell.polygons:
            if polygon.layer == number and polygon.datatype == datatype:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                return x1 - x0, y1 - y0
    raise BuildError(f"{gds_path} has no placement boundary on {number}/{datatype}")


def build_lef(name, entry, rules, gds_path, out_dir):
    width, height = cell_width(gds_path, rules)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    lef = out_dir / f"{name}.lef"
    env = dict(os.environ,
               OVRAIL_CELL=name, OVRAIL_GDS=str(Path(gds_path).resolve()), OVRAIL_LEF=str(lef.resolve()),
               OVRAIL_SITE=rules.template["site"], OVRAIL_WIDTH=f"{width:.3f}", OVRAIL_HEIGHT=f"{height:.3f}",
               OVRAIL_INPUTS=" ".join(entry["inputs"]), OVRAIL_OUTPUTS=" ".join(entry["outputs"]),
               OVRAIL_TIES_WELLS="1" if entry.get("ties_wells") else "0")
    if not env.get("PDK_ROOT"):
        raise BuildError("PDK_ROOT is not set, so Magic cannot find the kit")
    rc = Path(env["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise BuildError(f"the kit's Magic start-up file {rc} does not exist")
    if lef.exists():
        lef.unlink()
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(Path("tech/lef.tcl").resolve())],
                         env=env, cwd=out_dir, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    errors = [line for line in (run.stdout + run.stderr).splitlines() if line.startswith("lef:")]
    if run.returncode != 0 or errors or not lef.is_file():
        detail = "\n".join(errors) or run.stderr[-2000:]
        raise BuildError(f"magic could not write the LEF of {name}:\n{detail}")
    return lef


def main(argv=None):
    parser = argparse.ArgumentParser(description="build the GDS and LEF of each cell")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--list", default="cells/cells.toml")
    parser.add_argument("--rules", default=None)
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default=None, help="also write LEF into this folder")
    args = parser.parse_args(argv)
    rules = rule_table.load(args.rules)
    cells = load_list(args.list)
    names = args.cells or list(cells)
    for name in names:
        if name not in cells:
            raise BuildError(f"{name} is not in {args.list}")
        entry = cells[name]
        gds = build_gds(name, entry, rules, Path(args.list).parent, args.gds)
        print(f"cells: {name} drawn by {entry['generator']} into {gds}")
        if args.lef:
            print(f"cells: {name} abstract in {build_lef(name, entry, rules, gds, args.lef)}")


if __name__ == "__main__":
    try:
        main()
    except (BuildError, draw.DrawError, rule_table.RuleError) as error:
        print(f"cells: {error}", file=sys.stderr)
        sys.exit(1)
