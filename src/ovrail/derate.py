"""Pass input derate"""

import argparse
import functools
import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import catalog as cell_list
from . import characterize as ch
from . import text as text_file
from .conditions import PASS_LOAD_PF

# largest load on a pass output, which the derate covers
LOAD_PF = PASS_LOAD_PF
# loads of the grid as shares of LOAD_PF; the grid also starts with the next inv_1 alone on the output
LOAD_SHARES = tuple(step / 8 for step in range(1, 9))
# slews of the ideal ramps into the drivers, in ns (20 % to 80 %): the first five points of the kit's index,
# from an ideal input to the edge of a pass output at the load limit
SLEWS_NS = ch.SLEWS_NS[:5]
# the cell that drives every pass input and follows every output
DRIVER = "inv_1"
# load on the output of the next inv_1, in pF, about one pass input
NEXT_LOAD_PF = 0.004
# settling time after each edge, in ns; the edges start as the characteriser's do
SETTLE_NS = 3.0
# an output within this share of the supply of its rail has settled
SETTLED = 0.02
# the total load that OpenSTA reports on an output must match the grid within this, in pF
CAP_TOLERANCE_PF = 1e-5

HALF = 0.5
POINT = re.compile(r"^point (\S+) (\d+) (rise|fall) (\S+) (\S+)$", re.MULTILINE)
NO_PATH = re.compile(r"^nopath (\S+) (\d+) (rise|fall)$", re.MULTILINE)
NUMBER = r"[0-9.]+(?:[eE][+-]?[0-9]+)?"
NET_CAP = re.compile(rf"^cap (\S+)\s*\nNet \S+\s*\n(?:.*\n)*? Total capacitance: ({NUMBER})(?:-({NUMBER}))?",
                     re.MULTILINE)


class DerateError(RuntimeError):
    pass


@dataclass
class Bench:
    """Cells, capacitors and sources of one deck, written as SPICE and as Verilog from the same lists."""
    name: str
    instances: list = field(default_factory=list)    # (name, cell, {pin: net})
    capacitors: list = field(default_factory=list)   # (net, pF)
    sources: list = field(default_factory=list)      # (net, inverted)
    outputs: list = field(default_factory=list)
    chains: dict = field(default_factory=dict)       # {pass cell: output net}, for a deck of several chains

    def add(self, name, cell, nets):
        self.instances.append((name, cell, dict(nets)))

    def load(self, net, pf):
        if pf < 0:
            raise DerateError(f"{self.name}: net {net} would need a capacitor of {pf * 1e3:.3f} fF")
        if pf > 0:
            self.capacitors.append((net, pf))


@dataclass(frozen=True)
class Stage:
    label: str
    arc: ch.Arc
    load: float
    extra: float


@dataclass
class Point:
    corner: str
    slew_ns: float
    pin: str
    state: str
    load_pf: float
    edge: str
    real_ps: float
    driver_ps: float
    cell_ps: float
    next_ps: float
    y_ps: float = 0.0
    y_slew_ps: float = 0.0
    cell: str = ""

    @property
    def static_ps(self):
        return self.driver_ps + self.cell_ps + self.next_ps

    @property
    def excess_ps(self):
        return self.real_ps - self.static_ps

    @property
    def ratio(self):
        return 1 + self.excess_ps / self.cell_ps

    def describe(self):
        held = "".join(f", {name[1:]} low" if name.startswith("!") else f", {name} high"
                       for name in self.state.split("&") if name)
        return (f"{self.corner}, {self.pin} arc{held}, y {self.edge}, {self.load_pf * 1e3:g} fF, "
                f"{self.slew_ns * 1e3:.1f} ps input slew")


# Loads

