"""Switching energy of a path"""

import re
from collections import namedtuple
from pathlib import Path

from . import block
from . import report
from . import text as text_file

# block/timing.tcl states the units of its path files in their title line
UNITS = "time in ns and capacitance in pF"
NETS_UNITS = "capacitance in pF and slew in ns"
HEADER = re.compile(r"^\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*$")
NUMBER = r"-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?"
ROW = re.compile(rf"^\s*((?:{NUMBER}\s+)+)([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
# lines of a path that carry no pin
START = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+[\^v]\s+input external delay\s*$")
RULE = re.compile(r"^\s*-+\s*$")
END = re.compile(rf"^\s*{NUMBER}\s+data arrival time\s*$")

# One row of a path: a port or a cell's pin, its edge, slew and, on a driver, the capacitance of its net
Point = namedtuple("Point", "name kind rising slew cap")
# One cell of a path: its input and output pins, their edges, the input slew and the output net's capacitance
Step = namedtuple("Step", "instance cell input output rising_in rising_out slew load")
Energy = namedtuple("Energy", "total_fJ internal_fJ nets_fJ steps nets vdd start end")


class EnergyError(RuntimeError):
    pass


def read_path(path):
    """The points of the one path in an OpenSTA report of block/timing.tcl, with each cell's input pin."""
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"path report {path} does not exist; run block/timing.tcl first")
    lines = text_file.read_text(path, EnergyError).splitlines()
    if not lines or UNITS not in lines[0]:
        raise EnergyError(f"{path}: the first line does not state {UNITS}")
    headers = [number for number, line in enumerate(lines) if HEADER.match(line)]
    if len(headers) != 1:
        raise EnergyError(f"{path} holds {len(headers)} paths, not one")

    # Read every row between the header and the arrival time; a line that is not understood fails
    points = []
    for number in range(headers[0] + 1, len(lines)):
        line = lines[number]
        if END.match(line):
            break
        if RULE.match(line) or START.match(line):
            continue
        match = ROW.match(line)
        numbers = match[1].split() if match else []
        if not match or len(numbers) not in (3, 4):
            raise EnergyError(f"{path}:{number + 1}: cannot read the line {line.strip()!r}")
        cap = float(numbers[0]) if len(numbers) == 4 else None
        points.append(Point(match[3], match[4], match[2] == "^", float(numbers[-3]), cap))
    else:
        raise EnergyError(f"{path} has no data arrival time, so the path is not whole")
    return points


def steps(points, where):
    """The cells of a path in order, and the capacitance of each net that switches, the input's first."""
    if len(points) < 4 or points[0].kind != "in" or points[-1].kind != "out":
        raise EnergyError(f"{where}: the path does not run from an input port through a cell to an output port")
    if points[0].cap is None:
        raise EnergyError(f"{where}: the input {points[0].name} has no net capacitance")
    middle = points[1:-1]
    if len(middle) % 2:
        raise EnergyError(f"{where}: the path's pins do not pair into cells")
    found = []
    for into, out in zip(middle[::2], middle[1::2]):
        instance, _, pin_in = into.name.rpartition("/")
        other, _, pin_out = out.name.rpartition("/")
        if not instance or instance != other or into.kind != out.kind:
            raise EnergyError(f"{where}: {into.name} and {out.name} are not the input and output of one cell")
        if into.cap is not None or out.cap is None:
            raise EnergyError(f"{where}: {out.name} drives no net with a capacitance, or {into.name} drives one")
        found.append(Step(instance, into.kind, pin_in, pin_out, into.rising, out.rising, into.slew, out.cap))
    return found, [points[0].cap] + [step.load for step in found]


def arc_energy(library, cell, step, where):
    """Internal energy of one step in pJ, from the power table of the arc that its edges take.

    The arcs of the input's sense give the states that the power groups may name; where several groups fit,
    the largest energy is taken, since the path does not say which state the other inputs hold."""
    name = report.plain(cell.args[0])
    pins = {report.plain(pin.args[0]): pin for pin in cell.get_groups("pin")}
    output = pins.get(step.output)
    if output is None or report.plain(output.get("direction")) != "output":
        raise EnergyError(f"{where}: {name} has no output {step.output}")
    sense = "positive_unate" if step.rising_in == step.rising_out else "negative_unate"
    states = set()
    for group in output.get_groups("timing"):
        if report.plain(group.get("related_pin")) == step.input and \
                report.plain(group.get("timing_sense")) in (sense, "non_unate"):
            states.add(report.plain(group.get("when")) if group.get("when") is not None else None)
    if not states:
        raise EnergyError(f"{where}: {name} has no {sense.replace('_', ' ')} arc from {step.input} to {step.output}")

    kind = "rise_power" if step.rising_out else "fall_power"
    candidates = []
    for group in output.get_groups("internal_power"):
        when = report.plain(group.get("when")) if group.get("when") is not None else None
        if report.plain(group.get("related_pin")) != step.input:
            continue
        if when is not None and None not in states and when not in states:
            continue
        tables = group.get_groups(kind)
        if len(tables) != 1:
            raise EnergyError(f"{where}: a power group of {name} from {step.input} has {len(tables)} {kind} tables")
        try:
            value = report.table_at(library, tables[0], step.slew, step.load, f"{where}: {name}")
        except report.ReportError as error:
            raise EnergyError(str(error)) from None
        candidates.append((value, when or "every state"))
    if not candidates:
        raise EnergyError(f"{where}: {name} has no internal power from {step.input} to {step.output} "
                          f"for the states {', '.join(sorted(state or 'any' for state in states))}")
    return report.worst(candidates)


