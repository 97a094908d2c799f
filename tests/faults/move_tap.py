"""deliberate test bug: one tap of a routed DEF is moved along its row until the template's tap rule breaks.
The DEF is edited in place and no wire is rerouted, so run it only on a copy of the project."""

import argparse
import re
import sys
import tomllib
from fractions import Fraction
from pathlib import Path

# one micron past the limit, so that the breach is plain in any report
PAST_LIMIT = Fraction(1)
ROW = re.compile(r"^\s*ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)"
                 r"\s+DO\s+(\d+)\s+BY\s+(\d+)\s+STEP\s+(\d+)\s+(-?\d+)", re.MULTILINE)
SECTION = re.compile(r"^\s*COMPONENTS\s+\d+\s*;(.*?)^\s*END\s+COMPONENTS", re.MULTILINE | re.DOTALL)
PLACEMENT = r"-\s+(\S+)\s+{}\s[^;]*?\+\s*(?:PLACED|FIXED)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)"


class FaultError(RuntimeError):
    pass


def tap_rule(rules_path, lef_path):
    """Tap cell, its width and the pitch limit, in um."""
    if not Path(rules_path).is_file():
        raise FaultError(f"rule table {rules_path} does not exist")
    try:
        taps = tomllib.loads(Path(rules_path).read_text())["template"]["taps"]
        cell, max_pitch = taps["cell"], Fraction(str(taps["max_pitch"]))
    except (KeyError, tomllib.TOMLDecodeError) as error:
        raise FaultError(f"{rules_path} gives no tap cell and pitch ({error})") from None
    if not Path(lef_path).is_file():
        raise FaultError(f"LEF {lef_path} does not exist")
    lef = Path(lef_path).read_text()
    match = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$.*?^\s*SIZE\s+([0-9.]+)\s+BY", lef, re.MULTILINE | re.DOTALL)
    if not match:
        raise FaultError(f"{lef_path} gives no SIZE for {cell}")
    return cell, Fraction(match[1]), max_pitch


def plant(def_path, cell, width, max_pitch):
    path = Path(def_path)
    if not path.is_file():
        raise FaultError(f"DEF {path} does not exist")
    text = path.read_text()
    units = re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text)
    section = SECTION.search(text)
    rows = ROW.findall(text)
    if not units or not section or not rows:
        raise FaultError(f"{path} lacks its UNITS, COMPONENTS or ROW statements")
    units = int(units[1])
    width_units = width * units
    if width_units.denominator != 1:
        raise FaultError(f"{cell} is no whole number of units wide")
    width_units = int(width_units)

    # gather the taps of each row, with the place of each tap's x in the text
    taps = []
    for match in re.finditer(PLACEMENT.format(re.escape(cell)), section[1]):
        offset = section.start(1)
        taps.append((int(match[2]), int(match[3]), match[1], offset + match.start(2), offset + match.end(2)))
    by_row = []
    for name, _, x, y, _, count, _, step, _ in rows:
        start, end = int(x), int(x) + int(count) * int(step)
        inside = sorted(tap for tap in taps if tap[1] == int(y) and start <= tap[0] and tap[0] + width_units <= end)
        by_row.append((name, start, end, int(step), inside))

    # move the last tap of the first row that has room, on the row's sites, so that it stays last
    for name, start, end, step, inside in by_row:
        if len(inside) < 2:
            continue
        before, last = inside[-2], inside[-1]
        # taps share a width, so their centres stand as far apart as their x
        target = before[0] + (max_pitch + PAST_LIMIT) * units
        new_x = start + int(-((start - target) // step)) * step
        if new_x + width_units > end:
            continue
        pitch = Fraction(new_x - before[0], units)
        if pitch <= max_pitch:
            raise FaultError(f"the move of {last[2]} leaves a pitch of {float(pitch):.3f} um, within the limit")
        path.write_text(text[:last[3]] + str(new_x) + text[last[4]:])
        return (f"moved {last[2]} of {name} from x {last[0] / units:.3f} to {new_x / units:.3f} um; "
                f"it now stands {float(pitch):.3f} um from {before[2]}, over the {float(max_pitch):.3f} um limit")
    raise FaultError(f"no row of {path} has two {cell} and room to move the last one "
                     f"{float(max_pitch + PAST_LIMIT):.3f} um past the one before it")


def main(argv=None):
    parser = argparse.ArgumentParser(description="move one tap of a routed DEF past the tap pitch limit")
    parser.add_argument("def_path", metavar="DEF", nargs="?", default="build/block/parity.def")
    parser.add_argument("--lef", default="lef/tap_1.lef")
    parser.add_argument("--rules", default="tech/rules.toml")
    args = parser.parse_args(argv)
    print(f"move_tap: planting a deliberate test bug in {args.def_path}")
    cell, width, max_pitch = tap_rule(args.rules, args.lef)
    print(f"move_tap: {plant(args.def_path, cell, width, max_pitch)}")


if __name__ == "__main__":
    try:
        main()
    except FaultError as error:
        print(f"move_tap: FAILED, {error}", file=sys.stderr)
        sys.exit(1)