def grid(pin_pf, limit=LOAD_PF, shares=LOAD_SHARES):
    """Total loads on the output: the next inv_1 alone, then the shares of the limit above it."""
    if not shares or max(shares) != 1.0:
        raise DerateError(f"the load shares {shares} must end at the load limit itself")
    if pin_pf <= 0:
        raise DerateError(f"the input capacitance of {DRIVER} reads {pin_pf} pF")
    if pin_pf >= limit:
        raise DerateError(f"the input capacitance of {DRIVER}, {pin_pf} pF, is not below the load limit "
                          f"{limit} pF")
    loads = [pin_pf] + [limit * share for share in shares if limit * share > pin_pf]
    check_loads(loads, limit)
    return loads


def check_loads(loads, limit=LOAD_PF):
    """The grid must rise to the load limit and end exactly there."""
    if not loads:
        raise DerateError("the load grid is empty")
    if any(later <= earlier for earlier, later in zip(loads, loads[1:])):
        raise DerateError(f"the load grid {loads} does not rise")
    past = [load for load in loads if load > limit * (1 + 1e-9)]
    if past:
        raise DerateError(f"load {past[0] * 1e3:g} fF is past the load limit {limit * 1e3:g} fF")
    if loads[-1] < limit * (1 - 1e-9):
        raise DerateError(f"the load grid ends at {loads[-1] * 1e3:g} fF, short of the load limit "
                          f"{limit * 1e3:g} fF")


# Inputs