def read_cells(libraries, names):
    """Each named cell with its library, from Liberty files that share one supply, and that supply in V."""
    found, supplies = {}, set()
    for liberty in libraries:
        try:
            library, cells = report.read_liberty(liberty, names, optional=names)
            supplies.add(report.conditions(library, liberty)[1])
        except report.ReportError as error:
            raise EnergyError(str(error)) from None
        for name, cell in cells.items():
            if name in found:
                raise EnergyError(f"{name} is in {found[name][2]} and in {liberty}")
            found[name] = (library, cell, liberty)
    missing = [name for name in names if name not in found]
    if missing:
        raise EnergyError(f"no Liberty of {', '.join(map(str, libraries))} holds {', '.join(missing)}")
    if len(supplies) != 1:
        raise EnergyError(f"the Liberty files {', '.join(map(str, libraries))} are at the supplies "
                          f"{', '.join(f'{vdd:g} V' for vdd in sorted(supplies))}, not one")
    return found, supplies.pop()


def libraries_list(libraries):
    return [libraries] if isinstance(libraries, (str, Path)) else list(libraries)


def switched_energy(steps_taken, nets, libraries, where, start, end):
    """Energy of one input edge: the internal energy of each cell that it switches, at its input slew and output
    load, and half the C V2 of each net that switches, since the characteriser takes that share of the load off
    every edge's internal energy. A net is (capacitance in pF, swing in V or None for the supply); a net that
    swings short of the supply draws C V times its swing."""
    cells, vdd = read_cells(libraries_list(libraries), sorted({step.cell for step in steps_taken}))
    internal = [arc_energy(cells[step.cell][0], cells[step.cell][1], step, f"{where}: {step.instance}")[0]
                for step in steps_taken]
    cells_fJ = sum(internal) * 1e3
    nets_fJ = sum(0.5 * cap * vdd * (vdd if swing is None else swing) for cap, swing in nets) * 1e3
    return Energy(cells_fJ + nets_fJ, cells_fJ, nets_fJ, steps_taken, nets, vdd, start, end)


def path_energy(path, libraries):
    """Energy that one input edge draws through a path whose nets alone switch with it."""
    points = read_path(path)
    found, caps = steps(points, path)
    return switched_energy(found, [(cap, None) for cap in caps], libraries, path, points[0].name, points[-1].name)


def read_nets(path):
    """Capacitance of each net in pF and the rise and fall slews in ns at each cell input, from the nets file that
    block/timing.tcl writes at a corner."""
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"nets file {path} does not exist; run block/timing.tcl first")
    lines = text_file.read_text(path, EnergyError).splitlines()
    if not lines or NETS_UNITS not in lines[0]:
        raise EnergyError(f"{path}: the first line does not state {NETS_UNITS}")
    caps, slews = {}, {}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            if len(words) == 3 and words[0] == "net" and words[1] not in caps:
                caps[words[1]] = float(words[2])
                continue
            if len(words) == 4 and words[0] == "pin" and "/" in words[1] and words[1] not in slews:
                slews[words[1]] = (float(words[2]), float(words[3]))
                continue
        except ValueError:
            pass
        raise EnergyError(f"{path}:{number}: cannot read the line {line.strip()!r}")
    if not caps or not slews:
        raise EnergyError(f"{path} gives no net or no cell input")
    return caps, slews


def pin_capacitance(cells, cell, pin, where):
    """Capacitance of an input pin in pF, from cells as read_cells gives them."""
    pins = {report.plain(item.args[0]): item for item in cells[cell][1].get_groups("pin")}
    if pin not in pins or pins[pin].get("capacitance") is None:
        raise EnergyError(f"{where}: {cell} has no pin {pin} with a capacitance in {cells[cell][2]}")
    return float(pins[pin]["capacitance"])


def energy_line(label, corner, energy, path, liberty):
    """The line of the block report that gives a tree's energy at one corner."""
    return (f"tree {label} {corner} switching energy of one input edge through the worst path "
            f"{energy.total_fJ:.4f} fJ: {energy.internal_fJ:.4f} fJ of internal energy in {len(energy.steps)} cells "
            f"and {energy.nets_fJ:.4f} fJ as half the C V2 of {len(energy.nets)} nets at {energy.vdd:g} V, "
            f"{energy.start} to {energy.end}, from {path} and {liberty}")


# Every cell and net of a tree that an edge switches

