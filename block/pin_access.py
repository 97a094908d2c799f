"""Pin access of xor2tg_1 in a filled row"""

# Run from the project's root: openroad -exit -no_init -python block/pin_access.py OUT_FOLDER
# with PLATFORM_DIR, OVRAIL_LEF_DIR and OVRAIL_TRACKS set as for block/flow.tcl.

import os
import sys
from pathlib import Path

from openroad import Design, Tech

PAIRS = 12
CELL = "xor2tg_1"
UTILISATION = 0.8
# horizontal met1 tracks of the template, in um
TRACK_OFFSET = 0.17
TRACK_PITCH = 0.34


def netlist(path):
    """A chain of xor2tg_1, each pass input driven by an inverter pair, enough to fill rows at 80 %."""
    ports = ["x", "xn", "z"]
    lines = [f"module chain ({', '.join(ports)});", "input x, xn;", "output z;"]
    previous = ("x", "xn")
    for index in range(PAIRS):
        lines += [f"wire y{index}, n{index}, p{index};",
                  f"inv_1 inv_n{index} (.A(y{index - 1 if index else 0}_in), .Y(n{index}));".replace(
                      f"y{index - 1 if index else 0}_in", previous[0]),
                  f"inv_1 inv_p{index} (.A(n{index}), .Y(p{index}));",
                  f"xor2tg_1 xor{index} (.a({previous[0]}), .an({previous[1]}), .b(p{index}), .bn(n{index}), "
                  f".y(y{index}));",
                  f"wire yn{index};",
                  f"inv_1 inv_y{index} (.A(y{index}), .Y(yn{index}));"]
        previous = (f"y{index}", f"yn{index}")
    lines += [f"assign z = {previous[0]};", "endmodule"]
    path.write_text("\n".join(lines) + "\n")


def main():
    out = Path(sys.argv[-1])
    out.mkdir(parents=True, exist_ok=True)
    os.environ["OVRAIL_NETLIST"] = str(out / "chain.v")
    os.environ["OVRAIL_TOP"] = "chain"
    netlist(out / "chain.v")

    tech = Tech()
    design = Design(tech)
    design.evalTclString("source block/link.tcl")
    # one row, so that every instance stands as drawn and the points are in the cell's own frame
    block = design.getBlock()
    if block is None:
        sys.exit("pin_access: the netlist did not link; see the messages above")
    dbu = block.getDbUnitsPerMicron()
    site = 460
    width = sum(inst.getMaster().getWidth() for inst in block.getInsts()) / UTILISATION
    width = -(-int(width) // site) * site
    height = 4080
    design.evalTclString(f"initialize_floorplan -site ovrail12t -die_area {{0 0 {width / dbu} {3 * height / dbu}}} "
                         f"-core_area {{0 {height / dbu} {width / dbu} {2 * height / dbu}}}")
    design.evalTclString(f"source {os.environ['OVRAIL_TRACKS']}")
    design.evalTclString("place_pins -hor_layers met3 -ver_layers met2")
    design.evalTclString("global_placement -density 0.95")
    design.evalTclString("detailed_placement")
    design.evalTclString("set_routing_layers -signal met1-met4")
    design.evalTclString("pin_access")

    # access points of each pin of the cell, in the cell's own um
    if not any(True for _ in block.getAccessPoints()):
        sys.exit("pin_access: OpenROAD found no access point; see the messages above")
    points = {}
    for point in block.getAccessPoints():
        pin = point.getMPin()
        if pin is None or pin.getMaster().getName() != CELL:
            continue
        x, y = point.getPoint()
        points.setdefault(pin.getMTerm().getName(), set()).add((x / dbu, y / dbu))
    placed = [inst for inst in block.getInsts() if inst.getMaster().getName() == CELL]
    if not placed or any(not inst.isPlaced() or inst.getOrient() != "R0" for inst in placed):
        sys.exit(f"pin_access: not every {CELL} stands placed as drawn (R0)")
    lines = [f"{CELL}: {len(placed)} instances in one row of {width / dbu:.2f} um at "
             f"{UTILISATION * 100:.0f} % utilisation",
             "", "| Pin | Access points | Heights (um) | Heights on the met1 tracks |", "|---|---|---|---|"]
    for name in sorted(points):
        heights = sorted({y for _, y in points[name]})
        on_track = [y for y in heights if abs((y - TRACK_OFFSET) / TRACK_PITCH - round((y - TRACK_OFFSET) / TRACK_PITCH)) < 1e-6]
        lines.append(f"| {name} | {len(points[name])} | {', '.join(f'{y:.2f}' for y in heights)} | {len(on_track)} |")
    (out / f"{CELL}.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


main()
