"""Liberty characteriser"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import catalog as cell_list
from . import kitlib
from . import libfile
from . import logic
from . import text as text_file
from .conditions import (CAP_SLEW, FULL_SWING, HIGH, LOW, SETTLE_NS, SLEWS_NS, CharacterizeError,  # noqa: F401
                         Thresholds)

MODELS = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
SUPPLIES = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}
RESULT = re.compile(r"^([a-z]\w*)\s*=\s*(\S+)", re.MULTILINE)
LIBRARY_NAME = re.compile(r"[a-z][a-z0-9]*")

# start of each input edge, in ns
START_NS = 0.1
# an output within this share of the supply of its rail has settled
SETTLED = 0.02
# the settling time is sized for the largest load of buf_2's index at ss; the settle check still judges every run
MAX_LOAD_PF = 0.32


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Arc:
    """One input toggled in one state of the other inputs of its output's function."""
    index: int
    pin: str
    output: str
    state: dict
    positive: bool
    idle: dict = field(default_factory=dict)

    @property
    def held(self):
        """Every other free input: the state, and the inputs outside the function held low."""
        return self.idle | self.state


@dataclass
class Cell:
    name: str
    ports: list
    inputs: list
    outputs: list
    functions: dict
    pairs: dict
    pass_inputs: list
    loads: list
    slews: tuple = SLEWS_NS
    trees: dict = field(default_factory=dict)
    library: str = ""
    thresholds: Thresholds = FULL_SWING

    @property
    def free(self):
        """Inputs that are not the complement of another."""
        return [pin for pin in self.inputs if pin not in self.pairs]

    def partners(self, pin):
        return [other for other, primary in self.pairs.items() if primary == pin]

    def legal(self, state):
        """An input state with the complement of each of its free inputs set."""
        full = dict(state)
        for other, primary in self.pairs.items():
            if primary in state:
                full[other] = 1 - state[primary]
        return full

    def value(self, output, state):
        return logic.evaluate(self.trees[output], self.legal(state))

    def support(self, output):
        """Free inputs that an output's function reads, itself or through a complement."""
        read = {self.pairs.get(name, name) for name in logic.variables(self.trees[output])}
        return [pin for pin in self.free if pin in read]

    def shared(self, pin):
        """Free inputs of every function that reads a free input, the input itself included."""
        used = set()
        for output in self.outputs:
            if pin in self.support(output):
                used.update(self.support(output))
        return [name for name in self.free if name in used or name == pin]

    def idle(self, used):
        """The free inputs outside a set, each held low."""
        return {pin: 0 for pin in self.free if pin not in used}

    def arcs(self):
        found = []
        for output in self.outputs:
            used = self.support(output)
            for pin in used:
                others = [name for name in used if name != pin]
                for state in logic.states(others):
                    low = self.value(output, state | {pin: 0})
                    high = self.value(output, state | {pin: 1})
                    if low != high:
                        found.append(Arc(len(found), pin, output, state, high > low, self.idle(used)))
        return found


# Inputs

def load_corners(path):
    path = Path(path)
    if not path.is_file():
        raise CharacterizeError(f"corner file {path} does not exist")
    try:
        data = tomllib.loads(text_file.read_text(path, CharacterizeError))
    except tomllib.TOMLDecodeError as error:
        raise CharacterizeError(f"{path}: cannot be read as TOML: {error}") from None
    corners = {}
    for entry in data.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                            float(entry["temp"]))
        except KeyError as error:
            raise CharacterizeError(f"{path}: a corner lacks {error.args[0]}") from None
    if not corners:
        raise CharacterizeError(f"{path}: no [[corner]] entries")
    return corners


def subckt_ports(netlist, name):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacterizeError(f"extracted netlist {netlist} does not exist; run signoff extract first")
    text = text_file.read_text(netlist, CharacterizeError)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharacterizeError(f"{netlist}: no .subckt {name} line")
    if not re.search(rf"^\.ends\b", text, re.MULTILINE | re.IGNORECASE):
        raise CharacterizeError(f"{netlist}: .subckt {name} has no .ends")
    return match[1].split()


