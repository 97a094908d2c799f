"""Template views"""

import argparse
from pathlib import Path

from . import rules as rule_table


def site_lef(rules):
    template = rules.template
    return "\n".join([
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"SITE {template['site']}",
        f"  SYMMETRY {template['symmetry']} ;",
        "  CLASS CORE ;",
        f"  SIZE {template['site_width']:.3f} BY {template['row_height']:.3f} ;",
        f"END {template['site']}",
        "",
        "END LIBRARY",
        "",
    ])


def track_file(rules):
    lines = []
    for layer, track in rules.template["track"].items():
        lines.append(
            f"make_tracks {layer} -x_offset {track['x_offset']:.2f} -x_pitch {track['x_pitch']:.2f}"
            f" -y_offset {track['y_offset']:.2f} -y_pitch {track['y_pitch']:.2f}")
    return "\n".join(lines) + "\n"


def write(rules, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    site = out_dir / f"{rules.template['site']}.lef"
    site.write_text(site_lef(rules))
    (out_dir / "tracks.tcl").write_text(track_file(rules))
    written = [site, out_dir / "tracks.tcl"]
    try:
        from . import lctech
    except ImportError:
        lctech = None
    if lctech is not None:
        module = out_dir / "lclayout_tech.py"
        lctech.write(rules, module)
        written.append(module)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the template's site LEF, tracks and lclayout module")
    parser.add_argument("--rules", default=None)
    parser.add_argument("--out", default="build/tech")
    args = parser.parse_args(argv)
    rules = rule_table.load(args.rules)
    for path in write(rules, args.out):
        print(f"template: wrote {path}")


if __name__ == "__main__":
    main()
