"""Liberty against both input histories"""

import argparse
import json
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "src"))

from ovrail import catalog  # noqa: E402
from ovrail import characterize as ch  # noqa: E402
from ovrail import derate  # noqa: E402
from ovrail import text as text_file  # noqa: E402
from ovrail import verilog  # noqa: E402

# a table must lie within the larger of these of one history, and not below either by more
TOLERANCE_SHARE = 0.05
TOLERANCE_PS = 2.0
# idle time between the end of the opposite edge and the start of the measured one, in ns
AFTER_NS = 6.0
# start of the first edge, and the time that each output edge is given to finish, in ns
START_NS = 0.1
FINISH_NS = 6.0
# the pending row that lists these misses while the tables are mended
PENDING_ROW = "brief:liberty:history"
HISTORIES = ("rest", "after")
# Liberty tables of each figure, by the output's edge
TABLES = {"delay": "cell_{edge}", "transition": "{edge}_transition"}
CASE_KEYS = {"cell", "pin", "when", "edges", "points"}
WHEN = re.compile(r"(!?)([A-Za-z_]\w*)")


class HistoryError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    cell: str
    pin: str
    when: str
    edges: tuple
    points: tuple

    def held(self):
        """Pins held by the when condition, each at 0 or 1."""
        found = {}
        if not self.when.strip():
            return found
        for term in self.when.split("&"):
            match = WHEN.fullmatch(term.strip())
            if not match:
                raise HistoryError(f"{self.cell}: cannot read the condition {self.when!r}")
            found[match[2]] = 0 if match[1] else 1
        return found


# Inputs

def load_cases(path):
    path = Path(path)
    if not path.is_file():
        raise HistoryError(f"case list {path} does not exist")
    try:
        data = tomllib.loads(text_file.read_text(path, HistoryError))
    except tomllib.TOMLDecodeError as error:
        raise HistoryError(f"{path}: cannot be read as TOML: {error}") from None
    cases = []
    for number, entry in enumerate(data.get("case", []), 1):
        where = f"{path}: case {number}"
        unknown = sorted(set(entry) - CASE_KEYS)
        missing = sorted(CASE_KEYS - set(entry))
        if unknown or missing:
            raise HistoryError(f"{where}: unknown keys {unknown} or missing keys {missing}")
        edges = tuple(entry["edges"])
        if not edges or any(edge not in ("rise", "fall") for edge in edges):
            raise HistoryError(f"{where}: edges {entry['edges']!r} must name rise or fall")
        try:
            points = tuple((float(slew), float(load)) for slew, load in entry["points"])
        except (TypeError, ValueError):
            raise HistoryError(f"{where}: points {entry['points']!r} must be pairs of slew in ns and load in pF") \
                from None
        if not points or any(not (slew > 0 and load > 0) for slew, load in points):
            raise HistoryError(f"{where}: every point needs a slew and a load above zero")
        cases.append(Case(str(entry["cell"]), str(entry["pin"]), str(entry["when"]), edges, points))
    if not cases:
        raise HistoryError(f"{path}: no [[case]] entries")
    return cases


def read_pending(path):
    """Whether the pending list holds the row of these misses."""
    path = Path(path)
    if not path.is_file():
        raise HistoryError(f"pending list {path} does not exist")
    keys = [line.split()[0] for line in text_file.read_text(path, HistoryError).splitlines()
            if line.strip() and not line.lstrip().startswith("#")]
    return PENDING_ROW in keys


# Liberty

@dataclass
class Library:
    path: Path
    group: object
    time_ps: float
    load_pf: float
    thresholds: dict

    def share(self, key):
        return self.thresholds[key] / 100.0