def make_cell(name, entry, netlist):
    ports = subckt_ports(netlist, name)
    pins = list(entry["inputs"]) + list(entry["outputs"])
    missing = [pin for pin in pins + list(SUPPLIES) if pin not in ports]
    if missing:
        raise CharacterizeError(f"{netlist}: .subckt {name} lacks the ports {', '.join(missing)}")
    extra = [port for port in ports if port not in pins and port not in SUPPLIES]
    if extra:
        raise CharacterizeError(f"{netlist}: .subckt {name} has ports {', '.join(extra)} "
                                f"that cells/cells.toml does not list")
    functions = entry.get("functions", {})
    if sorted(functions) != sorted(entry["outputs"]):
        raise CharacterizeError(f"cells/cells.toml: {name} needs one function for each output")
    cell = Cell(name, ports, list(entry["inputs"]), list(entry["outputs"]), dict(functions),
                dict(entry.get("pairs", {})), list(entry.get("pass_inputs", [])),
                [float(load) for load in entry.get("loads_pf", [])])
    cell.library, cell.thresholds = read_library(name, entry)
    for output, text in functions.items():
        try:
            tree = logic.parse(text)
        except logic.FunctionError as error:
            raise CharacterizeError(f"cells/cells.toml: {name}.{output}: {error}") from None
        unknown = logic.variables(tree) - set(cell.inputs)
        if unknown:
            raise CharacterizeError(f"cells/cells.toml: {name}.{output} reads {', '.join(sorted(unknown))}, "
                                    f"which are not inputs")
        cell.trees[output] = tree
    for other, primary in cell.pairs.items():
        if other not in cell.inputs or primary not in cell.inputs or primary in cell.pairs:
            raise CharacterizeError(f"cells/cells.toml: {name} pairs {other} with {primary}, "
                                    f"which must both be inputs, the second a free one")
    # Pin charge runs put each output on the smallest load, so any cell with outputs needs the index
    if cell.arcs() or (cell.inputs and cell.outputs):
        check_index(name, cell.loads)
    return cell


def read_library(name, entry):
    """The cell's own library and its thresholds; the rails' thresholds for a cell of the main library."""
    where = f"cells/cells.toml: {name}"
    library = entry.get("library", "")
    if library and not (isinstance(library, str) and LIBRARY_NAME.fullmatch(library)):
        raise CharacterizeError(f"{where}: library {library!r} must be a lower-case word")
    if "thresholds" not in entry and "high_level" not in entry:
        return library, FULL_SWING
    if not library:
        raise CharacterizeError(f"{where}: thresholds and high_level need a library of the cell's own, "
                                f"since the main library takes every cell at the rails' thresholds")
    given = entry.get("thresholds", {})
    if not isinstance(given, dict):
        raise CharacterizeError(f"{where}: thresholds must be a table of input, output and slew")
    unknown = sorted(set(given) - {"input", "output", "slew"})
    if unknown:
        raise CharacterizeError(f"{where}: thresholds may name input, output and slew, not {', '.join(unknown)}")
    try:
        low, high = given.get("slew", (LOW, HIGH))
        thresholds = Thresholds(float(given.get("input", 0.5)), float(given.get("output", 0.5)), float(low),
                                float(high), float(entry["high_level"]) if "high_level" in entry else None)
    except (TypeError, ValueError):
        raise CharacterizeError(f"{where}: thresholds {given!r} and high_level {entry.get('high_level')!r} "
                                f"must be shares of the supply, slew a pair of them") from None
    shares = [thresholds.input, thresholds.output, thresholds.low, thresholds.high]
    if not all(0 < share < 1 for share in shares):
        raise CharacterizeError(f"{where}: every threshold must lie between 0 and 1 of the supply")
    if thresholds.low >= thresholds.output or thresholds.output >= thresholds.high:
        raise CharacterizeError(f"{where}: the output threshold {thresholds.output:g} must lie between the "
                                f"slew thresholds {thresholds.low:g} and {thresholds.high:g}")
    if thresholds.high_level is None:
        raise CharacterizeError(f"{where}: a library of its own needs high_level, the share of the supply "
                                f"that a rising output must reach by the end of its window")
    if not thresholds.high < thresholds.high_level <= 1:
        raise CharacterizeError(f"{where}: high_level {thresholds.high_level:g} must lie above the upper slew "
                                f"threshold {thresholds.high:g} and not above 1")
    return library, thresholds


def library_path(folder, corner, library=""):
    """The Liberty file of a library at a corner: ovrail_CORNER.lib, or ovrail_LIBRARY_CORNER.lib."""
    return Path(folder) / (f"ovrail_{library}_{corner}.lib" if library else f"ovrail_{corner}.lib")


