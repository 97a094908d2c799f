"""Parity block flow driver"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from fractions import Fraction
from pathlib import Path

from . import text as text_file

PLATFORM = Path("platforms") / "sky130hd"
SITE = "ovrail12t"
LINK_WARNING = re.compile(r"^\[WARNING (STA|ORD|ODB)-(\d+)\](.*)$", re.MULTILINE)
ERROR = re.compile(r"^\[ERROR [A-Z]+-\d+\].*$|^Error: .*$", re.MULTILINE)
# the tech LEF and Magic's abstracts draw these on every read; they say nothing of the netlist
HARMLESS = {("ODB", "0220")}
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
ANTENNA = re.compile(r"Found (\d+) net violations")
WIRE = re.compile(r"Total wire length = ([0-9.]+) um")
AREA = re.compile(r"Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization")
CELLS = re.compile(r"^link: (\d+) instances, ([0-9.]+) um2 of cells$", re.MULTILINE)
FLOW_LINE = re.compile(r"^flow: (.*)$", re.MULTILINE)
COUNT = re.compile(r"(\d+) (\S+)")

# The netlist's cells fill 17.6 % of the core before the taps go in, which leaves the 16-input tree its
# 6 rows of 132 sites; the core is about two and a half times as wide as it is tall, so each row holds taps.
UTILISATION = Fraction(176, 1000)
ASPECT = 2.5
# Sites and rows between the core and the die, where the pins stand
MARGIN_SITES = 8
MARGIN_ROWS = 1
# Liberty at tt of the full-swing cells and of xor2pn_1, whose thresholds lie below its high level
LIBERTY = ("lib/ovrail_tt.lib", "lib/ovrail_pn_tt.lib")
# The library's tap, antenna diode and fill; filler_placement takes the widest first
TAP = "tap_1"
DIODE = "diode_2"
FILL = ("decap_4", "fill_2", "fill_1")


class RouteError(RuntimeError):
    pass


def link_warnings(log):
    """Warnings of reading and linking the netlist, each a line."""
    return [line.strip() for kind, number, line in
            ((match[1], match[2], match[0]) for match in LINK_WARNING.finditer(log))
            if (kind, number) not in HARMLESS]


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"{path} does not exist; the flow did not run")
    return text_file.read_text(path, RouteError)


def check_link(log, where):
    warnings = link_warnings(log)
    if warnings:
        raise RouteError(f"{where}: linking the netlist warned {len(warnings)} times, so the flow stops; "
                         f"first: {warnings[0]}")
    errors = ERROR.findall(log)
    if errors:
        raise RouteError(f"{where}: {len(errors)} errors; first: {errors[0]}")


def cell_area(log, where):
    """Instances and cell area in um2 that block/link.tcl reports."""
    found = CELLS.findall(log)
    if len(found) != 1:
        raise RouteError(f"{where}: no single line of instances and cell area from the link")
    return int(found[0][0]), Fraction(found[0][1])


def site_size(path, site=SITE):
    """Width and height of a site in nm, from the LEF that defines it, ovrail12t's own unless named."""
    if not Path(path).is_file():
        raise RouteError(f"{path} does not exist")
    text = text_file.read_text(path, RouteError)
    name = re.escape(site)
    match = re.search(rf"^SITE {name}\s*$(.*?)^END {name}\s*$", text, re.MULTILINE | re.DOTALL)
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.MULTILINE) if match else None
    if not size:
        raise RouteError(f"{path}: no SIZE of the site {site}")
    width, height = (round(Fraction(value) * 1000) for value in size.groups())
    if width <= 0 or height <= 0:
        raise RouteError(f"{path}: the site {site} is {size[1]} by {size[2]} um")
    return width, height


def floorplan(area_um2, site):
    """Rows and sites in a row of a core that the cells fill to UTILISATION, about ASPECT times as wide as tall."""
    width, height = site
    cells = math.ceil(Fraction(str(area_um2)) * 10 ** 6 / (width * height))
    if cells < 1:
        raise RouteError(f"the netlist has {area_um2} um2 of cells, so there is nothing to place")
    sites = math.ceil(cells / UTILISATION)
    rows = max(1, round(math.sqrt(sites * width * height / ASPECT) / height))
    return rows, math.ceil(sites / rows)


