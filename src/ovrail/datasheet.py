"""Cell datasheets"""

import argparse
import csv
import datetime
import io
import json
import math
import os
import re
import sys
import tomllib
from collections import Counter
from pathlib import Path

import gdstk

from . import catalog as cell_list
from . import characterize as ch
from . import logic
from . import report
from . import rules as rule_table
from . import study
from . import text as text_file

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LIBERTY_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
OUR_SS = "lib/ovrail_ss.lib"
DERATE = report.DERATE
LIMITS = "signoff/ovrail.limits.toml"
VALUES = "build/signoff/ovrail/spec/values.csv"
SIGNOFF_REPORT = "build/signoff/ovrail/report.json"
ENERGY = "build/datasheet/input_energy"
EXTRACTED = report.EXTRACTED
NOT_MEASURED = "not measured yet"
CORNERS = ("tt", "ss")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# a chain result without a table of chains holds this cell's chain alone
CHAIN_CELL = "xor2tg_1"
# the study's chosen cell, whose rest current a reduced-swing cell's is set beside
CHOSEN = "xor2tg_1"
# the study's rows of a reduced-swing cell, by the end of their names
SWING_ROWS = ("y01", "y10", "switch", "rest")
THRESHOLDS = (("Input, for delays", "input_threshold_pct"), ("Output, for delays", "output_threshold_pct"),
              ("Slew, lower", "slew_lower_threshold_pct"), ("Slew, upper", "slew_upper_threshold_pct"))

# picture layers from the bottom up, with fill colour and opacity
PICTURE_LAYERS = (
    ("nwell", "#b9e4b0", 0.45),
    ("diff", "#2f9e44", 0.75),
    ("tap", "#a67c00", 0.75),
    ("poly", "#d9382e", 0.75),
    ("licon1", "#222222", 0.9),
    ("li1", "#8a63d2", 0.45),
    ("mcon", "#000000", 0.9),
    ("met1", "#2f7ed8", 0.35),
)
PICTURE_COLOURS = {"nwell": "pale green", "diff": "green", "tap": "ochre", "poly": "red", "licon1": "dark grey",
                   "li1": "violet", "mcon": "black", "met1": "blue"}
PIXELS_PER_UM = 100
MAX_PICTURE_BYTES = 30 * 1024
LABEL_NM = 130
MARGIN_NM = 100
FLAVOURS = {"sky130_fd_pr__pfet_01v8": "standard threshold",
            "sky130_fd_pr__pfet_01v8_hvt": "high threshold",
            "sky130_fd_pr__pfet_01v8_lvt": "low threshold"}
KIT_CORNER = re.compile(r"sky130_fd_sc_hd__(tt|ss|ff)_(n?)(\d+)C_(\d+)v(\d+)\.lib")
# a stated load limit must match Liberty's max_capacitance within this, in pF
LIMIT_TOLERANCE_PF = 1e-6

# the well junction, worked out from the drawn n-well and the older model set's card
WELL_MODEL = "sky130_fd_pr__model__parasitic__diode_ps2nw"
WELL_CARD = f"sky130A/libs.tech/ngspice/parasitics/{WELL_MODEL}.model.spice"
WELL_PARAMETERS = ("js", "jsw", "n", "eg", "xti", "tref")
# the card's capacitance factors, which show that it takes area in um2 and perimeter in um
WELL_UNIT_FACTORS = {"cj": "1e-12", "cjsw": "1e-6"}
CARD_PARAMETER = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s'{}=]+)")
# ngspice's defaults for what the card leaves out, and its constants
DEFAULT_NS = 1.0
GMIN_SIEMENS = 1e-12
BOLTZMANN = 1.38064852e-23
CHARGE = 1.6021766208e-19
KELVIN = 273.15

# the kit's netlist writes a diode's area and perimeter in pm2 and pm
KIT_AREA_UM2 = 1e-12
KIT_LENGTH_UM = 1e-6
# the kit's diode area must equal its LEF's ANTENNADIFFAREA within this fraction
DIFF_AREA_TOLERANCE = 1e-3
# a transistor size outside these bounds, in um, is taken to be in another unit
SIZE_BOUNDS_UM = (0.01, 1000.0)
SPICE_VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?")
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15}


class DatasheetError(report.ReportError):
    pass


# Committed views

def lef_pins(path, macro):
    """Direction, use and layers of every pin of one macro, in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"LEF {path} does not exist")
    pins = []
    inside = False
    pin = None
    for number, line in enumerate(text_file.read_text(path, report.ReportError).splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO":
            inside = words[1:2] == [macro]
        elif not inside:
            continue
        elif words[0] == "PIN" and len(words) == 2:
            pin = {"name": words[1], "direction": None, "use": None, "layers": [], "diff_areas": []}
        elif pin is not None and words[0] == "DIRECTION":
            pin["direction"] = words[1].lower()
        elif pin is not None and words[0] == "USE":
            pin["use"] = words[1].lower()
        elif pin is not None and words[0] == "LAYER" and words[1] not in pin["layers"]:
            pin["layers"].append(words[1])
        elif pin is not None and words[0] == "ANTENNADIFFAREA":
            try:
                pin["diff_areas"].append(float(words[1]))
            except (IndexError, ValueError):
                raise DatasheetError(f"{path}:{number}: cannot read the ANTENNADIFFAREA line "
                                     f"{line.strip()!r}") from None
        elif pin is not None and words[0] == "END" and words[1:] == [pin["name"]]:
            if pin["direction"] is None:
                raise DatasheetError(f"{path}:{number}: pin {pin['name']} of {macro} has no DIRECTION")
            pins.append(pin)
            pin = None
        elif words[0] == "END" and words[1:] == [macro]:
            inside = False
    if not pins:
        raise DatasheetError(f"{path} has no macro {macro} with pins")
    return pins


def devices(path, name):
    """Nodes, model and parameters of each device of one subcircuit of a SPICE or CDL file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"netlist {path} does not exist")
    text = text_file.read_text(path, report.ReportError)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text,
                      re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{path} has no .subckt {name} closed by .ends")

    # join continuation lines and close up the spaces around =
    lines = []
    for line in match[0].splitlines()[1:-1]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        plain = [word for word in words if "=" not in word]
        if line[:1].upper() in ("X", "M") and len(plain) >= 3:
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            found.append({"nodes": plain[1:-1], "model": plain[-1], "parameters": parameters})
    return found


def models(path, name):
    """Count of each device model in one subcircuit of a SPICE or CDL file."""
    return Counter(device["model"] for device in devices(path, name))


def spice_number(text):
    """A SPICE value with its scale suffix, such as 870000u."""
    match = SPICE_VALUE.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(text)
    return float(match[1]) * SPICE_SCALE.get(match[2], 1.0)


def gate_sizes(path, name):
    """Model, width, length and count of each transistor of one subcircuit, the sizes in um."""
    sizes = []
    for device in devices(path, name):
        if "fet" not in device["model"]:
            continue
        parameters = device["parameters"]
        if "w" not in parameters or "l" not in parameters:
            raise DatasheetError(f"{path}: a {device['model']} of {name} has no w or no l")
        try:
            width, length = spice_number(parameters["w"]), spice_number(parameters["l"])
            count = spice_number(parameters.get("m", parameters.get("mult", "1")))
        except ValueError as error:
            raise DatasheetError(f"{path}: a {device['model']} of {name} has the size {error}, "
                                 "which is not a number") from None
        low, high = SIZE_BOUNDS_UM
        if not (low <= width <= high and low <= length <= high) or count <= 0:
            raise DatasheetError(f"{path}: a {device['model']} of {name} is {width:g} by {length:g} "
                                 f"({count:g} of them), which is not a size in um")
        sizes.append((device["model"], width, length, count))
    if not sizes:
        raise DatasheetError(f"{path}: {name} has no transistor to take a gate area from")
    return sizes


def gate_area(sizes):
    return sum(width * length * count for _, width, length, count in sizes)


def junction(path, name, area_unit=1.0, length_unit=1.0):
    """Model, nodes, area and perimeter of the one diode of a subcircuit, in um2 and um."""
    diodes = [device for device in devices(path, name) if "diode" in device["model"]]
    if len(diodes) != 1:
        raise DatasheetError(f"{path}: {name} has {len(diodes)} diodes, not one")
    diode = diodes[0]
    parameters = diode["parameters"]
    perimeter = parameters.get("perim", parameters.get("pj"))
    if "area" not in parameters or perimeter is None:
        raise DatasheetError(f"{path}: the diode of {name} has no area or no perimeter")
    written = (parameters["area"], perimeter)
    try:
        area, perimeter = (spice_number(value) for value in written)
    except ValueError as error:
        raise DatasheetError(f"{path}: the diode of {name} has the size {error}, which is not a number") from None
    if area <= 0 or perimeter <= 0:
        raise DatasheetError(f"{path}: the diode of {name} has area {area:g} and perimeter {perimeter:g}")
    return {"model": diode["model"], "nodes": diode["nodes"], "area": area * area_unit,
            "perimeter": perimeter * length_unit, "written": written}


def diff_area(pins, path, macro):
    """The one pin of a macro that carries ANTENNADIFFAREA, and its area in um2."""
    carrying = [pin for pin in pins if pin["diff_areas"]]
    if len(carrying) != 1 or len(carrying[0]["diff_areas"]) != 1:
        counts = [len(pin["diff_areas"]) for pin in carrying]
        raise DatasheetError(f"{path}: {macro} gives ANTENNADIFFAREA on {len(carrying)} pins "
                             f"({sum(counts)} values), not once on one pin")
    return carrying[0]["name"], carrying[0]["diff_areas"][0]


def pfet_text(found):
    pfets = sorted(model for model in found if "pfet" in model)
    if not pfets:
        return "no pfet"
    return " and ".join(f"`{model}` ({FLAVOURS.get(model, 'a flavour not listed here')})" for model in pfets)