def check_index(name, loads):
    if len(loads) != 7:
        raise CharacterizeError(f"cells/cells.toml: {name} needs seven loads_pf, not {len(loads)}")
    if loads[0] <= 0 or any(later <= earlier for earlier, later in zip(loads, loads[1:])):
        raise CharacterizeError(f"cells/cells.toml: {name}: loads_pf must rise from above zero")
    if loads[-1] > MAX_LOAD_PF:
        raise CharacterizeError(f"cells/cells.toml: {name}: the largest load {loads[-1]} pF is past "
                                f"{MAX_LOAD_PF} pF, for which the settling time is sized")


# Deck

def cap_slew(cell):
    return cell.slews[min(CAP_SLEW, len(cell.slews) - 1)]


def ramp_ns(slew_ns, span=HIGH - LOW):
    """Full swing time of a straight ramp whose time between the slew thresholds (20-80 %) is the slew."""
    return slew_ns / span


def lag_ns(slew_ns, thresholds):
    """How much later a rising input starts than its falling complement, so that both cross the input
    threshold at once; negative where the falling one starts later."""
    return (1 - 2 * thresholds.input) * ramp_ns(slew_ns, thresholds.span)


def window_ns(slew_ns, settle_ns=SETTLE_NS, span=HIGH - LOW, lag=0.0):
    """Time from the start to the second edge; the run lasts twice this."""
    return START_NS + abs(lag) + ramp_ns(slew_ns, span) + settle_ns