def edge_energy(ports, instances, members, path, nets_path, libraries, swing):
    """Energy of the input edge that starts a tree's worst path, with every cell and net of the tree that it
    switches: the complements, inverters and twins beside the path as well as the path. Each cell is taken at the
    slew on its switching input and the load on its output that OpenSTA gives, and each xor2pn_1 output draws
    C V times its swing. Returns the energy and the number of xor2pn_1 outputs among its nets.

    An input net counts the tree's own pins and none of its wire, which the three trees and the input's diode
    share; the kit tree, alone on its inputs, counts its input's wire too."""
    points = read_path(path)
    on_path, _ = steps(points, path)
    caps, slews = read_nets(nets_path)
    parity = block.parities(ports, instances)
    nets = {name: pins for name, _, pins in instances}
    kinds = {name: cell for name, cell, _ in instances}
    drivers, takers = block.net_drivers(instances, block.OUTPUTS)

    # Edge of the true parity of each set of inputs that the path passes
    edges = {}
    for point in points:
        if point.kind in ("in", "out"):
            net = point.name
        else:
            instance, _, pin = point.name.rpartition("/")
            net = nets.get(instance, {}).get(pin)
            if net is None:
                raise EnergyError(f"{path}: {point.name} is on no net of the netlist")
        bits, inverted = parity(net)
        edges.setdefault(bits, set()).add(point.rising != inverted)
    for bits, found in edges.items():
        if len(found) > 1:
            raise EnergyError(f"{path}: the path gives the parity of {len(bits)} inputs both edges")
    start = points[0].name
    started = parity(start)[0]
    if len(started) != 1:
        raise EnergyError(f"{path}: the path starts at {start}, not at an input")

    def switches(net):
        return started <= parity(net)[0]

    def rises(net):
        bits, inverted = parity(net)
        if bits not in edges:
            raise EnergyError(f"{path}: {net} switches with {start}, but the path passes no net of its parity")
        return next(iter(edges[bits])) != inverted

    # Each cell of the tree whose output switches, from the input that the path names or its first that switches
    named = {step.instance: step.input for step in on_path}
    switching = []
    for name in sorted(members):
        cell = kinds[name]
        output = block.OUTPUTS[cell][0]
        out = nets[name].get(output)
        if out is None or not switches(out):
            continue
        inputs_switched = [pin for pin in block.PINS[cell] if pin not in block.OUTPUTS[cell] and pin in nets[name]
                           and switches(nets[name][pin])]
        pin = named.get(name) or (inputs_switched or [None])[0]
        if pin is None:
            raise EnergyError(f"{path}: {name} switches with {start} but none of its inputs does")
        if f"{name}/{pin}" not in slews or out not in caps:
            raise EnergyError(f"{nets_path} gives no slew at {name}/{pin} or no capacitance of {out}")
        rising = rises(nets[name][pin])
        switching.append(Step(name, cell, pin, output, rising, rises(out),
                              slews[f"{name}/{pin}"][0 if rising else 1], caps[out]))

    # Nets that switch: the tree's own with their wire, and the inputs with the tree's own pins alone
    switched = {nets[name][block.OUTPUTS[kinds[name]][0]] for name in members} | {
        net for name in members for pin, net in nets[name].items() if ports.get(net) == "input"}
    switched = sorted(net for net in switched if switches(net))
    takes = sorted({cell for net in switched if ports.get(net) == "input"
                    for name, cell, _ in takers.get(net, []) if name in members})
    cells, _ = read_cells(libraries_list(libraries), takes)
    loads, reduced = [], 0
    for net in switched:
        if ports.get(net) == "input":
            cap = sum(pin_capacitance(cells, cell, pin, path) for name, cell, pin in takers.get(net, [])
                      if name in members)
        elif net in caps:
            cap = caps[net]
        else:
            raise EnergyError(f"{nets_path} gives no capacitance of {net}")
        if drivers.get(net, (None, None))[1] == block.REDUCED:
            if swing is None:
                raise EnergyError(f"{net} is an {block.REDUCED} output, whose swing has no figure")
            reduced += 1
            loads.append((cap, float(swing)))
        else:
            loads.append((cap, None))
    return switched_energy(switching, loads, libraries, path, start, points[-1].name), reduced


def edge_energy_line(cell, corner, found, reduced, swing, path, nets_path, libraries):
    """The line of the block report that gives a tree's switching energy at one corner."""
    short = (f", {reduced} of them {block.REDUCED} outputs at C V times their swing of {block.plain(swing)} V from "
             f"{block.SWING_ROW}" if reduced else "")
    return (f"tree {cell} {corner} switching energy of one input edge {found.total_fJ:.4f} fJ: "
            f"{found.internal_fJ:.4f} fJ of internal energy in {len(found.steps)} cells and {found.nets_fJ:.4f} fJ as "
            f"half the C V2 of {len(found.nets)} nets at {found.vdd:g} V{short}, every cell and net of the tree that "
            f"the edge of {found.start} on the worst path to {found.end} switches, from {path}, {nets_path} and "
            f"{' and '.join(map(str, libraries))}")
