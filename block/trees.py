"""Parity block trees"""

import argparse
import sys
from pathlib import Path

from ovrail import block
from ovrail import text as text_file


def main(argv=None):
    parser = argparse.ArgumentParser(description="add each tree's cells, area, delays and rest current to the "
                                                 "block's timing report")
    parser.add_argument("--netlist", default="build/block/parity_final.v", help="the routed netlist")
    parser.add_argument("--lef", default="lef", help="the folder of the cells' LEF")
    parser.add_argument("--values", default=block.VALUES, help="spec/values.csv of a sign-off run")
    parser.add_argument("--report", default="build/block/timing/timing.rpt", help="the report of block/timing.tcl")
    args = parser.parse_args(argv)

    # Read the routed trees, the cell sizes and the delays that block/timing.tcl wrote
    report = Path(args.report)
    if not report.is_file():
        raise block.BlockError(f"{report} does not exist; run block/timing.tcl first")
    text = text_file.read_text(report, block.BlockError)
    if block.TREES_TITLE in text:
        raise block.BlockError(f"{report} holds the trees already; run block/timing.tcl again")
    delays = block.tree_delays(text, report)
    ports, instances = block.read_netlist(args.netlist)
    lefs = sorted(Path(args.lef).glob("*.lef"))
    if not lefs:
        raise block.BlockError(f"{args.lef} holds no LEF")
    figures = block.tree_figures(ports, instances, block.cell_areas(lefs))

    # Work out the rest current, which needs the study's figure from a sign-off
    try:
        figure = block.rest_figure(args.values)
        rest = block.rest_current(figures[block.REDUCED]["receivers"], figure)
    except block.BlockError as error:
        figure, rest = str(error), None

    lines = block.tree_lines(figures, delays, rest, figure, args.netlist, args.lef, args.values)
    with report.open("a", encoding="utf-8") as stream:
        stream.write("\n" + "\n".join(lines) + "\n")
    for line in lines:
        print(f"trees: {line}" if line else "")
    if rest is None:
        raise block.BlockError(figure)


if __name__ == "__main__":
    try:
        main()
    except block.BlockError as error:
        print(f"trees: {error}", file=sys.stderr)
        sys.exit(1)