def kit_corners(folder):
    """Process, temperature and supply of every Liberty corner that the kit ships."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"the kit's Liberty folder {folder} does not exist")
    corners = set()
    for path in folder.iterdir():
        match = KIT_CORNER.fullmatch(path.name)
        if match:
            temp = -float(match[3]) if match[2] else float(match[3])
            corners.add((match[1], temp, float(f"{match[4]}.{match[5]}")))
    if not corners:
        raise DatasheetError(f"{folder} holds no Liberty corner named as the kit names them")
    return sorted(corners)


def leakage_states(cell, path):
    """Leakage of each input state, as (when, nW); a group without when stands for every state."""
    name = report.plain(cell.args[0])
    groups = cell.get_groups("leakage_power")
    if not groups:
        # the kit gives some cells only the average
        try:
            return [("", float(cell["cell_leakage_power"]))]
        except (TypeError, ValueError, KeyError):
            raise DatasheetError(f"{path}: {name} has neither leakage_power groups nor cell_leakage_power") from None
    states = []
    for group in groups:
        try:
            value = float(group["value"])
        except (TypeError, ValueError, KeyError):
            raise DatasheetError(f"{path}: a leakage_power group of {name} has no readable value") from None
        when = group.get("when")
        states.append((report.plain(when) if when else "", value))
    return states


def state_key(when):
    """A when string in a form that matches across case and term order."""
    return "&".join(sorted(term.strip().lower() for term in when.split("&"))) if when else ""


def pin_limit(cell, pin, attribute):
    for group in cell.get_groups("pin"):
        if report.plain(group.args[0]) == pin and group.get(attribute) is not None:
            return float(group[attribute])
    return None


# Measured results that may not exist yet

def spec_rows(limits, cell):
    """The specification's rows for one cell, from the locked limits file."""
    limits = Path(limits)
    if not limits.is_file():
        raise DatasheetError(f"limits file {limits} does not exist")
    try:
        data = tomllib.loads(text_file.read_text(limits, report.ReportError))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{limits}: cannot be read as TOML: {error}") from None
    rows = []
    for row in data.get("spec", []):
        # a row names its cell, or its cell and a gate of it ("spare_1 NOR2: ...")
        about = row.get("about", "")
        subject, colon, _ = about.partition(":")
        if not colon or subject.split()[:1] != [cell]:
            continue
        parts = []
        if "min" in row:
            parts.append(f"at least {row['min']:g}")
        if "max" in row:
            parts.append(f"at most {row['max']:g}")
        corners = row.get("corners", list(CORNERS))
        if not isinstance(corners, list) or not corners:
            raise DatasheetError(f"{limits}: row {row['name']} gives the corners {corners!r}, not a list of them")
        rows.append({"name": row["name"], "about": about[len(cell) + 1:].strip(), "unit": row.get("unit", ""),
                     "limit": " and ".join(parts), "stretch": bool(row.get("stretch")),
                     "minimum": row.get("min"), "maximum": row.get("max"), "corners": corners})
    return rows


def study_values(path):
    """Values of the last sign-off run by row and where, or None when no run has written them."""
    path = Path(path)
    if not path.is_file():
        return None
    with io.StringIO(text_file.read_text(path, report.ReportError), newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path} has the header {header}, not {VALUES_HEADER}")
        values = {}
        for number, line in enumerate(reader, 2):
            if len(line) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{number}: {len(line)} fields, not {len(VALUES_HEADER)}")
            row, where, value, unit, _ = line
            try:
                values[(row, where)] = (float(value), unit)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: the value {value!r} is not a number") from None
    return values


def study_cells(row, values):
    """The shown value of one row at each corner."""
    if values is None:
        return {corner: NOT_MEASURED if corner in row.get("corners", CORNERS) else "-" for corner in CORNERS}
    found = {where: value for (name, where), value in values.items() if name == row["name"]}
    for where, (value, unit) in found.items():
        if unit != row["unit"]:
            raise DatasheetError(f"the study's row {row['name']} at {where} is in {unit}, not {row['unit']}")
    shown = {}
    for corner in CORNERS:
        if corner in found:
            shown[corner] = f"{found[corner][0]:.4g}"
        elif corner not in row.get("corners", CORNERS):
            shown[corner] = "-"
        else:
            other = [where for where in found if where not in CORNERS]
            shown[corner] = f"{found[other[0]][0]:.4g} ({other[0]})" if other else NOT_MEASURED
    return shown


def row_margin(row, values):
    """The least margin of a row over its values, as (fraction of the limit, where), or None without values.

    The first of equal margins is kept.
    """
    if values is None:
        return None
    limits = limit_row(row)
    least = None
    for (name, where), (value, _) in values.items():
        if name != row["name"]:
            continue
        margin = study.margin(limits, value)
        if margin is not None and (least is None or margin < least[0]):
            least = (margin, where)
    return least


def limit_row(row):
    """A row of the specification as the study judges it."""
    return study.Row(row["name"], "", row["unit"], row["minimum"], row["maximum"], row["stretch"], (), 0, False, "")


def check_limit(path, stated, max_load):
    """A load limit stated beside the derate must be the max_capacitance that Liberty carries."""
    for corner, value in max_load.items():
        if value is None:
            raise DatasheetError(f"the {corner} Liberty gives the pass output no max_capacitance, "
                                 f"which is the load limit of the derate in {path}")
        if stated is not None and abs(value - stated) > LIMIT_TOLERANCE_PF:
            raise DatasheetError(f"{path} states a load limit of {stated * 1000:g} fF, but the {corner} "
                                 f"Liberty gives max_capacitance {value * 1000:g} fF")


def largest_rest(rest):
    """Largest current at rest over the states, with its state; the first of equal values is kept."""
    return report.worst((value, when) for when, value in rest.items())


def energy_path(folder, name):
    return Path(folder) / name / "result.json"


def input_energy(folder, name, netlist, commit, reduced):
    """The input energy bench's result for one cell, or None when it has not run."""
    path = energy_path(folder, name)
    result = report.input_energy(path, netlist, commit)
    if result is None:
        return None
    if result.get("cell") != name:
        raise DatasheetError(f"{path} holds the figures of {result.get('cell')!r}, not of {name}")
    keys = ("swing_V", "y_high_V", "y_bare_high_V", "expected_fJ") if reduced else ()
    for corner, row in result["corners"].items():
        for key in keys:
            if isinstance(row.get(key), bool) or not isinstance(row.get(key), (int, float)):
                raise DatasheetError(f"{path} gives no number {key} at {corner}, which a cell that stops short "
                                     "of the supply needs")
    return result


# Own libraries

def own_liberty(entry, paths):
    """The Liberty file of each corner that holds the cell: its own library's, or the main one."""
    library = entry.get("library")
    if not library:
        return dict(zip(CORNERS, paths))
    return {corner: str(ch.library_path(Path(path).parent, corner, library)) for corner, path in zip(CORNERS, paths)}


def library_thresholds(library, path):
    """Every delay and slew threshold of a Liberty header, in % of the supply."""
    found = {}
    for _, stem in THRESHOLDS:
        for edge in ("rise", "fall"):
            value = library.get(f"{stem}_{edge}")
            try:
                found[f"{stem}_{edge}"] = float(value)
            except (TypeError, ValueError):
                raise DatasheetError(f"{path} gives no {stem}_{edge} in its header") from None
    return found


def threshold_text(thresholds, stem):
    rise, fall = thresholds[f"{stem}_rise"], thresholds[f"{stem}_fall"]
    return f"{rise:g}" if rise == fall else f"{rise:g} rising, {fall:g} falling"


