"""Parity block trees"""

import argparse
import re
import sys
from pathlib import Path

from ovrail import block
from ovrail import energy
from ovrail import kit_tree
from ovrail import text as text_file

CORNERS = ("tt", "ss")
TABLE_TITLE = "Every tree of the block beside the kit tree"
NOTES = ("Each delay runs from an input to a tree's output through its output buffer at a 53 ps input slew. The "
         "xor2pn_1 tree's cells are timed at 30 % of the supply, so its delays do not compare with the others'.",
         "Each energy is one input edge, the one that starts the tree's worst path, with every cell and net of the "
         "tree that it switches. The kit tree switches its path alone, and gives p through one buf_2 where each of "
         "the block's trees gives both outputs through two. The block's input nets count each tree's own pins and "
         "none of the wire that the three trees share, which the kit tree's input counts.",
         "The xor2pn_1 outputs are taken at pn_switch, their level 1.8 ns after an edge; an output left at rest "
         "climbs on towards pn_y01 and draws more, and the current that its receiver draws at rest, in the rows "
         "above, is not in the energy.")


def corner_files(given):
    """Liberty file of each corner from CORNER=FILE words; every corner once, and no other."""
    found = {}
    for word in given:
        corner, _, path = word.partition("=")
        if not path or corner not in CORNERS or corner in found:
            raise block.BlockError(f"--liberty {word!r} is not one of {' and '.join(CORNERS)}=FILE, each once")
        found[corner] = Path(path)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise block.BlockError(f"--liberty gives no file at {' and '.join(missing)}")
    return found