@functools.lru_cache(maxsize=8)
def liberty_pins(path):
    """Attributes of every pin of every cell in a Liberty file, keyed by cell and pin."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise DerateError(f"Liberty {path} does not exist")
    text = text_file.read_text(path, DerateError)
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise DerateError(f"{path}: cannot be parsed as Liberty: {error}") from None
    pins = {}
    for group in library.get_groups("cell"):
        cell = str(group.args[0]).strip('"') if group.args else ""
        for item in group.get_groups("pin"):
            pin = str(item.args[0]).strip('"') if item.args else ""
            pins[(cell, pin)] = {attribute.name: attribute.value for attribute in item.attributes}
    return pins


def liberty_pin(path, cell, pin, attribute="capacitance"):
    """One attribute of one pin in a Liberty file."""
    pins = liberty_pins(str(path))
    if (cell, pin) not in pins:
        raise DerateError(f"{path}: no pin {pin} of a cell {cell}")
    if attribute not in pins[(cell, pin)]:
        raise DerateError(f"{path}: {cell} pin {pin} has no {attribute}")
    try:
        return float(pins[(cell, pin)][attribute])
    except (TypeError, ValueError):
        raise DerateError(f"{path}: {cell} pin {pin} {attribute} reads {pins[(cell, pin)][attribute]!r}") from None


def liberty_list(liberty):
    """One Liberty path or several, as a list."""
    return [liberty] if isinstance(liberty, (str, Path)) else list(liberty)


def holder(liberty, cell):
    """The one Liberty file of a list that holds a cell."""
    paths = liberty_list(liberty)
    found = [path for path in paths if any(key[0] == cell for key in liberty_pins(str(path)))]
    if not found:
        raise DerateError(f"{' and '.join(str(path) for path in paths)}: none holds a cell {cell}")
    if len(found) > 1:
        raise DerateError(f"{' and '.join(str(path) for path in found)}: {len(found)} files hold a cell {cell}")
    return found[0]


def cell_pin(liberty, cell, pin, attribute="capacitance"):
    """One attribute of one pin, from whichever Liberty file of a list holds the cell."""
    return liberty_pin(holder(liberty, cell), cell, pin, attribute)


def library_files(lib_dir, corner, cells):
    """The Liberty files that hold the cells at a corner, the main library first."""
    names = sorted({cell.library for cell in cells.values()})
    return [ch.library_path(lib_dir, corner, name) for name in names]


def load_cells(list_path, extracted):
    try:
        entries = cell_list.load_list(list_path)
    except cell_list.BuildError as error:
        raise DerateError(str(error)) from None
    passes = [name for name, entry in entries.items() if entry.get("pass_inputs")]
    if not passes:
        raise DerateError(f"{list_path} names no cell with pass_inputs")
    if DRIVER not in entries:
        raise DerateError(f"{list_path} has no {DRIVER}, which drives the pass inputs")
    cells = {}
    for name in [DRIVER] + passes:
        try:
            cells[name] = ch.make_cell(name, entries[name], Path(extracted) / f"{name}.spice")
        except ch.CharacterizeError as error:
            raise DerateError(str(error)) from None
    driver = cells[DRIVER]
    if len(driver.inputs) != 1 or len(driver.outputs) != 1:
        raise DerateError(f"{DRIVER} must have one input and one output")
    return cells, passes


# Stages

def stages(cell, loads, pin_pf):
    found = []
    for arc in cell.arcs():
        for load in loads:
            found.append(Stage(f"k{len(found)}", arc, load, load - pin_pf))
    return found


def driven(bench, cell, driver, label, pin, source):
    """A pass input through its own driver from the complement of its source, any other input directly."""
    if pin not in cell.pass_inputs:
        return source
    net = f"{pin}_{label}"
    if source in ("hi", "lo"):
        feed = "lo" if source == "hi" else "hi"
    else:
        feed = source[:-1] if source.endswith("n") else f"{source}n"
    bench.add(f"d{pin}_{label}", driver.name, {driver.inputs[0]: feed, driver.outputs[0]: net})
    return net


def stage_bench(cell, driver, stage_list, name="stages"):
    bench = Bench(name)
    for arc in cell.arcs():
        bench.sources += [(f"s{arc.index}", False), (f"s{arc.index}n", True)]
    for stage in stage_list:
        arc, label = stage.arc, stage.label
        nets = {}

        # drive the toggled pin and its complements from the arc's sources
        source = f"s{arc.index}"
        nets[arc.pin] = driven(bench, cell, driver, label, arc.pin, source)
        for partner in cell.partners(arc.pin):
            nets[partner] = driven(bench, cell, driver, label, partner, f"{source}n")

        # hold the other inputs, pass inputs through their drivers
        for other in cell.free:
            if other == arc.pin:
                continue
            value = arc.state[other]
            nets[other] = driven(bench, cell, driver, label, other, "hi" if value else "lo")
            for partner in cell.partners(other):
                nets[partner] = driven(bench, cell, driver, label, partner, "lo" if value else "hi")

        # load the output and follow it with the next inv_1
        output = arc.output
        nets[output] = f"y_{label}"
        bench.add(f"x_{label}", cell.name, nets)
        bench.load(f"y_{label}", stage.extra)
        bench.add(f"n_{label}", driver.name, {driver.inputs[0]: f"y_{label}", driver.outputs[0]: f"out_{label}"})
        bench.load(f"out_{label}", NEXT_LOAD_PF)
        bench.outputs.append(f"out_{label}")
    return bench


# Decks

def window_ns(slew_ns):
    return ch.window_ns(slew_ns, SETTLE_NS)


def pulse(slew_ns, vdd, inverted=False):
    return ch.pulse(slew_ns, vdd, inverted, SETTLE_NS)


def spice_lines(bench, cells):
    lines = ["Vhi hi 0 dc {vdd}", "Vlo lo 0 dc 0"]
    for name, cell_name, nets in bench.instances:
        ports = []
        for port in cells[cell_name].ports:
            kind = ch.SUPPLIES.get(port)
            ports.append(nets.get(port) or ("hi" if kind == "supply" else "0" if kind == "ground" else None))
            if ports[-1] is None:
                raise DerateError(f"{bench.name}: {name} leaves {cell_name} port {port} open")
        lines.append(f"X{name} {' '.join(ports)} {cell_name}")
    for number, (net, pf) in enumerate(bench.capacitors):
        lines.append(f"Cload{number} {net} 0 {pf:.7g}p")
    return lines


def verilog(bench, cells):
    """The bench as a Verilog module for OpenSTA; hi and lo are ports held by case analysis."""
    inputs = [net for net, _ in bench.sources] + ["hi", "lo"]
    ports = inputs + bench.outputs
    wires = sorted({net for _, _, nets in bench.instances for pin, net in nets.items()
                    if pin not in ch.SUPPLIES} - set(ports))
    lines = [f"// Generated by ovrail.derate from the bench {bench.name}",
             f"module {bench.name} ({', '.join(ports)});"]
    lines += [f"  input {net};" for net in inputs]
    lines += [f"  output {net};" for net in bench.outputs]
    lines += [f"  wire {net};" for net in wires]
    for name, cell_name, nets in bench.instances:
        pins = ", ".join(f".{pin}({nets[pin]})" for pin in cells[cell_name].inputs + cells[cell_name].outputs)
        lines.append(f"  {cell_name} {name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def stage_deck(cell, driver, cells, stage_list, corner, models, slews, netlists):
    bench = stage_bench(cell, driver, stage_list)
    vdd = corner.vdd
    lines = [f"* {cell.name} driven by {DRIVER} at {corner.name}, generated by ovrail.derate",
             f".lib \"{models}\" {corner.process}",
             f".include \"{netlists[driver.name]}\"",
             f".include \"{netlists[cell.name]}\"",
             f".temp {corner.temp:g}",
             f".param vdd={vdd:g}"]
    lines += [f"V{net} {net} 0 PULSE({pulse(slews[0], vdd, inverted)})" for net, inverted in bench.sources]
    lines += spice_lines(bench, cells)
    lines += [".control", "set num_threads=1"]

    # run one transient for each input slew, reading y on the cell's own thresholds
    thresholds = cell.thresholds
    for row, slew in enumerate(slews):
        middle = window_ns(slew)
        stop = 2 * middle
        lines += [f"alter @v{net}[pulse] = [ {pulse(slew, vdd, inverted)} ]" for net, inverted in bench.sources]
        lines.append(f"tran 1p {stop:.6g}n 0 2p")
        for stage in stage_list:
            for number, (edge, y_edge) in enumerate(ch.edges(stage.arc)):
                name = f"{stage.label}_{row}_{number}"
                out_edge = opposite(y_edge)
                source = f"v(s{stage.arc.index})"
                start = 0 if number == 0 else middle
                settled = middle if number == 0 else stop
                low, high = thresholds.low * vdd, thresholds.high * vdd
                if y_edge == "fall":
                    low, high = high, low
                lines += [
                    f"meas tran d_{name} trig {source} val={HALF * vdd:g} {edge}=1 "
                    f"targ v(out_{stage.label}) val={HALF * vdd:g} {out_edge}=1",
                    f"meas tran y_{name} trig {source} val={HALF * vdd:g} {edge}=1 "
                    f"targ v(y_{stage.label}) val={thresholds.output * vdd:g} {y_edge}=1",
                    f"meas tran t_{name} when v(y_{stage.label})={low:g} {y_edge}=1 td={start:.6g}n",
                    f"meas tran u_{name} when v(y_{stage.label})={high:g} {y_edge}=1 td={start:.6g}n",
                    f"meas tran v_{name} find v(out_{stage.label}) at={settled - 0.001:.6g}n",
                ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", bench


def opposite(edge):
    return "fall" if edge == "rise" else "rise"


PATHS_PROC = """proc paths {label row to from kind} {
  foreach edge {rise fall} {
    if {$kind eq "from"} {
      set ends [list -${edge}_from [get_ports $from] -to [get_ports $to]]
    } else {
      set ends [list -from [get_ports $from] -${edge}_to [get_ports $to]]
    }
    set found [find_timing_paths -unconstrained -path_delay max {*}$ends]
    if {[llength $found] == 0} {
      puts "nopath $label $row $edge"
      continue
    }
    foreach point [get_property [lindex $found 0] points] {
      puts "point $label $row $edge [get_full_name [get_property $point pin]] [get_property $point arrival]"
    }
  }
}
"""


def sta_header(liberty, netlist, top, outputs, loads):
    """Liberty, netlist, held inputs and loads; times in ps and capacitance in pF from here on."""
    lines = ["# Generated by ovrail.derate"]
    lines += [f"read_liberty {{{path}}}" for path in liberty_list(liberty)]
    lines += [f"read_verilog {{{netlist}}}",
             f"link_design {top}",
             "set_case_analysis 1 [get_ports hi]",
             "set_case_analysis 0 [get_ports lo]",
             "set_cmd_units -time ps -capacitance pF"]
    for net, pf in loads:
        kind = "get_ports" if net in outputs else "get_nets"
        lines.append(f"set_load {pf:.7g} [{kind} {net}]")
    return "\n".join(lines) + "\n" + PATHS_PROC


def sta_script(liberty, netlist, bench, slews):
    """OpenSTA on the stages: the worst path from the sources to each output, by output edge and slew."""
    sources = " ".join(net for net, _ in bench.sources)
    lines = []
    for row, slew in enumerate(slews):
        lines.append(f"set_input_transition {slew * 1e3:.7g} [get_ports {{{sources}}}]")
        for output in bench.outputs:
            lines.append(f"paths {output} {row} {output} {{{sources}}} to")
    return sta_header(liberty, netlist, bench.name, bench.outputs, bench.capacitors) + "\n".join(lines) + "\n"


def net_caps_tcl(nets):
    lines = []
    for net in nets:
        lines += [f"puts \"cap {net}\"", f"report_net -digits 7 {net}"]
    return lines


# Runs

def run_tool(command, folder, log_name, where):
    start = time.monotonic()
    try:
        run = subprocess.run(command, cwd=folder, capture_output=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise DerateError(f"{where}: {command[0]} is not on the PATH") from None

    # Keep the output in its log, then give the last error line, or else the last line, of a failed run
    path = Path(folder) / log_name
    log = text_file.write_log(run.stdout + run.stderr, path, DerateError)
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    errors = [line.strip() for line in log.splitlines()
              if line.lower().startswith(("error", "fatal")) or "failed" in line.lower()
              or re.match(r"^\[ERROR", line)]
    if run.returncode != 0 or errors:
        last = (errors or lines or ["no output"])[-1]
        raise DerateError(f"{where}: {command[0]} failed (exit {run.returncode}), see {path}: {last}")
    return log, time.monotonic() - start


def spice_values(log, names, where):
    try:
        return ch.read_values(log, names, where)
    except ch.CharacterizeError as error:
        raise DerateError(str(error)) from None


def spice_names(stage_list, slews):
    names = []
    for row, _ in enumerate(slews):
        for stage in stage_list:
            for number in (0, 1):
                names += [f"{kind}_{stage.label}_{row}_{number}" for kind in "dytuv"]
    return names


def sta_paths(log, wanted, where):
    """Arrival at each pin of each reported path, keyed by output, slew row and output edge."""
    paths = {}
    for label, row, edge, pin, arrival in POINT.findall(log):
        try:
            paths.setdefault((label, int(row), edge), []).append((pin, float(arrival)))
        except ValueError:
            raise DerateError(f"{where}: arrival at {pin} reads {arrival!r}, not a number") from None
    lost = NO_PATH.findall(log)
    if lost:
        label, row, edge = lost[0]
        raise DerateError(f"{where}: OpenSTA finds no {edge} path to {label} at slew {row}")
    missing = [key for key in wanted if key not in paths]
    if missing:
        raise DerateError(f"{where}: OpenSTA reported no path for {', '.join(map(str, missing[:4]))}")
    return paths


def net_caps(log, where):
    """Largest total capacitance of each net that report_net printed, in pF."""
    found = {}
    for net, low, high in NET_CAP.findall(log):
        try:
            found[net] = float(high or low)
        except ValueError:
            raise DerateError(f"{where}: the capacitance of {net} reads {high or low!r}") from None
    return found


def split(path, cell_instance):
    """Driver, cell and next-stage delays of one path, in ps, from the arrivals at its pins."""
    pins = [pin for pin, _ in path]
    arrivals = dict(path)
    output = next((pin for pin in pins if pin.startswith(f"{cell_instance}/")
                   and pins.index(pin) > 0 and pins[pins.index(pin) - 1].startswith(f"{cell_instance}/")), None)
    if output is None:
        raise DerateError(f"the path {' '.join(pins)} does not pass through {cell_instance}")
    entry = pins[pins.index(output) - 1]
    end = path[-1][1]
    return arrivals[entry], arrivals[output] - arrivals[entry], end - arrivals[output]


# Figures

def points(corner, cell, stage_list, slews, values, paths, vdd):
    found = []
    for row, slew in enumerate(slews):
        for stage in stage_list:
            for number, (_, y_edge) in enumerate(ch.edges(stage.arc)):
                name = f"{stage.label}_{row}_{number}"
                level = values[f"v_{name}"]
                rail = 0.0 if y_edge == "rise" else vdd
                if abs(level - rail) > SETTLED * vdd:
                    raise DerateError(f"{corner}: out_{stage.label} stands at {level:.3f} V at the end of the "
                                      f"y {y_edge} window; the window is too short")
                real = values[f"d_{name}"] * 1e12
                driver, delay, following = split(paths[(f"out_{stage.label}", row, opposite(y_edge))],
                                                 f"x_{stage.label}")
                if real <= 0 or delay <= 0:
                    raise DerateError(f"{corner}: {stage.label} gives a real delay of {real:.2f} ps and a "
                                      f"{cell.name} delay of {delay:.2f} ps")
                found.append(Point(corner, slew, stage.arc.pin, ch.logic.condition(stage.arc.state),
                                   stage.load, y_edge, real, driver, delay, following, values[f"y_{name}"] * 1e12,
                                   abs(values[f"u_{name}"] - values[f"t_{name}"]) * 1e12, cell.name))
    return found


def worst(found):
    """The point of the largest ratio; a point past the load limit is refused."""
    if not found:
        raise DerateError("no measured points")
    past = [point for point in found if point.load_pf > LOAD_PF * (1 + 1e-9)]
    if past:
        raise DerateError(f"a point at {past[0].load_pf * 1e3:g} fF is past the load limit {LOAD_PF * 1e3:g} fF")
    return max(found, key=lambda point: point.ratio)


def derate_value(found, corners):
    """Largest ratio over every point, rounded up to a thousandth, with every corner present."""
    seen = {point.corner for point in found}
    absent = [corner for corner in corners if corner not in seen]
    if absent:
        raise DerateError(f"no measured points at {', '.join(absent)}")
    point = worst(found)
    return math.ceil(round(point.ratio * 1000, 6)) / 1000, point


def derate_values(found, corners, passes):
    """The derate of each pass cell and its worst point, from that cell's own points."""
    strays = sorted({point.cell for point in found} - set(passes))
    if strays:
        raise DerateError(f"points of {', '.join(repr(name) for name in strays)}, which is no pass cell measured")
    values = {}
    for name in passes:
        try:
            values[name] = derate_value([point for point in found if point.cell == name], corners)
        except DerateError as error:
            raise DerateError(f"{name}: {error}") from None
    return values