def areas(rows, sites, site):
    """Die and core areas in um for initialize_floorplan."""
    width, height = site
    left, bottom = MARGIN_SITES * width, MARGIN_ROWS * height
    right, top = left + sites * width, bottom + rows * height
    core = (left, bottom, right, top)
    die = (0, 0, right + left, top + bottom)
    return tuple(" ".join(f"{value / 1000:g}" for value in box) for box in (die, core))


def summary(log, where):
    """Wire length, routing violations and antenna violations of a finished flow."""
    errors = ERROR.findall(log)
    if errors:
        raise RouteError(f"{where}: {len(errors)} errors; first: {errors[0]}")
    if "flow: wrote" not in log:
        raise RouteError(f"{where}: the flow did not reach its end")
    violations = VIOLATIONS.findall(log)
    antenna = ANTENNA.findall(log)
    wire = WIRE.findall(log)
    area = AREA.findall(log)
    if not violations or not antenna or not wire or not area:
        raise RouteError(f"{where}: no routing result, antenna count, wire length or design area in the log")
    return {"violations": int(violations[-1]), "antenna": int(antenna[-1]), "wire_um": float(wire[-1]),
            "cell_um2": float(area[-1][0]), "utilisation_pct": float(area[-1][1])}


def cell_counts(log, where):
    """Instances of each cell in the filled block, from the flow's count lines, by cell name."""
    counts = {}
    for line in FLOW_LINE.findall(log):
        if line.startswith("wrote "):
            continue
        match = COUNT.fullmatch(line.strip())
        if not match:
            raise RouteError(f"{where}: cannot read the line 'flow: {line}'")
        if match[2] in counts:
            raise RouteError(f"{where}: {match[2]} is counted twice")
        counts[match[2]] = int(match[1])
    if not counts:
        raise RouteError(f"{where}: no count of instances by cell")
    return counts


def liberty_list(paths, kind="Liberty path"):
    """The paths as one Tcl list for block/link.tcl, refusing a path that Tcl would split or read apart."""
    for path in paths:
        if not path or re.search(r'[\s{}"\\$\[\];]', str(path)):
            raise RouteError(f"the {kind} {str(path)!r} is empty or holds a space or a Tcl special character")
    return " ".join(str(path) for path in paths)


def openroad(script, log, env):
    run = subprocess.run(["openroad", "-exit", "-no_init", str(script)], env=env, capture_output=True,
                         stdin=subprocess.DEVNULL)
    # the log carries whatever bytes the tools echo, so undecodable ones are marked rather than fatal
    text = (run.stdout + run.stderr).decode("utf-8", errors="replace")
    Path(log).write_text(text)
    if run.returncode != 0:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        last = ([line for line in lines if ERROR.match(line)] or lines or ["no output"])[-1]
        raise RouteError(f"openroad {script} failed (exit {run.returncode}), see {log}: {last}")
    return text


