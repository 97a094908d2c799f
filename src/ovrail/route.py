"""Parity block flow driver"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

PLATFORM = Path("platforms") / "sky130hd"
LINK_WARNING = re.compile(r"^\[WARNING (STA|ORD|ODB)-(\d+)\](.*)$", re.MULTILINE)
ERROR = re.compile(r"^\[ERROR [A-Z]+-\d+\].*$|^Error: .*$", re.MULTILINE)
# the tech LEF and Magic's abstracts draw these on every read; they say nothing of the netlist
HARMLESS = {("ODB", "0220")}
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
ANTENNA = re.compile(r"Found (\d+) net violations")
WIRE = re.compile(r"Total wire length = ([0-9.]+) um")
AREA = re.compile(r"Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization")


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
    return path.read_text()


def check_link(log, where):
    warnings = link_warnings(log)
    if warnings:
        raise RouteError(f"{where}: linking the netlist warned, so the flow stops:\n" + "\n".join(warnings[:10]))
    errors = ERROR.findall(log)
    if errors:
        raise RouteError(f"{where}: " + "\n".join(errors[:10]))


def summary(log, where):
    """Wire length, routing violations and antenna violations of a finished flow."""
    errors = ERROR.findall(log)
    if errors:
        raise RouteError(f"{where}: " + "\n".join(errors[:10]))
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


def openroad(script, log, env):
    run = subprocess.run(["openroad", "-exit", "-no_init", str(script)], env=env, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    Path(log).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-15:])
        raise RouteError(f"openroad {script} failed, see {log}:\n{tail}")
    return run.stdout + run.stderr


def main(argv=None):
    parser = argparse.ArgumentParser(description="place and route the parity block and stream its GDS")
    parser.add_argument("--netlist", default="block/parity.v")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--tracks", default="build/tech/tracks.tcl")
    parser.add_argument("--out", default="build/block")
    args = parser.parse_args(argv)

    if not os.environ.get("FLOW_HOME"):
        raise RouteError("FLOW_HOME is not set, so the sky130hd platform cannot be found")
    platform = Path(os.environ["FLOW_HOME"]) / PLATFORM
    for path in (platform / "lef" / "sky130_fd_sc_hd.tlef", platform / "sky130hd.lyt", Path(args.netlist),
                 Path(args.tracks)):
        if not path.is_file():
            raise RouteError(f"{path} does not exist")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PLATFORM_DIR=str(platform), OVRAIL_LEF_DIR=args.lef, OVRAIL_NETLIST=args.netlist,
               OVRAIL_OUT=str(out), OVRAIL_TRACKS=args.tracks)

    # link alone first, since OpenROAD only warns of a pin it cannot find
    start = time.monotonic()
    print("route: linking the netlist", flush=True)
    check_link(openroad("block/link.tcl", out / "link.log", env), out / "link.log")

    print("route: placing and routing", flush=True)
    figures = summary(openroad("block/flow.tcl", out / "flow.log", env), out / "flow.log")
    if figures["violations"]:
        raise RouteError(f"the detailed router left {figures['violations']} violations, see {out / 'flow.log'}")

    print("route: streaming the GDS", flush=True)
    lefs = [platform / "lef" / "sky130_fd_sc_hd.tlef", Path(args.lef) / "ovrail12t.lef"]
    lefs += sorted(path for path in Path(args.lef).glob("*.lef") if path.name != "ovrail12t.lef")
    gds = sorted(Path(args.gds).glob("*.gds"))
    python = os.environ.get("PYTHON_EXE", "python3")
    run = subprocess.run([python, "block/stream.py", "--tech", str(platform / "sky130hd.lyt"),
                          "--lef", *map(str, lefs), "--def", str(out / "parity.def"), "--gds", *map(str, gds),
                          "--out", str(out / "parity.gds")], capture_output=True, text=True)
    if run.returncode != 0:
        raise RouteError(f"stream-out failed:\n{run.stdout}{run.stderr}")
    print(run.stdout.strip())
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