def pulse(slew_ns, vdd, inverted=False, settle_ns=SETTLE_NS, span=HIGH - LOW, lag=0.0):
    """A rise and a fall, or a fall and a rise when inverted, each rising edge lag later than a falling one."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    edge = ramp_ns(slew_ns, span)
    window = window_ns(slew_ns, settle_ns, span, lag)
    rising, falling = max(lag, 0.0), max(-lag, 0.0)
    first = START_NS + (falling if inverted else rising)
    second = window + (rising if inverted else falling)
    return f"{low:g} {high:g} {first:.6g}n {edge:.6g}n {edge:.6g}n {second - first - edge:.6g}n {4 * window:.6g}n"


def instance(cell, label, nets):
    ports = []
    for port in cell.ports:
        kind = SUPPLIES.get(port)
        if kind == "supply":
            ports.append(f"s_{label}")
        elif kind == "ground":
            ports.append("0")
        else:
            ports.append(nets[port])
    return [f"Vs_{label} s_{label} 0 dc {{vdd}}", f"X{label} {' '.join(ports)} {cell.name}"]


def static_nets(cell, state, label):
    """Inputs held at a state, each from the shared rails hi and lo."""
    full = cell.legal(state) if set(state) >= set(cell.free) else state
    nets = {}
    for pin in cell.inputs:
        if pin in full:
            nets[pin] = "hi" if full[pin] else "lo"
    for output in cell.outputs:
        nets[output] = f"{output}_{label}"
    return nets


def toggled_nets(cell, pin, state, source, reversed_pair=False):
    """The pin and its complements on one pulse source, the other inputs held; with reversed_pair the pin takes
    the inverted source and its complements the plain one."""
    nets = {}
    for other in cell.free:
        if other == pin:
            continue
        value = state[other]
        nets[other] = "hi" if value else "lo"
        for partner in cell.partners(other):
            nets[partner] = "lo" if value else "hi"
    plain, inverted = (f"{source}n", source) if reversed_pair else (source, f"{source}n")
    nets[pin] = plain
    for partner in cell.partners(pin):
        nets[partner] = inverted
    return nets


def plan(cell):
    """Every instance of the deck: timing, pin charge and leakage."""
    timing = []
    for arc in cell.arcs():
        for column, load in enumerate(cell.loads):
            timing.append((arc, column, load))
    # each input in every state of the other inputs of the functions that read it, the rest held low
    charge = []
    for pin in cell.inputs:
        primary = cell.pairs.get(pin, pin)
        used = cell.shared(primary)
        others = [name for name in used if name != primary]
        for number, state in enumerate(logic.states(others)):
            charge.append((pin, primary, cell.idle(used) | state, number))
    leakage = list(logic.states(cell.free))
    return timing, charge, leakage


def deck(cell, corner, netlist, models, part="whole"):
    """The session's deck: the whole plan, the plain or the reversed timing instances alone, the pin charge
    instances alone, or the operating point of the whole plan but the reversed instances for the leakage."""
    timing, charge, leakage = plan(cell)
    reversed_runs = part == "reversed"
    if part in ("transient", "reversed", "charge"):
        leakage = []
    if part in ("transient", "reversed"):
        charge = []
    if part == "charge":
        timing = []
    lines = [f"* {cell.name} characterisation at {corner.name}",
             f".lib \"{models}\" {corner.process}",
             f".include \"{netlist}\"",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}",
             "Vhi hi 0 dc {vdd}",
             "Vlo lo 0 dc 0",
             # KLU gave the same figures as the default solver on the xor2s_1 deck, a fifth sooner
             ".option klu"]

    # timing instances, one pulse source for each arc
    for arc in cell.arcs() if timing else []:
        lines.append(f"Vin_{arc.index} in_{arc.index} 0 PULSE({cell_pulse(cell, cell.slews[0], corner.vdd)})")
        lines.append(f"Vin_{arc.index}n in_{arc.index}n 0 "
                     f"PULSE({cell_pulse(cell, cell.slews[0], corner.vdd, True)})")
    for arc, column, load in timing:
        label = f"{'r' if reversed_runs else 't'}{arc.index}_{column}"
        nets = toggled_nets(cell, arc.pin, arc.held, f"in_{arc.index}", reversed_runs)
        for output in cell.outputs:
            nets[output] = f"{output}_{label}"
        lines += instance(cell, label, nets)
        for output in cell.outputs:
            lines.append(f"C{output}_{label} {output}_{label} 0 {load:g}p")

    # pin charge instances, each pin on its own source
    for pin, primary, state, number in charge:
        label = f"q{pin}_{number}"
        nets = toggled_nets(cell, primary, state, f"qin_{label}")
        if pin != primary:
            nets[pin], nets[primary] = f"qin_{label}", f"qin_{label}n"
        for output in cell.outputs:
            nets[output] = f"{output}_{label}"
        lines += instance(cell, label, nets)
        lines.append(f"Vq_{label} qin_{label} 0 PULSE({cell_pulse(cell, cap_slew(cell), corner.vdd)})")
        lines.append(f"Vq_{label}n qin_{label}n 0 PULSE({cell_pulse(cell, cap_slew(cell), corner.vdd, True)})")
        for output in cell.outputs:
            lines.append(f"C{output}_{label} {output}_{label} 0 {cell.loads[0]:g}p")

    # leakage instances, one for each state
    for number, state in enumerate(leakage):
        label = f"l{number}"
        lines += instance(cell, label, static_nets(cell, state, label))

    lines += [".control", "set num_threads=1"]
    transients = transient_lines(cell, corner, timing, charge, reversed_runs) if (timing or charge) and \
        part != "leakage" else []
    # Keep only what the measurements read, which gave the same figures on the xor2s_1 deck a sixth sooner
    if transients:
        read = sorted(set(re.findall(r"\b[vi]\(\w+\)", "\n".join(transients))))
        read += [f"i(vs_l{number})" for number, _ in enumerate(leakage)]
        lines.append(f"save {' '.join(read)}")
    lines.append("op")
    for number, _ in enumerate(leakage):
        lines += [f"let leak_{number} = -i(vs_l{number})", f"print leak_{number}"]
    lines += transients + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cell_pulse(cell, slew_ns, vdd, inverted=False):
    """An input edge on the cell's thresholds; an input and its complement cross the input threshold at once,
    as the sign-off drives a pair, so both take the same delay tables."""
    return pulse(slew_ns, vdd, inverted, span=cell.thresholds.span, lag=lag_ns(slew_ns, cell.thresholds))


def cell_window(cell, slew_ns):
    return window_ns(slew_ns, span=cell.thresholds.span, lag=lag_ns(slew_ns, cell.thresholds))


def transient_lines(cell, corner, timing, charge, reversed_runs=False):
    vdd = corner.vdd
    thresholds = cell.thresholds
    start, half = thresholds.input * vdd, thresholds.output * vdd
    low, high = thresholds.low * vdd, thresholds.high * vdd
    lines = []
    for row, slew in enumerate(cell.slews):
        # Run only the pin charge slew in a deck without timing instances
        if not timing and slew != cap_slew(cell):
            continue
        middle = cell_window(cell, slew)
        stop = 2 * middle
        step = max(0.5e-3, min(slew / 20, 5e-3))
        for arc in cell.arcs() if timing else []:
            lines.append(f"alter @vin_{arc.index}[pulse] = [ {cell_pulse(cell, slew, vdd)} ]")
            lines.append(f"alter @vin_{arc.index}n[pulse] = [ {cell_pulse(cell, slew, vdd, True)} ]")
        lines.append(f"tran {step:.6g}n {stop:.6g}n")
        for arc, column, load in timing:
            name = f"{row}_{arc.index}_{column}"
            for number, kind, edge, out_edge, history in measured_edges(arc):
                if (kind == "r") != reversed_runs:
                    continue
                label = f"{kind}{arc.index}_{column}"
                node = f"v({arc.output}_{label})"
                source = f"v(in_{arc.index}n)" if kind == "r" else f"v(in_{arc.index})"
                span = f"from=0 to={middle:.6g}n" if history == "rest" else f"from={middle:.6g}n to={stop:.6g}n"
                settled = middle if history == "rest" else stop
                lines += [
                    f"meas tran d{name}_{number} trig {source} val={start:g} {edge}=1 "
                    f"targ {node} val={half:g} {out_edge}=1",
                    f"meas tran s{name}_{number} trig {node} val={low if out_edge == 'rise' else high:g} "
                    f"{out_edge}=1 targ {node} val={high if out_edge == 'rise' else low:g} {out_edge}=1",
                    f"meas tran v{name}_{number} find {node} at={settled - 0.001:.6g}n",
                ]
                # energy from the plain instances alone
                if kind == "t":
                    lines += [f"meas tran e{name}_{number} integ i(vs_{label}) {span}",
                              f"meas tran w{name}_{number} avg i(vs_{label}) "
                              f"from={settled - 0.5:.6g}n to={settled:.6g}n"]
        if slew == cap_slew(cell) and not reversed_runs:
            for pin, primary, state, number in charge:
                label = f"q{pin}_{number}"
                lines += [f"meas tran qr_{label} integ i(vq_{label}) from=0 to={middle:.6g}n",
                          f"meas tran qf_{label} integ i(vq_{label}) from={middle:.6g}n to={stop:.6g}n"]
    return lines


def edges(arc):
    """Input edge and output edge of the first and second transitions."""
    if arc.positive:
        return [("rise", "rise"), ("fall", "fall")]
    return [("rise", "fall"), ("fall", "rise")]


def measured_edges(arc):
    """Every output edge of an arc in both histories, as (number, instance kind, input edge, output edge, history).

    The plain instance (t) starts with the pin low and the reversed one (r) with it high. The first edge of
    each comes from rest, the DC operating point, and the second 6 ns after the opposite edge, so between them
    every output edge is taken both ways.
    """
    first, second = edges(arc)
    return [(0, "t", *first, "rest"), (1, "t", *second, "after"),
            (2, "r", *second, "rest"), (3, "r", *first, "after")]


# Run

def parse_log(log, returncode, where):
    errors = [line for line in log.splitlines()
              if line.lower().startswith(("error", "fatal")) or "failed" in line.lower()]
    if returncode != 0 or errors:
        detail = "\n".join(errors[:10]) or log[-2000:]
        raise CharacterizeError(f"{where}: ngspice failed:\n{detail}")
    return read_values(log, (), where)


def read_values(log, names, where):
    """Every "name = number" line of a log; a value that is no number, or a named one missing, is an error."""
    values = {}
    for name, text in RESULT.findall(log):
        try:
            values[name] = float(text)
        except ValueError:
            raise CharacterizeError(f"{where}: {name} reads {text!r}, not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        shown = ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else "")
        raise CharacterizeError(f"{where}: {len(missing)} measurements missing: {shown}")
    return values


def kit_models():
    """The kit's combined models, which every bench loads."""
    if not os.environ.get("PDK_ROOT"):
        raise CharacterizeError("PDK_ROOT is not set, so ngspice cannot find the models")
    models = Path(os.environ["PDK_ROOT"]) / MODELS
    if not models.is_file():
        raise CharacterizeError(f"the kit's models {models} do not exist")
    return models


