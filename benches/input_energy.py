"""Input energy bench of the pass XORs"""

import argparse
import hashlib
import json
import re
import subprocess
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "src"))

from ovrail import catalog as cell_list  # noqa: E402
from ovrail import characterize as ch  # noqa: E402
from ovrail import logic  # noqa: E402
from ovrail import report  # noqa: E402
from ovrail import text as text_file  # noqa: E402

DECK = REPO / "benches" / "input_energy.sp"
# the cell that the deck names as it stands
DECK_CELL = "xor2tg_1"
PORTS = ["a", "an", "b", "bn", "y", "VGND", "VNB", "VPB", "VPWR"]
CELL_LIST = "cells/cells.toml"
EXTRACTED = "build/extracted"
CORNER_FILE = "signoff/ovrail.limits.toml"
OUT = "build/datasheet/input_energy"
LOAD_FF = 10.0
# the load's share of the energy must be C V2 (C V dV below the rail) within this fraction
TOLERANCE = 0.02
STATES = ("00", "01", "10", "11")


class BenchError(RuntimeError):
    pass


def expected_names():
    names = [f"rest_{state}" for state in STATES]
    for copy in ("load", "bare"):
        names += [f"q_b_{copy}", f"q_bn_{copy}", f"e_source_{copy}"]
    return names + ["y_start", "y_high", "y_bare_high", "y_low"]


def replace_once(text, pattern, line, what):
    text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{DECK} has {count} {what} lines, not one")
    return text


def deck_period():
    """The one period of every toggling source of the deck, in ns."""
    text = text_file.read_text(DECK, BenchError)
    periods = set(re.findall(r"^V\w+ \w+ 0 PULSE\(.*\s(\S+)n\)$", text, re.MULTILINE))
    if len(periods) != 1:
        raise BenchError(f"{DECK} toggles its sources with {len(periods)} periods, not one")
    try:
        return float(periods.pop())
    except ValueError:
        raise BenchError(f"{DECK} gives its sources a period that is not a number of ns") from None


