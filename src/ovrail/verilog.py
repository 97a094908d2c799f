"""Verilog cell models"""

import argparse
import math
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

from . import text as text_file

SUPPLIES = {"VGND": "supply0", "VNB": "supply0", "VPB": "supply1", "VPWR": "supply1"}
SLEW_INDEX = 2
LOAD_INDEX = 2
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
TIME_SCALES = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}
LOAD_SCALES = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}
DIRECTIONS = ("input", "output", "inout")
# delay thresholds of a library, in per cent of the supply; Liberty's default is 50
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall")

# Paths are written as full connections (*>), which equal parallel ones (=>) for one-bit ports.
# Yosys reads "-=>" only with -specify and "- =>" only without it, while both modes read "-*>".
SENSES = {"positive_unate": "+*>", "negative_unate": "-*>", "non_unate": "*>"}

PRECEDENCE = {"or": 1, "xor": 2, "and": 3}
OPERATORS = {"or": "|", "xor": "^", "and": "&"}
TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_.])|([!'^&*|+()]))")


class VerilogError(RuntimeError):
    pass


class ExpressionError(ValueError):
    pass


def text(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, (str, int, float)):
        return str(value)
    return None


def single(group, key, where, required=True):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise VerilogError(f"{where}: {key} is given {len(values)} times")
    if not values:
        if required:
            raise VerilogError(f"{where}: no {key}")
        return None
    return values[0]


# Boolean functions

def tokenize(source):
    tokens = []
    position = 0
    while position < len(source):
        if source[position:].strip() == "":
            break
        match = TOKEN.match(source, position)
        if not match:
            raise ExpressionError(f"cannot read {source[position:].strip()!r}")
        name, constant, operator = match.groups()
        if name:
            tokens.append(("pin", name))
        elif constant:
            tokens.append(("const", int(constant)))
        else:
            tokens.append(("op", operator))
        position = match.end()
    return tokens


class Reader:
    """Liberty precedence, highest first: ! and ', then ^, then & * and juxtaposition, then | +."""

    def __init__(self, source):
        self.tokens = tokenize(source)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise ExpressionError("ends early")
        self.position += 1
        return token

    def expression(self):
        node = self.product()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            node = ("or", node, self.product())
        return node

    def product(self):
        node = self.exclusive()
        while True:
            token = self.peek()
            if token in (("op", "&"), ("op", "*")):
                self.take()
            elif token is None or not (token[0] in ("pin", "const") or token in (("op", "!"), ("op", "("))):
                return node
            node = ("and", node, self.exclusive())

    def exclusive(self):
        node = self.unary()
        while self.peek() == ("op", "^"):
            self.take()
            node = ("xor", node, self.unary())
        return node

    def unary(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.unary())
        node = self.primary()
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node

    def primary(self):
        token = self.take()
        if token[0] in ("pin", "const"):
            return token
        if token == ("op", "("):
            node = self.expression()
            if self.take() != ("op", ")"):
                raise ExpressionError("has an unclosed parenthesis")
            return node
        raise ExpressionError(f"has {token[1]!r} where a pin, constant or '(' belongs")


def parse_function(source, pins):
    reader = Reader(source)
    if not reader.tokens:
        raise ExpressionError("is empty")
    node = reader.expression()
    if reader.peek() is not None:
        raise ExpressionError(f"has {reader.peek()[1]!r} after a complete expression")
    unknown = sorted(name for name in names_in(node) if name not in pins)
    if unknown:
        raise ExpressionError(f"names {', '.join(unknown)}, which the cell does not have")
    return node


def names_in(node):
    if node[0] == "pin":
        return {node[1]}
    if node[0] == "const":
        return set()
    return set().union(*(names_in(child) for child in node[1:]))


def verilog(node):
    kind = node[0]
    if kind == "pin":
        return node[1]
    if kind == "const":
        return f"1'b{node[1]}"
    if kind == "not":
        inner = verilog(node[1])
        return f"~{inner}" if node[1][0] in ("pin", "const", "not") else f"~({inner})"
    parts = []
    for child in node[1:]:
        part = verilog(child)
        if child[0] in PRECEDENCE and PRECEDENCE[child[0]] < PRECEDENCE[kind]:
            part = f"({part})"
        parts.append(part)
    return f" {OPERATORS[kind]} ".join(parts)


def conjoin(left, right):
    terms = []
    for first in left:
        for second in right:
            term = first + tuple(literal for literal in second if literal not in first)
            if any((name, not positive) in term for name, positive in term):
                continue
            if term not in terms:
                terms.append(term)
    return terms


def disjoin(left, right):
    return left + [term for term in right if term not in left]


def products(node, negate=False):
    """Sum of products of a condition, as a list of terms of (pin, positive) literals."""
    kind = node[0]
    if kind == "const":
        return [()] if node[1] != negate else []
    if kind == "pin":
        return [((node[1], not negate),)]
    if kind == "not":
        return products(node[1], not negate)
    left, right = node[1], node[2]
    if kind == "xor":
        same = conjoin(products(left), products(right))
        differ = conjoin(products(left), products(right, True))
        opposite = conjoin(products(left, True), products(right, True))
        crossed = conjoin(products(left, True), products(right))
        return disjoin(same, opposite) if negate else disjoin(differ, crossed)
    if (kind == "and") != negate:
        return conjoin(products(left, negate), products(right, negate))
    return disjoin(products(left, negate), products(right, negate))


def condition(node):
    """A when condition as a flat sum of products.

    Yosys without -specify rejects parentheses inside the condition of a specify path, so the
    condition is expanded rather than translated literally.
    """
    terms = products(node)
    if not terms:
        return "1'b0"
    written = [" & ".join(("" if positive else "~") + name for name, positive in term) or "1'b1"
               for term in terms]
    return " | ".join(written)


# Liberty tables

def numbers(value, where):
    rows = value if isinstance(value, list) else [value]
    table = []
    for row in rows:
        words = text(row)
        if words is None:
            raise VerilogError(f"{where}: cannot read {row!r} as numbers")
        try:
            table.append([float(word) for word in words.replace("\\\n", " ").split(",")])
        except ValueError:
            raise VerilogError(f"{where}: cannot read {words!r} as numbers") from None
        if not all(math.isfinite(number) for number in table[-1]):
            raise VerilogError(f"{where}: {words!r} is not finite")
    return table


def axis(table, template, key, where):
    value = single(table, key, where, required=False)
    if value is None:
        value = single(template, key, f"{where} template", required=False)
    if value is None:
        raise VerilogError(f"{where}: no {key} in the table or its template")
    rows = numbers(value, f"{where} {key}")
    if len(rows) != 1:
        raise VerilogError(f"{where}: {key} has {len(rows)} rows")
    return rows[0]


def entry(timing, kind, templates, time_scale, load_scale, where):
    """Delay in ns at the fixed entry of a cell_rise or cell_fall table, with its slew (ns) and load (pF)."""
    where = f"{where} {kind}"
    tables = timing.get_groups(kind)
    if not tables:
        raise VerilogError(f"{where}: no {kind} table")
    if len(tables) > 1:
        raise VerilogError(f"{where}: {len(tables)} {kind} tables")
    table = tables[0]
    name = text(table.args[0]) if table.args else None
    if name not in templates:
        raise VerilogError(f"{where}: template {name} is not defined")
    template = templates[name]
    variables = (text(single(template, "variable_1", f"template {name}", required=False)),
                 text(single(template, "variable_2", f"template {name}", required=False)))
    if sorted(variables, key=str) != sorted((SLEW_VARIABLE, LOAD_VARIABLE)):
        raise VerilogError(f"{where}: template {name} has variables {variables[0]} and {variables[1]}, "
                           f"not {SLEW_VARIABLE} and {LOAD_VARIABLE}")

    # Read both axes and the values
    first = axis(table, template, "index_1", where)
    second = axis(table, template, "index_2", where)
    values = numbers(single(table, "values", where), f"{where} values")
    if len(values) != len(first) or any(len(row) != len(second) for row in values):
        raise VerilogError(f"{where}: values are not {len(first)} rows of {len(second)}")

    # Pick the fixed entry
    slews, loads = (first, second) if variables[0] == SLEW_VARIABLE else (second, first)
    if len(slews) <= SLEW_INDEX or len(loads) <= LOAD_INDEX:
        raise VerilogError(f"{where}: has only {len(slews)} slews and {len(loads)} loads, "
                           f"too few for entry [{SLEW_INDEX}][{LOAD_INDEX}]")
    row, column = (SLEW_INDEX, LOAD_INDEX) if variables[0] == SLEW_VARIABLE else (LOAD_INDEX, SLEW_INDEX)
    delay = values[row][column] * time_scale
    if delay < 0:
        raise VerilogError(f"{where}: delay {values[row][column]} at the fixed entry is negative")
    return delay, slews[SLEW_INDEX] * time_scale, loads[LOAD_INDEX] * load_scale


def thresholds(library, path):
    """The library's delay thresholds in per cent, by attribute."""
    found = {}
    for key in THRESHOLDS:
        value = single(library, key, str(path), required=False)
        try:
            found[key] = 50.0 if value is None else float(text(value))
        except (TypeError, ValueError):
            raise VerilogError(f"{path}: cannot read {key} {value!r}") from None
    return found


def units(library, path):
    unit = text(single(library, "time_unit", str(path)))
    match = re.fullmatch(r"\s*([0-9.]+)\s*(fs|ps|ns|us)\s*", unit or "")
    if not match:
        raise VerilogError(f"{path}: cannot read time_unit {unit!r}")
    time_scale = float(match[1]) * TIME_SCALES[match[2]]
    load = single(library, "capacitive_load_unit", str(path))
    if not (isinstance(load, list) and len(load) == 2 and isinstance(load[0], (int, float))
            and str(text(load[1])).lower() in LOAD_SCALES):
        raise VerilogError(f"{path}: cannot read capacitive_load_unit {load!r}")
    return time_scale, float(load[0]) * LOAD_SCALES[text(load[1]).lower()]


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"{path}: the Liberty file does not exist")
    source = text_file.read_text(path, VerilogError)

    # Catch everything from the parser, which raises assorted exception types on bad input.
    try:
        library = parse_liberty(source)
    except Exception as error:
        detail = " ".join(str(error).split()) or type(error).__name__
        raise VerilogError(f"{path}: cannot be parsed as Liberty ({detail})") from None
    if library.group_name != "library":
        raise VerilogError(f"{path}: the top group is {library.group_name}, not library")
    if not library.get_groups("cell"):
        raise VerilogError(f"{path}: has no cells")
    return library


# Schematic ports

def subckt_ports(path, cell):
    if not path.is_file():
        raise VerilogError(f"{path}: the schematic of {cell} does not exist")
    lines = []
    for line in text_file.read_text(path, VerilogError).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise VerilogError(f"{path}: has no .SUBCKT {cell} line")


# Cell models

def read_cell(cell, templates, time_scale, load_scale, liberty_path, cells_dir):
    """Ports, assignments and paths of one cell."""
    name = text(cell.args[0]) if cell.args else None
    if not name or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise VerilogError(f"{liberty_path}: a cell is named {name!r}")
    where = f"{liberty_path}: cell {name}"
    if cell.get_groups("bus") or cell.get_groups("bundle"):
        raise VerilogError(f"{where}: buses and bundles are not supported")

    # Collect pins
    pins = {}
    for group in cell.get_groups("pin"):
        for argument in group.args:
            pin = text(argument)
            if pin in pins:
                raise VerilogError(f"{where}: pin {pin} is given twice")
            pins[pin] = group
    directions = {}
    for pin, group in pins.items():
        direction = text(single(group, "direction", f"{where} pin {pin}"))
        if direction not in DIRECTIONS:
            raise VerilogError(f"{where} pin {pin}: direction {direction!r} is not one of {', '.join(DIRECTIONS)}")
        directions[pin] = direction

    # Match the schematic ports
    schematic = Path(cells_dir) / f"{name}.cdl"
    ports = subckt_ports(schematic, name)
    signals = [port for port in ports if port not in SUPPLIES]
    supplies = [port for port in ports if port in SUPPLIES]
    if sorted(signals) != sorted(pins):
        raise VerilogError(f"{schematic}: signal ports {' '.join(signals) or 'none'} differ from the Liberty "
                           f"pins {' '.join(sorted(pins)) or 'none'} of {name}")
    power = sorted(text(group.args[0]) for group in cell.get_groups("pg_pin") if group.args)
    if power and power != sorted(supplies):
        raise VerilogError(f"{schematic}: supply ports {' '.join(supplies)} differ from the Liberty "
                           f"pg_pins {' '.join(power)} of {name}")

    # Translate functions and arcs
    assignments = []
    paths = []
    for pin in signals:
        group = pins[pin]
        here = f"{where} pin {pin}"
        if directions[pin] == "input":
            if group.get_groups("timing"):
                raise VerilogError(f"{here}: timing groups on inputs are not supported")
            continue
        source = text(single(group, "function", here))
        try:
            function = parse_function(source, pins)
        except ExpressionError as error:
            raise VerilogError(f"{here}: function {source!r} {error}") from None
        assignments.append((pin, verilog(function)))
        for timing in group.get_groups("timing"):
            paths.extend(read_arcs(timing, pin, directions, templates, time_scale, load_scale, here))
    return {"name": name, "signals": signals, "supplies": supplies, "directions": directions,
            "assignments": assignments, "paths": paths}


def read_arcs(timing, pin, directions, templates, time_scale, load_scale, where):
    related = text(single(timing, "related_pin", where))
    sources = (related or "").split()
    if not sources:
        raise VerilogError(f"{where}: a timing group has an empty related_pin")
    where = f"{where} arc from {related}"
    for source in sources:
        if source not in directions or source == pin:
            raise VerilogError(f"{where}: related pin {source} is not another pin of the cell")
        # in a cell of several gates an arc from another output would chain two gates' delays
        if directions[source] == "output":
            raise VerilogError(f"{where}: related pin {source} is an output")
    kind = text(single(timing, "timing_type", where, required=False)) or "combinational"
    if kind != "combinational":
        raise VerilogError(f"{where}: timing_type {kind} is not supported")
    sense = text(single(timing, "timing_sense", where))
    if sense not in SENSES:
        raise VerilogError(f"{where}: timing_sense {sense!r} is not one of {', '.join(SENSES)}")
    when = single(timing, "when", where, required=False)
    guard = None
    if when is not None:
        try:
            guard = condition(parse_function(text(when) or "", directions))
        except ExpressionError as error:
            raise VerilogError(f"{where}: when {text(when)!r} {error}") from None
    rise = entry(timing, "cell_rise", templates, time_scale, load_scale, where)
    fall = entry(timing, "cell_fall", templates, time_scale, load_scale, where)
    return [{"source": source, "sink": pin, "operator": SENSES[sense], "guard": guard, "rise": rise, "fall": fall}
            for source in sources]


def number(value):
    return f"{value:.6g}"


def render(model, liberty_path, levels=None):
    name = model["name"]
    signals = model["signals"]
    supplies = model["supplies"]
    paths = model["paths"]
    levels = levels or {key: 50.0 for key in THRESHOLDS}

    # Header
    lines = [f"// Generated by ovrail.verilog from {liberty_path}. Do not edit; make verilog rewrites it."]
    points = {(rise_or_fall[1], rise_or_fall[2]) for path in paths for rise_or_fall in (path["rise"], path["fall"])}
    if not paths:
        lines.append(f"// The Liberty gives {name} no timing arcs, so the model has no specify block.")
    elif len(points) == 1:
        slew, load = next(iter(points))
        lines.append(f"// Path delays are cell_rise and cell_fall at index_1[{SLEW_INDEX}], index_2[{LOAD_INDEX}] "
                     f"of each table,")
        lines.append(f"// an input slew of {number(slew)} ns and a load of {number(load)} pF.")
    else:
        lines.append(f"// Path delays are cell_rise and cell_fall at index_1[{SLEW_INDEX}], index_2[{LOAD_INDEX}] "
                     f"of each table,")
        lines.append("// whose slew and load differ between tables, so each path gives its own.")
    if paths and set(levels.values()) != {50.0}:
        def shown(side):
            rise, fall = levels[f"{side}_threshold_pct_rise"], levels[f"{side}_threshold_pct_fall"]
            return f"{rise:g} %" if rise == fall else f"{rise:g} % (rise) and {fall:g} % (fall)"
        lines.append(f"// The Liberty takes delays from {shown('input')} of the supply on inputs to "
                     f"{shown('output')} on outputs.")
    lines += ["", "`timescale 1ns / 1ps", "`default_nettype none", "", "`celldefine", f"module {name} ("]

    # Port list
    lines += [f"    {port}," for port in signals[:-1]] + [f"    {port}" for port in signals[-1:]]
    if supplies:
        lines.append("`ifdef USE_POWER_PINS")
        if signals:
            lines.append("    ,")
        lines += [f"    {port}," for port in supplies[:-1]] + [f"    {port}" for port in supplies[-1:]]
        lines.append("`endif")
    lines += [");", ""]

    # Declarations
    lines += [f"    {model['directions'][port]} {port};" for port in signals]
    if supplies:
        lines.append("`ifdef USE_POWER_PINS")
        lines += [f"    input {port};" for port in supplies]
        lines.append("`else")
        lines += [f"    {SUPPLIES[port]} {port};" for port in supplies]
        lines.append("`endif")

    # Logic
    if model["assignments"]:
        lines.append("")
        lines += [f"    assign {pin} = {expression};" for pin, expression in model["assignments"]]

    # Paths
    if paths:
        lines += ["", "    specify"]
        for path in paths:
            guard = f"if ({path['guard']}) " if path["guard"] else ""
            line = (f"        {guard}({path['source']} {path['operator']} {path['sink']}) = "
                    f"({path['rise'][0]:.4f}, {path['fall'][0]:.4f});")
            if len(points) > 1:
                line += (f"  // rise at {number(path['rise'][1])} ns, {number(path['rise'][2])} pF, "
                         f"fall at {number(path['fall'][1])} ns, {number(path['fall'][2])} pF")
            lines.append(line)
        lines.append("    endspecify")

    lines += ["", "endmodule", "`endcelldefine", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def models(liberty_path, cells_dir):
    """Verilog text of every cell of a Liberty file, by cell name."""
    library = read_library(liberty_path)
    time_scale, load_scale = units(library, liberty_path)
    templates = {text(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    levels = thresholds(library, liberty_path)
    result = {}
    for cell in library.get_groups("cell"):
        model = read_cell(cell, templates, time_scale, load_scale, liberty_path, cells_dir)
        if model["name"] in result:
            raise VerilogError(f"{liberty_path}: cell {model['name']} is given twice")
        result[model["name"]] = render(model, liberty_path, levels)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a Verilog model of every cell of a Liberty file")
    parser.add_argument("--lib", default="build/lib/ovrail_tt.lib")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--out", default="build/verilog")
    args = parser.parse_args(argv)

    # Read every cell before writing any
    texts = models(args.lib, args.cells)

    out = Path(args.out)
    try:
        out.mkdir(parents=True, exist_ok=True)
        for name, source in texts.items():
            path = out / f"{name}.v"
            path.write_text(source)
            print(f"verilog: wrote {path}")
    except OSError as error:
        raise VerilogError(f"{out}: cannot be written ({error.strerror})") from None


if __name__ == "__main__":
    try:
        main()
    except VerilogError as error:
        print(f"verilog: {error}", file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        print(f"verilog: {error.filename}: {error.strerror}" if error.filename else f"verilog: {error}",
              file=sys.stderr)
        sys.exit(1)