def derate_file(values, corners, liberty_names, slews=SLEWS_NS):
    """One late derate line for each pass cell, each after its worst point."""
    lines = [f"# Generated by ovrail.derate; do not edit. Load limit {LOAD_PF * 1e3:g} fF on each pass output.",
             f"# Late cell-delay derate of each pass cell for {DRIVER} driving every pass input, measured by "
             f"ngspice on the extracted netlists at {' and '.join(corners)} against OpenSTA on "
             f"{', '.join(liberty_names)}.",
             f"# Every arc and edge, loads from the next {DRIVER} alone to the limit in "
             f"{LOAD_PF * min(LOAD_SHARES) * 1e3:g} fF steps, input slews {min(slews) * 1e3:.0f} to "
             f"{max(slews) * 1e3:.0f} ps.",
             "# Read it after the Liberty and the netlist are linked."]
    for name, (value, point) in values.items():
        lines += [f"# Worst point of {name}: {point.describe()}, {point.excess_ps:.1f} ps over the static-timing "
                  f"sum on a {point.cell_ps:.1f} ps cell delay.",
                  f"set_timing_derate -late -cell_delay {value:.3f} [get_lib_cells {{*/{name}}}]"]
    return "\n".join(lines) + "\n"


def measure(cell, driver, cells, corner, models, liberty, netlists, folder, slews=SLEWS_NS, shares=LOAD_SHARES):
    """One ngspice session and one OpenSTA session of one pass cell at one corner.

    liberty is the file, or the files, that hold the cell and its driver.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    where = f"{cell.name} at {corner.name}"

    # build the grid from the next inv_1's input capacitance
    pin_pf = cell_pin(liberty, driver.name, driver.inputs[0])
    check_max_capacitance(holder(liberty, cell.name), cell)
    loads = grid(pin_pf, shares=shares)
    stage_list = stages(cell, loads, pin_pf)

    # simulate the stages on the extracted netlists
    text, bench = stage_deck(cell, driver, cells, stage_list, corner, models, slews, netlists)
    (folder / "stages.sp").write_text(text)
    print(f"derate: {where}: ngspice on {len(stage_list)} stages in {folder}", flush=True)
    log, spice_time = run_tool(["ngspice", "-b", "stages.sp"], folder, "ngspice.log", where)
    values = spice_values(log, spice_names(stage_list, slews), f"{where} (see {folder / 'ngspice.log'})")

    # time the same stages in OpenSTA
    (folder / "stages.v").write_text(verilog(bench, cells))
    script = sta_script([Path(path).resolve() for path in liberty_list(liberty)], "stages.v", bench, slews)
    script += "\n".join(net_caps_tcl([f"y_{stage.label}" for stage in stage_list])) + "\n"
    (folder / "stages.tcl").write_text(script)
    log, sta_time = run_tool(["sta", "-no_init", "-no_splash", "-exit", "stages.tcl"], folder, "sta.log", where)
    wanted = [(output, row, edge) for output in bench.outputs for row, _ in enumerate(slews)
              for edge in ("rise", "fall")]
    paths = sta_paths(log, wanted, f"{where} (see {folder / 'sta.log'})")
    check_caps(net_caps(log, where), stage_list, where)

    found = points(corner.name, cell, stage_list, slews, values, paths, corner.vdd)
    print(f"derate: {where}: ngspice {spice_time:.0f} s, OpenSTA {sta_time:.0f} s", flush=True)
    return found


def check_caps(caps, stage_list, where):
    for stage in stage_list:
        net = f"y_{stage.label}"
        if net not in caps:
            raise DerateError(f"{where}: OpenSTA printed no capacitance for {net}")
        if abs(caps[net] - stage.load) > CAP_TOLERANCE_PF:
            raise DerateError(f"{where}: OpenSTA puts {caps[net] * 1e3:.4f} fF on {net}, "
                              f"not the grid's {stage.load * 1e3:.4f} fF")


def check_max_capacitance(liberty, cell):
    """Liberty must not allow a larger load on the output than the derate covers."""
    for output in cell.outputs:
        limit = liberty_pin(liberty, cell.name, output, "max_capacitance")
        if limit > LOAD_PF * (1 + 1e-9):
            raise DerateError(f"{liberty} allows {limit * 1e3:g} fF on {cell.name}/{output}, past the derate's "
                              f"load limit {LOAD_PF * 1e3:g} fF; its max_capacitance must be {LOAD_PF} pF")


def table(found):
    lines = [f"{'pass cell':<11}{'corner':<7}{'slew ps':>8}  {'arc':<5}{'held':<6}{'y':<5}{'load fF':>8}"
             f"{'driver':>8}{'cell':>8}{'next':>8}{'sum':>8}{'real':>8}{'excess':>8}{'ratio':>7}{'y slew':>8}"]
    for point in found:
        lines.append(f"{point.cell:<11}{point.corner:<7}{point.slew_ns * 1e3:>8.1f}  {point.pin:<5}{point.state:<6}"
                     f"{point.edge:<5}{point.load_pf * 1e3:>8.2f}{point.driver_ps:>8.1f}{point.cell_ps:>8.1f}"
                     f"{point.next_ps:>8.1f}{point.static_ps:>8.1f}{point.real_ps:>8.1f}"
                     f"{point.excess_ps:>8.1f}{point.ratio:>7.3f}{point.y_slew_ps:>8.1f}")
    return "\n".join(lines)


def report(found, corners, passes, liberty_names, out):
    """Write the table of points, the points and the derate file into out, and print a short summary."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    # write the table first, so that it is there to read when the derate is refused
    table_path = out / "points.txt"
    table_path.write_text(table(found) + "\n")
    print(f"derate: table of {len(found)} points written to {table_path}")

    # find the derate of each pass cell and its worst point
    values = derate_values(found, corners, passes)
    for name in passes:
        for corner in corners:
            worst_here = worst([item for item in found if item.corner == corner and item.cell == name])
            print(f"derate: {name} worst at {corner}: {worst_here.ratio:.3f} ({worst_here.describe()})")
    path = out / "ovrail_derate.tcl"
    path.write_text(derate_file(values, corners, liberty_names))
    (out / "points.json").write_text(json.dumps([asdict(item) | {"ratio": item.ratio} for item in found], indent=1))
    for name, (value, point) in values.items():
        print(f"derate: {value:.3f} for {name} up to {LOAD_PF * 1e3:g} fF, set by {point.describe()}")
    print(f"derate: written to {path}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="measure the late derate of each pass cell driven by inv_1")
    parser.add_argument("--list", default="cells/cells.toml")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--corner-file", default="signoff/ovrail.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lib-dir", default="lib", help="the Liberty of each corner, ovrail_CORNER.lib")
    parser.add_argument("--out", default="build/derate")
    args = parser.parse_args(argv)

    try:
        models = ch.kit_models()
        corners = ch.named_corners(args.corner_file, args.corners)
    except ch.CharacterizeError as error:
        raise DerateError(str(error)) from None
    cells, passes = load_cells(args.list, args.extracted)
    netlists = {name: (Path(args.extracted) / f"{name}.spice").resolve() for name in cells}
    liberty = {corner: library_files(args.lib_dir, corner, cells) for corner in args.corners}
    for paths in liberty.values():
        for path in paths:
            if not path.is_file():
                raise DerateError(f"Liberty {path} does not exist")

    # run one ngspice and one OpenSTA session for each pass cell and corner
    start = time.monotonic()
    out = Path(args.out)
    jobs = [(name, corner) for corner in args.corners for name in passes]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(measure, cells[name], cells[DRIVER], cells, corners[corner], models,
                               liberty[corner], netlists, out / corner / name) for name, corner in jobs]
        found = [point for future in futures for point in future.result()]
    print(f"derate: {len(found)} points measured in {time.monotonic() - start:.0f} s")
    report(found, args.corners, passes, [str(path) for paths in liberty.values() for path in paths], out)


if __name__ == "__main__":
    try:
        main()
    except DerateError as error:
        print(f"derate: {error}", file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        print(f"derate: {error.filename}: {error.strerror}" if error.filename else f"derate: {error}",
              file=sys.stderr)
        sys.exit(1)
