"""Cell figures report"""

import argparse
import hashlib
import json
import os
import re
import sys
from collections import Counter
from decimal import Decimal, InvalidOperation
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import EscapedString

from . import block as parity
from . import catalog as cell_list
from . import characterize as ch
from . import logic
from . import rules as rule_table
from . import text as text_file

KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
OUR_LIBERTY = "lib/ovrail_tt.lib"
# folder of the committed Liberty of every library, the main one and each cell's own
LIBERTY_FOLDER = "lib"
LIBERTY_CORNERS = ("tt", "ss")
# Liberty header attributes of the delay and slew thresholds, each with a rise and a fall form
THRESHOLDS = (("input", "input_threshold_pct"), ("output", "output_threshold_pct"),
              ("low", "slew_lower_threshold_pct"), ("high", "slew_upper_threshold_pct"))
# the kit's third slew, in ns, which is also where our pin capacitance and energy are taken
POINT_SLEW = ch.SLEWS_NS[2]
# the kit leaves its physical-only cells out of its Liberty
PHYSICAL_CLASSES = ("WELLTAP", "SPACER")
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA", "leakage_power_unit": "1nW"}
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"
TABLES = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
          "rise_transition": ("transition", "rise"), "fall_transition": ("transition", "fall")}
CELL_START = r'^[ \t]*cell\s*\(\s*"?{}"?\s*\)\s*\{{'

# records and results of the last make test
COMMIT = "build/commit.txt"
CORES = "build/cores.txt"
DERATE = "lib/ovrail_derate.tcl"
TIMING = "build/block/timing/timing.rpt"
NETLIST = "build/block/parity_final.v"
# one folder for each cell, holding result.json
ENERGY = "build/datasheet/input_energy"
EXTRACTED = "build/extracted"
MODEL_SETS = "build/model_sets/table.md"
ENERGY_KEYS = ("commit", "netlist", "netlist_sha256", "load_fF", "slew_ns", "tolerance", "corners")
ENERGY_CORNER_KEYS = ("folder", "supply_load_fJ", "supply_bare_fJ", "load_share_fJ", "cv2_fJ", "ratio",
                      "source_load_fJ", "source_bare_fJ", "rest_pA")
# the figures of a cell whose y stops short of the supply, which the bench checks against C V dV
REDUCED_ENERGY_KEYS = ("vdd", "swing_V", "expected_fJ")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
CPU_LIST = re.compile(r"\d+(-\d+)?(,\d+(-\d+)?)*")

# the report of make kit-tree, and the title of the table of every tree in the block's report
KIT_TIMING = "build/kit/timing/timing.rpt"
TREE_TABLE = "Every tree of the block beside the kit tree"


class ReportError(RuntimeError):
    pass


def lef_sizes(path):
    """Width and height of every macro in a LEF file, in um."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"LEF {path} does not exist")
    sizes = {}
    macro = None
    for number, line in enumerate(text_file.read_text(path, ReportError).splitlines(), 1):
        words = line.split()
        if words[:1] == ["MACRO"]:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro is not None:
            match = re.fullmatch(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", line.strip())
            if not match:
                raise ReportError(f"{path}:{number}: cannot read the SIZE line {line.strip()!r}")
            sizes[macro] = (float(match[1]), float(match[2]))
        elif words[:1] == ["END"] and words[1:] == [macro]:
            macro = None
    return sizes


def lef_classes(path):
    """CLASS line of every macro in a LEF file, without the semicolon."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"LEF {path} does not exist")
    classes = {}
    macro = None
    for line in text_file.read_text(path, ReportError).splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            macro = words[1]
        elif words[:1] == ["CLASS"] and macro is not None:
            classes[macro] = " ".join(word for word in words[1:] if word != ";")
        elif words[:1] == ["END"] and words[1:] == [macro]:
            macro = None
    return classes


def plain(value):
    return str(value.value) if isinstance(value, EscapedString) else str(value)


def kit_gates(name, entry, where="cells/cells.toml"):
    """Each gate of a cell as (its outputs, or None for the whole cell, and the kit cell set beside it).

    A cell names one kit_cell, or a cell of several gates names kit_cells with a kit cell for each output.
    """
    single, each = entry.get("kit_cell"), entry.get("kit_cells")
    if (single is None) == (each is None):
        raise ReportError(f"{where}: {name} needs kit_cell or kit_cells, and not both")
    if single is not None:
        if not isinstance(single, str):
            raise ReportError(f"{where}: {name} gives kit_cell {single!r}, not a cell name")
        return [(None, single)]
    outputs = list(entry.get("outputs", []))
    if (not isinstance(each, dict) or sorted(each) != sorted(outputs) or len(outputs) < 2
            or not all(isinstance(cell, str) for cell in each.values())):
        raise ReportError(f"{where}: {name} gives kit_cells {each!r}, not one kit cell name for each of its "
                          f"outputs ({', '.join(outputs) or 'none'})")
    return [([output], each[output]) for output in outputs]


def kit_names(listed):
    """Every kit cell that the listed cells are set beside, in order and once each."""
    names = []
    for name, entry in listed.items():
        for _, kit_cell in kit_gates(name, entry):
            if kit_cell not in names:
                names.append(kit_cell)
    return names


