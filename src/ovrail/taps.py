"""Tap rule check of a placed block"""

import argparse
import re
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from . import rules as rule_table

TOKEN = re.compile(r'"[^"]*"|[();]|(?:\\.|[^\s();"])+')
# sections whose bodies hold "- ..." statements up to END SECTION
SECTIONS = {"COMPONENTS", "PINS", "NETS", "SPECIALNETS", "VIAS", "NONDEFAULTRULES", "REGIONS", "GROUPS",
            "BLOCKAGES", "FILLS", "SCANCHAINS", "SLOTS", "STYLES", "PINPROPERTIES", "COMPONENTMASKSHIFT",
            "PROPERTYDEFINITIONS", "BEGINEXT"}
ROW_ORIENTS = {"N", "S", "FN", "FS"}
# a cell turned by 90 degrees has its height along the row, so no row can hold it
TURNED = {"E", "W", "FE", "FW"}
PLACED = {"PLACED", "FIXED"}


class TapError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    y: int
    start: int
    end: int


@dataclass(frozen=True)
class Component:
    name: str
    master: str
    status: str
    x: int | None
    y: int | None
    orient: str | None


@dataclass
class Layout:
    path: Path
    units: int
    rows: list
    components: list

    def um(self, value):
        return Fraction(value) / self.units


@dataclass(frozen=True)
class Breach:
    row: str
    text: str


@dataclass(frozen=True)
class RowResult:
    row: Row
    taps: list
    largest: tuple | None
    left: Fraction
    right: Fraction
    breaches: list


def show(value):
    """A length in um, with three decimals unless more are needed to be exact."""
    value = Fraction(value)
    for places in range(3, 7):
        scaled = value * 10 ** places
        if scaled.denominator == 1:
            return f"{float(value):.{places}f}"
    return f"{float(value):.6f}"


def integer(text, path, where):
    if not re.fullmatch(r"-?\d+", text or ""):
        raise TapError(f"{path}: {where} has {text!r} where a whole number of database units belongs")
    return int(text)


def tokens(path):
    path = Path(path)
    if not path.is_file():
        raise TapError(f"DEF {path} does not exist")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise TapError(f"DEF {path} is not text") from None

    # drop comments, which begin at a # that starts a word
    lines = [re.sub(r"(^|\s)#.*$", r"\1", line) for line in text.splitlines()]
    return TOKEN.findall("\n".join(lines))


def statement(words, index, path, what):
    """Words from index up to the next semicolon, and the index after it."""
    end = index
    while end < len(words) and words[end] != ";":
        end += 1
    if end == len(words):
        raise TapError(f"{path}: {what} never ends with a semicolon; the DEF is cut short or garbled")
    return words[index:end], end + 1


def read_row(words, path, site, site_step):
    where = f"ROW {words[1] if len(words) > 1 else ''}".strip()
    if len(words) < 6:
        raise TapError(f"{path}: {where} is too short to read ({' '.join(words)})")
    name, row_site, x, y, orient = words[1:6]
    if row_site != site:
        raise TapError(f"{path}: {where} is on site {row_site}, not {site}")
    if orient not in ROW_ORIENTS:
        raise TapError(f"{path}: {where} has orientation {orient}, not one of {', '.join(sorted(ROW_ORIENTS))}")
    rest = words[6:]
    if len(rest) < 7 or rest[0] != "DO" or rest[2] != "BY" or rest[4] != "STEP":
        raise TapError(f"{path}: {where} needs DO count BY 1 STEP x y, and has {' '.join(rest) or 'none'}")
    count_x = integer(rest[1], path, where)
    count_y = integer(rest[3], path, where)
    step_x = integer(rest[5], path, where)
    integer(rest[6], path, where)
    if count_y != 1 or count_x < 1:
        raise TapError(f"{path}: {where} is DO {count_x} BY {count_y}, not a horizontal row of sites")
    if step_x != site_step:
        raise TapError(f"{path}: {where} steps {step_x} units, not the site width of {site_step}")
    start = integer(x, path, where)
    return Row(name, integer(y, path, where), start, start + count_x * step_x)


def read_component(words, path):
    if len(words) < 3 or words[0] != "-":
        raise TapError(f"{path}: cannot read the component {' '.join(words[:6])!r}")
    name, master = words[1], words[2]
    where = f"component {name}"
    placements = [index for index, word in enumerate(words) if word in PLACED | {"UNPLACED", "COVER"}
                  and words[index - 1] == "+"]
    if len(placements) > 1:
        raise TapError(f"{path}: {where} has {len(placements)} placements")
    if not placements:
        return Component(name, master, "UNPLACED", None, None, None)
    index = placements[0]
    status = words[index]
    if status == "UNPLACED":
        return Component(name, master, status, None, None, None)
    part = words[index + 1:index + 6]
    if len(part) < 5 or part[0] != "(" or part[3] != ")":
        raise TapError(f"{path}: cannot read the placement of {where} ({' '.join(words[index:index + 6])})")
    x = integer(part[1], path, where)
    y = integer(part[2], path, where)
    if part[4] not in ROW_ORIENTS | TURNED:
        raise TapError(f"{path}: {where} has orientation {part[4]!r}, which DEF does not know")
    return Component(name, master, status, x, y, part[4])