def named_corners(path, names):
    """The corners of a limits file, each of the names among them."""
    corners = load_corners(path)
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise CharacterizeError(f"{path} has no corner {', '.join(unknown)}")
    return corners


def sessions(cell):
    """The decks of a cell, each with its file and log.

    Every instance of a deck is solved at each time step, so each group of instances has a session of its own:
    the plain and the reversed timing instances, which run side by side, the pin charge instances, which need
    only the slew of the pin capacitance, and the leakage. The leakage session solves the operating point of
    the whole plan without the reversed instances, the circuit whose operating point gave the leakage when one
    session ran everything, so the figures move only by the solver's rounding.
    """
    timing, charge, _ = plan(cell)
    if not (timing or charge):
        return [("whole", f"{cell.name}.sp", "ngspice.log")]
    found = []
    if timing:
        found += [("transient", f"{cell.name}.sp", "ngspice.log"),
                  ("reversed", f"{cell.name}_reversed.sp", "reversed.log")]
    if charge:
        found.append(("charge", f"{cell.name}_charge.sp", "charge.log"))
    return found + [("leakage", f"{cell.name}_leakage.sp", "leakage.log")]


def expected(cell):
    timing, charge, leakage = plan(cell)
    names = [f"leak_{number}" for number, _ in enumerate(leakage)]
    for row, _ in enumerate(cell.slews):
        for arc, column, _ in timing:
            for number, kind, _, _, _ in measured_edges(arc):
                names += [f"{figure}{row}_{arc.index}_{column}_{number}" for figure in
                          ("dsewv" if kind == "t" else "dsv")]
    for pin, _, _, number in charge:
        names += [f"qr_q{pin}_{number}".lower(), f"qf_q{pin}_{number}".lower()]
    return names