def check_ports(netlist, cell, text):
    """The cell's ports must come in the order that the deck's instances give them."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"{netlist} has no .subckt {cell}")
    ports = match[1].split()
    if ports != PORTS:
        raise BenchError(f"{netlist}: {cell} has the ports {' '.join(ports)}, not {' '.join(PORTS)} "
                         "as the deck connects them")


def write_deck(cell, corner, netlist, load_ff, slew_ns, folder, models):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise BenchError(f"{netlist} does not exist; run the extraction first (make extract)")
    check_ports(netlist, cell, text_file.read_text(netlist, BenchError))
    text = text_file.read_text(DECK, BenchError)

    # set the corner, the netlist, the cell and the stated point
    edge_ps = ch.ramp_ns(slew_ns) * 1e3
    text = replace_once(text, r"^\.lib \S+ tt$", f".lib {models} {corner.process}", "'.lib ... tt'")
    text = replace_once(text, rf"^\.include build/extracted/{DECK_CELL}\.spice$", f".include {netlist}",
                        f"'.include build/extracted/{DECK_CELL}.spice'")
    instances = len(re.findall(r"^X", text, re.MULTILINE))
    text, count = re.subn(rf"^(X.*) {DECK_CELL}$", rf"\1 {cell}", text, flags=re.MULTILINE)
    if count != instances or not count:
        raise BenchError(f"{DECK} names {DECK_CELL} in {count} of its {instances} instances, not in every one")
    text = replace_once(text, r"^\.temp \S+$", f".temp {corner.temp:g}", ".temp")
    text = replace_once(text, r"^\.param vdd=\S+ cload=\S+ edge=\S+$",
                        f".param vdd={corner.vdd:g} cload={load_ff:g}f edge={edge_ps:.6g}p", ".param")

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / "input_energy.sp"
    deck.write_text(text)
    return deck


def parse(log, returncode, corner, folder):
    """Measured values of one run; a failed run or a missing measurement is an error."""
    errors = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))]
    if returncode != 0 or errors:
        detail = "\n".join(errors[:10]) or log[-2000:]
        raise BenchError(f"{corner}: ngspice failed, see {folder / 'ngspice.log'}:\n{detail}")
    try:
        return ch.read_values(log, expected_names(), corner)
    except ch.CharacterizeError as error:
        raise BenchError(str(error)) from None


def check_settled(values, corner, vdd, high_level=None):
    """y must reach each rail before the half cycle ends, or the swing is not a full C V2.

    A cell with a high level must bring a rising y between that share of the supply and the supply instead.
    """
    checks = [("y_low", 0.0)]
    if high_level is None:
        checks.append(("y_high", vdd))
    else:
        level = values["y_high"]
        if not high_level * vdd <= level <= (1 + ch.SETTLED) * vdd:
            raise BenchError(f"{corner}: y stands at {level:.3f} V at the end of its high half cycle, "
                             f"outside its high level of {high_level * vdd:.3f} V to the supply")
    for name, rail in checks:
        if abs(values[name] - rail) > ch.SETTLED * vdd:
            raise BenchError(f"{corner}: y stands at {values[name]:.3f} V at the end of its half cycle, "
                             f"not within {ch.SETTLED * vdd * 1e3:.0f} mV of {rail:g} V")


def figures(values, vdd, load_ff, full_swing=True):
    """Energies in fJ and currents in pA from the measured values.

    The load takes C V2 from a driver when y swings from rail to rail, and C V dV when y rises by dV only.
    """
    # a driver fed from vdd pays vdd times the charge it gives while its output rises
    supply = {copy: -(values[f"q_b_{copy}"] + values[f"q_bn_{copy}"]) * vdd * 1e15 for copy in ("load", "bare")}
    cv2 = load_ff * vdd ** 2
    swing = vdd if full_swing else values["y_high"] - values["y_start"]
    expected = cv2 if full_swing else load_ff * vdd * swing
    rest = {}
    for state in STATES:
        condition = logic.condition({"a": int(state[0]), "b": int(state[1])})
        rest[condition] = values[f"rest_{state}"] * 1e12
    return {
        "supply_load_fJ": supply["load"],
        "supply_bare_fJ": supply["bare"],
        "load_share_fJ": supply["load"] - supply["bare"],
        "cv2_fJ": cv2,
        "swing_V": swing,
        "y_high_V": values["y_high"],
        "y_bare_high_V": values["y_bare_high"],
        "expected_fJ": expected,
        "ratio": (supply["load"] - supply["bare"]) / expected,
        "source_load_fJ": values["e_source_load"] * 1e15,
        "source_bare_fJ": values["e_source_bare"] * 1e15,
        "rest_pA": rest,
    }


def check_energy(result, corner, tolerance=TOLERANCE):
    """The load's share of the energy drawn through b and bn must be what the load takes from a driver."""
    if abs(result["ratio"] - 1) > tolerance:
        expected = "C V2" if result["expected_fJ"] == result["cv2_fJ"] else "C V dV"
        raise BenchError(f"{corner}: the load takes {result['load_share_fJ']:.2f} fJ a cycle through b and bn, "
                         f"{result['ratio']:.3f} times its {expected} of {result['expected_fJ']:.2f} fJ, "
                         f"outside {tolerance:.0%}")
    if result["supply_bare_fJ"] <= 0:
        raise BenchError(f"{corner}: the unloaded cell draws {result['supply_bare_fJ']:.3f} fJ a cycle, "
                         "not more than 0")


def simulate(cell, corner, netlist, load_ff, slew_ns, folder, models, high_level=None):
    deck = write_deck(cell, corner, netlist, load_ff, slew_ns, folder, models)
    print(f"input_energy: {cell} at {corner.name}: ngspice in {folder}", flush=True)
    start = time.monotonic()
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                         stdin=subprocess.DEVNULL)
    log = text_file.write_log(run.stdout + run.stderr, folder / "ngspice.log", BenchError)

    values = parse(log, run.returncode, corner.name, folder)
    check_settled(values, corner.name, corner.vdd, high_level)
    result = figures(values, corner.vdd, load_ff, full_swing=high_level is None)
    check_energy(result, corner.name)
    print(f"input_energy: {cell} at {corner.name}: {result['supply_load_fJ']:.2f} fJ a cycle with {load_ff:g} fF "
          f"on y, {result['supply_bare_fJ']:.2f} fJ unloaded, load share {result['ratio']:.4f} of "
          f"{result['expected_fJ']:.2f} fJ, y rising by {result['swing_V']:.3f} V "
          f"({time.monotonic() - start:.0f} s)", flush=True)
    return result