def read_library(path):
    try:
        group = verilog.read_library(path)
        time_ns, load_pf = verilog.units(group, path)
    except verilog.VerilogError as error:
        raise HistoryError(str(error)) from None
    found = {}
    for edge in ("rise", "fall"):
        for key in (f"input_threshold_pct_{edge}", f"output_threshold_pct_{edge}",
                    f"slew_lower_threshold_pct_{edge}", f"slew_upper_threshold_pct_{edge}"):
            value = verilog.single(group, key, str(path), required=False)
            try:
                found[key] = float(verilog.text(value))
            except (TypeError, ValueError):
                raise HistoryError(f"{path}: cannot read {key} {value!r}") from None
    for key in ("input_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        if found[f"{key}_rise"] != found[f"{key}_fall"]:
            raise HistoryError(f"{path}: {key}_rise and {key}_fall differ, and this check drives both edges of a "
                               f"pair alike")
    return Library(Path(path), group, time_ns * 1e3, load_pf, found)


def find_cell(libraries, name):
    """The library and cell group of a cell, which must be in exactly one file of a corner."""
    found = [(library, cell) for library in libraries for cell in library.group.get_groups("cell")
             if cell.args and verilog.text(cell.args[0]) == name]
    if len(found) != 1:
        paths = ", ".join(str(library.path) for library in libraries)
        raise HistoryError(f"{name} is in {len(found)} of the Liberty files {paths}, not one")
    return found[0]


def timing_group(cell, output, pin, when, where):
    """The timing group of one related pin and condition on an output, with its sense."""
    groups = [group for pin_group in cell.get_groups("pin") if output in map(verilog.text, pin_group.args)
              for group in pin_group.get_groups("timing")
              if verilog.text(verilog.single(group, "related_pin", where)) == pin
              and re.sub(r"\s", "", verilog.text(verilog.single(group, "when", where, required=False)) or "")
              == re.sub(r"\s", "", when)]
    if len(groups) != 1:
        raise HistoryError(f"{where}: {len(groups)} timing groups from {pin} to {output} when {when}, not one")
    sense = verilog.text(verilog.single(groups[0], "timing_sense", where))
    if sense not in ("positive_unate", "negative_unate"):
        raise HistoryError(f"{where}: the arc from {pin} when {when} is {sense}, not unate")
    return groups[0], sense == "positive_unate"


def table_value(library, timing, kind, slew_ns, load_pf, where):
    """A table's value in ps at a grid point given in ns and pF."""
    where = f"{where} {kind}"
    tables = timing.get_groups(kind)
    if len(tables) != 1:
        raise HistoryError(f"{where}: {len(tables)} tables, not one")
    table = tables[0]
    templates = {verilog.text(group.args[0]): group for group in library.group.get_groups("lu_table_template")
                 if group.args}
    template = templates.get(verilog.text(table.args[0]) if table.args else None)
    if template is None:
        raise HistoryError(f"{where}: its template is not defined")
    try:
        variables = [verilog.text(verilog.single(template, key, where)) for key in ("variable_1", "variable_2")]
        first = verilog.axis(table, template, "index_1", where)
        second = verilog.axis(table, template, "index_2", where)
        values = verilog.numbers(verilog.single(table, "values", where), where)
    except verilog.VerilogError as error:
        raise HistoryError(str(error)) from None
    if variables != [verilog.SLEW_VARIABLE, verilog.LOAD_VARIABLE]:
        raise HistoryError(f"{where}: the template's variables are {variables}, not slew then load")
    if len(values) != len(first) or any(len(row) != len(second) for row in values):
        raise HistoryError(f"{where}: values are not {len(first)} rows of {len(second)}")
    row = grid_index(first, slew_ns * 1e3 / library.time_ps, f"{where} slew")
    column = grid_index(second, load_pf / library.load_pf, f"{where} load")
    return values[row][column] * library.time_ps


def grid_index(axis, value, where):
    found = [index for index, point in enumerate(axis) if math.isclose(point, value, rel_tol=1e-5)]
    if len(found) != 1:
        raise HistoryError(f"{where} {value:g} is not a point of the index {axis}")
    return found[0]


# Deck

def ramp_ns(slew_ns, library):
    """Full swing time of a straight input ramp whose time between the slew thresholds is the slew."""
    return slew_ns / (library.share("slew_upper_threshold_pct_rise") - library.share("slew_lower_threshold_pct_rise"))


def source(level_from, edges, ramp, share, vdd):
    """PWL points of one input that starts at level_from and crosses share of the supply at each edge time;
    a rising ramp starts share of the ramp before its crossing and a falling one the rest of the ramp before."""
    level = level_from
    points = [(0.0, level)]
    for crossing in edges:
        rising = level == 0
        start = crossing - (share if rising else 1 - share) * ramp
        if start <= points[-1][0]:
            raise HistoryError(f"an edge crossing at {crossing:g} ns starts before the last one ends")
        target = vdd if rising else 0.0
        points += [(start, level), (start + ramp, target)]
        level = target
    return " ".join(f"{time:.10g}n {value:g}" for time, value in points)


def crossings(history, ramp, share):
    """Crossing times of the input edges in ns: one from rest, or the opposite one and then the measured one
    AFTER_NS after the opposite edge's last ramp ends."""
    lead = max(share, 1 - share) * ramp
    first = START_NS + lead
    if history == "rest":
        return [first]
    return [first, first + 2 * lead + AFTER_NS]


def deck(case, point, edge, library, cell_ports, pairs, output, corner, models, netlist, positive):
    """Both histories of one output edge at one point, each on its own instance."""
    slew_ns, load_pf = point
    vdd = corner.vdd
    # the input edge of the pin that gives this output edge
    pin_rises = (edge == "rise") == positive
    ramp = ramp_ns(slew_ns, library)
    share = library.share("input_threshold_pct_rise")
    partners = [other for other, primary in pairs.items() if primary == case.pin]
    held = case.held()
    for name in list(held):
        for other, primary in pairs.items():
            if primary == name:
                held[other] = 1 - held[name]
    lines = [f"* {case.cell} {case.pin} when {case.when}, y {edge} at {slew_ns * 1e3:g} ps and "
             f"{load_pf * 1e3:g} fF, from rest and {AFTER_NS:g} ns after the opposite edge, written by "
             f"benches/history.py",
             f".lib \"{models}\" {corner.process}",
             f".include \"{netlist}\"",
             f".temp {corner.temp:g}",
             f"Vhi hi 0 {vdd:g}",
             "Vlo lo 0 0"]
    stop = 0.0
    for history in HISTORIES:
        times = crossings(history, ramp, share)
        stop = max(stop, times[-1] + ramp + FINISH_NS)
        # the pin ends each run at the level after its edge
        before = 0 if pin_rises else 1
        start_level = before if history == "rest" else 1 - before
        nets = {}
        for port in cell_ports:
            if port in ch.SUPPLIES:
                nets[port] = "hi" if ch.SUPPLIES[port] == "supply" else "0"
            elif port == case.pin:
                nets[port] = f"p_{history}"
            elif port in partners:
                nets[port] = f"n_{history}"
            elif port in held:
                nets[port] = "hi" if held[port] else "lo"
            elif port == output:
                nets[port] = f"y_{history}"
            else:
                raise HistoryError(f"{case.cell}: port {port} is neither the pin, its complement, held by "
                                   f"{case.when!r} nor the output")
        lines += [f"Vp_{history} p_{history} 0 PWL({source(start_level * vdd, times, ramp, share, vdd)})",
                  f"Vn_{history} n_{history} 0 PWL({source((1 - start_level) * vdd, times, ramp, share, vdd)})",
                  f"X{history} {' '.join(nets[port] for port in cell_ports)} {case.cell}",
                  f"C{history} y_{history} 0 {load_pf:g}p"]

    # output crossings after the measured input edge starts
    middle = library.share(f"output_threshold_pct_{edge}") * vdd
    low = library.share(f"slew_lower_threshold_pct_{edge}") * vdd
    high = library.share(f"slew_upper_threshold_pct_{edge}") * vdd
    first, last = (low, high) if edge == "rise" else (high, low)
    step_ps = min(2.0, max(0.5, slew_ns * 1e3 / 20))
    lines += [".control", "set num_threads=1", f"tran {step_ps:g}p {stop:.6g}n"]
    for history in HISTORIES:
        crossing = crossings(history, ramp, share)[-1]
        begin = max(0.0, crossing - ramp)
        lines += [f"meas tran t_{history} when v(y_{history})={middle:g} {edge}=1 td={begin:.6g}n",
                  f"meas tran a_{history} when v(y_{history})={first:g} {edge}=1 td={begin:.6g}n",
                  f"meas tran b_{history} when v(y_{history})={last:g} {edge}=1 td={begin:.6g}n",
                  f"let d_{history} = t_{history} - {crossing * 1e-9:.9g}",
                  f"let s_{history} = b_{history} - a_{history}",
                  f"print d_{history} s_{history}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(text, folder, where):
    """Delay and transition in ps of each history from one deck."""
    folder = Path(folder)
    ch.prepare(folder)
    (folder / "history.sp").write_text(text)
    names = [f"{kind}_{history}" for kind in "ds" for history in HISTORIES]
    try:
        log, _ = derate.run_tool(["ngspice", "-b", "history.sp"], folder, "ngspice.log", where)
        values = derate.spice_values(log, names, f"{where} (see {folder / 'ngspice.log'})")
    except derate.DerateError as error:
        raise HistoryError(str(error)) from None
    found = {}
    for history in HISTORIES:
        delay, transition = values[f"d_{history}"] * 1e12, values[f"s_{history}"] * 1e12
        if not (delay > 0 and transition > 0):
            raise HistoryError(f"{where}: the {history} edge gives a delay of {delay:.3f} ps and a transition "
                               f"of {transition:.3f} ps")
        found[history] = {"delay": delay, "transition": transition}
    return found


# Judgement

def tolerance(value_ps):
    return max(TOLERANCE_SHARE * value_ps, TOLERANCE_PS)


def judge(table_ps, rest_ps, after_ps):
    """Whether a table lies within the tolerance of one history and not below either by more; with the reason."""
    for value in (table_ps, rest_ps, after_ps):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise HistoryError(f"a figure of {value!r} ps is not a time above zero")
    histories = {"rest": rest_ps, "after": after_ps}
    # round off the last bits, so that a table exactly at the tolerance holds
    near = [name for name, value in histories.items() if round(abs(table_ps - value), 9) <= tolerance(value)]
    below = [name for name, value in histories.items() if round(value - table_ps, 9) > tolerance(value)]
    if below:
        return False, f"below the {' and '.join(below)} edge"
    if not near:
        return False, "within the tolerance of neither edge"
    return True, f"within the tolerance of the {' and '.join(near)} edge"


# Run

def plan(cases, corners, lib_dir, extracted, cell_list, models, out):
    """Every deck to run, with what its figures are compared against."""
    runs = []
    for corner_name, corner in corners.items():
        libraries = [read_library(path) for path in sorted(Path(lib_dir).glob(f"ovrail*_{corner_name}.lib"))
                     if re.fullmatch(rf"ovrail(_[a-z][a-z0-9]*)?_{corner_name}\.lib", path.name)]
        if not libraries:
            raise HistoryError(f"{lib_dir} holds no Liberty file of {corner_name}")
        for number, case in enumerate(cases):
            if case.cell not in cell_list:
                raise HistoryError(f"{case.cell} is not in the cell list")
            pairs = dict(cell_list[case.cell].get("pairs", {}))
            outputs = list(cell_list[case.cell].get("outputs", []))
            if len(outputs) != 1:
                raise HistoryError(f"{case.cell} has the outputs {outputs}, and this check takes cells of one")
            if case.pin in pairs:
                raise HistoryError(f"{case.cell}: {case.pin} is the complement of {pairs[case.pin]}; name the "
                                   f"free pin")
            library, cell = find_cell(libraries, case.cell)
            netlist = (Path(extracted) / f"{case.cell}.spice").resolve()
            try:
                ports = ch.subckt_ports(netlist, case.cell)
            except ch.CharacterizeError as error:
                raise HistoryError(f"{error}; run make extract") from None
            pins = [case.pin] + [other for other, primary in pairs.items() if primary == case.pin]
            where = f"{library.path}: {case.cell}"
            for edge in case.edges:
                arcs = {pin: timing_group(cell, outputs[0], pin, case.when, where) for pin in pins}
                for slew_ns, load_pf in case.points:
                    tables = {(pin, figure): table_value(library, group, kind.format(edge=edge), slew_ns, load_pf,
                                                         f"{where} {pin} when {case.when}")
                              for pin, (group, _) in arcs.items() for figure, kind in TABLES.items()}
                    label = f"{case.cell}_{case.pin}_{number}_{edge}_{slew_ns * 1e3:g}ps_{load_pf * 1e3:g}fF"
                    text = deck(case, (slew_ns, load_pf), edge, library, ports, pairs, outputs[0], corner, models,
                                netlist, arcs[case.pin][1])
                    runs.append({"corner": corner_name, "case": case, "edge": edge, "slew_ns": slew_ns,
                                 "load_pf": load_pf, "tables": tables, "deck": text,
                                 "folder": Path(out) / corner_name / label,
                                 "where": f"{case.cell} {case.pin} when {case.when}, y {edge} at {corner_name}, "
                                          f"{slew_ns * 1e3:g} ps and {load_pf * 1e3:g} fF"})
    return runs


def rows(runs, figures):
    """One row for each table, figure and point, with its judgement."""
    found = []
    for run, measured in zip(runs, figures):
        for (pin, figure), table_ps in run["tables"].items():
            passed, reason = judge(table_ps, measured["rest"][figure], measured["after"][figure])
            found.append({"corner": run["corner"], "cell": run["case"].cell, "pin": pin, "when": run["case"].when,
                          "edge": run["edge"], "figure": figure, "slew_ps": run["slew_ns"] * 1e3,
                          "load_fF": run["load_pf"] * 1e3, "rest_ps": measured["rest"][figure],
                          "after_ps": measured["after"][figure], "table_ps": table_ps, "passed": passed,
                          "reason": reason})
    return found


def table_lines(found):
    lines = ["| Corner | Cell | Pin | When | y | Figure | Slew (ps) | Load (fF) | From rest (ps) | "
             "After 6 ns (ps) | Table (ps) | Result |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in found:
        lines.append(f"| {row['corner']} | `{row['cell']}` | {row['pin']} | {row['when']} | {row['edge']} | "
                     f"{row['figure']} | {row['slew_ps']:.1f} | {row['load_fF']:.3g} | {row['rest_ps']:.1f} | "
                     f"{row['after_ps']:.1f} | {row['table_ps']:.1f} | "
                     f"{'pass' if row['passed'] else 'miss'}: {row['reason']} |")
    return lines


def verdict(found, listed):
    """The check's outcome: misses fail unless the pending row lists them, and a listed row must have a miss."""
    misses = [row for row in found if not row["passed"]]
    if misses and not listed:
        return False, f"{len(misses)} of {len(found)} table figures miss one history"
    if listed and not misses:
        return False, f"every table figure holds, so drop {PENDING_ROW} from signoff/pending"
    if misses:
        return True, f"{len(misses)} of {len(found)} table figures miss one history, listed as {PENDING_ROW}"
    return True, f"all {len(found)} table figures hold in both histories"


def main(argv=None):
    parser = argparse.ArgumentParser(description="re-simulate Liberty arcs from rest and after an opposite edge")
    parser.add_argument("--cases", default=str(REPO / "benches" / "history.toml"))
    parser.add_argument("--lib-dir", default=str(REPO / "lib"))
    parser.add_argument("--extracted", default=str(REPO / "build" / "extracted"))
    parser.add_argument("--list", default=str(REPO / "cells" / "cells.toml"))
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--corner-file", default=str(REPO / "signoff" / "ovrail.limits.toml"))
    parser.add_argument("--pending", default=str(REPO / "signoff" / "pending"))
    parser.add_argument("--out", default=str(REPO / "build" / "history"))
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        models = ch.kit_models()
        corners = ch.named_corners(args.corner_file, args.corners)
        cell_list = catalog.load_list(args.list)
    except (ch.CharacterizeError, catalog.BuildError) as error:
        raise HistoryError(str(error)) from None
    corners = {name: corners[name] for name in args.corners}
    cases = load_cases(args.cases)
    listed = read_pending(args.pending)
    runs = plan(cases, corners, args.lib_dir, args.extracted, cell_list, models, args.out)
    print(f"history: {len(runs)} decks of {len(cases)} cases at {', '.join(corners)} on {args.jobs} workers",
          flush=True)

    # Run every deck, one thread each
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(simulate, run["deck"], run["folder"], run["where"]) for run in runs]
        figures = [future.result() for future in futures]
    print(f"history: ngspice took {time.monotonic() - start:.0f} s", flush=True)

    # Judge and report
    found = rows(runs, figures)
    lines = [f"Liberty of {args.lib_dir} against ngspice on {args.extracted}, each edge from rest and "
             f"{AFTER_NS:g} ns after the opposite edge, with the kit's combined models", "", *table_lines(found)]
    for line in lines:
        print(f"history: {line}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text("\n".join(lines) + "\n")
    (out / "result.json").write_text(json.dumps({"rows": found, "listed": listed}, indent=1))
    passed, message = verdict(found, listed)
    if not passed:
        raise HistoryError(message)
    print(f"history: {message}")


if __name__ == "__main__":
    try:
        main()
    except HistoryError as error:
        print(f"history: {error}", file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        print(f"history: {error.filename}: {error.strerror}" if error.filename else f"history: {error}",
              file=sys.stderr)
        sys.exit(1)