def stream_out(command, log):
    """Run the stream-out with its output kept in log; a failure is one line naming the log."""
    run = subprocess.run(command, capture_output=True, stdin=subprocess.DEVNULL)
    text = text_file.write_log(run.stdout + run.stderr, log, RouteError)
    if run.returncode != 0:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        raise RouteError(f"stream-out failed (exit {run.returncode}), see {log}: {(lines or ['no output'])[-1]}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="place and route the parity block and stream its GDS")
    parser.add_argument("--netlist", default="build/block/parity.v")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--liberty", nargs="+", default=list(LIBERTY),
                        help="the Liberty files that the link reads, the full-swing cells' and the xor2pn_1 one's")
    parser.add_argument("--gds", default="build/gds", help="the folder of the cells' GDS")
    parser.add_argument("--tracks", default="build/tech/tracks.tcl")
    parser.add_argument("--out", default="build/block")
    # Another library's rows, such as the kit's tree on the platform's own site and cells
    parser.add_argument("--site", default=SITE, help=f"the rows' site (default {SITE})")
    parser.add_argument("--site-lef", help=f"the LEF that defines the site (default LEF/{SITE}.lef)")
    parser.add_argument("--cell-lef", nargs="+", help="LEF files read after the technology LEF in place of those "
                                                      "of --lef")
    parser.add_argument("--tap", default=TAP)
    parser.add_argument("--diode", default=DIODE, help="the cell with which antennas are repaired")
    parser.add_argument("--fill", nargs="+", default=list(FILL), help="decaps and fillers, any order")
    args = parser.parse_args(argv)

    liberty = liberty_list(args.liberty)
    cell_lefs = liberty_list(args.cell_lef, "LEF path") if args.cell_lef else ""
    if not os.environ.get("FLOW_HOME"):
        raise RouteError("FLOW_HOME is not set, so the sky130hd platform cannot be found")
    platform = Path(os.environ["FLOW_HOME"]) / PLATFORM
    for path in (platform / "lef" / "sky130_fd_sc_hd.tlef", platform / "sky130hd.lyt", Path(args.netlist),
                 Path(args.tracks), *map(Path, args.liberty), *map(Path, args.cell_lef or [])):
        if not path.is_file():
            raise RouteError(f"{path} does not exist")
    text_file.read_text(args.netlist, RouteError)
    site = site_size(Path(args.site_lef) if args.site_lef else Path(args.lef) / f"{SITE}.lef", args.site)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PLATFORM_DIR=str(platform), OVRAIL_LEF_DIR=args.lef,
               OVRAIL_LIBERTY=liberty, OVRAIL_NETLIST=args.netlist, OVRAIL_OUT=str(out),
               OVRAIL_TRACKS=args.tracks, OVRAIL_SITE=args.site, OVRAIL_TAP=args.tap, OVRAIL_DIODE=args.diode,
               OVRAIL_FILL=liberty_list(args.fill, "fill cell name"), OVRAIL_CELL_LEFS=cell_lefs)

    # link alone first, since OpenROAD only warns of a pin it cannot find
    start = time.monotonic()
    print(f"route: linking {args.netlist}", flush=True)
    log = openroad("block/link.tcl", out / "link.log", env)
    check_link(log, out / "link.log")

    # size the core from the linked cells
    instances, area = cell_area(log, out / "link.log")
    rows, sites = floorplan(area, site)
    env["OVRAIL_DIE_AREA"], env["OVRAIL_CORE_AREA"] = areas(rows, sites, site)
    core = rows * sites * site[0] * site[1] / 1e6
    print(f"route: {instances} instances with {float(area):.1f} um2 of cells in a core of {rows} rows of {sites} sites "
          f"({sites * site[0] / 1000:g} by {rows * site[1] / 1000:g} um, {core:.1f} um2)", flush=True)

    print("route: placing and routing", flush=True)
    log = openroad("block/flow.tcl", out / "flow.log", env)
    figures = summary(log, out / "flow.log")
    if figures["violations"]:
        raise RouteError(f"the detailed router left {figures['violations']} violations, see {out / 'flow.log'}")
    counts = cell_counts(log, out / "flow.log")
    print(f"route: the filled block holds {', '.join(f'{number} {cell}' for cell, number in counts.items())}",
          flush=True)

    print("route: streaming the GDS", flush=True)
    lefs = [platform / "lef" / "sky130_fd_sc_hd.tlef"]
    if args.cell_lef:
        lefs += map(Path, args.cell_lef)
    else:
        lefs += [Path(args.lef) / f"{SITE}.lef"]
        lefs += sorted(path for path in Path(args.lef).glob("*.lef") if path.name != f"{SITE}.lef")
    gds = sorted(Path(args.gds).glob("*.gds"))
    python = os.environ.get("PYTHON_EXE", "python3")
    streamed = stream_out([python, "block/stream.py", "--tech", str(platform / "sky130hd.lyt"),
                           "--lef", *map(str, lefs), "--def", str(out / "parity.def"), "--gds", *map(str, gds),
                           "--out", str(out / "parity.gds")], out / "stream.log")
    print("\n".join(line for line in streamed.splitlines() if line.startswith("stream: ")))
    print(f"route: {figures['cell_um2']:.0f} um2 of cells at {figures['utilisation_pct']:.0f} % of the core, "
          f"{figures['wire_um']:.1f} um of wire, {figures['violations']} routing violations, "
          f"{figures['antenna']} antenna violations, {time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except RouteError as error:
        print(f"route: {error}", file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        print(f"route: {error.filename}: {error.strerror}" if error.filename else f"route: {error}",
              file=sys.stderr)
        sys.exit(1)
