"""Copy the published netlists and figures into the test fixtures"""

import argparse
import csv
import re
import sys
from pathlib import Path

# reference title, short name, and subcircuit of each document
DOCUMENTS = {
    "nor2-sizing-problem.txt": ("Size the NOR to Match the NAND", "nor2"),
    "xor-full-swing-problem.txt": ("Turn a two-transistor pass XOR into one whose output reaches both rails, "
                                   "in a small gate area", "xor"),
}
EXAMPLE = re.compile(r"^Example (\d+)\s*$", re.MULTILINE)
NETLIST = re.compile(r"(\.subckt\s.*?\.ends)", re.DOTALL)
FIGURE = re.compile(r"([A-Za-z][^:\n]*?):\s*([-0-9.]+)\s*([a-zA-Zµ²]+)\s*\((?:needs|budget)[^)]*\)")
SCALE = {"p": 1e-12, "n": 1e-9, "µ": 1e-6, "u": 1e-6, "m": 1e-3, "": 1.0}


class CopyError(RuntimeError):
    pass


def split_netlist(text):
    """One element a line, as some published netlists stand on one line."""
    if "\n" in text.strip():
        return "\n".join(line.strip() for line in text.strip().splitlines()) + "\n"
    words = text.split()
    lines, current = [], []
    for word in words:
        if current and (re.fullmatch(r"X\w+", word) or word == ".ends"):
            lines.append(" ".join(current))
            current = []
        current.append(word)
    lines.append(" ".join(current))
    return "\n".join(lines) + "\n"


def examples(text, source):
    starts = [(match.start(), int(match[1])) for match in EXAMPLE.finditer(text)]
    if not starts:
        raise CopyError(f"{source}: no examples found")
    end = text.find("Constraints and Contract")
    for index, (start, number) in enumerate(starts):
        stop = starts[index + 1][0] if index + 1 < len(starts) else (end if end > start else len(text))
        block = text[start:stop]
        netlist = NETLIST.search(block)
        if not netlist:
            raise CopyError(f"{source}: example {number} has no netlist")
        measured = block.find("Measured by the grader")
        if measured < 0:
            raise CopyError(f"{source}: example {number} has no measured figures")
        figures = FIGURE.findall(block[measured:])
        if not figures:
            raise CopyError(f"{source}: example {number} has no figure that can be read")
        yield number, split_netlist(netlist[1]), figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="copy the published netlists and figures")
    parser.add_argument("references", help="the folder of the reference documents")
    parser.add_argument("--out", default="tests/fixtures/published")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    rows = []
    for file_name, (title, short) in DOCUMENTS.items():
        source = Path(args.references) / file_name
        if not source.is_file():
            raise CopyError(f"{source} does not exist")
        for number, netlist, figures in examples(source.read_text(), source):
            name = f"{short}_{number}"
            (out / f"{name}.sp").write_text(f"* {title}, example {number}, copied by tools/copy_published.py\n"
                                            + netlist)
            for label, value, unit in figures:
                rows.append([name, label.strip(), value, unit])
            print(f"copy_published: {name}: {len(figures)} figures")
    with open(out / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["netlist", "figure", "published", "unit"])
        writer.writerows(rows)
    print(f"copy_published: wrote {out / 'figures.csv'}")


if __name__ == "__main__":
    try:
        main()
    except CopyError as error:
        print(f"copy_published: {error}", file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        print(f"copy_published: {error.filename}: {error.strerror}" if error.filename else f"copy_published: {error}",
              file=sys.stderr)
        sys.exit(1)