def liberty_cells(path):
    """Names of the cells of a Liberty file."""
    if not Path(path).is_file():
        raise block.BlockError(f"Liberty {path} does not exist")
    text = text_file.read_text(path, block.BlockError)
    return set(re.findall(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', text, re.MULTILINE))


def kit_lines(args, text, report):
    """The kit tree's cells and area, its energy at each corner and the cross-check with the kit's Liberty."""
    block.tree_delays(text, report, cells=(kit_tree.XOR,))
    libraries = corner_files(args.liberty)
    if not args.cross_check:
        raise block.BlockError("--kit needs --cross-check, the kit's own tt Liberty")
    checked = kit_tree.cross_check_lines(libraries["tt"], args.cross_check)

    # Read the routed tree, then sum the energy along each corner's worst path
    ports, instances = kit_tree.read_netlist(args.netlist)
    timed = set.intersection(*(liberty_cells(path) for path in libraries.values()))
    figures = kit_tree.tree_figures(ports, instances, block.cell_areas(lef_files(args.lef)), timed)
    lines = [f"{block.TREES_TITLE} {args.netlist}, found from the tree's output back to the inputs, with the cell "
             f"sizes of {args.lef}", kit_tree.tree_line(figures)]
    for corner, liberty in libraries.items():
        path = report.parent / f"path_{kit_tree.XOR}_{corner}.rpt"
        lines.append(energy.energy_line(kit_tree.XOR, corner, energy.path_energy(path, liberty), path, liberty))
    return lines + checked


def lef_files(given):
    """One LEF file, or every LEF of a folder."""
    if Path(given).is_file():
        return [Path(given)]
    lefs = sorted(Path(given).glob("*.lef"))
    if not lefs:
        raise block.BlockError(f"{given} holds no LEF")
    return lefs


def main(argv=None):
    parser = argparse.ArgumentParser(description="add each tree's cells, area, delays and rest current to the "
                                                 "block's timing report")
    parser.add_argument("--netlist", default="build/block/parity_final.v", help="the routed netlist")
    parser.add_argument("--lef", default="lef", help="the folder of the cells' LEF, or one LEF file")
    parser.add_argument("--values", default=block.VALUES, help="spec/values.csv of a sign-off run")
    parser.add_argument("--report", default="build/block/timing/timing.rpt", help="the report of block/timing.tcl")
    parser.add_argument("--kit", action="store_true", help="the report is of the kit's tree, which make kit-tree "
                                                           "times; give --liberty and --cross-check")
    parser.add_argument("--liberty", nargs="+", default=[], metavar="CORNER=FILE",
                        help="the kit cells' Liberty at tt and ss, for the energy of the worst paths")
    parser.add_argument("--cross-check", help="the kit's own tt Liberty")
    parser.add_argument("--lib-dir", default="lib", help="the folder of the block's Liberty at each corner")
    parser.add_argument("--kit-report", default="build/kit/timing/timing.rpt",
                        help="the report of make kit-tree, whose figures go into the kit tree's column")
    args = parser.parse_args(argv)

    # Read the routed trees, the cell sizes and the delays that block/timing.tcl wrote
    report = Path(args.report)
    if not report.is_file():
        raise block.BlockError(f"{report} does not exist; run block/timing.tcl first")
    text = text_file.read_text(report, block.BlockError)
    if block.TREES_TITLE in text:
        raise block.BlockError(f"{report} holds the trees already; run block/timing.tcl again")

    # Give the kit's tree its own lines
    if args.kit:
        lines = kit_lines(args, text, report)
        with report.open("a", encoding="utf-8") as stream:
            stream.write("\n" + "\n".join(lines) + "\n")
        for line in lines:
            print(f"trees: {line}")
        return

    delays = block.tree_delays(text, report, cells=block.XORS)
    ports, instances = block.read_netlist(args.netlist)
    figures = block.tree_figures(ports, instances, block.cell_areas(lef_files(args.lef)))

    # Work out the rest current and the swing of the xor2pn_1 outputs, which need the study's figures from a sign-off
    problems = []
    try:
        figure = block.rest_figure(args.values)
        rest = block.rest_current(figures[block.REDUCED]["receivers"], figure)
    except block.BlockError as error:
        figure, rest = str(error), None
        problems.append(figure)
    try:
        swing = block.swing_figure(args.values)
    except block.BlockError as error:
        swing = None
        problems.append(str(error))
    lines = block.tree_lines(figures, rest, figure, args.netlist, args.lef, args.values)

    # Sum the energy of every cell and net that the edge starting each tree's worst path switches
    energies = {cell: {} for cell in figures}
    for cell, tree in figures.items():
        for corner in CORNERS:
            libraries = [Path(args.lib_dir) / f"ovrail_{corner}.lib", Path(args.lib_dir) / f"ovrail_pn_{corner}.lib"]
            path, nets = report.parent / f"path_{cell}_{corner}.rpt", report.parent / f"nets_{corner}.txt"
            if cell == block.REDUCED and swing is None:
                energies[cell][corner] = None
                lines.append(f"tree {cell} {corner} switching energy of one input edge has no figure: {problems[-1]}")
                continue
            level = swing[corner] if swing else None
            found, reduced = energy.edge_energy(ports, instances, tree["instances"], path, nets, libraries, level)
            energies[cell][corner] = found.total_fJ
            lines.append(energy.edge_energy_line(cell, corner, found, reduced, level, path, nets, libraries))

    # Set the kit tree beside them, or say plainly that it has not been built
    kit = Path(args.kit_report)
    if kit.is_file():
        kit_column = kit_tree.read_report(kit)
        source = f"the kit tree's column from {kit}"
    else:
        kit_column = kit_tree.missing_column()
        source = f"the kit tree's column empty, since {kit} does not exist: {kit_tree.NOT_RUN}"
    columns = [block.Column(cell, tree["cells"], block.fraction(tree["area_um2"]),
                            {corner: delays[(cell, corner)] for corner in CORNERS}, energies[cell],
                            rest if cell == block.REDUCED else "-", None)
               for cell, tree in figures.items()] + [kit_column]
    lines += ["", f"{TABLE_TITLE}, with {source}", *block.table_lines(columns), *NOTES]

    with report.open("a", encoding="utf-8") as stream:
        stream.write("\n" + "\n".join(lines) + "\n")
    for line in lines:
        print(f"trees: {line}" if line else "")
    if problems:
        raise block.BlockError(problems[0])


if __name__ == "__main__":
    try:
        main()
    except (block.BlockError, kit_tree.KitError, energy.EnergyError) as error:
        print(f"trees: {error}", file=sys.stderr)
        sys.exit(1)