def prepare(folder):
    """A cell's run folder, whose sessions each take one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")


def session_size(cell, session):
    """Instances that a session solves at every time step, times its runs; the leakage session solves one
    operating point."""
    timing, charge, _ = plan(cell)
    part = session[0]
    if part in ("transient", "reversed"):
        return len(timing) * len(cell.slews)
    if part == "charge":
        return len(charge)
    return 0


def run_session(cell, corner, netlist, models, folder, session):
    """One ngspice session of a cell at a corner, with the values that its log prints."""
    part, name, log_name = session
    folder = Path(folder)
    print(f"characterize: {cell.name} at {corner.name}: {part} session in {folder}", flush=True)
    start = time.monotonic()
    path = folder / name
    path.write_text(deck(cell, corner, Path(netlist).resolve(), models, part))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, stdin=subprocess.DEVNULL)
    log = text_file.write_log(run.stdout + run.stderr, folder / log_name, CharacterizeError)
    values = parse_log(log, run.returncode, f"{cell.name} at {corner.name} (see {folder / log_name})")
    print(f"characterize: {cell.name} at {corner.name}: {part} session {time.monotonic() - start:.0f} s",
          flush=True)
    return values


def gathered(cell, corner, folder, parts):
    """The values of every session of a cell, each expected one present."""
    values = {}
    for part in parts:
        values.update(part)
    missing = [name for name in expected(cell) if name not in values]
    if missing:
        logs = " and ".join(str(Path(folder) / log_name) for _, _, log_name in sessions(cell))
        shown = ", ".join(missing[:8]) + (" ..." if len(missing) > 8 else "")
        raise CharacterizeError(f"{cell.name} at {corner.name} (see {logs}): {len(missing)} "
                                f"measurements missing: {shown}")
    return values


def simulate(cell, corner, netlist, models, folder, jobs=None):
    """Every session of a cell at a corner, as many at once as the cores this process may use."""
    prepare(folder)
    jobs = jobs or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        parts = list(pool.map(lambda session: run_session(cell, corner, netlist, models, folder, session),
                              sessions(cell)))
    return gathered(cell, corner, folder, parts)


# Figures

def settle_check(cell, corner, values):
    """Each output must sit at its rail at the end of each edge's window.

    A rising output of a cell with a high level must stand between that level and the supply instead.
    """
    timing, _, _ = plan(cell)
    high_level = cell.thresholds.high_level
    for row, slew in enumerate(cell.slews):
        for arc, column, load in timing:
            for number, _, _, out_edge, _ in measured_edges(arc):
                level = values[f"v{row}_{arc.index}_{column}_{number}"]
                if out_edge == "rise" and high_level is not None:
                    if high_level * corner.vdd <= level <= (1 + SETTLED) * corner.vdd:
                        continue
                    raise CharacterizeError(
                        f"{cell.name} at {corner.name}: {arc.output} stands at {level:.3f} V at the end of "
                        f"the rise window ({slew} ns, {load} pF), outside its high level of "
                        f"{high_level * corner.vdd:.3f} V to the supply; the window is too short")
                rail = corner.vdd if out_edge == "rise" else 0.0
                if abs(level - rail) > SETTLED * corner.vdd:
                    raise CharacterizeError(
                        f"{cell.name} at {corner.name}: {arc.output} stands at {level:.3f} V at the end of "
                        f"the {out_edge} window ({slew} ns, {load} pF); the window is too short")


def rise_levels(cell, corner, values):
    """Each output's lowest level at the end of its rise windows on the heaviest load, in V, with that load."""
    timing, _, _ = plan(cell)
    column = len(cell.loads) - 1
    found = {}
    for row, _ in enumerate(cell.slews):
        for arc, index, _ in timing:
            if index != column:
                continue
            for number, _, _, out_edge, _ in measured_edges(arc):
                if out_edge == "rise":
                    level = values[f"v{row}_{arc.index}_{column}_{number}"]
                    found[arc.output] = min(found.get(arc.output, level), level)
    return {output: (cell.loads[column], level) for output, level in found.items()}