def spoken(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def gate_label(name, outputs):
    return f"`{name}`" if outputs is None else f"`{name}` {', '.join(outputs)}"


def cut_cell(text, name, path):
    """Offset and text of one cell group, or None when the file has no such cell."""
    match = re.search(CELL_START.format(re.escape(name)), text, re.MULTILINE)
    if not match:
        return None
    depth = 0
    for position in range(match.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return match.start(), text[match.start():position + 1]
    raise ReportError(f"{path}: the group of cell {name} never closes")


def parse_part(text, offset, part, path):
    """Parse one cut of a Liberty file, naming the file's own line on failure."""
    try:
        return parse_liberty(part)
    except Exception as error:
        line = text.count("\n", 0, offset) + getattr(error, "line_num", 0) + 1
        detail = getattr(error, "e", error)
        raise ReportError(f"{path}:{line}: cannot be parsed as Liberty ({detail!r})") from None


def read_liberty(path, names, optional=()):
    """Header and the named cells of a Liberty file, parsed; a cell in optional may be absent."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"Liberty {path} does not exist")
    text = text_file.read_text(path, ReportError)

    # cut the header and the wanted cells, since the kit's file is too large to parse whole
    first = re.search(CELL_START.format(r"[^\")]+"), text, re.MULTILINE)
    if not first:
        raise ReportError(f"{path} holds no cell group")
    library = parse_part(text, 0, text[:first.start()] + "}\n", path)
    if library.group_name != "library":
        raise ReportError(f"{path} does not begin with a library group")
    for name in names:
        found = cut_cell(text, name, path)
        if found is None and name not in optional:
            raise ReportError(f"{path} has no cell {name}")
        if found is not None:
            library.groups.append(parse_part(text, *found, path))

    # units that the figures below assume
    for key, unit in UNITS.items():
        if plain(library.get(key)) != unit:
            raise ReportError(f"{path} has {key} {plain(library.get(key))}, not {unit}")
    load_unit = library.get("capacitive_load_unit")
    if not load_unit or float(load_unit[0]) != 1.0 or plain(load_unit[1]).lower() != "pf":
        raise ReportError(f"{path} has capacitive_load_unit {load_unit}, not 1 pf")

    cells = {}
    for group in library.get_groups("cell"):
        cells[plain(group.args[0])] = group
    return library, cells


def conditions(library, path):
    """Temperature and voltage of the default operating conditions."""
    name = plain(library.get("default_operating_conditions"))
    for group in library.get_groups("operating_conditions"):
        if plain(group.args[0]) == name:
            try:
                return float(group["temperature"]), float(group["voltage"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}: operating conditions {name} lack a temperature or voltage") from None
    raise ReportError(f"{path} has no operating conditions named {name!r}")


def bracket(index, value, what):
    """Entry below a value and the fraction of the way to the next; never past either end."""
    if len(index) < 2 or np.any(np.diff(index) <= 0):
        raise ReportError(f"the {what} index {list(index)} is not rising with two entries or more")
    if not index[0] <= value <= index[-1]:
        raise ReportError(f"the {what} {value} lies outside the index {index[0]} to {index[-1]}, "
                          f"and a table is never extrapolated")
    lower = min(int(np.searchsorted(index, value, side="right")) - 1, len(index) - 2)
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def interpolate(slews, loads, values, slew, load):
    """Bilinear interpolation of a table with rows by slew and columns by load."""
    slews, loads, values = (np.asarray(item, dtype=float) for item in (slews, loads, values))
    if values.shape != (len(slews), len(loads)):
        raise ReportError(f"a table of {values.shape} values does not match its indices of "
                          f"{len(slews)} and {len(loads)} entries")
    row, down = bracket(slews, slew, "slew")
    column, across = bracket(loads, load, "load")
    corner = values[row:row + 2, column:column + 2]
    return float((1 - down) * (1 - across) * corner[0, 0] + down * (1 - across) * corner[1, 0]
                 + (1 - down) * across * corner[0, 1] + down * across * corner[1, 1])


def table_at(library, table, slew, load, where):
    # the template must put slew first and load second
    template = plain(table.args[0]) if table.args else None
    variables = None
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            if plain(group.args[0]) == template:
                variables = (plain(group.get("variable_1")), plain(group.get("variable_2")))
    if variables is None:
        raise ReportError(f"{where}: {table.group_name} names template {template}, which is not in the library")
    if variables[0] not in SLEW_VARIABLES or variables[1] != LOAD_VARIABLE:
        raise ReportError(f"{where}: template {template} has variables {variables}, not slew then load")

    try:
        slews, loads = table.get_array("index_1").ravel(), table.get_array("index_2").ravel()
        values = table.get_array("values")
    except Exception:
        raise ReportError(f"{where}: {table.group_name} lacks readable indices or values") from None
    try:
        return interpolate(slews, loads, values, slew, load)
    except ReportError as error:
        raise ReportError(f"{where}: {table.group_name}: {error}") from None


def arc_name(group, output):
    when = group.get("when")
    sense = group.get("timing_sense")
    condition = f"when {plain(when)}" if when else plain(sense).replace("_", " ") if sense else None
    return ", ".join(part for part in (f"{plain(group.get('related_pin'))} to {output}", condition) if part)


def worst(candidates):
    """Largest value and its label; the first of equal values is kept."""
    best = None
    for value, label in candidates:
        if best is None or value > best[0]:
            best = (value, label)
    return best


def load_point(cell, path):
    """Third entry of the load index that every table of the cell shares."""
    name = plain(cell.args[0])
    points = set()
    for pin in cell.get_groups("pin"):
        for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
            for table in group.groups:
                try:
                    loads = table.get_array("index_2").ravel()
                except Exception:
                    raise ReportError(f"{path}: a {table.group_name} table of {name} "
                                      "has no readable load index") from None
                if len(loads) < 3:
                    raise ReportError(f"{path}: {name} has a load index of {len(loads)} entries, fewer than 3")
                points.add(float(loads[2]))
    if len(points) > 1:
        raise ReportError(f"{path}: the tables of {name} do not share one load index")
    return points.pop() if points else None


def gate_inputs(cell, outputs, path):
    """Inputs that the functions of some outputs of a cell read."""
    name = plain(cell.args[0])
    read = set()
    for output in outputs:
        pin = next((pin for pin in cell.get_groups("pin") if plain(pin.args[0]) == output), None)
        if pin is None or plain(pin.get("direction")) != "output" or pin.get("function") is None:
            raise ReportError(f"{path}: {name} has no output {output} with a function")
        try:
            read |= logic.variables(logic.parse(plain(pin["function"])))
        except logic.FunctionError as error:
            raise ReportError(f"{path}: {name} {output}: {error}") from None
    return read


def cell_figures(library, cell, slew, load, path, outputs=None):
    """Worst delay, transition, energy at one point, with input capacitance and leakage.

    Given outputs, the arcs, energy and input capacitance are those of that gate of the cell alone, and the
    leakage, which only the whole cell has, moves to whole_leakage.
    """
    name = plain(cell.args[0])
    leakage = cell.get("cell_leakage_power")
    if leakage is None:
        raise ReportError(f"{path}: {name} has no cell_leakage_power")
    figures = {"leakage": float(leakage), "delay": None, "transition": None, "capacitance": None, "energy": None}

    pins = cell.get_groups("pin")
    inputs = [(float(pin["capacitance"]), plain(pin.args[0]))
              for pin in pins if plain(pin.get("direction")) == "input" and pin.get("capacitance") is not None]
    if any(plain(pin.get("direction")) == "input" and pin.get("capacitance") is None for pin in pins):
        raise ReportError(f"{path}: an input of {name} has no capacitance")
    if outputs is not None:
        read = gate_inputs(cell, outputs, path)
        inputs = [(value, pin) for value, pin in inputs if pin in read]
        pins = [pin for pin in pins if plain(pin.get("direction")) != "output" or plain(pin.args[0]) in outputs]
        figures["whole_leakage"], figures["leakage"] = figures["leakage"], None
    figures["capacitance"] = worst(inputs)

    # A cell with no output (an antenna diode) has no arc; the kit gives its input pin a power table of the
    # input slew alone, which no figure of this report compares
    if not any(plain(pin.get("direction")) == "output" for pin in pins):
        if any(pin.get_groups("timing") for pin in pins):
            raise ReportError(f"{path}: {name} has timing but no output")
        return figures

    timing = {"delay": [], "transition": []}
    energies = []
    if load is None and any(pin.get_groups("timing") or pin.get_groups("internal_power") for pin in pins):
        raise ReportError(f"{path}: {name} has tables, but no load was given to read them at")

    # the kit gives the inputs of some cells, nand2_1 among them, a power table of the input slew alone, which
    # is the pin's own energy and no arc, so only the outputs' groups are read
    for pin in [pin for pin in pins if plain(pin.get("direction")) == "output"]:
        output = plain(pin.args[0])
        for group in pin.get_groups("timing"):
            arc = arc_name(group, output)
            where = f"{path}: {name} arc {arc}"
            for kind, (figure, edge) in TABLES.items():
                table = group.get_groups(kind)
                if len(table) != 1:
                    raise ReportError(f"{where} has {len(table)} {kind} tables, not one")
                timing[figure].append((table_at(library, table[0], slew, load, where), f"{arc}, {edge}"))
        for group in pin.get_groups("internal_power"):
            arc = arc_name(group, output)
            where = f"{path}: {name} power of {arc}"
            total = 0.0
            for kind in ("rise_power", "fall_power"):
                table = group.get_groups(kind)
                if len(table) != 1:
                    raise ReportError(f"{where} has {len(table)} {kind} tables, not one")
                total += table_at(library, table[0], slew, load, where)
            energies.append((total, arc))
    if bool(timing["delay"]) != bool(energies):
        raise ReportError(f"{path}: {name} has timing without internal power, or the reverse")
    figures.update(delay=worst(timing["delay"]), transition=worst(timing["transition"]), energy=worst(energies))
    return figures


def wiring_on(netlist, net):
    """Sum of the extracted wiring capacitors that touch one net, in fF."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ReportError(f"extracted netlist {netlist} does not exist")
    total = 0.0
    seen = False
    for number, line in enumerate(text_file.read_text(netlist, ReportError).splitlines(), 1):
        if not line[:1].upper() == "C":
            continue
        words = line.split()
        if len(words) != 4:
            raise ReportError(f"{netlist}:{number}: cannot read the capacitor {line!r}")
        try:
            farads = float(words[3])
        except ValueError:
            raise ReportError(f"{netlist}:{number}: cannot read the value {words[3]!r}") from None
        if net in words[1:3]:
            total += farads
            seen = True
    if not seen:
        raise ReportError(f"{netlist} has no wiring capacitor on {net}")
    return total * 1e15


def stage_times(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"stage times {path} do not exist; run make test first")
    stages = []
    for number, line in enumerate(text_file.read_text(path, ReportError).splitlines(), 1):
        match = re.fullmatch(r"(\S+)\s+(\d+) s\s+exit (\d+)", line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: cannot read the stage line {line!r}")
        stages.append((match[1], int(match[2]), int(match[3])))
    if not stages:
        raise ReportError(f"{path} lists no stage")
    return stages


def signoff_figures(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"signoff report {path} does not exist; run make signoff first")
    try:
        report = json.loads(text_file.read_text(path, ReportError))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} cannot be read as JSON: {error}") from None
    figures = report.get("figures") or {}
    if not figures:
        raise ReportError(f"{path} holds no figures; it is from a partial run")
    if not report.get("verdict"):
        raise ReportError(f"{path} holds no verdict")
    return report["verdict"], figures


def timing_rows(listed, our_path, kit_path, kit_lef):
    """Our figures and the kit's for every gate of every listed cell, with both sets of operating conditions.

    Each row is (cell, its outputs or None for the whole cell, kit cell, load, our figures, the kit's figures).
    """
    classes = lef_classes(kit_lef)
    names = kit_names(listed)
    physical = [kit_cell for kit_cell in names
                if any(kind in classes.get(kit_cell, "").split() for kind in PHYSICAL_CLASSES)]
    our_library, our_cells = read_liberty(our_path, list(listed))
    kit_library, kit_cells = read_liberty(kit_path, names, physical)

    rows = []
    for name, entry in listed.items():
        load = load_point(our_cells[name], our_path)
        for outputs, kit_cell in kit_gates(name, entry):
            ours = cell_figures(our_library, our_cells[name], POINT_SLEW, load, our_path, outputs)
            kit = None
            if kit_cell in kit_cells:
                kit = cell_figures(kit_library, kit_cells[kit_cell], POINT_SLEW, load, kit_path)
                if (kit["delay"] is None) != (ours["delay"] is None):
                    raise ReportError(f"{gate_label(name, outputs).replace('`', '')} and {kit_cell} do not both "
                                      "have timing arcs")
            rows.append((name, outputs, kit_cell, load, ours, kit))
    return rows, conditions(our_library, our_path), conditions(kit_library, kit_path)


def own_libraries(listed, folder=LIBERTY_FOLDER, corners=LIBERTY_CORNERS):
    """The Liberty files of every library that the listed cells name, '' for the main one, with its cells and the
    thresholds that the cell list gives them."""
    found = {}
    for name, entry in listed.items():
        try:
            library, thresholds = ch.read_library(name, entry)
        except ch.CharacterizeError as error:
            raise ReportError(str(error)) from None
        item = found.setdefault(library, {"cells": [], "thresholds": thresholds,
                                          "paths": {corner: ch.library_path(folder, corner, library)
                                                    for corner in corners}})
        if thresholds != item["thresholds"]:
            raise ReportError(f"cells/cells.toml: {name} and {item['cells'][0]} share the library "
                              f"{library or 'ovrail'} but not its thresholds")
        item["cells"].append(name)
    return found


def library_rows(listed, paths, kit_path, kit_lef):
    """The rows of timing_rows with each cell read from the Liberty of its own library.

    paths gives that file by library, '' for the main one. Returns the rows in the list's order, the file of each
    cell, our operating conditions, which every library must share, and the kit's.
    """
    groups = {}
    for name, entry in listed.items():
        library = entry.get("library", "")
        if library not in paths:
            raise ReportError(f"{name} is in the library {library!r}, and no Liberty file is given for it")
        groups.setdefault(library, {})[name] = entry
    rows, files, ours, kit = [], {}, None, None
    for library, members in groups.items():
        found, shared, kit = timing_rows(members, paths[library], kit_path, kit_lef)
        if ours is not None and shared != ours[1]:
            raise ReportError(f"{paths[library]} is at {shared[0]:g} C and {shared[1]:g} V, but {ours[0]} at "
                              f"{ours[1][0]:g} C and {ours[1][1]:g} V")
        ours = ours or (paths[library], shared)
        rows += found
        files.update({name: str(paths[library]) for name in members})
    order = list(listed)
    rows.sort(key=lambda row: order.index(row[0]))
    return rows, files, ours[1], kit


def library_thresholds(library, path):
    """Delay and slew thresholds of a Liberty header in % of the supply, each the same rising and falling."""
    found = {}
    for key, stem in THRESHOLDS:
        values = []
        for edge in ("rise", "fall"):
            try:
                values.append(float(library.get(f"{stem}_{edge}")))
            except (TypeError, ValueError):
                raise ReportError(f"{path} gives no {stem}_{edge} in its header") from None
        if values[0] != values[1]:
            raise ReportError(f"{path} gives {stem} {values[0]:g} rising and {values[1]:g} falling, "
                              "and this page states one threshold for both edges")
        found[key] = values[0]
    return found


def library_headers(libraries, kit_path):
    """Thresholds of each of our libraries and of the kit's, as their headers give them.

    Every corner of a library must give the same ones, and they must be those that the cell list gives its cells.
    """
    headers = []
    for library, item in libraries.items():
        stated = None
        for corner, path in item["paths"].items():
            header, _ = read_liberty(path, [])
            found = library_thresholds(header, path)
            if stated is not None and found != stated[1]:
                raise ReportError(f"{stated[0]} and {path} take their delays and slews at different thresholds")
            stated = (path, found)
        given = item["thresholds"]
        listed = {"input": given.input, "output": given.output, "low": given.low, "high": given.high}
        differ = [key for key in listed if abs(listed[key] * 100 - stated[1][key]) > 1e-6]
        if differ:
            raise ReportError(f"{stated[0]} takes its {' and '.join(differ)} thresholds at "
                              f"{', '.join(f'{stated[1][key]:g} %' for key in differ)}, but cells/cells.toml gives "
                              f"{item['cells'][0]} {', '.join(f'{listed[key] * 100:g} %' for key in differ)}; "
                              "run make lib and make views")
        headers.append({"path": str(item["paths"][LIBERTY_CORNERS[0]]), "cells": item["cells"],
                        "percent": stated[1], "main": not library})
    header, _ = read_liberty(kit_path, [])
    headers.append({"path": Path(kit_path).name, "cells": None, "percent": library_thresholds(header, kit_path),
                    "main": False})
    return headers


def ramp_ps(percent):
    """Rail-to-rail time of the straight input ramp whose slew is the point slew, in ps."""
    return POINT_SLEW / ((percent["high"] - percent["low"]) / 100) * 1000


def shown(figure, scale, digits):
    if figure is None:
        return "-"
    value, label = figure
    return f"{value * scale:.{digits}f} ({label})"


def span_text(percent):
    return f"{percent['low']:g} % to {percent['high']:g} %"


def library_lines(headers):
    """The thresholds of each library, and why the rows of a library with other thresholds are not compared."""
    lines = [
        "| Liberty | Cells | Delay from input (% of the supply) | Delay to output (%) | Slew between (%) "
        "| Ramp of the point slew, rail to rail (ps) |",
        "|---|---|---|---|---|---|",
    ]
    for header in headers:
        percent = header["percent"]
        if header["cells"] is None:
            cells = "the kit's cells"
        elif not header["main"]:
            cells = ", ".join(f"`{name}`" for name in header["cells"])
        else:
            cells = "every other cell" if len(headers) > 2 else "every cell"
        lines.append(f"| `{header['path']}` | {cells} | {percent['input']:g} | {percent['output']:g} "
                     f"| {percent['low']:g} and {percent['high']:g} | {ramp_ps(percent):.1f} |")
    kit = headers[-1]["percent"]
    for header in headers[:-1]:
        percent = header["percent"]
        if percent == kit:
            continue
        names = spoken([f"`{name}`" for name in header["cells"]])
        lines += [
            "",
            f"The delays of {names} run from {percent['input']:g} % of the supply at the input to "
            f"{percent['output']:g} % at the output, and its slews are taken from {span_text(percent)}, because "
            f"its output stops short of the supply. The kit's delays run from {kit['input']:g} % to "
            f"{kit['output']:g} % and its slews from {span_text(kit)}. The delay and transition of its row are "
            "therefore not comparable with the kit's, and this page does not convert them. The same point slew "
            f"is also a slower input ramp in its library, {ramp_ps(percent):.1f} ps from rail to rail against "
            f"{ramp_ps(kit):.1f} ps.",
        ]
    return lines


def timing_section(rows, ours, kit, heights, stages, headers, files):
    liberty = [(seconds, status) for name, seconds, status in stages if name == "liberty"]
    if not liberty:
        raise ReportError("the stage times hold no liberty stage, so the characterisation time is unknown")
    seconds, status = liberty[-1]
    missing = sorted({name for name, *_ in rows} - set(files))
    if missing:
        raise ReportError(f"no Liberty file is named for {', '.join(missing)}")
    lines = [
        "## Timing and power at tt against the kit",
        "",
        "Each of our cells is read from the committed Liberty of its own library, named in the table, and the "
        f"kit's cells from `{Path(KIT_LIBERTY).name}`. "
        f"Delay, transition and switching energy are read at one point, an input slew of {POINT_SLEW} ns "
        "(the third entry of the kit's slew index) and the third load of our cell's own index, given in the table. "
        "Both sets of tables are interpolated bilinearly at that slew and load and are never extrapolated. "
        "Each library takes its delays and slews at the thresholds that its header states:",
        "",
    ]
    lines += library_lines(headers)
    lines += [
        "",
        "Delay and transition are the largest over every arc of the cell, named with its output edge. "
        "Input capacitance is the largest over the input pins. Switching energy is the largest sum of the "
        "rise and fall energy of one internal power group. Cells without an arc show leakage alone.",
        "",
        "| Cell | Liberty | Kit cell | Load (fF) | Delay (ps) | Kit delay (ps) | Transition (ps) | Kit transition (ps) "
        "| Input cap (fF) | Kit input cap (fF) | Leakage (nW) | Kit leakage (nW) | Energy (fJ) | Kit energy (fJ) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    absent = []
    for name, outputs, kit_cell, load, our_figures, kit_figures in rows:
        cells = [gate_label(name, outputs), f"`{Path(files[name]).name}`", f"`{kit_cell}`",
                 "-" if load is None else f"{load * 1000:.3f}"]
        if kit_figures is None:
            absent.append(f"`{kit_cell}`")
        for key, scale, digits in (("delay", 1000, 1), ("transition", 1000, 1), ("capacitance", 1000, 2),
                                   ("leakage", None, None), ("energy", 1000, 3)):
            for figures in (our_figures, kit_figures):
                if figures is None:
                    cells.append("not in its Liberty" if key == "leakage" else "-")
                elif key == "leakage":
                    cells.append("-" if figures[key] is None else f"{figures[key]:.3g}")
                else:
                    cells.append(shown(figures[key], scale, digits))
        lines.append("| " + " | ".join(cells) + " |")

    rows_text = ", ".join(f"{our_height:.2f} um tall against {kit_height:.2f} um in the kit"
                          for our_height, kit_height in sorted(heights))
    supply = f"both at {ours[1]:g} V" if ours[1] == kit[1] else f"at {kit[1]:g} V and {ours[1]:g} V"
    passes = [name for name in parity.PASS if name in {row[0] for row in rows}] or ["xor2tg_1"]
    several = len(passes) > 1
    lines += [
        "",
        f"The kit's corner is at {kit[0]:g} C and ours at {ours[0]:g} C, {supply}. Our rows are {rows_text}.",
        f"{spoken([f'`{name}`' for name in passes])} {'take' if several else 'takes'} both polarities of each "
        f"input, and {'their' if several else 'its'} pass devices touch no rail, so {'their' if several else 'its'} "
        "Liberty leakage and switching energy, measured at the rails, show only the wells. The charge for y flows "
        "in through b and bn from the cells that drive them. The kit's `xor2_1` is a static gate that draws both "
        "from its own rails.",
    ]
    if absent:
        lines.append(f"The kit's Liberty holds no welltap or spacer cell, so {' and '.join(absent)} "
                     "have no kit figures.")
    lines += gate_leakage_lines(rows)
    exit_text = "" if status == 0 else f" and exited with status {status}"
    lines += [
        "",
        f"Characterisation runs in the `liberty` stage, which took {seconds} s{exit_text} in the run of "
        "`make test` named above. That stage draws and extracts the cells, characterises them at tt and ss "
        "and writes the Verilog models.",
        "",
    ]
    return lines


def gate_leakage_lines(rows):
    """A cell of several gates leaks as a whole, so its leakage is set beside the sum of its kit cells'."""
    lines = []
    cells = []
    for name, outputs, *_ in rows:
        if outputs is not None and name not in cells:
            cells.append(name)
    for name in cells:
        gates = [(outputs, kit_cell, ours, kit) for cell, outputs, kit_cell, _, ours, kit in rows if cell == name]
        missing = [kit_cell for _, kit_cell, _, kit in gates if kit is None]
        if missing:
            raise ReportError(f"the kit's Liberty holds no {', '.join(missing)}, set beside a gate of {name}")
        leakage = gates[0][2]["whole_leakage"]
        kit_sum = sum(kit["leakage"] for _, _, _, kit in gates)
        lines.append(f"`{name}` holds {len(gates)} gates, each set beside its own kit cell. Its leakage, "
                     f"{leakage:.3g} nW on average over its input states, is that of every gate at once, against "
                     f"{kit_sum:.3g} nW for its kit cells together, so its gate rows leave it out and show each "
                     "kit cell's own.")
    return lines


def run_commit(path=COMMIT):
    """The commit that make test recorded; a run on uncommitted changes is refused."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist; run make test first")
    described = text_file.read_text(path, ReportError).strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}(-dirty)?", described):
        raise ReportError(f"{path} names no commit: {described!r}")
    if described.endswith("-dirty"):
        raise ReportError(f"{path} records {described}, a run with uncommitted changes; "
                          "pages are made only from a run of make test on a clean commit")
    return described


def run_cores(path=CORES):
    """The CPU list that make test could use and its count, as make test recorded them."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist; run make test, which records the CPUs that it may use")
    text = text_file.read_text(path, ReportError).strip()
    words = text.split()
    if "\n" in text or len(words) != 2 or not CPU_LIST.fullmatch(words[0]) or not words[1].isdigit():
        raise ReportError(f"{path} holds {text!r}, not a CPU list and its count such as '0-7 8'")
    cpus = set()
    for part in words[0].split(","):
        first, _, last = part.partition("-")
        if int(last or first) < int(first):
            raise ReportError(f"{path} holds the range {part}, which runs backwards")
        cpus.update(range(int(first), int(last or first) + 1))
    if len(cpus) != int(words[1]):
        raise ReportError(f"{path} lists {len(cpus)} CPUs in {words[0]} but gives the count {words[1]}")
    return words[0], len(cpus)


def run_text(commit, cores):
    listed, count = cores
    return f"commit {commit}, which could use {count} CPU{'' if count == 1 else 's'} ({listed})"


PIN_TABLE = re.compile(r"^\| (\w+) \| (\d+) \| ([0-9., ]+) \| (\d+) \|$", re.MULTILINE)


def pin_access(path, pins):
    """The table that block/pin_access.py writes, checked to hold a row for each pin."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"pin access table {path} does not exist; run make pin-access first")
    text = text_file.read_text(path, ReportError)
    found = {match[1] for match in PIN_TABLE.finditer(text)}
    missing = sorted(set(pins) - found)
    if missing:
        raise ReportError(f"{path} has no row for {', '.join(missing)}")
    return "\n".join(line for line in text.splitlines() if not line.startswith("<!--")).strip()


def derate_lines(path, cell):
    """Flags and factor of every set_timing_derate line that names the cell, or None without a file."""
    path = Path(path)
    if not path.is_file():
        return None
    found = []
    for number, line in enumerate(text_file.read_text(path, ReportError).splitlines(), 1):
        words = line.split()
        if words[:1] != ["set_timing_derate"] or not re.search(rf"\b{re.escape(cell)}\b", line):
            continue
        factors = [word for word in words[1:] if NUMBER.fullmatch(word)]
        if len(factors) != 1:
            raise ReportError(f"{path}:{number}: a derate line needs one factor, not {len(factors)}")
        found.append((" ".join(word for word in words[1:] if word.startswith("-")), float(factors[0])))
    if not any(late(flags) for flags, _ in found):
        raise ReportError(f"{path} holds no late cell-delay derate for {cell}")
    return found


def late(flags):
    return {"-late", "-cell_delay"} <= set(flags.split())


def derate_limit(path):
    """The load limit that the derate file states in its comments, in pF, or None."""
    text = text_file.read_text(path, ReportError)
    found = re.findall(r"^#.*\bLoad limit ([0-9.]+) fF\b", text, re.MULTILINE)
    if len(set(found)) > 1:
        raise ReportError(f"{path} states {len(set(found))} load limits")
    return float(found[0]) / 1000 if found else None


def derate_factor(path, cell):
    """The largest late cell-delay factor of a cell and its flags; the first of equal factors is kept."""
    found = derate_lines(path, cell)
    if found is None:
        raise ReportError(f"derate {path} does not exist; run make derate and make views")
    return worst((factor, flags) for flags, factor in found if late(flags))


def energy_path(folder, cell):
    return Path(folder) / cell / "result.json"


def input_energy(path, netlist, commit, cell=None, reduced=False):
    """The input energy bench's result, or None when it has not run; a stale result fails.

    Given a cell, the result must be that cell's. A reduced cell's load share is checked against C V dV, so its
    result must give the rise dV of y and that product at every corner.
    """
    path = Path(path)
    if not path.is_file():
        return None
    try:
        result = json.loads(text_file.read_text(path, ReportError))
        missing = [key for key in ENERGY_KEYS if key not in result]
        corners = result["corners"]
        for name, corner in corners.items():
            missing += [f"{name}.{key}" for key in ENERGY_CORNER_KEYS if key not in corner]
            numbers = [corner[key] for key in ENERGY_CORNER_KEYS
                       if key in corner and key not in ("folder", "rest_pA")]
            numbers += list(corner.get("rest_pA", {}).values())
            if not all(isinstance(value, (int, float)) for value in numbers):
                raise ValueError(f"a figure at {name} is not a number")
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise ReportError(f"{path} is not a result of benches/input_energy.py ({error})") from None
    if missing or not corners:
        raise ReportError(f"{path} is not a result of benches/input_energy.py "
                          f"(it lacks {', '.join(missing) or 'corners'})")
    if cell is not None and result.get("cell") != cell:
        raise ReportError(f"{path} holds the figures of {result.get('cell')!r}, not of {cell}")
    if reduced:
        for name, corner in corners.items():
            numbers = [corner.get(key) for key in REDUCED_ENERGY_KEYS]
            if any(isinstance(value, bool) or not isinstance(value, (int, float))
                   for value in numbers + [result["load_fF"]]):
                raise ReportError(f"{path} gives no number for load_fF and each of {', '.join(REDUCED_ENERGY_KEYS)} "
                                  f"at {name}, which a cell whose y stops short of the supply needs")
            vdd, swing, expected = numbers
            product = result["load_fF"] * vdd * swing
            if abs(expected - product) > 1e-6 * abs(product):
                raise ReportError(f"{path} gives {expected} fJ at {name} as the load's due, not C V dV = "
                                  f"{result['load_fF']:g} fF x {vdd:g} V x {swing:g} V = {product:.6g} fJ")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ReportError(f"{netlist} does not exist, so {path} cannot be matched with the cell; "
                          "run make extract and benches/input_energy.py")
    if hashlib.sha256(netlist.read_bytes()).hexdigest() != result["netlist_sha256"]:
        raise ReportError(f"{path} was measured on another {netlist.name}; rerun benches/input_energy.py")
    if result["commit"] != commit:
        raise ReportError(f"{path} was measured on {result['commit']}, not on commit {commit} of the run; "
                          "rerun benches/input_energy.py on a clean tree")
    return result


SUMMARY = re.compile(r"^(tt|ss) worst input to output ([0-9.]+) ns, ([0-9.]+) ns with the derate$", re.MULTILINE)


def block_timing(path):
    """Worst input-to-output delay of the block at tt and ss, without and with the derate, in ns."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"block timing {path} does not exist; run make timing")
    text = text_file.read_text(path, ReportError)
    slew = re.search(r"\binput slew ([0-9.]+) ns, no output load\b", text.split("\n", 1)[0])
    if not slew:
        raise ReportError(f"{path}: the first line does not state an input slew and no output load")
    found = {}
    for match in SUMMARY.finditer(text):
        if match[1] in found:
            raise ReportError(f"{path} gives the worst delay at {match[1]} twice")
        try:
            found[match[1]] = (float(match[2]), float(match[3]))
        except ValueError:
            raise ReportError(f"{path}: cannot read the delays in {match[0]!r}") from None
    missing = [corner for corner in ("tt", "ss") if corner not in found]
    if missing:
        raise ReportError(f"{path} has no summary line for {' and '.join(missing)}")
    return {"slew_ns": float(slew[1]), "corners": found}


TREE_CELLS = re.compile(r"tree (\S+): outputs (\w+) and (\w+), (\d+) cells \(([^()]*)\), ([0-9.]+) um2 of cells, "
                        r"([0-9.]+) um2 without the output buffers")
TREE_REST = re.compile(r"tree (\S+): its (\S+) outputs drive (\d+) (\S+), and (.*)")
REST_DRAWN = re.compile(r"at rest they draw (.+), from (\S+) in (.+)")
REST_PART = re.compile(r"(\d+) x ([0-9.]+) nA = ([0-9.]+) nA at (\w+)")
REST_NONE = re.compile(r"their current at rest has no figure: (.+)")


def decimal(text, path, number):
    try:
        return Decimal(text)
    except InvalidOperation:
        raise ReportError(f"{path}:{number}: cannot read the number {text!r}") from None


def tree_counts(text, path, number, listed):
    """Count of each cell in the list of a tree line, such as '15 xor2tg_1, 2 buf_2, 23 inv_1'."""
    counts = Counter()
    for part in text.split(", "):
        match = re.fullmatch(r"(\d+) (\w+)", part)
        if not match:
            raise ReportError(f"{path}:{number}: cannot read the cell count {part!r}")
        if match[2] not in listed:
            raise ReportError(f"{path}:{number}: the tree holds {match[2]}, which is not in the cell list")
        if match[2] in counts:
            raise ReportError(f"{path}:{number}: the tree counts {match[2]} twice")
        counts[match[2]] = int(match[1])
    return counts


def rest_line(match, path, number, values):
    """Receivers of a reduced tree and their current at rest, or the reason that it has no figure."""
    receivers = int(match[3])
    rest = {"receivers": receivers, "cell": match[4]}
    empty = REST_NONE.fullmatch(match[5])
    if empty:
        return rest | {"missing": empty[1]}
    drawn = REST_DRAWN.fullmatch(match[5])
    if not drawn:
        raise ReportError(f"{path}:{number}: cannot read the rest current in {match[0]!r}")
    if drawn[2] != parity.REST_ROW:
        raise ReportError(f"{path}:{number}: the rest current comes from the row {drawn[2]}, not {parity.REST_ROW}")
    if drawn[3] != str(values):
        raise ReportError(f"{path}:{number}: the rest current comes from {drawn[3]}, not from the sign-off of the "
                          f"run ({values}); run make timing after the sign-off")
    each, total = {}, {}
    for part in drawn[1].split(" and "):
        found = REST_PART.fullmatch(part)
        if not found or found[4] in each:
            raise ReportError(f"{path}:{number}: cannot read {part!r} as one corner's rest current")
        count, one, together = int(found[1]), decimal(found[2], path, number), decimal(found[3], path, number)
        if count != receivers or count * one != together:
            raise ReportError(f"{path}:{number}: {part!r} is not {receivers} x {found[2]} nA")
        each[found[4]], total[found[4]] = one, together
    missing = [corner for corner in parity.CORNERS if corner not in each]
    if missing:
        raise ReportError(f"{path}:{number}: the rest current has no figure at {' and '.join(missing)}")
    return rest | {"each": each, "total": total, "source": drawn[3]}


TREE_ENERGY = re.compile(r"tree (\S+) (\S+) switching energy of one input edge ([0-9.]+) fJ: (.+)")
TREE_ENERGY_NONE = re.compile(r"tree (\S+) (\S+) switching energy of one input edge has no figure: (.+)")


def tree_energy(tree, cell, corner, value, path, line):
    """Record one corner's switching energy of a tree, or the reason it has none; a corner given twice fails."""
    if corner not in parity.CORNERS:
        raise ReportError(f"{path}: cannot read the tree line {line!r}")
    energies = tree.setdefault("energy", {})
    if corner in energies:
        raise ReportError(f"{path} gives the switching energy of the {cell} tree at {corner} twice")
    energies[corner] = value


def block_trees(path, listed, values=parity.VALUES):
    """Each tree of the block from its own lines of the timing report: its outputs, cells, areas, worst delays and
    switching energy, the rest current of the reduced tree's receivers, and the table of every tree.

    Every tree line must be read, and each tree must give each kind of line exactly once.
    """
    timing = block_timing(path)
    text = text_file.read_text(path, ReportError)

    # read every tree line, the delays below
    trees = {cell: {} for cell in parity.XORS}
    rest = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("tree "):
            continue
        delay, cells, drawn = parity.DELAY.fullmatch(line), TREE_CELLS.fullmatch(line), TREE_REST.fullmatch(line)
        spent, unspent = TREE_ENERGY.fullmatch(line), TREE_ENERGY_NONE.fullmatch(line)
        cell = (delay or cells or drawn or spent or unspent or [None, None])[1]
        if cell not in trees:
            raise ReportError(f"{path}:{number}: cannot read the tree line {line!r}")
        if delay:
            continue
        if spent:
            tree_energy(trees[cell], cell, spent[2], decimal(spent[3], path, number), path, line)
            continue
        if unspent:
            tree_energy(trees[cell], cell, unspent[2], unspent[3], path, line)
            continue
        if cells:
            if "counts" in trees[cell]:
                raise ReportError(f"{path} gives the cells of the {cell} tree twice")
            counts = tree_counts(cells[5], path, number, listed)
            if sum(counts.values()) != int(cells[4]):
                raise ReportError(f"{path}:{number}: the {cell} tree gives {cells[4]} cells, but {cells[5]} "
                                  f"are {sum(counts.values())}")
            if not counts[cell]:
                raise ReportError(f"{path}:{number}: the {cell} tree holds no {cell}")
            area, logic_area = decimal(cells[6], path, number), decimal(cells[7], path, number)
            if logic_area > area:
                raise ReportError(f"{path}:{number}: the {cell} tree has more area without its buffers than with")
            buffers = {name for name in counts if is_buffer(name, listed[name])}
            trees[cell] |= {"outputs": (cells[2], cells[3]), "cells": int(cells[4]), "counts": counts,
                            "logic": Counter({name: count for name, count in counts.items() if name not in buffers}),
                            "buffers": Counter({name: count for name, count in counts.items() if name in buffers}),
                            "area_um2": area, "logic_um2": logic_area}
            continue
        if cell != parity.REDUCED or drawn[2] != cell:
            raise ReportError(f"{path}:{number}: cannot read the tree line {line!r}")
        if rest is not None:
            raise ReportError(f"{path} gives the rest current of the {cell} tree twice")
        rest = rest_line(drawn, path, number, values)

    missing = [cell for cell, tree in trees.items() if "counts" not in tree]
    if missing:
        raise ReportError(f"{path} gives no cells of the {' and '.join(missing)} tree; run make timing")
    if rest is None:
        raise ReportError(f"{path} gives no rest current of the {parity.REDUCED} tree; run make timing")
    missing = [f"{cell} at {corner}" for cell, tree in trees.items() for corner in parity.CORNERS
               if corner not in tree.get("energy", {})]
    if missing:
        raise ReportError(f"{path} gives no switching energy of the tree of {', '.join(missing)}; run make timing")

    # each tree's delays, checked by the block's reader to be there once and the slowest to give the block's worst
    try:
        delays = parity.tree_delays(text, path, cells=parity.XORS)
    except parity.BlockError as error:
        raise ReportError(str(error)) from None
    for cell, tree in trees.items():
        tree["corners"] = tree_corners(cell, delays, path)
    return timing | {"trees": trees, "rest": rest, "table": tree_table(text, path)}


def tree_corners(cell, delays, path):
    """A tree's worst delays at each corner, without and with the derate, each above zero."""
    corners = {corner: (float(delays[(cell, corner)][0]), float(delays[(cell, corner)][1]))
               for corner in parity.CORNERS}
    for corner, (plain_ns, derated_ns) in corners.items():
        if plain_ns <= 0 or derated_ns <= 0:
            raise ReportError(f"{path} gives the {cell} tree at {corner} {plain_ns:g} ns and {derated_ns:g} ns "
                              "with the derate, and a tree takes more than 0 ns")
    return corners


def tree_table(text, path):
    """The table of every tree that block/trees.py writes, as {row label: {column: text}}, and the columns."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(TREE_TABLE)]
    if len(starts) != 1:
        raise ReportError(f"{path} gives the table of every tree {len(starts)} times, not once; run make timing")
    rows = []
    for line in lines[starts[0] + 1:]:
        if not line.strip() or not re.match(r"\S+(\s\S+)*\s{2,}", line):
            break
        rows.append(re.split(r"\s{2,}", line.strip()))
    if not rows or rows[0][0] != "Figure":
        raise ReportError(f"{path}: the table of every tree has no header row")
    columns = rows[0][1:]
    table = {}
    for row in rows[1:]:
        if len(row) != len(rows[0]) or row[0] in table:
            raise ReportError(f"{path}: cannot read the row {'  '.join(row)!r} of the table of every tree")
        table[row[0]] = dict(zip(columns, row[1:]))
    return {"columns": columns, "rows": table}


# the kit tree's output buffer and the words of its empty column, as ovrail.kit_tree writes them; that module
# takes the point slew from this one, so it cannot be imported here
KIT_BUFFER = "sky130_fd_sc_hd__buf_2"
KIT_NOT_RUN = "make kit-tree has not run"
KIT_ENERGY = re.compile(r"tree (\S+) (\S+) switching energy of one input edge through the worst path ([0-9.]+) fJ: "
                        r"(.+)")
KIT_CELLS = re.compile(r"tree (\S+): outputs (\w+), (\d+) cells \(([^()]*)\), ([0-9.]+) um2 of cells, "
                       r"([0-9.]+) um2 without the output buffers")


def kit_trees(path, kit_cell):
    """The kit's tree from its own lines of the report of make kit-tree, or the reason that it has none.

    A missing report means that make kit-tree has not run, and the tree has no figures; a report that lacks a
    line or gives one twice fails, as block/trees.py does.
    """
    path = Path(path)
    if not path.is_file():
        return {"cell": kit_cell, "missing": KIT_NOT_RUN, "path": str(path)}
    text = text_file.read_text(path, ReportError)
    tree = {"cell": kit_cell, "missing": None, "path": str(path)}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("tree "):
            continue
        delay, cells, spent = parity.DELAY.fullmatch(line), KIT_CELLS.fullmatch(line), KIT_ENERGY.fullmatch(line)
        if not (delay or cells or spent) or (delay or cells or spent)[1] != kit_cell:
            raise ReportError(f"{path}:{number}: cannot read the tree line {line!r}")
        if spent:
            tree_energy(tree, kit_cell, spent[2], decimal(spent[3], path, number), path, line)
        elif cells:
            if "counts" in tree:
                raise ReportError(f"{path} gives the cells of the {kit_cell} tree twice")
            counts = tree_counts(cells[4], path, number, {kit_cell: None, KIT_BUFFER: None})
            if sum(counts.values()) != int(cells[3]) or not counts[kit_cell]:
                raise ReportError(f"{path}:{number}: the {kit_cell} tree gives {cells[3]} cells, but {cells[4]}")
            area, logic_area = decimal(cells[5], path, number), decimal(cells[6], path, number)
            if logic_area > area:
                raise ReportError(f"{path}:{number}: the {kit_cell} tree has more area without its buffers than with")
            tree |= {"outputs": (cells[2],), "cells": int(cells[3]), "counts": counts,
                     "logic": Counter({name: count for name, count in counts.items() if name != KIT_BUFFER}),
                     "buffers": Counter({name: count for name, count in counts.items() if name == KIT_BUFFER}),
                     "area_um2": area, "logic_um2": logic_area}
    if "counts" not in tree:
        raise ReportError(f"{path} gives no cells of the {kit_cell} tree; run make kit-tree")
    missing = [corner for corner in parity.CORNERS if corner not in tree.get("energy", {})]
    if missing:
        raise ReportError(f"{path} gives no switching energy of the {kit_cell} tree at {' and '.join(missing)}; "
                          "run make kit-tree")
    try:
        delays = parity.tree_delays(text, path, cells=(kit_cell,))
    except parity.BlockError as error:
        raise ReportError(str(error)) from None
    tree["corners"] = tree_corners(kit_cell, delays, path)
    return tree


NUMBERS = {2: "two", 3: "three", 4: "four"}
# rows of the table of every tree, each with the figure of a tree that it gives
DELAY_ROWS = [(f"Worst delay at {corner}{kind} (ns)", f"Delay at {corner}{kind} over the kit tree's", corner, index)
              for index, kind in enumerate(("", " with the derate")) for corner in parity.CORNERS]
ENERGY_ROWS = [(f"Energy of one input edge at {corner} (fJ)", f"Energy at {corner} over the kit tree's", corner)
               for corner in parity.CORNERS]
AREA_RATIO = "Area over the kit tree's"
# a ratio that this page works out from the figures of the tree lines may differ from the table's by one in the
# last place, since the table divides the figures before they are rounded for the lines
RATIO_SLACK = Decimal("0.0011")


def tree_ratios(trees, kit, path):
    """Each tree's figures over the kit tree's, worked out from the tree lines and checked against the table of
    every tree; figures that the table gives beside those of the lines must agree with them too."""
    table = trees["table"]
    columns, rows = table["columns"], table["rows"]
    if columns != [*trees["trees"], kit["cell"]]:
        raise ReportError(f"{path}: the table of every tree has the columns {', '.join(columns)}, not "
                          f"{', '.join([*trees['trees'], kit['cell']])}; run make timing")

    def cell_of(row, column):
        if row not in rows:
            raise ReportError(f"{path}: the table of every tree has no row {row!r}; run make timing")
        return rows[row][column]

    def agree(row, column, shown, what):
        if cell_of(row, column) != shown:
            raise ReportError(f"{path}: the table of every tree gives {cell_of(row, column)!r} in {row!r} for "
                              f"{column}, but {what} gives {shown!r}; run make timing after make kit-tree")

    # the kit's column must say what its report says
    if kit["missing"]:
        for row in rows:
            agree(row, kit["cell"], kit["missing"], f"{kit['path']}, which does not exist,")
    every = dict(trees["trees"]) | ({} if kit["missing"] else {kit["cell"]: kit})
    for column, tree in every.items():
        source = kit["path"] if column == kit["cell"] else "its own line"
        agree("Cells", column, str(tree["cells"]), source)
        agree("Cell area (um2)", column, f"{tree['area_um2']:.2f}", source)
        for row, _, corner, index in DELAY_ROWS:
            agree(row, column, f"{Decimal(str(tree['corners'][corner][index])):.4f}", source)
        # the lines round each energy before the table's one place, so the two may differ by one in that place
        for row, _, corner in ENERGY_ROWS:
            energy = tree["energy"][corner]
            if not isinstance(energy, Decimal):
                agree(row, column, "none", source)
                continue
            try:
                close = abs(Decimal(cell_of(row, column)) - energy) <= Decimal("0.0501")
            except InvalidOperation:
                close = False
            if not close:
                agree(row, column, f"{energy:.1f}", source)

    # the rest current of the reduced tree's receivers, and no other
    rest = trees["rest"]
    for corner in parity.CORNERS:
        row = f"Rest current of the receivers at {corner} (nA)"
        for column in trees["trees"]:
            shown = ("-" if column != parity.REDUCED else "none" if "missing" in rest
                     else parity.plain(rest["total"][corner]))
            agree(row, column, shown, "its own line")

    # each ratio from the lines, against the table's
    ratios = {}
    for column, tree in trees["trees"].items():
        found = {}
        wanted = [(AREA_RATIO, "area", tree["area_um2"], None if kit["missing"] else kit["area_um2"])]
        wanted += [(row, (corner, index), Decimal(str(tree["corners"][corner][index])),
                    None if kit["missing"] else Decimal(str(kit["corners"][corner][index])))
                   for _, row, corner, index in DELAY_ROWS]
        wanted += [(row, ("energy", corner), tree["energy"][corner], None if kit["missing"] else kit["energy"][corner])
                   for _, row, corner in ENERGY_ROWS]
        for row, key, ours, theirs in wanted:
            shown = cell_of(row, column)
            if kit["missing"]:
                agree(row, column, "no kit tree", f"{kit['path']}, which does not exist,")
                found[key] = None
                continue
            if not isinstance(ours, Decimal):
                agree(row, column, "none", "its own line")
                found[key] = None
                continue
            value = ours / theirs
            try:
                given = Decimal(shown)
            except InvalidOperation:
                raise ReportError(f"{path}: the table of every tree gives {shown!r} in {row!r} for {column}, "
                                  "not a ratio") from None
            if abs(value - given) > RATIO_SLACK:
                raise ReportError(f"{path}: the table of every tree gives {row.lower()} of {column} as {shown}, but "
                                  f"its lines give {ours} over {theirs}, {value:.3f}; run make timing")
            found[key] = value
        ratios[column] = found
    return ratios


def check_tree_cells(trees, counts, buffers, path, netlist):
    """The trees of the timing report must hold every logic cell and output buffer of the netlist, and no other."""
    together = Counter()
    for tree in trees.values():
        together.update(tree["counts"])
    held = Counter(counts) + Counter(buffers)
    if together != held:
        shown_counts = {name: ", ".join(f"{count} {cell}" for cell, count in sorted(found.items()))
                        for name, found in (("trees", together), ("netlist", held))}
        raise ReportError(f"the trees of {path} hold {shown_counts['trees']}, but the logic of {netlist} is "
                          f"{shown_counts['netlist']}; run make timing on the routed block")


INSTANCE = re.compile(r"^\s*(\w+)\s+(\S+)\s*\((.*?)\)\s*;", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\(\s*([^()\s]*)\s*\)")


def block_cells(path, listed):
    """Count of each logic cell of the tree in a netlist, and of the output buffers that the tree drives.

    Cells with no output (taps, fillers, decaps, antenna diodes), the ties and every instance with an input on
    a tie are no part of the tree, and a buffer (every output a copy of one input) is counted apart.
    """
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"block netlist {path} does not exist; run make block")
    instances = []
    for match in INSTANCE.finditer(text_file.read_text(path, ReportError)):
        if match[1] == "module":
            continue
        if match[1] not in listed:
            raise ReportError(f"{path}: instance {match[2]} is of {match[1]}, which is not in the cell list")
        instances.append((match[1], set(dict(CONNECTION.findall(match[3])).values()) - {""}))

    # sort the cells: no output, ties, buffers
    entries = {name: listed[name] for name, _ in instances}
    physical = {name for name, entry in entries.items() if not entry["outputs"]}
    ties = {name for name, entry in entries.items()
            if entry["outputs"] and not entry["inputs"] and set(entry.get("functions", {}).values()) <= {"0", "1"}}
    buffers = {name for name, entry in entries.items() if entry["outputs"] and is_buffer(name, entry)}
    tied = set().union(*[nets for cell, nets in instances if cell in ties])
    kept = [cell for cell, nets in instances if cell not in physical | ties and not nets & tied]
    counts = Counter(cell for cell in kept if cell not in buffers)
    if not counts:
        raise ReportError(f"{path} holds no logic cell")
    return counts, Counter(cell for cell in kept if cell in buffers)


def is_buffer(name, entry):
    """True when every output's function is one input, unchanged."""
    functions = entry.get("functions", {})
    if sorted(functions) != sorted(entry["outputs"]):
        raise ReportError(f"the cell list gives {name} no function for each output")
    try:
        return all(logic.parse(text)[0] == "var" for text in functions.values())
    except logic.FunctionError as error:
        raise ReportError(f"the cell list gives {name} a function that cannot be read: {error}") from None


def tree_cells(path, listed):
    """Count of each logic cell of the tree in a netlist, less the ties, what they hold and the output buffers."""
    return block_cells(path, listed)[0]


def model_sets(path):
    """The table of the study's figures under both model sets, or None when this run has none."""
    path = Path(path)
    if not path.is_file():
        return None
    lines = text_file.read_text(path, ReportError).splitlines()
    text = "\n".join(line for line in lines if not line.startswith("<!--")).strip()
    rows = [line for line in text.splitlines() if line.startswith("|")]
    columns = {line.strip().strip("|").count("|") for line in rows}
    if (len(rows) < 3 or len(columns) != 1 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", rows[1].strip())
            or "\n".join(rows) not in text):
        raise ReportError(f"{path} holds no single table with a header and rows")
    for corner in ("tt", "ss"):
        if not re.search(rf"\b{corner}\b", "\n".join(rows)):
            raise ReportError(f"{path} gives no figure at {corner}")
    return text


def models_text():
    return (f"Every figure of ovrail's cells was measured with the kit's combined models "
            f"(`{ch.MODELS}`), which the characteriser, the benches and `signoff` load. The older set in "
            f"`{ch.MODELS.parent.parent / 'ngspice'}` gives other figures for the same devices, so figures "
            "measured with it cannot be set beside these.")


def tree_figures(figures, sizes, kit_cell, factor, counts):
    """Area, delay and energy of each kind of tree node and of the whole tree, from the cells' figures."""
    area = {name: width * height for name, (width, height) in sizes.items()}
    xor, inverter, kit = figures["xor2tg_1"], figures["inv_1"], figures[kit_cell]
    for name, cell in (("xor2tg_1", xor), ("inv_1", inverter), (kit_cell, kit)):
        if cell is None or cell["delay"] is None or cell["energy"] is None:
            raise ReportError(f"{name} has no delay or energy to build the tree's figures from")
        if name not in area:
            raise ReportError(f"{name} has no size to build the tree's figures from")
    unknown = sorted(set(counts) - set(area))
    if unknown:
        raise ReportError(f"the block's tree holds {', '.join(unknown)}, which has no size")
    delay, energy = xor["delay"][0] * 1000, xor["energy"][0] * 1000
    inverter_delay, inverter_energy = inverter["delay"][0] * 1000, inverter["energy"][0] * 1000
    nodes = []
    for side, inverters in (("a", 1), ("b", 2)):
        nodes.append({"side": side, "inverters": inverters,
                      "area": area["xor2tg_1"] + inverters * area["inv_1"],
                      "delay": delay + inverters * inverter_delay,
                      "derated": factor * delay + inverters * inverter_delay,
                      "energy": energy + inverters * inverter_energy})
    kit_node = {"area": area[kit_cell], "delay": kit["delay"][0] * 1000, "energy": kit["energy"][0] * 1000}
    tree_area = sum(count * area[name] for name, count in counts.items())
    return {"xor": {"delay": delay, "derated": factor * delay, "energy": energy}, "nodes": nodes,
            "kit": kit_node, "tree_area": tree_area}


def energy_lines(cell, energy, path, reduced=False):
    """What the drivers of a pass cell's b and bn spend a cycle, from the input energy bench."""
    if energy is None:
        return [f"The energy drawn through b and bn of `{cell}` is not in this run: `{path}`, which "
                "`make datasheets` writes with `benches/input_energy.py`, does not exist.", ""]
    corners = energy["corners"]
    bare = " and ".join(f"{row['supply_bare_fJ']:.2f} fJ at {corner}" for corner, row in corners.items())
    loaded = " and ".join(f"{row['supply_load_fJ']:.2f}" for row in corners.values()) + " fJ"
    lines = [f"`benches/input_energy.py` measured the energy drawn through b and bn of `{cell}` a cycle: {bare} "
             f"with y unloaded, and {loaded} with {energy['load_fF']:g} fF on y. The drivers of b and bn spend it, "
             "and no Liberty figure carries it."]
    if reduced:
        swings = " and ".join(f"{row['swing_V']:.3f} V at {corner}" for corner, row in corners.items())
        due = " and ".join(f"{row['expected_fJ']:.2f}" for row in corners.values()) + " fJ"
        lines.append(f"Its y rises by {swings} only, so the bench checks the load's share against C V dV with that "
                     f"rise ({due}) and not against C V2.")
    return [" ".join(lines), ""]


def tree_row(cell, tree, whose="the"):
    counts = ", ".join(f"{count} `{name}`" for name, count in sorted(tree["logic"].items(),
                                                                   key=lambda item: (item[0] != cell, item[0])))
    corners = tree["corners"]
    energies = " | ".join(f"{energy:.1f}" if isinstance(energy, Decimal) else "none"
                          for energy in (tree["energy"][corner] for corner in parity.CORNERS))
    return (f"| {whose} `{cell}` tree | {', '.join(tree['outputs'])} | {counts} | {tree['logic_um2']:.1f} | "
            f"{tree['area_um2']:.1f} | {corners['tt'][0]:.3f} | {corners['tt'][1]:.3f} | {corners['ss'][0]:.3f} | "
            f"{corners['ss'][1]:.3f} | {energies} |")


def tree_section(tree, kit_cell, derate, timing, energy, reduced, paths=None):
    """The tree node and the kit's beside it, then both trees of the block and the rest current of the reduced one."""
    paths = {"derate": DERATE, "timing": TIMING, "netlist": NETLIST, "energy": ENERGY} | (paths or {})
    factor, flags = derate
    xor, kit = tree["xor"], tree["kit"]
    pn = timing["trees"][parity.REDUCED]
    lines = [
        "## xor2tg_1 in a parity tree",
        "",
        f"The delay of `xor2tg_1` in the table above holds for ideal edges on every input, and its energy is "
        f"that of its wells alone. In a tree `inv_1` drives its pass inputs, which the late derate in "
        f"`{paths['derate']}` covers (`{flags}`, {factor:g}), and each node needs the inverters that give the next "
        "level both polarities.",
        "",
        f"| Figure | `xor2tg_1` | `{kit_cell}` |",
        "|---|---|---|",
        f"| Delay with ideal edges (ps) | {xor['delay']:.1f} | {kit['delay']:.1f} |",
        f"| Delay with the derate (ps) | {xor['derated']:.1f} | - |",
        f"| Energy at its rails (fJ) | {xor['energy']:.3f} | {kit['energy']:.3f} |",
        "",
    ]
    lines += energy_lines("xor2tg_1", energy, energy_path(paths["energy"], "xor2tg_1"))
    lines += [
        "A node that feeds the next level's a side drives a directly and an through one `inv_1`. A node that "
        "feeds the b side drives bn through one `inv_1` and b through a second. The figures of a node below "
        "are the sums of its cells' figures at the point of the table above, the derate applied to the delay "
        "of `xor2tg_1` alone. A sum of worst arcs only ranks the nodes, and the block's timing below takes "
        "every real load and slew.",
        "",
        "| Node | Cells | Area (um2) | Delay (ps) | Delay with the derate (ps) | Energy at the rails (fJ) |",
        "|---|---|---|---|---|---|",
    ]
    cells = {"a": "`xor2tg_1`, `inv_1` (an)", "b": "`xor2tg_1`, `inv_1` (bn), `inv_1` (b)"}
    for node in tree["nodes"]:
        side = node["side"]
        lines.append(f"| drives {side} and {side}n of the next level | {cells[side]} | {node['area']:.3f} | "
                     f"{node['delay']:.1f} | {node['derated']:.1f} | {node['energy']:.3f} |")
    lines += [f"| a node of the kit's tree | `{kit_cell}` | {kit['area']:.3f} | {kit['delay']:.1f} | - | "
              f"{kit['energy']:.3f} |", ""]

    # every tree of the block and the kit's
    kit = timing["kit"]
    held = {name: " and ".join(f"{count} `{cell}`" for cell, count in sorted(found["buffers"].items())) or "none"
            for name, found in timing["trees"].items()}
    buffers = (f"{next(iter(held.values()))} in each tree" if len(set(held.values())) == 1
               else "; ".join(f"{text} in the `{name}` tree" for name, text in held.items()))
    shapes = []
    for name, found in timing["trees"].items():
        others = sorted(cell for cell in found["logic"] if cell != name)
        kept = (f"with {spoken([f'`{cell}`' for cell in others])} between its nodes" if others
                else f"of `{name}` alone")
        shapes.append(f"the `{name}` tree drives {' and '.join(found['outputs'])} and is built {kept}")
    lines += [
        "## Parity block",
        "",
        f"The routed block (`{paths['netlist']}`) holds {NUMBERS.get(len(timing['trees']), len(timing['trees']))} "
        "parity trees on the same inputs. "
        f"{spoken(shapes)[0].upper()}{spoken(shapes)[1:]}. `{paths['timing']}` gives each tree's cells, found from "
        "its outputs back to the inputs, its worst input-to-output delay through its output buffers, timed with "
        f"an input slew of {timing['slew_ns'] * 1000:.1f} ps and no output load, and the switching energy of the "
        "input edge that starts its worst path. The taps, fillers, decaps, antenna diodes, tie cell and the spares "
        f"tied to it belong to no tree. The cells and logic area below leave out the output buffers ({buffers}).",
        "",
    ]
    if kit["missing"]:
        lines += [f"The kit's `{kit['cell']}` tree has no figures in this run, because `{kit['path']}` does not "
                  f"exist: {kit['missing']}. Run `make kit-tree` and then `make timing` to give its row and the "
                  "ratios.", ""]
    else:
        kit_buffers = " and ".join(f"{count} `{cell}`" for cell, count in sorted(kit["buffers"].items())) or "none"
        lines += [f"The kit's tree is the users' tree of `{kit['cell']}` that `make kit-tree` builds, timed with the "
                  "kit cells as this project measured them at our tt and ss, and read from "
                  f"`{kit['path']}`. It gives {' and '.join(kit['outputs'])} alone through {kit_buffers}, and "
                  "its cells carry no derate, so its delays with the derate equal those without.", ""]
    lines += [
        "| Tree | Outputs | Cells | Logic area (um2) | Cell area (um2) | tt (ns) | tt with the derate (ns) | ss (ns) "
        "| ss with the derate (ns) | Energy at tt (fJ) | Energy at ss (fJ) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    lines += [tree_row(name, found) for name, found in timing["trees"].items()]
    if kit["missing"]:
        lines.append(f"| the kit's `{kit['cell']}` tree |" + f" {kit['missing']} |" * 10)
    else:
        lines.append(tree_row(kit["cell"], kit, "the kit's"))
    lines.append("")
    unspent = [f"The `{name}` tree's energy at {corner} has no figure: {energy}"
               for name, found in timing["trees"].items() for corner, energy in found["energy"].items()
               if not isinstance(energy, Decimal)]
    if unspent:
        lines += [". ".join(unspent) + ".", ""]
    lines += ["Only the pass trees carry the late derate. Each energy is one input edge with every cell and net of "
              "the tree that it switches, and the kit tree's edge switches its path alone.", ""]
    if kit["missing"]:
        lines += ["No tree is set against the kit's, since make kit-tree has not run.", ""]
    else:
        lines += [
            f"Each figure of a tree over the kit tree's, worked out from the lines of `{paths['timing']}` and "
            f"`{kit['path']}` and checked against the table of every tree in `{paths['timing']}`. The area is "
            "the whole cell area, output buffers included.",
            "",
            "| Tree | Cell area | tt | tt with the derate | ss | ss with the derate | Energy at tt | Energy at ss |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for name, found in timing["ratios"].items():
            keys = ["area", ("tt", 0), ("tt", 1), ("ss", 0), ("ss", 1), ("energy", "tt"), ("energy", "ss")]
            lines.append(f"| the `{name}` tree | "
                         + " | ".join("none" if found[key] is None else f"{found[key]:.3f}" for key in keys) + " |")
        lines.append("")

    # the reduced tree: its thresholds, derate and receivers
    own, main = reduced["percent"], reduced["main_percent"]
    pn_factor, pn_flags = reduced["derate"]
    worst_tt = pn["corners"]["tt"]
    if own != main:
        lines += [
            f"A path of the `{parity.REDUCED}` tree adds the delays of `{parity.REDUCED}`, taken from "
            f"{own['input']:g} % to {own['output']:g} % of the supply in "
            f"{' and '.join(f'`{path}`' for path in reduced['libraries'])}, to those of `inv_1` and `buf_2`, "
            f"taken from {main['input']:g} % to {main['output']:g} %. Its delays are therefore not comparable with "
            "those of the `xor2tg_1` tree or the kit's, and this page does not convert them."]
    lines += [
        f"The late derate of `{parity.REDUCED}` in `{paths['derate']}` is {pn_factor:g} (`{pn_flags}`) against "
        f"{factor:g} for `xor2tg_1`, and with it the tree's worst delay at tt is {worst_tt[1] / worst_tt[0]:.2f} "
        "times the one without.",
        "",
    ]
    rest = timing["rest"]
    if "missing" in rest:
        lines += [f"The `{parity.REDUCED}` outputs drive {rest['receivers']} `{rest['cell']}`, and their current at "
                  f"rest has no figure in this run: {rest['missing']}", ""]
    else:
        lines += [
            f"At rest, the input of each `{rest['cell']}` that takes an `{parity.REDUCED}` output stands below the "
            "supply, so the inverter draws current from its supply. "
            f"`{paths['timing']}` counts these receivers and takes the current of one from the study's "
            f"`{parity.REST_ROW}` row in `{rest['source']}`.",
            "",
            "| Receivers | One at tt (nA) | One at ss (nA) | All at tt (nA) | All at ss (nA) |",
            "|---|---|---|---|---|",
            f"| {rest['receivers']} `{rest['cell']}` | {parity.plain(rest['each']['tt'])} | "
            f"{parity.plain(rest['each']['ss'])} | {parity.plain(rest['total']['tt'])} | "
            f"{parity.plain(rest['total']['ss'])} |",
            "",
        ]
    lines += energy_lines(parity.REDUCED, reduced["energy"], energy_path(paths["energy"], parity.REDUCED), True)
    return lines


def stage_note(total, cores):
    listed, count = cores
    lines = [f"`make test` took {total} s in all, against the specification's budget of 60 minutes on 2 cores."]
    if count != 2:
        lines.append(f"This run could use {count} CPUs ({listed}), so it does not show the time on 2.")
    return " ".join(lines)


def model_lines(table, path=MODEL_SETS):
    lines = ["## Device models", "", models_text(), ""]
    if table is None:
        lines += [f"`{path}`, which `make model-sets` writes with the study's `tg_delay` under both sets, "
                  "is not in this run.", ""]
    else:
        lines += [f"`make model-sets` gives the study's `tg_delay` under both sets in `{path}`:", "",
                  table, ""]
    return lines


def header_lines(run, verdict):
    return ["# Cell figures", "",
            f"This page is generated by `python -m ovrail.report` from the run of `make test` on "
            f"{run_text(*run)} and ended {verdict}. Rerun the generator to change it.", ""]


def size_rows(listed, ours, kit, site_width):
    """A row of the size table for each cell, a cell of several gates beside its kit cells together, and the
    pairs of row heights."""
    rows = []
    heights = set()
    for name, entry in listed.items():
        width, height = ours[name]
        names = [kit_cell for _, kit_cell in kit_gates(name, entry)]
        for kit_cell in names:
            heights.add((height, kit[kit_cell][1]))
        area, kit_area = width * height, sum(kit[kit_cell][0] * kit[kit_cell][1] for kit_cell in names)
        shown_kit = f"`{names[0]}`" if len(names) == 1 else spoken([f"`{kit_cell}`" for kit_cell in names]) + \
            " together"
        rows.append(f"| `{name}` | {round(width / site_width)} | {width:.2f} | {area:.3f} | {shown_kit} "
                    f"| {kit_area:.3f} | {area / kit_area:.2f} |")
    return rows, heights


def write(out, listed, ours, kit, figures, verdict, y_wiring, stages, run, site_width, timing, tree, access=None):
    lines = header_lines(run, verdict) + model_lines(tree["model_sets"], tree["paths"]["model_sets"])
    lines += [
        "## Size against the kit",
        "",
        "| Cell | Sites | Width (um) | Area (um2) | Nearest kit cell | Its area (um2) | Ratio |",
        "|---|---|---|---|---|---|---|",
    ]
    sizes, heights = size_rows(listed, ours, kit, site_width)
    passes = [name for name in parity.XORS if name in listed] or ["xor2tg_1"]
    lines += sizes
    rows = ", ".join(f"{ours_height:.2f} um tall here and {kit_height:.2f} um in the kit"
                     for ours_height, kit_height in sorted(heights))
    lines += [
        "",
        f"Rows are {rows}. The kit's `xor2_1` takes a and b alone,",
        f"while {spoken([f'`{name}`' for name in passes])} {'take' if len(passes) > 1 else 'takes'} both "
        "polarities of each input.",
        "",
    ]
    rows, files, our_conditions, kit_conditions = timing
    lines += timing_section(rows, our_conditions, kit_conditions, heights, stages, tree["headers"], files)
    lines += tree_section(tree["figures"], listed["xor2tg_1"]["kit_cell"], tree["derate"], tree["timing"],
                          tree["energy"], tree["reduced"], tree["paths"])
    lines += [
        "## Wiring of xor2tg_1",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Extracted wiring capacitance, whole cell (`xor2tg_1.wiring_fF`) | {figures['xor2tg_1.wiring_fF']:.3f} fF |",
        f"| Extracted wiring capacitance on y | {y_wiring:.3f} fF |",
        "",
        "The wiring on y is the sum of the extracted capacitors that touch y in the netlist that `signoff` extracts and simulates.",
        "The specification's 60 ps delay row at ss leaves room for about 2 fF of wiring on y at this sizing.",
        "",
    ]
    if access:
        before, after = access
        lines += [
            "## Pin access of xor2tg_1",
            "",
            "`block/pin_access.py` places a row of `xor2tg_1` and `inv_1` at 80 % utilisation and lists the access "
            "points that OpenROAD's `pin_access` finds on each pin, in the cell's own frame. Before the redraw, on "
            "the 4-site cell of commit 0f35d27:",
            "",
            before,
            "",
            "Now, in the run named at the top of this page:",
            "",
            after,
            "",
        ]
    lines += [
        "## Stage times",
        "",
        "| Stage | Time (s) | Exit |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {seconds} | {status} |" for name, seconds, status in stages]
    total = sum(seconds for _, seconds, _ in stages)
    lines += ["", stage_note(total, run[1]), ""]
    Path(out).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="write doc/cells.md from the last make test")
    parser.add_argument("--out", default="doc/cells.md")
    parser.add_argument("--commit", default=COMMIT, help="the commit that make test recorded")
    parser.add_argument("--cores", default=CORES, help="the CPUs that make test recorded")
    parser.add_argument("--stages", default="build/stages.txt")
    parser.add_argument("--derate", default=DERATE)
    parser.add_argument("--timing", default=TIMING)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--kit-timing", default=KIT_TIMING, help="the report of make kit-tree")
    parser.add_argument("--energy", default=ENERGY, help="the folder of the input energy bench's CELL/result.json")
    parser.add_argument("--values", default=parity.VALUES,
                        help="the sign-off's values, from which the timing report must take the rest current")
    parser.add_argument("--extracted", default=EXTRACTED)
    parser.add_argument("--model-sets", default=MODEL_SETS)
    args = parser.parse_args(argv)

    if not os.environ.get("PDK_ROOT"):
        raise ReportError("PDK_ROOT is not set, so the kit's LEF cannot be read")
    site_width = rule_table.load().site_width
    run = (run_commit(args.commit), run_cores(args.cores))
    listed = cell_list.load_list("cells/cells.toml")
    ours = {}
    for name in listed:
        ours.update(lef_sizes(Path("lef") / f"{name}.lef"))
    kit = lef_sizes(Path(os.environ["PDK_ROOT"]) / KIT_LEF)
    for name, entry in listed.items():
        for _, kit_cell in kit_gates(name, entry):
            if name not in ours or kit_cell not in kit:
                raise ReportError(f"{name} or its kit cell {kit_cell} has no size")
    verdict, figures = signoff_figures("build/signoff/ovrail/report.json")
    y_wiring = wiring_on("build/signoff/ovrail/netlists/xor2tg_1.spice", "y")
    libraries = own_libraries(listed)
    kit_liberty = Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY
    timing = library_rows(listed, {library: item["paths"]["tt"] for library, item in libraries.items()},
                          kit_liberty, Path(os.environ["PDK_ROOT"]) / KIT_LEF)
    headers = library_headers(libraries, kit_liberty)
    pins = listed["xor2tg_1"]["inputs"] + listed["xor2tg_1"]["outputs"]
    access = (pin_access("doc/pin_access_4site.md", pins), pin_access("build/pin_access/xor2tg_1.md", pins))

    # the tree's figures from the rows above, the derate, each tree of the block and the input energy bench
    kit_cell = listed["xor2tg_1"]["kit_cell"]
    by_cell = {name: row_ours for name, outputs, _, _, row_ours, _ in timing[0] if outputs is None}
    by_cell[kit_cell] = next(row_kit for name, _, _, _, _, row_kit in timing[0] if name == "xor2tg_1")
    sizes = {name: ours[name] for name in listed} | {kit_cell: kit[kit_cell]}
    derate = derate_factor(args.derate, "xor2tg_1")
    trees = block_trees(args.timing, listed, args.values)
    check_tree_cells(trees["trees"], *block_cells(args.netlist, listed), args.timing, args.netlist)
    trees["kit"] = kit_trees(args.kit_timing, kit_cell)
    trees["ratios"] = tree_ratios(trees, trees["kit"], args.timing)
    ours_tree = trees["trees"]["xor2tg_1"]
    nodes = tree_figures(by_cell, sizes, kit_cell, derate[0], ours_tree["logic"])
    if abs(nodes["tree_area"] - float(ours_tree["logic_um2"])) > 1e-3:
        raise ReportError(f"{args.timing} gives the xor2tg_1 tree {ours_tree['logic_um2']:g} um2 of logic, but its "
                          f"cells take {nodes['tree_area']:.4f} um2 in the committed LEF; run make timing")
    if parity.REDUCED not in listed:
        raise ReportError(f"cells/cells.toml has no {parity.REDUCED}, whose tree the block holds")
    pn_library = libraries[listed[parity.REDUCED].get("library", "")]
    by_path = {header["path"]: header["percent"] for header in headers}
    main_library = next(header for header in headers if header["main"])
    tree = {
        "figures": nodes,
        "derate": derate,
        "timing": trees,
        "energy": input_energy(energy_path(args.energy, "xor2tg_1"), Path(args.extracted) / "xor2tg_1.spice",
                               run[0], "xor2tg_1"),
        "reduced": {
            "derate": derate_factor(args.derate, parity.REDUCED),
            "energy": input_energy(energy_path(args.energy, parity.REDUCED),
                                   Path(args.extracted) / f"{parity.REDUCED}.spice", run[0], parity.REDUCED,
                                   reduced=True),
            "libraries": [str(path) for path in pn_library["paths"].values()],
            "percent": by_path[str(pn_library["paths"][LIBERTY_CORNERS[0]])],
            "main_percent": main_library["percent"],
        },
        "headers": headers,
        "model_sets": model_sets(args.model_sets),
        "paths": {"derate": args.derate, "timing": args.timing, "netlist": args.netlist, "energy": args.energy,
                  "model_sets": args.model_sets},
    }
    write(args.out, listed, ours, kit, figures, verdict, y_wiring, stage_times(args.stages), run,
          site_width, timing, tree, access)
    print(f"report: wrote {args.out}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, cell_list.BuildError, rule_table.RuleError) as error:
        print(f"report: {error}", file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        print(f"report: {error.filename}: {error.strerror}" if error.filename else f"report: {error}",
              file=sys.stderr)
        sys.exit(1)