def read_def(path, site, site_width):
    """Units, rows and components of a DEF file."""
    words = tokens(path)
    units = None
    rows, components = [], []
    declared = None
    ended = False
    index = 0
    while index < len(words):
        word = words[index]

        # read the units, needed to place every row
        if word == "UNITS":
            part, index = statement(words, index, path, "UNITS")
            if part[1:3] != ["DISTANCE", "MICRONS"] or len(part) != 4:
                raise TapError(f"{path}: cannot read the units ({' '.join(part)})")
            units = integer(part[3], path, "UNITS")
            if units <= 0:
                raise TapError(f"{path}: UNITS DISTANCE MICRONS is {units}")
            continue

        if word == "ROW":
            if units is None:
                raise TapError(f"{path}: a ROW comes before UNITS DISTANCE MICRONS")
            step = site_width * units
            if step.denominator != 1:
                raise TapError(f"{path}: the site width {show(site_width)} um is no whole number of units")
            part, index = statement(words, index, path, "a ROW")
            rows.append(read_row(part, path, site, int(step)))
            continue

        if word == "COMPONENTS":
            part, index = statement(words, index, path, "COMPONENTS")
            if declared is not None:
                raise TapError(f"{path}: holds two COMPONENTS sections")
            if len(part) != 2:
                raise TapError(f"{path}: cannot read the COMPONENTS line ({' '.join(part)})")
            declared = integer(part[1], path, "COMPONENTS")
            while True:
                if index >= len(words):
                    raise TapError(f"{path}: COMPONENTS has no END COMPONENTS; the DEF is cut short or garbled")
                if words[index:index + 2] == ["END", "COMPONENTS"]:
                    index += 2
                    break
                if words[index] != "-":
                    raise TapError(f"{path}: COMPONENTS holds {' '.join(words[index:index + 3])!r} where a "
                                   f"component or END COMPONENTS belongs; the DEF is cut short or garbled")
                part, index = statement(words, index, path, "a component")
                components.append(read_component(part, path))
            if len(components) != declared:
                raise TapError(f"{path}: COMPONENTS declares {declared} and lists {len(components)}")
            continue

        # skip every other section whole
        if word in SECTIONS:
            close = "ENDEXT" if word == "BEGINEXT" else None
            stop = index + 1
            while stop < len(words):
                if close and words[stop] == close:
                    break
                if not close and words[stop] == "END" and stop + 1 < len(words) and words[stop + 1] == word:
                    break
                stop += 1
            if stop >= len(words):
                raise TapError(f"{path}: {word} has no end; the DEF is cut short or garbled")
            index = stop + (1 if close else 2)
            continue

        if word == "END" and index + 1 < len(words) and words[index + 1] == "DESIGN":
            ended = True
            break

        # skip any other statement
        part, index = statement(words, index, path, word)

    if not ended:
        raise TapError(f"{path}: no END DESIGN; the DEF is cut short or garbled")
    if units is None:
        raise TapError(f"{path}: no UNITS DISTANCE MICRONS")
    if not rows:
        raise TapError(f"{path}: no ROW statements")
    if declared is None:
        raise TapError(f"{path}: no COMPONENTS section")
    if not components:
        raise TapError(f"{path}: the COMPONENTS section is empty")
    names = [row.name for row in rows]
    for name in names:
        if names.count(name) > 1:
            raise TapError(f"{path}: two rows are named {name}")
    return Layout(Path(path), units, rows, components)


def lef_width(path, cell):
    """Width of one macro from the SIZE line of a LEF file, in um."""
    path = Path(path)
    if not path.is_file():
        raise TapError(f"LEF {path} does not exist")
    macro = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) > 1:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro == cell:
            match = re.fullmatch(r"SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;", line.strip())
            if not match or Fraction(match[1]) <= 0:
                raise TapError(f"{path}:{number}: cannot read the SIZE line {line.strip()!r}")
            return Fraction(match[1])
    raise TapError(f"{path} gives no SIZE for macro {cell}")


def place_taps(layout, cell, width):
    """Taps of every row by name, each a pair of twice its centre in database units and its name."""
    width_units = width * layout.units
    if width_units.denominator != 1:
        raise TapError(f"{cell} is {show(width)} um wide, no whole number of units")
    by_row = {row.name: [] for row in layout.rows}
    taps = [component for component in layout.components if component.master == cell]
    if not taps:
        raise TapError(f"{layout.path}: COMPONENTS holds no {cell}")
    for tap in taps:
        if tap.status not in PLACED:
            raise TapError(f"{layout.path}: tap {tap.name} is {tap.status}, so it stands on no row")
        if tap.orient in TURNED:
            raise TapError(f"{layout.path}: tap {tap.name} is turned ({tap.orient}), so it stands on no row")

        # find the row at the tap's y that holds the tap's whole width
        left, right = tap.x, tap.x + int(width_units)
        rows = [row for row in layout.rows if row.y == tap.y and row.start <= left and right <= row.end]
        if not rows:
            raise TapError(f"{layout.path}: tap {tap.name} at ({show(layout.um(tap.x))}, {show(layout.um(tap.y))}) "
                           f"stands on no row")
        if len(rows) > 1:
            raise TapError(f"{layout.path}: tap {tap.name} stands on rows {' and '.join(row.name for row in rows)}, "
                           f"which overlap")
        by_row[rows[0].name].append((2 * tap.x + int(width_units), tap.name))
    for row in layout.rows:
        if not by_row[row.name]:
            raise TapError(f"{layout.path}: row {row.name} has no {cell}")
    return by_row