def tables(cell, corner, values):
    """Delay, slew and energy tables of each arc, in ns and pJ, rows by slew."""
    settle_check(cell, corner, values)
    timing, _, _ = plan(cell)
    power = {logic.condition(state): watts for state, watts in leakages(cell, corner, values)}
    charges_load = not cell.pass_inputs
    result = {}
    for arc in cell.arcs():
        figures = {key: [[None] * len(cell.loads) for _ in cell.slews] for key in
                   ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        for row, slew in enumerate(cell.slews):
            middle = cell_window(cell, slew) * 1e-9
            for _, column, load in [item for item in timing if item[0].index == arc.index]:
                for number, kind, _, out_edge, _ in measured_edges(arc):
                    name = f"{row}_{arc.index}_{column}_{number}"
                    delay, slew_out = values[f"d{name}"], values[f"s{name}"]
                    if delay <= 0 or slew_out <= 0:
                        raise CharacterizeError(f"{cell.name} at {corner.name}: arc {arc.pin} to {arc.output} "
                                                f"gives delay {delay:.3e} s and slew {slew_out:.3e} s at "
                                                f"{slew} ns, {load} pF")

                    # the slower delay and the slower transition of the two histories
                    for key, figure in ((f"cell_{out_edge}", delay), (f"{out_edge}_transition", slew_out)):
                        held = figures[key][row][column]
                        figures[key][row][column] = figure * 1e9 if held is None else max(held, figure * 1e9)
                    if kind != "t":
                        continue

                    # energy from the supply, less leakage and the load's share where the supply charges it
                    drawn = -values[f"e{name}"] * corner.vdd
                    after = arc.held | {arc.pin: 1 - number}
                    leak = power[logic.condition({key: after[key] for key in cell.free})] * 1e-9 * middle
                    energy = drawn - leak
                    if charges_load:
                        energy -= 0.5 * load * 1e-12 * corner.vdd ** 2
                    figures[f"{out_edge}_power"][row][column] = energy * 1e12
        result[arc.index] = figures
    return result


def leakages(cell, corner, values):
    """Leakage power of each state, in nW."""
    return [(state, values[f"leak_{number}"] * corner.vdd * 1e9)
            for number, state in enumerate(logic.states(cell.free))]


def capacitances(cell, corner, values):
    """Rise and fall pin capacitance in pF, the largest over the states of the other inputs of its functions."""
    _, charge, _ = plan(cell)
    found = {}
    for pin, _, _, number in charge:
        label = f"q{pin}_{number}"
        rise = -values[f"qr_{label}".lower()] / corner.vdd * 1e12
        fall = values[f"qf_{label}".lower()] / corner.vdd * 1e12
        worst = found.get(pin, (-math.inf, -math.inf))
        found[pin] = (max(worst[0], rise), max(worst[1], fall))
    for pin, (rise, fall) in found.items():
        if rise <= 0 or fall <= 0:
            raise CharacterizeError(f"{cell.name} at {corner.name}: pin {pin} takes a charge of the wrong "
                                    f"sign ({rise:.3e} and {fall:.3e} pF)")
    return found


def libraries(cells):
    """Cells by library in their own order; every cell of a library must share its thresholds."""
    found = {}
    for name, cell in cells.items():
        found.setdefault(cell.library, []).append(name)
    for library, members in found.items():
        differ = [name for name in members if cells[name].thresholds != cells[members[0]].thresholds]
        if differ:
            raise CharacterizeError(f"cells/cells.toml: {differ[0]} and {members[0]} share the library "
                                    f"{library or 'ovrail'} but not its thresholds")
    return found


def characterize(cell, corner, netlist, models, folder):
    return figures_of(cell, corner, simulate(cell, corner, netlist, models, folder), folder)


def figures_of(cell, corner, values, folder):
    """Leakage, tables, rise levels and pin capacitance of a cell from its values, also written to its folder."""
    figures = {"leakage": [(logic.condition(state), power) for state, power in leakages(cell, corner, values)]}
    if cell.arcs():
        figures["tables"] = tables(cell, corner, values)
        if cell.thresholds.high_level is not None:
            figures["rise_levels"] = rise_levels(cell, corner, values)
    if cell.inputs:
        figures["capacitance"] = capacitances(cell, corner, values)
    (Path(folder) / "figures.json").write_text(json.dumps(figures, indent=1))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the extracted cells into Liberty")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--list", default="cells/cells.toml")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--corner-file", default="signoff/ovrail.limits.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--runs", default="build/characterize", help="one run folder per cell and corner")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--kit-lef", help="the kit's cell LEF: --list then names kit cells, whose areas come from "
                                          "this LEF and whose Liberty is written as kit_CORNER.lib")
    args = parser.parse_args(argv)

    models = kit_models()
    corners = named_corners(args.corner_file, args.corners)
    if args.kit_lef:
        entries = kitlib.load_list(args.list)
    else:
        try:
            entries = cell_list.load_list(args.list)
        except cell_list.BuildError as error:
            raise CharacterizeError(str(error)) from None
    names = args.cells or list(entries)
    cells = {}
    for name in names:
        if name not in entries:
            raise CharacterizeError(f"{name} is not in {args.list}")
        cells[name] = make_cell(name, entries[name], Path(args.extracted) / f"{name}.spice")

    libraries(cells)
    areas = kitlib.areas(args.kit_lef, names) if args.kit_lef else None

    # ngspice sessions of every cell and corner, the largest first so that the last ones are short
    start = time.monotonic()
    jobs = [(name, corner) for corner in args.corners for name in names]
    work = [(job, session) for job in jobs for session in sessions(cells[job[0]])]
    work.sort(key=lambda item: -session_size(cells[item[0][0]], item[1]))
    for name, corner in jobs:
        prepare(Path(args.runs) / corner / name)
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {(job, session): pool.submit(run_session, cells[job[0]], corners[job[1]],
                                               Path(args.extracted) / f"{job[0]}.spice", models,
                                               Path(args.runs) / job[1] / job[0], session)
                   for job, session in work}
        results = {}
        for name, corner in jobs:
            folder = Path(args.runs) / corner / name
            parts = [futures[((name, corner), session)].result() for session in sessions(cells[name])]
            results[(name, corner)] = figures_of(cells[name], corners[corner],
                                                 gathered(cells[name], corners[corner], folder, parts), folder)
    print(f"characterize: {len(work)} sessions in {time.monotonic() - start:.0f} s on {args.jobs} workers")

    # one Liberty file of the kit cells for each corner
    if args.kit_lef:
        for corner in args.corners:
            path = kitlib.write(kitlib.library_path(args.out, corner), corners[corner], cells,
                                {name: results[(name, corner)] for name in names}, areas, args.kit_lef)
            print(f"characterize: wrote {path}")
        return

    # one Liberty file for each library and corner
    for library, members in libraries(cells).items():
        levels = {corner: {name: results[(name, corner)].get("rise_levels", {}) for name in members}
                  for corner in args.corners}
        for corner in args.corners:
            figures = {name: results[(name, corner)] for name in members}
            path = libfile.write(library_path(args.out, corner, library), corners[corner],
                                 {name: cells[name] for name in members}, figures, Path(args.lef), entries,
                                 library, levels)
            print(f"characterize: wrote {path}")


if __name__ == "__main__":
    try:
        main()
    except CharacterizeError as error:
        print(f"characterize: {error}", file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        print(f"characterize: {error.filename}: {error.strerror}" if error.filename else f"characterize: {error}",
              file=sys.stderr)
        sys.exit(1)