def pass_cells(listed, names, path):
    """The named cells, or every cell with pass inputs; each named one must have them."""
    if not names:
        names = [name for name, entry in listed.items() if entry.get("pass_inputs")]
        if not names:
            raise BenchError(f"{path} lists no cell with pass inputs")
    for name in names:
        if name not in listed:
            raise BenchError(f"{path} has no cell {name}")
        if list(listed[name].get("pass_inputs", [])) != ["b", "bn"]:
            raise BenchError(f"{path}: {name} has the pass inputs {listed[name].get('pass_inputs', [])}, "
                             "not b and bn, which the deck toggles")
    return names


def high_level(entry, name, path):
    level = entry.get("high_level")
    if level is None:
        return None
    if isinstance(level, bool) or not isinstance(level, (int, float)) or not 0 < level <= 1:
        raise BenchError(f"{path}: {name} has high_level {level!r}, not a share of the supply")
    return float(level)


def described():
    """The commit this run is on, as make test records it."""
    run = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=REPO,
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"git cannot name the commit: {run.stderr.strip()}")
    return run.stdout.strip()


def shown_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure the energy that the drivers of b and bn spend "
                                                 "on each pass XOR, and its current at rest through its inputs")
    parser.add_argument("cells", nargs="*", help="cells to measure; every cell with pass inputs by default")
    parser.add_argument("--list", default=str(REPO / CELL_LIST))
    parser.add_argument("--extracted", default=str(REPO / EXTRACTED), help="folder of the netlists CELL.spice")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--corner-file", default=str(REPO / CORNER_FILE))
    parser.add_argument("--load-ff", type=float, default=LOAD_FF)
    parser.add_argument("--out", default=str(REPO / OUT),
                        help="CELL/result.json and a run folder CELL/CORNER for each cell are made here")
    args = parser.parse_args(argv)

    # check the kit and the inputs before spending a session
    try:
        models = ch.kit_models()
        corners = ch.named_corners(args.corner_file, args.corners)
        listed = cell_list.load_list(args.list)
    except (ch.CharacterizeError, cell_list.BuildError) as error:
        raise BenchError(str(error)) from None
    if args.load_ff <= 0:
        raise BenchError(f"the load on y must be above 0 fF, not {args.load_ff:g}")
    names = pass_cells(listed, args.cells, args.list)
    netlists = {}
    for name in names:
        netlist = Path(args.extracted) / f"{name}.spice"
        if not netlist.is_file():
            raise BenchError(f"{netlist} does not exist; run the extraction first (make extract)")

        # ngspice reads the netlist as text
        data = netlist.read_bytes()
        check_ports(netlist, name, text_file.decode(data, netlist, BenchError))
        netlists[name] = (netlist, data, high_level(listed[name], name, args.list))

    out = Path(args.out).resolve()
    commit = described()
    period = deck_period()
    for name, (netlist, data, level) in netlists.items():
        record = {
            "generator": "benches/input_energy.py",
            "cell": name,
            "commit": commit,
            "netlist": shown_path(netlist),
            "netlist_sha256": hashlib.sha256(data).hexdigest(),
            "load_fF": args.load_ff,
            "slew_ns": report.POINT_SLEW,
            "tolerance": TOLERANCE,
            "high_level": level,
            "period_ns": period,
            "corners": {},
        }
        for corner_name in args.corners:
            corner = corners[corner_name]
            folder = out / name / corner_name
            result = simulate(name, corner, netlist, args.load_ff, report.POINT_SLEW, folder, models, level)
            record["corners"][corner_name] = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                                              "folder": shown_path(folder)} | result
        path = out / name / "result.json"
        path.write_text(json.dumps(record, indent=1) + "\n")
        print(f"input_energy: wrote {path}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"input_energy: {error}", file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        print(f"input_energy: {error.filename}: {error.strerror}" if error.filename else f"input_energy: {error}",
              file=sys.stderr)
        sys.exit(1)