def check_row(layout, row, taps, max_pitch, max_end):
    """Pitches and end distances of one row against the limits."""
    # sort by centre, then name, so that the listing order cannot matter
    taps = sorted(taps)
    centres = [(layout.um(centre) / 2, name) for centre, name in taps]
    breaches = []
    largest = None
    for (first, first_name), (second, second_name) in zip(centres, centres[1:]):
        pitch = second - first
        if largest is None or pitch > largest[0]:
            largest = (pitch, first_name, second_name)
        if pitch > max_pitch:
            breaches.append(Breach(row.name, f"taps {first_name} and {second_name} stand {show(pitch)} um apart, "
                                             f"over the {show(max_pitch)} um pitch limit"))

    # measure each end of the row to the centre of the tap nearest it
    left = centres[0][0] - layout.um(row.start)
    right = layout.um(row.end) - centres[-1][0]
    if left > max_end:
        breaches.append(Breach(row.name, f"its left end lies {show(left)} um from tap {centres[0][1]}, "
                                         f"over the {show(max_end)} um end limit"))
    if right > max_end:
        breaches.append(Breach(row.name, f"its right end lies {show(right)} um from tap {centres[-1][1]}, "
                                         f"over the {show(max_end)} um end limit"))
    return RowResult(row, [name for _, name in centres], largest, left, right, breaches)


def limit(taps, key):
    value = taps.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise TapError(f"[template.taps] {key} must be a positive length, not {value!r}")
    return Fraction(str(value))


def check(def_path, lef_path, rules):
    """Result of every row of a DEF, in the DEF's row order."""
    taps = rules.template.get("taps", {})
    cell = taps.get("cell")
    if not isinstance(cell, str) or not cell:
        raise TapError("[template.taps] names no tap cell")
    max_pitch, max_end = limit(taps, "max_pitch"), limit(taps, "max_end")
    width = lef_width(lef_path, cell)
    site_width = Fraction(str(rules.site_width))
    layout = read_def(def_path, rules.template["site"], site_width)
    by_row = place_taps(layout, cell, width)
    return layout, [check_row(layout, row, by_row[row.name], max_pitch, max_end) for row in layout.rows]


def row_line(result):
    count = len(result.taps)
    if result.largest is None:
        pitch = "no pitch (one tap)"
    else:
        pitch = f"largest pitch {show(result.largest[0])} um ({result.largest[1]} to {result.largest[2]})"
    verdict = "breaks" if result.breaches else "holds"
    return (f"{result.row.name}: {count} tap{'s' if count != 1 else ''}, {pitch}, "
            f"ends {show(result.left)} um and {show(result.right)} um, {verdict}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold every row of a placed block to the template's tap rule")
    parser.add_argument("def_path", metavar="DEF")
    parser.add_argument("--lef", default="lef/tap_1.lef")
    parser.add_argument("--rules", default=None)
    args = parser.parse_args(argv)

    rules = rule_table.load(args.rules)
    taps = rules.template["taps"]
    print(f"taps: reading {args.def_path} against {taps['cell']} at {args.lef}", flush=True)
    layout, results = check(args.def_path, args.lef, rules)
    count = sum(len(result.taps) for result in results)
    print(f"taps: {len(results)} rows, {count} taps among {len(layout.components)} components, "
          f"{layout.units} units per um", flush=True)
    for result in results:
        print(f"taps: {row_line(result)}")

    # name every breach, then give the verdict
    breaches = [breach for result in results for breach in result.breaches]
    limits = f"pitch {show(limit(taps, 'max_pitch'))} um, ends {show(limit(taps, 'max_end'))} um"
    if breaches:
        for breach in breaches:
            print(f"taps: row {breach.row} breaks the rule, {breach.text}")
        broken = sum(1 for result in results if result.breaches)
        print(f"taps: FAIL, {broken} of {len(results)} rows {'breaks' if broken == 1 else 'break'} "
              f"the {taps['cell']} rule ({limits})")
        return 1
    print(f"taps: PASS, each of the {len(results)} rows holds the {taps['cell']} rule ({limits})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TapError, rule_table.RuleError) as error:
        print(f"taps: {error}", file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        print(f"taps: {error.filename}: {error.strerror}" if error.filename else f"taps: {error}",
              file=sys.stderr)
        sys.exit(1)