def slew_span(thresholds, path):
    """Share of the supply between the slew thresholds, the same for both edges."""
    spans = [(thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100
             for edge in ("rise", "fall")]
    if spans[0] != spans[1] or spans[0] <= 0:
        raise DatasheetError(f"{path} spans its slews over {spans[0]:g} of the supply rising and {spans[1]:g} "
                             "falling, so no one input ramp can be stated")
    return spans[0]


def library_figures(paths, main_paths, kit_path):
    """Thresholds of a cell's own library at each corner, which must agree, beside the main library's and the kit's."""
    found = {}
    for corner, path in paths.items():
        library, _ = report.read_liberty(path, [])
        found[corner] = library_thresholds(library, path)
    if found["tt"] != found["ss"]:
        raise DatasheetError(f"{paths['tt']} and {paths['ss']} take their delays and slews at different thresholds")
    main, _ = report.read_liberty(main_paths[0], [])
    kit, _ = report.read_liberty(kit_path, [])
    figures = {"paths": paths, "own": found["tt"], "main": library_thresholds(main, main_paths[0]),
               "kit": library_thresholds(kit, kit_path), "main_path": str(main_paths[0])}
    figures["ramp_ns"] = {"own": report.POINT_SLEW / slew_span(figures["own"], paths["tt"]),
                          "kit": report.POINT_SLEW / slew_span(figures["kit"], kit_path)}
    return figures


# Reduced swing

def swing_row(rows, name, suffix):
    found = [row for row in rows if row["name"].endswith(f"_{suffix}")]
    if len(found) != 1:
        raise DatasheetError(f"the specification has {len(found)} rows of {name} named *_{suffix}, not one")
    return found[0]


def row_value(row, values, corner, path):
    """One row's value at one corner; a sign-off run that wrote no such value fails."""
    found = values.get((row["name"], corner))
    if found is None:
        raise DatasheetError(f"{path} holds no {row['name']} at {corner}, a row of the specification "
                             f"({row['about']})")
    value, unit = found
    if unit != row["unit"]:
        raise DatasheetError(f"the study's row {row['name']} at {corner} is in {unit}, not {row['unit']}")
    return value


def lower_level(levels):
    """The high level with the least margin over its limit, as (margin, value, row); the first of equals is kept."""
    least = None
    for value, row in levels:
        margin = study.margin(limit_row(row), value)
        if margin is None:
            raise DatasheetError(f"the specification gives {row['name']} no limit to take a margin from")
        if least is None or margin < least[0]:
            least = (margin, value, row)
    return least


def swing_figures(name, spec, chosen_spec, values, path):
    """The two high levels of y, the swing limit and the rest currents at each corner, or None without values."""
    rows = {suffix: swing_row(spec, name, suffix) for suffix in SWING_ROWS}
    chosen = swing_row(chosen_spec, CHOSEN, "rest") if name != CHOSEN else None
    figures = {"rows": rows, "chosen": chosen, "corners": None}
    if values is None:
        return figures
    figures["corners"] = {}
    for corner in CORNERS:
        levels = [(row_value(rows[suffix], values, corner, path), rows[suffix]) for suffix in ("y01", "y10")]
        margin, level, row = lower_level(levels)
        figures["corners"][corner] = {
            "level": level, "row": row, "margin": margin,
            "switch": row_value(rows["switch"], values, corner, path),
            "rest": row_value(rows["rest"], values, corner, path),
            "chosen_rest": None if chosen is None else row_value(chosen, values, corner, path),
        }
    return figures


# Runs

def signoff_run(path):
    """Verdict and time of the sign-off run that wrote the study's values, or None."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        verdict = json.loads(text_file.read_text(path, report.ReportError)).get("verdict")
    except (json.JSONDecodeError, AttributeError):
        raise DatasheetError(f"{path} cannot be read as a sign-off report") from None
    if not verdict:
        raise DatasheetError(f"{path} holds no verdict")
    written = os.path.getmtime(path)
    stamp = datetime.datetime.fromtimestamp(written, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return verdict, stamp


# Well junction

def well_card(path, model=WELL_MODEL):
    """Saturation currents and temperature terms of a diode's model card, as plain numbers."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"junction model card {path} does not exist")
    lines = text_file.read_text(path, report.ReportError).splitlines()
    header = re.compile(rf"\.model\s+{re.escape(model)}\s+d\b(.*)", re.IGNORECASE)
    starts = [number for number, line in enumerate(lines) if header.match(line.strip())]
    if len(starts) != 1:
        raise DatasheetError(f"{path} holds {len(starts)} cards of {model}, not one")

    # gather the header's own parameters and the continuation lines below it
    card = [(starts[0] + 1, header.match(lines[starts[0]].strip())[1])]
    for number, line in enumerate(lines[starts[0] + 1:], starts[0] + 2):
        stripped = line.strip()
        if stripped.startswith("+"):
            card.append((number, stripped[1:]))
        elif stripped and not stripped.startswith("*"):
            break
    raw = {}
    comments = {}
    for number, part in card:
        part, _, comment = part.partition(";")
        for match in CARD_PARAMETER.finditer(part):
            name = match[1].lower()
            if name in raw:
                raise DatasheetError(f"{path}:{number}: {model} sets {name} twice")
            raw[name] = (number, match[2])
            comments[name] = re.sub(r"^\s*units:\s*", "", comment.strip(), flags=re.IGNORECASE)
        left = CARD_PARAMETER.sub("", part).strip()
        if left:
            raise DatasheetError(f"{path}:{number}: cannot read {left!r} in the card of {model}")

    # the capacitance factors fix the unit of area and perimeter that js and jsw apply to
    for name, factor in WELL_UNIT_FACTORS.items():
        if name not in raw:
            raise DatasheetError(f"{path}: {model} sets no {name}, so the unit of its junction's size is unknown")
        if not re.search(rf"\*\s*{re.escape(factor)}\b", raw[name][1].lower()):
            raise DatasheetError(f"{path}:{raw[name][0]}: {name} of {model} is not scaled by {factor}, "
                                 "so the unit of its junction's size is unknown")

    values = {"path": str(path), "model": model, "ns_given": "ns" in raw,
              "units": {name: comments.get(name, "") for name in ("js", "jsw")}}
    for name in WELL_PARAMETERS + ("ns",):
        if name not in raw:
            if name == "ns":
                values[name] = DEFAULT_NS
                continue
            raise DatasheetError(f"{path}: {model} sets no {name}")
        number, value = raw[name]
        try:
            values[name] = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {name} = {value} of {model} is not a number") from None
    for name in ("js", "jsw", "n", "ns", "eg"):
        if name in raw and values[name] <= 0:
            raise DatasheetError(f"{path}:{raw[name][0]}: {name} of {model} is {values[name]:g}, not above zero")
    return values


def thermal_volts(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def well_leakage(card, area, perimeter, volts, celsius):
    """Reverse current of a well junction in A, its saturation currents scaled to the temperature as ngspice does."""
    if area <= 0 or perimeter < 0:
        raise DatasheetError(f"a well of {area:g} um2 and {perimeter:g} um has no junction to work out")
    if volts <= 0:
        raise DatasheetError(f"the junction must be in reverse, not at {volts:g} V")
    ratio = (celsius + KELVIN) / (card["tref"] + KELVIN)
    thermal = thermal_volts(celsius)
    current = 0.0
    for density, size, emission in ((card["js"], area, card["n"]), (card["jsw"], perimeter, card["ns"])):
        scale = math.exp((ratio - 1) * card["eg"] / (emission * thermal) + card["xti"] / emission * math.log(ratio))
        current += density * size * scale * -math.expm1(-volts / (emission * thermal))
    return current


def well_shape(gds, rules):
    """Area and perimeter of a cell's n-well as drawn and of its share in a row, in um2 and um, with its overhang."""
    top, nm = top_cell(gds)
    layer = rules.layer("nwell")
    wells = [[(round(x * nm), round(y * nm)) for x, y in polygon.points]
             for polygon in top.get_polygons() if (polygon.layer, polygon.datatype) == layer]
    if not wells:
        raise DatasheetError(f"{gds} holds no nwell shape ({layer[0]}/{layer[1]}), so it has no well junction")
    for corners in wells:
        for (xa, ya), (xb, yb) in zip(corners, corners[1:] + corners[:1]):
            if xa != xb and ya != yb:
                raise DatasheetError(f"{gds}: an nwell edge runs from ({xa}, {ya}) to ({xb}, {yb}) nm, "
                                     "neither across nor up")
    boxes = [polygon.bounding_box() for polygon in top.get_polygons()
             if (polygon.layer, polygon.datatype) == rules.layer("pr_boundary")]
    if len(boxes) != 1:
        raise DatasheetError(f"{gds} has {len(boxes)} cell boundaries, not one")
    (bx0, by0), (bx1, by1) = ((round(x * nm), round(y * nm)) for x, y in boxes[0])

    # cover a grid through every edge and the boundary, then count area and open edges
    xs = sorted({x for corners in wells for x, _ in corners} | {bx0, bx1})
    ys = sorted({y for corners in wells for _, y in corners} | {by0, by1})
    centres = [((xa + xb) / 2, (ya + yb) / 2) for xa, xb in zip(xs, xs[1:]) for ya, yb in zip(ys, ys[1:])]
    flags = iter(gdstk.inside(centres, wells))
    covered = {(i, j) for i in range(len(xs) - 1) for j in range(len(ys) - 1) if next(flags)}
    figures = {"area": 0, "perimeter": 0, "row_area": 0, "row_perimeter": 0}
    for i, j in covered:
        width, height = xs[i + 1] - xs[i], ys[j + 1] - ys[j]
        inside = bx0 <= xs[i] and xs[i + 1] <= bx1 and by0 <= ys[j] and ys[j + 1] <= by1
        figures["area"] += width * height
        figures["row_area"] += width * height if inside else 0
        for (di, dj), length, (x, y) in (((-1, 0), height, (xs[i], None)), ((1, 0), height, (xs[i + 1], None)),
                                          ((0, -1), width, (None, ys[j])), ((0, 1), width, (None, ys[j + 1]))):
            if (i + di, j + dj) in covered:
                continue
            figures["perimeter"] += length
            # an edge on the boundary meets the next cell's well, so only edges within it stay in a row
            within = bx0 < x < bx1 if x is not None else by0 < y < by1
            if inside and within:
                figures["row_perimeter"] += length

    points = [point for corners in wells for point in corners]
    overhang = {"left": bx0 - min(x for x, _ in points), "right": max(x for x, _ in points) - bx1,
                "bottom": by0 - min(y for _, y in points), "top": max(y for _, y in points) - by1}
    return {"area": figures["area"] / 1e6, "perimeter": figures["perimeter"] / 1e3,
            "row_area": figures["row_area"] / 1e6, "row_perimeter": figures["row_perimeter"] / 1e3,
            "overhang": {side: value / 1e3 for side, value in overhang.items()}, "layer": layer}


# Picture

def top_cell(gds):
    """The one top cell of a GDS file and its unit in nm."""
    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"GDS {gds} does not exist; run make lef first")
    try:
        library = gdstk.read_gds(str(gds))
    except Exception as error:
        raise DatasheetError(f"{gds} cannot be read as GDS: {error}") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise DatasheetError(f"{gds} has {len(tops)} top cells, not one")
    return tops[0], library.unit / 1e-9


def picture(gds, rules, name):
    """SVG of a cell's layout on the picture layers, with its pin labels."""
    gds = Path(gds)
    top, nm = top_cell(gds)

    # sort the shapes onto the picture layers
    layers = {rules.layer(layer): layer for layer, _, _ in PICTURE_LAYERS}
    shapes = {layer: [] for layer, _, _ in PICTURE_LAYERS}
    points = []
    for polygon in top.get_polygons():
        layer = layers.get((polygon.layer, polygon.datatype))
        if layer is None:
            continue
        corners = [(round(x * nm), round(y * nm)) for x, y in polygon.points]
        if signed_area(corners) < 0:
            corners.reverse()
        shapes[layer].append(corners)
        points += corners
    if not points:
        raise DatasheetError(f"{gds} holds no shape on the picture's layers")
    boundary = [polygon.bounding_box() for polygon in top.get_polygons()
                if (polygon.layer, polygon.datatype) == rules.layer("pr_boundary")]

    # labels on pin and label layers
    label_layers = {rules.layer(layer) for layer in rules["layers"] if layer.endswith(("_pin", "_label"))}
    labels = [(label.text, round(label.origin[0] * nm), round(label.origin[1] * nm))
              for label in top.get_labels() if (label.layer, label.texttype) in label_layers]

    x0 = min(x for x, _ in points) - MARGIN_NM
    x1 = max(x for x, _ in points) + MARGIN_NM
    y0 = min(y for _, y in points) - MARGIN_NM
    y1 = max(y for _, y in points) + MARGIN_NM
    width, height = x1 - x0, y1 - y0
    lines = [
        f"<!-- generated by ovrail.datasheet from {gds.name}; do not edit -->",
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{width * PIXELS_PER_UM / 1000:.0f}" '
        f'height="{height * PIXELS_PER_UM / 1000:.0f}" viewBox="{x0} {-y1} {width} {height}">',
        f"<title>{name} layout</title>",
        f'<rect x="{x0}" y="{-y1}" width="{width}" height="{height}" fill="#ffffff"/>',
    ]
    for layer, colour, opacity in PICTURE_LAYERS:
        if not shapes[layer]:
            continue
        path = "".join("M" + "L".join(f"{x} {-y}" for x, y in corners) + "Z" for corners in shapes[layer])
        lines.append(f'<path id="{layer}" fill="{colour}" fill-opacity="{opacity}" d="{path}"/>')
    for (bx0, by0), (bx1, by1) in boundary:
        lines.append(f'<rect x="{round(bx0 * nm)}" y="{-round(by1 * nm)}" width="{round((bx1 - bx0) * nm)}" '
                     f'height="{round((by1 - by0) * nm)}" fill="none" stroke="#000000" stroke-width="8" '
                     'stroke-dasharray="40 30"/>')
    for text, x, y in labels:
        lines.append(f'<text x="{x}" y="{-y}" font-family="sans-serif" font-size="{LABEL_NM}" '
                     'text-anchor="middle" dominant-baseline="central" stroke="#ffffff" stroke-width="30" '
                     f'paint-order="stroke">{escape(text)}</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def check_size(svg, name):
    size = len(svg.encode())
    if size > MAX_PICTURE_BYTES:
        raise DatasheetError(f"the picture of {name} takes {size} bytes, over the {MAX_PICTURE_BYTES} allowed")
    return svg


def signed_area(corners):
    return sum(xa * yb - xb * ya for (xa, ya), (xb, yb) in zip(corners, corners[1:] + corners[:1])) / 2


def escape(text):
    return text.replace("&", "&amp;").replace("<", "&lt;").replace(">", "&gt;")


# Sheet

def function_lines(name, entry, classes, our_cell, diode=None, transistors=0):
    kind = classes.split()
    if "WELLTAP" in kind:
        return [f"`{name}` is a well tap. It ties the n-well (VPB) to VPWR and the substrate (VNB) to VGND, "
                "and it has no logic."]
    if "SPACER" in kind and transistors:
        return [f"`{name}` is a decoupling capacitor. It holds the gate capacitance of its {transistors} "
                "transistors between VPWR and VGND, and it has no logic."]
    if "SPACER" in kind:
        return [f"`{name}` is a filler. It carries the rails and the wells across the row and has no logic."]
    if "ANTENNACELL" in kind:
        anode, cathode = diode["nodes"][:2]
        to = "the substrate (VNB)" if anode == "VNB" else anode
        return [f"`{name}` is an antenna diode. Its `{diode['model']}` junction runs from {cathode} to {to}, "
                "and it has no logic."]

    functions = {}
    for pin in our_cell.get_groups("pin"):
        if report.plain(pin.get("direction")) == "output":
            functions[report.plain(pin.args[0])] = report.plain(pin.get("function"))
    if not functions:
        raise DatasheetError(f"{name} has no output with a function in its Liberty")
    if all(function in ("0", "1") for function in functions.values()):
        held = " and ".join(f"{output} at {function}" for output, function in functions.items())
        return [f"`{name}` is a tie cell. It holds {held}, as its Liberty states, and has no input."]
    shown = ", ".join(f"{output} = `{function}`" for output, function in functions.items())
    lines = [f"`{name}` computes {shown}, as its Liberty states."]
    inputs = list(entry["inputs"])
    if not inputs:
        return lines

    # truth table over the free inputs, each complement set
    pairs = entry.get("pairs", {})
    free = [pin for pin in inputs if pin not in pairs]
    if pairs:
        lines += ["", "You must drive " + " and ".join(f"{other} with the complement of {primary}"
                                                  for other, primary in pairs.items()) + "."]
    trees = {output: logic.parse(function) for output, function in functions.items()}
    read = {output: [pin for pin in inputs if pin in logic.variables(tree)] for output, tree in trees.items()}
    if len(trees) > 1 and not pairs and sum(map(len, read.values())) == len(set().union(*map(set, read.values()))):
        # gates that share no input each get a table of their own inputs
        for output, tree in trees.items():
            own = read[output]
            lines += ["", "| " + " | ".join(own + [output]) + " |", "|" + "---|" * (len(own) + 1)]
            lines += ["| " + " | ".join([str(state[pin]) for pin in own] + [str(logic.evaluate(tree, state))]) + " |"
                      for state in logic.states(own)]
        return lines
    lines += ["", "| " + " | ".join(inputs + list(functions)) + " |", "|" + "---|" * (len(inputs) + len(functions))]
    for state in logic.states(free):
        full = dict(state)
        for other, primary in pairs.items():
            full[other] = 1 - state[primary]
        row = [str(full[pin]) for pin in inputs] + [str(logic.evaluate(tree, full)) for tree in trees.values()]
        lines.append("| " + " | ".join(row) + " |")
    return lines


def pin_lines(pins, our_cells):
    lines = ["| Pin | Direction | Use | Layer | Capacitance at tt (fF) | Capacitance at ss (fF) |",
             "|---|---|---|---|---|---|"]
    for pin in pins:
        caps = []
        for corner in CORNERS:
            cell = our_cells[corner]
            value = pin_limit(cell, pin["name"], "capacitance") if cell is not None else None
            caps.append("-" if value is None else f"{value * 1000:.3f}")
        lines.append(f"| {pin['name']} | {pin['direction']} | {pin['use'] or '-'} | {', '.join(pin['layers'])} "
                     f"| {caps[0]} | {caps[1]} |")
    return lines


def timing_lines(name, kit_cell, rows, passing, library=None):
    tt, ss = rows["tt"], rows["ss"]
    load = tt["load"]
    span = "20 % to 80 %"
    if library is not None:
        own = library["own"]
        span = f"{own['slew_lower_threshold_pct_rise']:g} % to {own['slew_upper_threshold_pct_rise']:g} %"
    lines = [
        f"Every figure is read from the Liberty tables at an input slew of {report.POINT_SLEW} ns ({span}) "
        f"and a load of {load * 1000:.4g} fF, the third entry of the cell's load index, by bilinear "
        "interpolation. Delay and transition are the largest over the arcs, with the arc and output edge named. "
        "Input capacitance is the largest over the inputs. Switching energy is the largest sum of rise and fall "
        "energy of one internal power group. Leakage is the average over the states, as `cell_leakage_power`.",
        "",
        f"| Figure | `{name}` at tt | `{name}` at ss | `{kit_cell}` at tt |",
        "|---|---|---|---|",
    ]
    for label, key, scale, digits in (("Delay (ps)", "delay", 1000, 1), ("Transition (ps)", "transition", 1000, 1),
                                      ("Input capacitance (fF)", "capacitance", 1000, 2),
                                      ("Switching energy (fJ)", "energy", 1000, 3)):
        shown = [report.shown(figures[key], scale, digits) if figures else "-"
                 for figures in (tt["ours"], ss["ours"], tt["kit"])]
        lines.append(f"| {label} | " + " | ".join(shown) + " |")
    leakage = [f"{figures['leakage']:.4g}" if figures else "not in its Liberty"
               for figures in (tt["ours"], ss["ours"], tt["kit"])]
    lines.append("| Leakage, average (nW) | " + " | ".join(leakage) + " |")
    if passing:
        lines += ["", f"The energy and leakage of `{name}` here are those of its wells alone, and its delays hold "
                      "for ideal edges on b and bn. Pass inputs below gives what its drivers spend and the derate."]
    return lines


def library_lines(name, kit_cell, data):
    """The cell's own library and its thresholds beside the main library's and the kit's."""
    library = data["library"]
    paths = library["paths"]
    columns = [("own", Path(paths["tt"]).name), ("main", Path(library["main_path"]).name),
               ("kit", Path(report.KIT_LIBERTY).name)]
    own = library["own"]
    lower, upper = own["slew_lower_threshold_pct_rise"], own["slew_upper_threshold_pct_rise"]
    kit = library["kit"]
    kit_lower, kit_upper = kit["slew_lower_threshold_pct_rise"], kit["slew_upper_threshold_pct_rise"]
    lines = [
        f"The Liberty figures of `{name}` come from a library of its own, `{paths['tt']}` and `{paths['ss']}`, "
        f"and not from the full-swing library `{library['main_path']}`. Its thresholds differ from those of the "
        "full-swing library and of the kit, as its header states:",
        "",
        "| Threshold (% of the supply) | " + " | ".join(f"`{file}`" for _, file in columns) + " |",
        "|---|---|---|---|",
    ]
    for label, stem in THRESHOLDS:
        lines.append(f"| {label} | " + " | ".join(threshold_text(library[key], stem) for key, _ in columns) + " |")
    output = threshold_text(own, "output_threshold_pct")
    kit_output = threshold_text(kit, "output_threshold_pct")
    lines += [
        "",
        f"A slew of {report.POINT_SLEW} ns between {lower:g} % and {upper:g} % is a straight ramp of "
        f"{library['ramp_ns']['own'] * 1000:.1f} ps from rail to rail, and between {kit_lower:g} % and "
        f"{kit_upper:g} % one of {library['ramp_ns']['kit'] * 1000:.1f} ps, so the input edges of the two "
        f"columns below differ. The delays of `{name}` end where y crosses {output} % of the supply, and those "
        f"of `{kit_cell}` where its output crosses {kit_output} %, so set side by side they only rank the cells.",
        "",
    ]
    return lines


def swing_lines(name, data):
    """The two high levels of y, the swing limit with its margins and the current that the receiver draws."""
    swing = data["swing"]
    rows, corners = swing["rows"], swing["corners"]
    level_row, switch_row, rest_row = rows["y01"], rows["switch"], rows["rest"]
    limit = " and ".join(sorted({row["limit"] for row in (rows["y01"], rows["y10"])}))
    lines = [
        f"`{name}` passes a high to y through an nfet alone, so y stops short of the supply, and it has two high "
        "levels. At rest, from the DC operating point, y stands where the subthreshold current of the pass "
        "device meets the current that leaves y, which includes ngspice's gmin, so that level moves with gmin. "
        "After an edge y rises quickly to about a threshold below the supply and then creeps up over "
        "microseconds. Both come from the study's bench with the receiving inverter on y, and the swing limit "
        f"({limit} {level_row['unit']}) applies to the level at rest.",
        "",
    ]
    if corners is None:
        return lines + [f"The high levels of y are {NOT_MEASURED}.", ""]

    def row_limit(row):
        return row["limit"] + (" (stretch, gates nothing)" if row["stretch"] else "")

    lines += [
        "| Figure | tt | ss | Limit |",
        "|---|---|---|---|",
        f"| High level at rest, the lower of `{rows['y01']['name']}` and `{rows['y10']['name']}` (V) | "
        + " | ".join(f"{corners[corner]['level']:.4g} (`{corners[corner]['row']['name']}`)" for corner in CORNERS)
        + f" | {limit}, the swing limit |",
        "| Margin of the level at rest over the swing limit | "
        + " | ".join(study.percent(corners[corner]["margin"]) for corner in CORNERS) + " | - |",
        f"| {switch_row['about']} ({switch_row['unit']}) | "
        + " | ".join(f"{corners[corner]['switch']:.4g}" for corner in CORNERS) + f" | {row_limit(switch_row)} |",
        "",
        "A margin is the distance from the level to its limit as a fraction of the limit, and it is negative "
        "when the limit is missed.",
    ]
    library = data.get("library")
    if library is not None:
        top = max(library["own"].values())
        supplies = dict(zip(CORNERS, (volts for _, volts in data["conditions"])))
        volts = top / 100 * supplies["tt"]
        below = [corner for corner in CORNERS if top / 100 * supplies[corner] < corners[corner]["switch"]]
        where = ("below the level after an edge at both corners" if len(below) == len(CORNERS) else
                 f"below the level after an edge at {report.spoken(below)} alone" if below else
                 "above the level after an edge at both corners")
        lines += ["", f"The highest threshold of its library, {top:g} % of the supply ({volts:.3g} V), lies "
                      f"{where}."]
    lines += [
        "",
        "At rest the receiving inverter's input stands at the high level, below the supply, so its pfet does "
        "not turn fully off and the inverter draws current from its supply. The study's rest row counts that "
        "current with the cell's own rails.",
        "",
        f"| {rest_row['about']} ({rest_row['unit']}) | tt | ss | Limit |",
        "|---|---|---|---|",
        f"| `{name}` (`{rest_row['name']}`) | "
        + " | ".join(f"{corners[corner]['rest']:.4g}" for corner in CORNERS) + f" | {row_limit(rest_row)} |",
    ]
    chosen = swing["chosen"]
    if chosen is not None:
        lines.append(f"| `{CHOSEN}` (`{chosen['name']}`) | "
                     + " | ".join(f"{corners[corner]['chosen_rest']:.4g}" for corner in CORNERS)
                     + f" | {row_limit(chosen)} |")
    return lines + [""]


def gate_timing_lines(name, data):
    """A table for each gate beside its own kit cell, and the leakage of the whole cell beside theirs."""
    gates = data["gates"]
    tt, ss = data["timing"]["tt"], data["timing"]["ss"]
    lines = [
        f"`{name}` holds {len(gates)} gates, and each table sets one of them beside its own kit cell. Every figure "
        f"is read from the Liberty tables at an input slew of {report.POINT_SLEW} ns (20 % to 80 %) and a load of "
        f"{tt['load'] * 1000:.4g} fF, the third entry of the cell's load index, by bilinear interpolation. Delay "
        "and transition are the largest over the gate's arcs, with the arc and output edge named. Input "
        "capacitance is the largest over the gate's inputs. Switching energy is the largest sum of rise and fall "
        "energy of one internal power group of the gate.",
        "",
    ]
    functions = {report.plain(pin.args[0]): report.plain(pin.get("function"))
                 for pin in data["cells"]["tt"].get_groups("pin") if report.plain(pin.get("direction")) == "output"}
    for number, gate in enumerate(gates):
        outputs, kit_cell = gate["outputs"], gate["kit_cell"]
        shown = ", ".join(f"{output} = `{functions[output]}`" for output in outputs)
        lines += [f"### {', '.join(outputs)} beside `{kit_cell}`", "", f"The gate computes {shown}.", "",
                  f"| Figure | `{name}` at tt | `{name}` at ss | `{kit_cell}` at tt |", "|---|---|---|---|"]
        figures = (tt["gates"][number]["ours"], ss["gates"][number]["ours"], tt["gates"][number]["kit"])
        for label, key, scale, digits in (("Delay (ps)", "delay", 1000, 1),
                                          ("Transition (ps)", "transition", 1000, 1),
                                          ("Input capacitance (fF)", "capacitance", 1000, 2),
                                          ("Switching energy (fJ)", "energy", 1000, 3)):
            cells = [report.shown(figure[key], scale, digits) if figure else "-" for figure in figures]
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
        lines.append("")
    lines += kit_leakage_lines(name, data)
    return lines


def kit_leakage_lines(name, data):
    """The whole cell's average leakage beside the sum of its gates' kit cells."""
    tt = data["timing"]["tt"]
    kits = []
    for gate in tt["gates"]:
        if gate["kit"] is None:
            raise DatasheetError(f"the kit's Liberty holds no {gate['kit_cell']}, set beside a gate of {name}")
        kits.append(f"`{gate['kit_cell']}` {gate['kit']['leakage']:.4g} nW")
    total = sum(gate["kit"]["leakage"] for gate in tt["gates"])
    ours = tt["gates"][0]["ours"]["whole_leakage"]
    return [f"The leakage belongs to the cell as a whole, every gate at once. `{name}` leaks {ours:.4g} nW on "
            f"average over its input states at tt, and its kit cells together {total:.4g} nW "
            f"({report.spoken(kits)}, each the average of its own states). Leakage per state below gives each "
            "state of the cell."]


def leakage_lines(name, our_states, kit_states, kit=True):
    if not kit:
        lines = [f"| State | `{name}` at tt (nW) | `{name}` at ss (nW) |", "|---|---|---|"]
        ss = dict((state_key(when), value) for when, value in our_states["ss"])
        for when, value in our_states["tt"]:
            other = ss.get(state_key(when))
            lines.append(f"| {'`' + when + '`' if when else 'any'} | {value:.4g} | "
                         f"{'-' if other is None else f'{other:.4g}'} |")
        return lines
    keys = []
    for states in (our_states["tt"], our_states["ss"], kit_states or []):
        for when, _ in states:
            if state_key(when) not in keys:
                keys.append(state_key(when))
    columns = [dict((state_key(when), value) for when, value in states)
               for states in (our_states["tt"], our_states["ss"], kit_states or [])]
    names = {}
    for states in (our_states["tt"], kit_states or []):
        for when, _ in states:
            names.setdefault(state_key(when), when)
    lines = [f"| State | `{name}` at tt (nW) | `{name}` at ss (nW) | Kit cell at tt (nW) |", "|---|---|---|---|"]
    for key in keys:
        shown = [f"{column[key]:.4g}" if key in column else "-" for column in columns]
        lines.append(f"| {'`' + names[key] + '`' if key else 'any'} | " + " | ".join(shown) + " |")
    return lines


def well_lines(name, data):
    well = data["well"]
    shape, card = well["shape"], well["card"]
    volts = {corner: conditions[1] for corner, conditions in zip(CORNERS, data["conditions"])}
    lines = [
        f"The n-well (VPB) and the substrate (VNB) form a junction that the rails hold {volts['tt']:g} V in "
        "reverse. Magic extracts no device for it, so the leakage row under Specification measures the "
        "extracted devices alone, and the junction's current is worked out here from the drawn well.",
        "",
        "| Well | Area (um2) | Perimeter (um) | " + " | ".join(
            f"Leakage at {corner}, {temp:g} C and {supply:g} V (nA)"
            for corner, (temp, supply) in zip(CORNERS, data["conditions"])) + " |",
        "|---|---|---|---|---|",
    ]
    for label, area, perimeter, key in (("The cell alone, as drawn", shape["area"], shape["perimeter"], "alone"),
                                        ("Its share in a row", shape["row_area"], shape["row_perimeter"], "row")):
        currents = " | ".join(f"{well[key][corner] * 1e9:.3g}" for corner in CORNERS)
        lines.append(f"| {label} | {area:.4g} | {perimeter:.4g} | {currents} |")

    reaches = {}
    for side, value in shape["overhang"].items():
        if value > 0:
            reaches.setdefault(round(value, 4), []).append(side)
    sides = ", ".join(f"{value:g} um on the {report.spoken(names)}" for value, names in reaches.items())
    overhang = (f", including its overhang past the cell boundary ({sides})" if reaches
                else ". It reaches nowhere past the cell boundary")
    layer = shape["layer"]
    lines += [
        "",
        f"The area and perimeter are those of the nwell layer ({layer[0]}/{layer[1]}) in `{data['gds']}`{overhang}. "
        "In a row the wells of neighbouring cells merge. The side overhangs lie over the wells of the cells on "
        "either side, and the top overhang over the well of the row above, which is flipped about the shared "
        "VPWR rail. A cell in a row therefore adds only the well inside its boundary, and of the sidewall only "
        "the edges inside it.",
        "",
        "The junction is not simulated. The kit's combined models, which `signoff` loads, hold no model for it. "
        f"The older set in `{Path(WELL_CARD).parent.parent}` holds one, but ngspice puts gmin "
        f"({GMIN_SIEMENS:g} S) across every junction, which passes {GMIN_SIEMENS * volts['tt'] * 1e12:g} pA at "
        f"{volts['tt']:g} V, about {GMIN_SIEMENS * volts['tt'] / well['alone']['tt']:.0e} times the current of "
        "the cell alone, so a simulation reads gmin.",
        "",
        f"The current is the reverse current of the kit's `{card['model']}`, with the parameters of its model "
        f"card in `{well['path']}`.",
        "",
        "| Parameter | Value | Meaning |",
        "|---|---|---|",
        f"| `js` | {card['js']:g} | saturation current a um2 of junction at `tref` (A) |",
        f"| `jsw` | {card['jsw']:g} | saturation current a um of sidewall at `tref` (A) |",
        f"| `n` | {card['n']:g} | emission coefficient of the area term |",
        f"| `ns` | {card['ns']:g}{'' if card['ns_given'] else ', ngspice default, as the card sets none'} | "
        "emission coefficient of the sidewall term |",
        f"| `eg` | {card['eg']:g} | activation energy (eV) |",
        f"| `xti` | {card['xti']:g} | temperature exponent of the saturation current |",
        f"| `tref` | {card['tref']:g} | temperature of the card's values (C) |",
        "",
        "The card multiplies `cj` by 1e-12 and `cjsw` by 1e-6, so it takes an area in um2 and a perimeter in um, "
        "as Magic writes them, and ngspice applies `js` and `jsw` unchanged to those numbers.",
        "",
        "The current follows ngspice's diode equation and its temperature law for the saturation current, with "
        "T and Tref in kelvin and Vt = k T / q:",
        "",
        "```",
        "I   = Ia (1 - exp(-V / (n Vt))) + Isw (1 - exp(-V / (ns Vt)))",
        "Ia  = js A exp((T / Tref - 1) eg / (n Vt)) (T / Tref)^(xti / n)",
        "Isw = jsw P exp((T / Tref - 1) eg / (ns Vt)) (T / Tref)^(xti / ns)",
        "```",
        "",
        f"At {min(volts.values()):g} V the exponential terms are below {well['tail']:.0e}, so the current is the "
        "saturation current Ia + Isw. The same card serves both corners, so tt and ss differ only by their "
        "temperature and supply.",
    ]
    units = [f"`{name}` in {card['units'][name]}" for name in ("js", "jsw") if "meter" in card["units"][name]]
    if units:
        index = next(number for number, line in enumerate(lines) if line.startswith("The card multiplies"))
        lines[index] += (f" The card's comments give {report.spoken(units)}, which taken literally would make the "
                         "current far smaller.")
    return lines


def decap_lines(name, kit_cell, data):
    decap = data["decap"]
    area = data["size"][0] * data["size"][1]
    kit_area = data["kit_size"][0] * data["kit_size"][1]
    gate, kit_gate = gate_area(decap["sizes"]), gate_area(decap["kit_sizes"])
    lines = [
        f"`{name}` holds the gate capacitance of its transistors between the rails, which Specification gives "
        f"as the {decap['about']}. The table sets it against the cell's area, beside the "
        f"kit's `{kit_cell}`. The gate area is the sum of W L over the transistors, from `{decap['netlist']}` "
        f"({size_text(decap['sizes'])}) and from the kit's `{Path(KIT_SPICE).name}` "
        f"({size_text(decap['kit_sizes'])}).",
        "",
        f"| Figure | `{name}` | `{kit_cell}` |",
        "|---|---|---|",
        f"| Cell area (um2) | {area:.4g} | {kit_area:.4g} |",
        f"| Gate area (um2) | {gate:.4g} | {kit_gate:.4g} |",
        f"| Gate area a um2 of cell | {gate / area:.3f} | {kit_gate / kit_area:.3f} |",
    ]
    per_gate = {}
    for corner in CORNERS:
        value = decap["capacitance"][corner]
        if value is None:
            lines += [f"| Capacitance at {corner} (fF) | {NOT_MEASURED} | {NOT_MEASURED} |",
                      f"| Capacitance a um2 of cell at {corner} (fF/um2) | {NOT_MEASURED} | {NOT_MEASURED} |"]
            continue
        per_gate[corner] = value / gate
        kit_value = per_gate[corner] * kit_gate
        lines += [f"| Capacitance at {corner} (fF) | {value:.4g} | {kit_value:.4g}, estimated |",
                  f"| Capacitance a um2 of cell at {corner} (fF/um2) | {value / area:.3f} | "
                  f"{kit_value / kit_area:.3f}, estimated |"]
    lines.append("")
    if per_gate:
        shown = " and ".join(f"{value:.3g} fF/um2 at {corner}" for corner, value in per_gate.items())
        lines.append(f"The kit's cell is not measured here. Its capacitance is estimated as its gate area times the "
                     f"capacitance of `{name}` a um2 of gate at the same corner ({shown}). The estimate holds for "
                     "the same gate oxide and leaves out the edge capacitance, which grows with W rather than "
                     "with W L.")
    else:
        lines.append(f"The capacitance of `{name}` is {NOT_MEASURED}, so neither it nor the kit's estimate from "
                     "its gate area is shown.")
    return lines


def size_text(sizes):
    return ", ".join(f"`{model}` {width:g} by {length:g} um" + (f" times {count:g}" if count != 1 else "")
                     for model, width, length, count in sizes)


def diode_lines(name, kit_cell, data):
    diode = data["diode"]
    area = data["size"][0] * data["size"][1]
    kit_area = data["kit_size"][0] * data["kit_size"][1]
    ours, kit = diode["junction"], diode["kit_junction"]
    kit_diff = "not given" if diode["kit_diff"] is None else f"{diode['kit_diff']:.4g}"
    kit_density = "-" if diode["kit_diff"] is None else f"{diode['kit_diff'] / kit_area:.4f}"
    capacitance = [f"{value * 1000:.3f}" for value in diode["capacitance"].values()]
    kit_capacitance = "-" if diode["kit_capacitance"] is None else f"{diode['kit_capacitance'] * 1000:.3f}"
    lines = [
        f"The LEF gives the diffusion that {diode['pin']} adds to a net as its ANTENNADIFFAREA, which the "
        "router's antenna check reads. The table sets it beside the diode's junction in the netlists and "
        f"beside the kit's `{kit_cell}`.",
        "",
        f"| Figure | `{name}` | `{kit_cell}` |",
        "|---|---|---|",
        f"| ANTENNADIFFAREA of {diode['pin']} (um2) | {diode['diff']:.4g} | {kit_diff} |",
        f"| Junction area in the netlist (um2) | {ours['area']:.4g} | {kit['area']:.4g} |",
        f"| Junction perimeter in the netlist (um) | {ours['perimeter']:.4g} | {kit['perimeter']:.4g} |",
        f"| ANTENNADIFFAREA a um2 of cell | {diode['diff'] / area:.4f} | {kit_density} |",
        f"| Capacitance of {diode['pin']} at tt (fF) | {capacitance[0]} | {kit_capacitance} |",
        f"| Capacitance of {diode['pin']} at ss (fF) | {capacitance[1]} | - |",
        f"| Device | `{ours['model']}` | `{kit['model']}` |",
        "",
        f"The junction of `{name}` comes from `{diode['netlist']}`, in um2 and um, the units that Magic writes. "
        f"The kit's netlist writes its diode as `area={kit['written'][0]} perim={kit['written'][1]}` with no unit. "
        "Read in pm2 and pm, they give the figures above",
    ]
    if diode["kit_diff"] is None:
        lines[-1] += ". The kit's LEF gives no ANTENNADIFFAREA to check that reading against."
    else:
        lines[-1] += ", and the area equals the ANTENNADIFFAREA of the kit's LEF, which bears that reading out."
    lines[-1] += (" The kit's capacitance comes from its tt Liberty. The reverse leakage and the clamp under "
                  "Specification are the bench's figures of the extracted cell.")
    return lines


def condition_lines(name, data):
    ours_tt, ours_ss, kit_tt = data["conditions"]
    height = data["size"][1]
    kit_heights = sorted({gate["kit_size"][1] for gate in data["gates"]})
    if len(kit_heights) != 1:
        raise DatasheetError(f"the kit cells set beside {name} stand in rows of {len(kit_heights)} heights")
    kit_height = kit_heights[0]
    kit_ss = [(temp, volts) for process, temp, volts in data["kit_corners"] if process == "ss"]
    kits = [f"`{gate['kit_cell']}` {pfet_text(gate['kit_models'])}" for gate in data["gates"]]
    kits[0] = kits[0].replace("` ", "` uses ", 1)
    lines = [
        f"The rows of ovrail are {height:.2f} um tall and the kit's {kit_height:.2f} um, so cells of equal width "
        f"differ in area by the ratio of the heights ({height / kit_height:.2f}).",
        "",
        f"`{name}` uses {pfet_text(data['models'])}, read from `{data['netlist']}`. {report.spoken(kits)}, read "
        f"from the kit's `{Path(KIT_SPICE).name}`.",
        "",
        report.models_text(),
        "",
        f"The tt corner of ovrail is at {ours_tt[0]:g} C and {ours_tt[1]:g} V, and the kit's tt Liberty at "
        f"{kit_tt[0]:g} C and {kit_tt[1]:g} V. The ss corner of ovrail uses the ss models at {ours_ss[0]:g} C and "
        f"{ours_ss[1]:g} V.",
    ]
    if (ours_ss[0], ours_ss[1]) not in kit_ss:
        temps = sorted({temp for temp, _ in kit_ss})
        volts = sorted({volts for _, volts in kit_ss})
        lines[-1] += (f" The kit's ss Liberty is at {' and '.join(f'{temp:g} C' for temp in temps)}, from "
                      f"{volts[0]:.2f} V to {volts[-1]:.2f} V, so the ss figures have no kit counterpart.")
    return lines


def spec_lines(rows, values, margins=False):
    if not rows:
        return ["The specification has no row for this cell."]
    if margins:
        lines = ["| Row | Unit | Limit | tt | ss | Margin |", "|---|---|---|---|---|---|"]
    else:
        lines = ["| Row | Unit | Limit | tt | ss |", "|---|---|---|---|---|"]
    for row in rows:
        shown = study_cells(row, values)
        limit = row["limit"] + (" (stretch, gates nothing)" if row["stretch"] else "")
        line = f"| {row['about']} | {row['unit']} | {limit} | {shown['tt']} | {shown['ss']} |"
        if margins:
            least = row_margin(row, values)
            line += f" {NOT_MEASURED} |" if least is None else f" {study.percent(least[0])} at {least[1]} |"
        lines.append(line)
    if margins:
        lines += ["", "A margin is the distance from a value to its limit as a fraction of the limit, the least over "
                      "the corners, and it is negative when the limit is missed."]
    return lines


def pass_lines(name, data):
    energy, derate, loads = data["energy"], data["derate"], data["loads"]
    lines = [
        "## Pass inputs",
        "",
        f"No device of `{name}` touches a rail. Its rails feed only the wells, so the leakage and switching "
        "energy that Liberty measures at the rails show the wells alone. The charge for y flows in through b and "
        "bn from the cells that drive them, and the figures below give what those drivers spend.",
        "",
        f"The capacitance of b and bn is charge over swing with y on the smallest load of its index "
        f"({loads[0] * 1000:g} fF), as the Liberty header states. Because b and bn also charge y, the charge "
        "that they draw grows with the load on y.",
        "",
        "### Energy drawn through b and bn",
        "",
    ]
    if energy is None:
        lines += [f"The energy drawn through b and bn is {NOT_MEASURED}.", ""]
    elif data.get("swing"):
        lines += reduced_energy_lines(energy)
    else:
        load = energy["load_fF"]
        lines += [
            f"The inputs b and bn are toggled by ideal sources with a = 0, at a slew of {energy['slew_ns']} ns, "
            f"once with {load:g} fF on y and once with y unloaded. A driver fed from its supply pays the supply voltage "
            "times the charge it gives while its output rises, so the energy of a cycle is that product for b "
            "and for bn. The load's share, the difference between the two copies, must equal C V2 of the load "
            f"within {energy['tolerance']:.0%}, which the bench checks at every corner.",
            "",
            "| Corner | With the load (fJ) | Unloaded (fJ) | Load's share (fJ) | C V2 (fJ) | Share over C V2 |",
            "|---|---|---|---|---|---|",
        ]
        for corner, row in energy["corners"].items():
            lines.append(f"| {corner} | {row['supply_load_fJ']:.2f} | {row['supply_bare_fJ']:.2f} | "
                         f"{row['load_share_fJ']:.2f} | {row['cv2_fJ']:.2f} | {row['ratio']:.4f} |")
        sources = ", ".join(f"{row['source_load_fJ']:.2f} fJ with the load and {row['source_bare_fJ']:.2f} fJ "
                            f"unloaded at {corner}" for corner, row in energy["corners"].items())
        lines += [
            "",
            "The unloaded figure is the charge of the cell's own nodes (y, b and bn). The ideal sources "
            f"themselves give out less over the cycle ({sources}), because an ideal source takes energy back "
            "while its edge falls, which a driving gate does not. That figure falls as the edges slow and is "
            "not what the drivers spend.",
            "",
        ]

    lines += ["### Current at rest through the inputs", ""]
    if energy is None:
        lines += [f"The current at rest through the inputs is {NOT_MEASURED}.", ""]
    else:
        lines += [
            "The operating point of each input state, with the complements set and y unloaded, gives the current "
            "out of the inputs held high. No Liberty figure carries it.",
            "",
            "| State | " + " | ".join(f"{corner} (pA)" for corner in energy["corners"]) + " |",
            "|---|" + "---|" * len(energy["corners"]),
        ]
        states = list(next(iter(energy["corners"].values()))["rest_pA"])
        for when in states:
            lines.append(f"| `{when}` | " + " | ".join(f"{row['rest_pA'][when]:.1f}"
                                                        for row in energy["corners"].values()) + " |")
        largest = [f"{value:.1f} pA in state `{when}` at {corner}"
                   for corner, (value, when) in ((corner, largest_rest(row["rest_pA"]))
                                                 for corner, row in energy["corners"].items())]
        lines += ["", f"The largest is {' and '.join(largest)}. The study's rest-current row, with the "
                      "receiving inverter, is listed under Specification below.", ""]

    lines += ["### Derate of the pass inputs", ""]
    if derate is None:
        lines += [f"The late derate of the pass inputs is {NOT_MEASURED}. Its load limit is {NOT_MEASURED}.",
                  "",
                  "Until it exists, the delays above hold only for ideal edges on b and bn. When you drive b and "
                  "bn from an `inv_1`, it also charges y through them, which adds delay that static timing does "
                  "not see.", ""]
    else:
        limits = [f"{value * 1000:.4g} fF at {corner}" for corner, value in data["max_load"].items()]
        lines += [f"`{data['derate_path']}` derates `{name}` as follows. Its load limit is the `max_capacitance` "
                  f"on y ({', '.join(limits)}), and you must keep the load on y within it.", "",
                  "| Flags | Factor |", "|---|---|"]
        lines += [f"| `{flags}` | {factor:g} |" for flags, factor in derate]
        lines.append("")
    lines += chain_lines(data.get("chain"), name)
    return lines


def reduced_energy_lines(energy):
    """The energy drawn through b and bn of a cell whose y stops short of the supply."""
    load, corners = energy["load_fF"], energy["corners"]
    lines = [
        f"The inputs b and bn are toggled by ideal sources with a = 0, at a slew of {energy['slew_ns']} ns and a "
        f"period of {energy['period_ns']:g} ns, once with {load:g} fF on y and once with y unloaded. A driver fed "
        "from its supply pays the supply voltage times the charge it gives while its output rises, so the energy "
        "of a cycle is that product for b and for bn. A rising y stops short of the supply, so the load takes "
        "C V dV from the driver, with dV the rise of y by the end of b's high half cycle. The load's share, the "
        f"difference between the two copies, must equal that within {energy['tolerance']:.0%}, which the bench "
        "checks at every corner.",
        "",
        "| Corner | With the load (fJ) | Unloaded (fJ) | Load's share (fJ) | Rise of y (V) | C V dV (fJ) "
        "| Share over C V dV |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, row in corners.items():
        lines.append(f"| {corner} | {row['supply_load_fJ']:.2f} | {row['supply_bare_fJ']:.2f} | "
                     f"{row['load_share_fJ']:.2f} | {row['swing_V']:.3f} | {row['expected_fJ']:.2f} | "
                     f"{row['ratio']:.4f} |")
    bare = " and ".join(f"{row['y_bare_high_V']:.3f} V against {row['y_high_V']:.3f} V at {corner}"
                        for corner, row in corners.items())
    sources = ", ".join(f"{row['source_load_fJ']:.2f} fJ with the load and {row['source_bare_fJ']:.2f} fJ "
                        f"unloaded at {corner}" for corner, row in corners.items())
    lines += [
        "",
        f"The unloaded y rises further within the half cycle ({bare}), so the cell's own y takes more charge "
        "in the unloaded copy, and the share differs from C V dV by that charge. A high y keeps creeping up "
        "after the half cycle, so the energy grows with the time that b stays high.",
        "",
        "The unloaded figure is the charge of the cell's own nodes (y, b and bn). The ideal sources "
        f"themselves give out less over the cycle ({sources}), because an ideal source takes energy back "
        "while its edge falls, which a driving gate does not.",
        "",
    ]
    return lines


def chain_lines(chain, name=CHAIN_CELL):
    """The chain check's three delays, the derate's second simulation."""
    lines = ["### Chain check", ""]
    if chain is None:
        return lines + [f"The chain check of the derate is {NOT_MEASURED}.", ""]
    lines += [f"`benches/chain.py` strings four levels of `inv_1` and `{name}`, every pass input driven by "
              "`inv_1` and the load limit on every y, and compares the delay from the first input to the last "
              "output in ngspice with OpenSTA's, with and without the derate.", "",
              "| Corner | Input edge | ngspice (ps) | OpenSTA (ps) | OpenSTA with the derate (ps) |",
              "|---|---|---|---|---|"]
    for corner, edges in chain.items():
        for edge, row in edges.items():
            lines.append(f"| {corner} | {edge} | {row['ngspice_ps']:.1f} | {row['opensta_ps']:.1f} | "
                         f"{row['derated_ps']:.1f} |")
    return lines + [""]


def read_chain(path, name=CHAIN_CELL):
    """One cell's chain delays by corner and edge, or None when the chain bench has not run it."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        result = json.loads(text_file.read_text(path, report.ReportError))
        if "chains" in result:
            corners = result["chains"].get(name)
        else:
            corners = result["corners"] if name == CHAIN_CELL else None
        if not corners:
            return None
        for edges in corners.values():
            for row in edges.values():
                [float(row[key]) for key in ("ngspice_ps", "opensta_ps", "derated_ps")]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, AttributeError):
        raise DatasheetError(f"{path}: cannot read the chain check's delays") from None
    return corners


def source_lines(name, data):
    commit, cores = data["run"]
    tt, ss = data["liberty"]
    lines = [
        f"The figures come from the run of `make test` on {report.run_text(commit, cores)}. The Liberty "
        f"figures come from the committed `{tt}` and `{ss}`, which `ovrail.characterize` wrote from the "
        f"extracted netlists. Pins and size come from `{data['lef']}`. The kit's figures come from "
        f"`{Path(report.KIT_LIBERTY).name}` and `{Path(report.KIT_LEF).name}`. The picture is drawn from "
        f"`{data['gds']}`.",
        "",
    ]
    if data.get("well"):
        lines[-2] += (f" The well junction's figures come from `{data['gds']}` and the model card "
                      f"`{data['well']['path']}`.")
    if data.get("decap"):
        lines[-2] += (f" The gate areas come from `{data['decap']['netlist']}` and the kit's "
                      f"`{Path(KIT_SPICE).name}`.")
    if data.get("diode"):
        lines[-2] += (f" The junctions come from `{data['diode']['netlist']}` and the kit's "
                      f"`{Path(KIT_SPICE).name}`.")
    signoff = data["signoff"]
    if data["values"] is None:
        lines.append(f"No sign-off run has written `{data['values_path']}`, so every row of the specification "
                     f"reads {NOT_MEASURED}.")
    else:
        lines.append(f"The specification's values come from `{data['values_path']}`, written by the sign-off run "
                     f"that ended {signoff[0]} at {signoff[1]} (`{data['signoff_path']}`).")
    if data["pass"]:
        energy = data["energy"]
        if energy is None:
            lines.append(f"`benches/input_energy.py` has not run, so its figures read {NOT_MEASURED}.")
        else:
            folders = ", ".join(f"`{row['folder']}`" for row in energy["corners"].values())
            lines.append(f"The figures of the pass inputs come from `benches/input_energy.py` on the same commit, "
                         f"on `{energy['netlist']}`, in the run folders {folders}.")
    return lines


def size_lines(name, data):
    width, height = data["size"]
    site = data["site_width"]

    # each kit cell, and for several their sum in a row of one height
    columns = [(f"`{gate['kit_cell']}`", gate["kit_size"][0], gate["kit_size"][1],
                gate["kit_size"][0] * gate["kit_size"][1]) for gate in data["gates"]]
    if len(columns) > 1:
        heights = {kit_height for _, _, kit_height, _ in columns}
        columns.append(("Kit cells together", sum(column[1] for column in columns),
                        heights.pop() if len(heights) == 1 else None, sum(column[3] for column in columns)))
    lines = [f"| | `{name}` | " + " | ".join(column[0] for column in columns) + " |",
             "|---|---|" + "---|" * len(columns),
             f"| Width in sites of {site:g} um | {round(width / site)} | "
             + " | ".join(f"{column[1] / site:g}" for column in columns) + " |",
             f"| Width (um) | {width:.2f} | " + " | ".join(f"{column[1]:.2f}" for column in columns) + " |",
             f"| Height (um) | {height:.2f} | "
             + " | ".join("-" if column[2] is None else f"{column[2]:.2f}" for column in columns) + " |",
             f"| Area (um2) | {width * height:.3f} | " + " | ".join(f"{column[3]:.3f}" for column in columns) + " |"]
    return lines


def sheet(name, entry, data):
    gates = data["gates"]
    kit_cell = gates[0]["kit_cell"]
    several = len(gates) > 1
    colours = ", ".join(f"{layer} {colour}" for layer, colour in PICTURE_COLOURS.items())
    lines = [
        "<!-- generated by ovrail.datasheet from the committed Liberty and LEF, the kit's tt Liberty and the "
        "bench results; rerun python -m ovrail.datasheet --out doc/datasheets to change it -->",
        f"# {name}",
        "",
    ]
    transistors = sum(count for model, count in data["models"].items() if "fet" in model)
    lines += function_lines(name, entry, data["classes"], data["cells"]["tt"],
                            (data.get("diode") or {}).get("junction"), transistors)
    if several:
        nearest = "Each gate is set beside its nearest cell of the kit: " + report.spoken(
            [f"{', '.join(gate['outputs'])} beside `{gate['kit_cell']}`" for gate in gates]) + "."
    else:
        nearest = f"The nearest cell of the kit is `{kit_cell}`."
    lines += [
        "",
        nearest,
        "",
        f"![layout of {name}]({name}.svg)",
        "",
        f"The layout is drawn from its GDS, with the layers in these colours: {colours}. The dashed line is the "
        "cell boundary, and the labels are the pin labels.",
        "",
        "## Pins",
        "",
    ]
    lines += pin_lines(data["pins"], data["cells"])
    lines += ["", "## Size", ""] + size_lines(name, data) + [""]
    if data["timing"]["tt"]["load"] is not None and several:
        lines += ["## Timing and power", ""] + gate_timing_lines(name, data) + [""]
    elif data["timing"]["tt"]["load"] is not None:
        lines += ["## Timing and power", ""]
        if data.get("library"):
            lines += library_lines(name, kit_cell, data)
        lines += timing_lines(name, kit_cell, data["timing"], data["pass"], data.get("library")) + [""]
    if data.get("swing"):
        lines += ["## High level of y", ""] + swing_lines(name, data)
    lines += ["## Leakage per state", ""]
    lines += leakage_lines(name, data["leakage"], data["kit_leakage"], kit=not several)
    if data["kit_leakage"] is None and not several:
        lines += ["", f"The kit's Liberty holds no `{kit_cell}`, as it leaves its physical-only cells out."]
    if data.get("well"):
        lines += ["", "## Well junction", ""] + well_lines(name, data)
    if data.get("decap"):
        lines += ["", "## Decoupling capacitance", ""] + decap_lines(name, kit_cell, data)
    if data.get("diode"):
        lines += ["", "## Antenna diode", ""] + diode_lines(name, kit_cell, data)
    lines += ["", "## Conditions", ""] + condition_lines(name, data) + [""]
    if data["pass"]:
        lines += pass_lines(name, data)
    # a spare gate stands in for a real one, so its rows show how far each lies from its limit
    lines += ["## Specification", ""] + spec_lines(data["spec"], data["values"], margins=several) + [""]
    lines += ["## Source of the figures", ""] + source_lines(name, data) + [""]
    return "\n".join(lines)


# Command

def gather(name, entry, args, rules, kit_root, shared):
    """Everything one sheet shows, read from the committed views, the kit and the results."""
    lef = Path(args.lef) / f"{name}.lef"
    sizes = report.lef_sizes(lef)
    if name not in sizes:
        raise DatasheetError(f"{lef} has no macro {name}")
    width = sizes[name][0]
    if abs(width / rules.site_width - round(width / rules.site_width)) > 1e-6:
        raise DatasheetError(f"{lef}: {name} is {width} um wide, not a whole number of {rules.site_width} um sites")
    gates = report.kit_gates(name, entry, args.list)
    for _, kit_cell in gates:
        if kit_cell not in shared["kit_sizes"]:
            raise DatasheetError(f"the kit's LEF has no {kit_cell}, named as the kit cell of {name}")
    kit_cell = gates[0][1]

    # a cell of a library of its own is read from that library alone
    paths = own_liberty(entry, (args.liberty_tt, args.liberty_ss))
    for corner, path in paths.items():
        if not Path(path).is_file():
            raise DatasheetError(f"Liberty {path}, the {entry['library']} library that holds {name} at {corner}, "
                                 "does not exist; run make lib")
    if entry["outputs"]:
        timing, cells, leakage, conditions, kit_leakage = arc_figures(name, entry, paths, kit_root)
        kit_group = None
    else:
        timing, cells, leakage, conditions, kit_leakage, kit_group = rest_figures(name, entry, paths, kit_root,
                                                                                  shared)

    classes = report.lef_classes(lef).get(name, "")
    netlist = Path(args.cells) / f"{name}.cdl"
    passing = bool(entry.get("pass_inputs"))
    data = {
        "size": sizes[name],
        "kit_size": shared["kit_sizes"][kit_cell],
        "gates": [{"outputs": outputs or list(entry["outputs"]), "kit_cell": cell,
                   "kit_size": shared["kit_sizes"][cell], "kit_models": models(kit_root / KIT_SPICE, cell)}
                  for outputs, cell in gates],
        "site_width": rules.site_width,
        "classes": classes,
        "pins": lef_pins(lef, name),
        "cells": cells,
        "timing": timing,
        "leakage": leakage,
        "kit_leakage": kit_leakage,
        "conditions": conditions,
        "kit_corners": shared["kit_corners"],
        "models": models(netlist, name),
        "kit_models": models(kit_root / KIT_SPICE, kit_cell),
        "spec": spec_rows(args.limits, name),
        "values": shared["values"],
        "signoff": shared["signoff"],
        "gds": str(Path(args.gds) / f"{name}.gds"),
        "pass": passing,
        "run": shared["run"],
        "liberty": (paths["tt"], paths["ss"]),
        "lef": str(lef),
        "loads": entry.get("loads_pf", []),
        "netlist": str(netlist),
        "values_path": args.values,
        "signoff_path": args.signoff_report,
    }
    kinds = classes.split()
    if any(kind in kinds for kind in report.PHYSICAL_CLASSES):
        data["well"] = well_figures(data, rules, shared)
    if "SPACER" in kinds and any("fet" in model for model in data["models"]):
        data["decap"] = decap_figures(name, data, netlist, kit_root / KIT_SPICE, kit_cell)
    if "ANTENNACELL" in kinds:
        data["diode"] = diode_figures(name, data, netlist, kit_root, kit_cell, kit_group)
    if entry.get("library"):
        data["library"] = library_figures(paths, (args.liberty_tt, args.liberty_ss), kit_root / report.KIT_LIBERTY)
    if "high_level" in entry:
        data["swing"] = swing_figures(name, data["spec"], spec_rows(args.limits, CHOSEN), shared["values"],
                                      args.values)
    if passing:
        data["energy"] = input_energy(args.energy, name, Path(args.extracted) / f"{name}.spice", shared["run"][0],
                                      "high_level" in entry)
        data["derate"] = report.derate_lines(args.derate, name)
        data["derate_path"] = args.derate
        data["chain"] = read_chain(args.chain, name)
        output = entry["outputs"][0]
        data["max_load"] = {corner: pin_limit(cells[corner], output, "max_capacitance") for corner in CORNERS}
        if data["derate"] is not None:
            check_limit(args.derate, report.derate_limit(args.derate), data["max_load"])
        if not data["loads"]:
            raise DatasheetError(f"{name} has pass inputs but no loads_pf in its cell list")
    return data


def arc_figures(name, entry, paths, kit_root):
    """Liberty figures of a cell with outputs, read at the point of the report's table."""
    listed = {name: entry}
    timing = {}
    cells = {}
    leakage = {}
    conditions = []
    for corner, path in paths.items():
        rows, ours, kit = report.timing_rows(listed, path, kit_root / report.KIT_LIBERTY, kit_root / report.KIT_LEF)
        _, _, _, load, our_figures, kit_figures = rows[0]
        timing[corner] = {"load": load, "ours": our_figures, "kit": kit_figures,
                          "gates": [{"outputs": outputs, "kit_cell": kit_cell, "ours": gate_ours, "kit": gate_kit}
                                    for _, outputs, kit_cell, _, gate_ours, gate_kit in rows]}
        _, found = report.read_liberty(path, [name])
        cells[corner] = found[name]
        leakage[corner] = leakage_states(found[name], path)
        conditions.append(ours)
    conditions.append(kit)
    kit_leakage = None
    if len(timing["tt"]["gates"]) == 1 and timing["tt"]["kit"] is not None:
        _, kit_cells = report.read_liberty(kit_root / report.KIT_LIBERTY, [entry["kit_cell"]])
        kit_leakage = leakage_states(kit_cells[entry["kit_cell"]], kit_root / report.KIT_LIBERTY)
    return timing, cells, leakage, conditions, kit_leakage


def rest_figures(name, entry, paths, kit_root, shared):
    """Liberty groups, leakage and conditions of a cell without outputs, which has no arc to read."""
    # the kit gives its antenna diode input power tables of one index, which the arc reader cannot take
    kit_cell = entry["kit_cell"]
    physical = any(kind in shared["kit_classes"].get(kit_cell, "").split() for kind in report.PHYSICAL_CLASSES)
    cells = {}
    leakage = {}
    conditions = []
    for corner, path in paths.items():
        library, found = report.read_liberty(path, [name])
        cells[corner] = found[name]
        leakage[corner] = leakage_states(found[name], path)
        conditions.append(report.conditions(library, path))
    kit_path = kit_root / report.KIT_LIBERTY
    kit_library, kit_cells = report.read_liberty(kit_path, [kit_cell], [kit_cell] if physical else [])
    conditions.append(report.conditions(kit_library, kit_path))
    kit_group = kit_cells.get(kit_cell)
    kit_leakage = None if kit_group is None else leakage_states(kit_group, kit_path)
    timing = {corner: {"load": None, "ours": None, "kit": None} for corner in CORNERS}
    return timing, cells, leakage, conditions, kit_leakage, kit_group


def well_figures(data, rules, shared):
    """The drawn well and its junction's reverse current at each corner, alone and in a row."""
    if "well_card" not in shared:
        shared["well_card"] = well_card(shared["well_card_path"])
    card = shared["well_card"]
    shape = well_shape(data["gds"], rules)
    figures = {"shape": shape, "card": card, "path": shared["well_card_shown"], "alone": {}, "row": {}}
    for corner, (celsius, volts) in zip(CORNERS, data["conditions"]):
        figures["alone"][corner] = well_leakage(card, shape["area"], shape["perimeter"], volts, celsius)
        figures["row"][corner] = well_leakage(card, shape["row_area"], shape["row_perimeter"], volts, celsius)
    figures["tail"] = max(math.exp(-volts / (emission * thermal_volts(celsius)))
                          for celsius, volts in data["conditions"][:2] for emission in (card["n"], card["ns"]))
    return figures


def decap_figures(name, data, netlist, kit_netlist, kit_cell):
    """Gate sizes of the cell and the kit's, with the bench's capacitance at each corner."""
    rows = [row for row in data["spec"] if row["unit"] == "fF"]
    if len(rows) != 1:
        raise DatasheetError(f"the specification has {len(rows)} rows in fF for {name}, not one")
    capacitance = {corner: None for corner in CORNERS}
    if data["values"] is not None:
        for (row, where), (value, unit) in data["values"].items():
            if row == rows[0]["name"] and where in CORNERS:
                if unit != "fF":
                    raise DatasheetError(f"the row {row} at {where} is in {unit}, not fF")
                capacitance[where] = value
    return {"row": rows[0]["name"], "about": rows[0]["about"], "netlist": str(netlist), "sizes": gate_sizes(netlist, name),
            "kit_sizes": gate_sizes(kit_netlist, kit_cell), "capacitance": capacitance}


def diode_figures(name, data, netlist, kit_root, kit_cell, kit_group):
    """Diffusion and junction of the cell and the kit's, with the capacitance of the diode's pin."""
    pin, diff = diff_area(data["pins"], data["lef"], name)
    kit_lef = kit_root / report.KIT_LEF
    kit_pins = lef_pins(kit_lef, kit_cell)
    kit_diff = None
    if any(kit_pin["diff_areas"] for kit_pin in kit_pins):
        kit_pin, kit_diff = diff_area(kit_pins, kit_lef, kit_cell)
        if kit_pin != pin:
            raise DatasheetError(f"{kit_lef}: {kit_cell} gives ANTENNADIFFAREA on {kit_pin}, not on {pin}")
    kit_junction = junction(kit_root / KIT_SPICE, kit_cell, KIT_AREA_UM2, KIT_LENGTH_UM)
    if kit_diff is not None and abs(kit_junction["area"] / kit_diff - 1) > DIFF_AREA_TOLERANCE:
        raise DatasheetError(f"the kit's netlist gives {kit_cell} a diode of {kit_junction['area']:g} um2 read in "
                             f"pm2, but its LEF an ANTENNADIFFAREA of {kit_diff:g} um2")
    capacitance = {}
    for corner in CORNERS:
        capacitance[corner] = pin_limit(data["cells"][corner], pin, "capacitance")
        if capacitance[corner] is None:
            raise DatasheetError(f"the {corner} Liberty gives {pin} of {name} no capacitance")
    kit_capacitance = None if kit_group is None else pin_limit(kit_group, pin, "capacitance")
    return {"pin": pin, "diff": diff, "kit_diff": kit_diff, "junction": junction(netlist, name),
            "kit_junction": kit_junction, "netlist": str(netlist), "capacitance": capacitance,
            "kit_capacitance": kit_capacitance}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a datasheet and a layout picture for every cell")
    parser.add_argument("--out", default="doc/datasheets")
    parser.add_argument("--commit", default=report.COMMIT, help="the commit that make test recorded")
    parser.add_argument("--cores", default=report.CORES, help="the CPUs that make test recorded")
    parser.add_argument("--list", default="cells/cells.toml")
    parser.add_argument("--cells", default="cells", help="folder of the schematics")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--liberty-tt", default=report.OUR_LIBERTY,
                        help="the main library at tt; a cell's own library ovrail_LIBRARY_tt.lib is read beside it")
    parser.add_argument("--liberty-ss", default=OUR_SS,
                        help="the main library at ss; a cell's own library ovrail_LIBRARY_ss.lib is read beside it")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--values", default=VALUES)
    parser.add_argument("--signoff-report", default=SIGNOFF_REPORT)
    parser.add_argument("--derate", default=DERATE)
    parser.add_argument("--chain", default="build/chain/result.json")
    parser.add_argument("--energy", default=ENERGY, help="folder of the input energy results, CELL/result.json")
    parser.add_argument("--extracted", default=EXTRACTED)
    parser.add_argument("--rules", default=str(rule_table.DEFAULT_PATH))
    parser.add_argument("--well-card", help=f"model card of the well junction; $PDK_ROOT/{WELL_CARD} by default")
    parser.add_argument("names", nargs="*", help="cells to write; every listed cell by default")
    args = parser.parse_args(argv)

    # the run first, so that a dirty or unrecorded run writes nothing
    run = (report.run_commit(args.commit), report.run_cores(args.cores))
    for path in (args.liberty_tt, args.liberty_ss):
        if not Path(path).is_file():
            raise DatasheetError(f"Liberty {path} does not exist")
    if not os.environ.get("PDK_ROOT"):
        raise DatasheetError("PDK_ROOT is not set, so the kit's Liberty, LEF and netlists cannot be read")
    kit_root = Path(os.environ["PDK_ROOT"])
    rules = rule_table.load(args.rules)
    listed = cell_list.load_list(args.list)
    unknown = [name for name in args.names if name not in listed]
    if unknown:
        raise DatasheetError(f"{args.list} has no cell {', '.join(unknown)}")

    values = study_values(args.values)
    shared = {
        "kit_sizes": report.lef_sizes(kit_root / report.KIT_LEF),
        "kit_corners": kit_corners(kit_root / KIT_LIBERTY_DIR),
        "kit_classes": report.lef_classes(kit_root / report.KIT_LEF),
        "well_card_path": Path(args.well_card) if args.well_card else kit_root / WELL_CARD,
        "well_card_shown": args.well_card or WELL_CARD,
        "values": values,
        "signoff": None,
        "run": run,
    }
    if values is not None:
        shared["signoff"] = signoff_run(args.signoff_report)
        if shared["signoff"] is None:
            raise DatasheetError(f"{args.values} stands without {args.signoff_report}; "
                                 "a sign-off run may be under way")

    # read everything before writing, so that a failure leaves no half set
    pages = {}
    for name in args.names or list(listed):
        print(f"datasheet: reading {name}", flush=True)
        data = gather(name, listed[name], args, rules, kit_root, shared)
        pages[name] = (sheet(name, listed[name], data), check_size(picture(data["gds"], rules, name), name))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, (text, svg) in pages.items():
        (out / f"{name}.md").write_text(text)
        (out / f"{name}.svg").write_text(svg)
        print(f"datasheet: wrote {out / name}.md and {name}.svg ({len(svg.encode()) / 1024:.1f} kB)", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (report.ReportError, cell_list.BuildError, rule_table.RuleError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        print(f"datasheet: {error.filename}: {error.strerror}" if error.filename else f"datasheet: {error}",
              file=sys.stderr)
        sys.exit(1)
