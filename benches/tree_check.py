"""Static XOR tree check"""

import argparse
import json
import re
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "src"))

from ovrail import block  # noqa: E402
from ovrail import characterize as ch  # noqa: E402
from ovrail import derate  # noqa: E402
from ovrail import energy  # noqa: E402
from ovrail import text as text_file  # noqa: E402

TREE = block.TREES[2]
# largest difference of ngspice from OpenSTA, in percent of OpenSTA's figure
LIMIT_PCT = 10.0
# time after the input edge that the run lasts, and its step, in ns
RUN_NS = 6.0
STEP_NS = 0.001
START_NS = 0.1
ARRIVAL = re.compile(r"^\s*(-?[0-9.]+)\s+data arrival time\s*$", re.MULTILINE)


class CheckError(RuntimeError):
    pass


# Inputs

def read_spef(path):
    """Wire capacitance of each net in pF from a SPEF file without pin capacitance, coupling taken to ground."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"SPEF {path} does not exist; run make timing")
    text = text_file.read_text(path, CheckError)
    if not re.search(r'^\*DESIGN_FLOW .*"PIN_CAP NONE"', text, re.MULTILINE):
        raise CheckError(f"{path} does not state PIN_CAP NONE, so its totals may hold the pins")
    if not re.search(r"^\*C_UNIT 1 PF\s*$", text, re.MULTILINE):
        raise CheckError(f"{path} does not give capacitance in 1 PF")
    names = dict(re.findall(r"^(\*\d+) (\S+)\s*$", text, re.MULTILINE))
    caps = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("*D_NET"):
            continue
        words = line.split()
        try:
            value = float(words[2])
        except (IndexError, ValueError):
            raise CheckError(f"{path}:{number}: cannot read the line {line.strip()!r}") from None
        net = names.get(words[1], words[1])
        if net in caps or value < 0:
            raise CheckError(f"{path}:{number}: {net} is given twice or below zero")
        caps[net] = value
    if not caps:
        raise CheckError(f"{path} holds no net")
    return caps


def path_times(path):
    """OpenSTA's arrival at each cell output and output port of a path file, and the path's arrival, in ns."""
    points = energy.read_path(path)
    text = text_file.read_text(path, energy.EnergyError)
    times = []
    for line in text.splitlines():
        match = energy.ROW.match(line)
        if match and (len(match[1].split()) == 4 or match[4] == "out"):
            times.append((match[3], match[2] == "^", float(match[1].split()[-1])))
    arrival = ARRIVAL.findall(text)
    if len(arrival) != 1:
        raise CheckError(f"{path} gives {len(arrival)} data arrival times, not one")
    if [name for name, _, _ in times] != [point.name for point in points if point.cap is not None or
                                           point.kind == "out"]:
        raise CheckError(f"{path}: the outputs of the path cannot be matched to their times")
    return points, times, float(arrival[0])


def solve(equations, unknowns):
    """A solution over GF(2) of equations given as (set of unknowns, value), free unknowns 0; None if there is
    none."""
    order = sorted(unknowns)
    rows = [(sum(1 << order.index(name) for name in names), value) for names, value in equations]
    pivots = []
    for bit in range(len(order)):
        found = next((index for index in range(len(pivots), len(rows)) if rows[index][0] >> bit & 1), None)
        if found is None:
            continue
        rows[len(pivots)], rows[found] = rows[found], rows[len(pivots)]
        mask, value = rows[len(pivots)]
        rows = [(other ^ mask, result ^ value) if index != len(pivots) and other >> bit & 1 else (other, result)
                for index, (other, result) in enumerate(rows)]
        pivots.append(bit)
    if any(mask == 0 and value for mask, value in rows):
        return None
    solution = {name: 0 for name in order}
    for row, bit in enumerate(pivots):
        solution[order[bit]] = rows[row][1]
    return solution


# Deck

def plan(path, netlist):
    """The cells of the tree that the edge starting its worst path switches, with the nets that switch, their
    edges, and the level of each net that stays."""
    points, times, arrival = path_times(path)
    ports, instances = block.read_netlist(netlist)
    drivers, takers = block.net_drivers(instances, block.OUTPUTS)
    members = block.cone(ports, instances, drivers, (TREE.true, TREE.complement), block.OUTPUTS,
                         f"the {TREE.cell} tree")
    parity = block.parities(ports, instances)
    nets = {name: pins for name, _, pins in instances}
    kinds = {name: cell for name, cell, _ in instances}

    # Net of each point of the path, with its level before the edge
    def net_of(name):
        if name in ports:
            return name
        instance, _, pin = name.rpartition("/")
        if pin not in nets.get(instance, {}):
            raise CheckError(f"{path}: {name} is on no net of {netlist}")
        return nets[instance][pin]

    start = points[0].name
    if len(parity(start)[0]) != 1:
        raise CheckError(f"{path} starts at {start}, not at an input")
    (bit,) = parity(start)[0]
    equations = []
    for point in points:
        bits, inverted = parity(net_of(point.name))
        equations.append((bits, int(point.rising) ^ int(inverted) ^ 1))
    state = solve(equations, {index for bits, _ in equations for index in bits})
    if state is None:
        raise CheckError(f"{path}: no input state gives the path its edges")

    def before(net):
        bits, inverted = parity(net)
        return sum(state.get(index, 0) for index in bits) % 2 ^ int(inverted)

    # Cells whose output switches, and every other cell on a net that switches, which only a diode may be
    switching = [name for name in sorted(members) if bit in parity(nets[name][block.OUTPUTS[kinds[name]][0]])[0]]
    switched = sorted({net for name in switching for net in nets[name].values() if bit in parity(net)[0]})
    for net in switched:
        for name, cell, _ in takers.get(net, []):
            if name not in switching and cell != block.DIODE and ports.get(net) != "input":
                raise CheckError(f"{net} switches and reaches {name}, a {cell} outside the switching cells")
    diodes = sorted(name for net in switched if ports.get(net) != "input"
                    for name, cell, _ in takers.get(net, []) if cell == block.DIODE)
    held = {net: before(net) for name in switching for net in nets[name].values() if bit not in parity(net)[0]}
    return {"points": points, "times": times, "arrival_ns": arrival, "start": start, "end": points[-1].name,
            "cells": [(name, kinds[name], nets[name]) for name in switching + diodes], "switched": switched,
            "rising": {net: not before(net) for net in switched}, "held": held, "ports": ports,
            "path_nets": [(net_of(name), rising) for name, rising, _ in times]}


def spice_name(net):
    """A net name that ngspice takes."""
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def deck(found, wires, corner, models, netlists, slew_ns):
    """The deck of one run: ramps on the switching inputs, the cells from their extracted netlists, each switching
    net's wire as one capacitor, and a crossing time at half the supply for every net of the path."""
    ramp = ch.ramp_ns(slew_ns)
    lines = [f"* Worst path of the {TREE.cell} tree at {corner.name}, written by benches/tree_check.py",
             f".lib \"{models}\" {corner.process}"]
    lines += [f".include \"{netlists[cell]}\"" for cell in sorted({cell for _, cell, _ in found["cells"]})]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
              "Vdd vdd 0 dc {vdd}", "Vhi hi 0 dc {vdd}", "Vlo lo 0 dc 0"]

    # Inputs ramp together, each crossing half the supply at START_NS plus half the ramp
    for net in found["switched"]:
        if found["ports"].get(net) != "input":
            continue
        low, high = ("0", "{vdd}") if found["rising"][net] else ("{vdd}", "0")
        source = spice_name(net)
        lines.append(f"V{source} {source} 0 PWL(0 {low} {START_NS:g}n {low} {START_NS + ramp:.6g}n {high})")

    # Cells, with each held net on a rail
    for instance, cell, pins in found["cells"]:
        ports = []
        for port in netlists.ports[cell]:
            kind = ch.SUPPLIES.get(port)
            if kind:
                ports.append("vdd" if kind == "supply" else "0")
            elif port not in pins:
                raise CheckError(f"{instance} leaves the {cell} port {port} open")
            elif pins[port] in found["held"]:
                ports.append("hi" if found["held"][pins[port]] else "lo")
            else:
                ports.append(spice_name(pins[port]))
        lines.append(f"X{spice_name(instance)} {' '.join(ports)} {cell}")

    # Wire of each switching net inside the block; an input is an ideal source
    for net in found["switched"]:
        if found["ports"].get(net) == "input":
            continue
        if net not in wires:
            raise CheckError(f"the SPEF gives no capacitance of {net}")
        lines.append(f"Cw_{spice_name(net)} {spice_name(net)} 0 {wires[net]:.7g}p")

    # Crossings at half the supply, and the output's level at the end
    end = START_NS + ramp + RUN_NS
    lines += [f".tran {STEP_NS:g}n {end:g}n", ".control", "run"]
    for index, (net, rising) in enumerate(found["path_nets"]):
        edge = "rise" if rising else "fall"
        lines.append(f"meas tran t{index} when v({spice_name(net)})={corner.vdd / 2:g} {edge}=1")
    lines += [f"meas tran level find v({spice_name(found['path_nets'][-1][0])}) at={end:g}n", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Netlists(dict):
    """Extracted netlist of each cell, with its port order."""

    def __init__(self, folder, cells):
        super().__init__()
        self.ports = {}
        for cell in cells:
            path = (Path(folder) / f"{cell}.spice").resolve()
            try:
                self.ports[cell] = ch.subckt_ports(path, cell)
            except ch.CharacterizeError as error:
                raise CheckError(f"{error}; run make extract") from None
            self[cell] = path


# Comparison

def compare(spice_ns, sta_ns, limit_pct=LIMIT_PCT):
    """ngspice's delay against OpenSTA's, in percent of OpenSTA's, and whether it lies within the limit."""
    if sta_ns <= 0 or spice_ns <= 0:
        raise CheckError(f"a delay of {spice_ns} ns in ngspice or {sta_ns} ns in OpenSTA is not above zero")
    difference = (spice_ns - sta_ns) / sta_ns * 100
    # round off the last bits of the division, so that a difference of exactly the limit holds
    return difference, round(abs(difference), 9) <= limit_pct


def stage_lines(found, crossings):
    """Each cell of the path with its delay in ngspice and in OpenSTA, in ps."""
    lines = []
    previous_spice, previous_sta = crossings[0], found["times"][0][2]
    for (pin, rising, sta_time), spice_time in zip(found["times"][1:], crossings[1:]):
        spice_delay, sta_delay = (spice_time - previous_spice) * 1e3, (sta_time - previous_sta) * 1e3
        lines.append(f"{pin:<24}{'rise' if rising else 'fall':<6}{spice_delay:>12.1f}{sta_delay:>12.1f}"
                     f"{spice_delay - sta_delay:>+10.1f}")
        previous_spice, previous_sta = spice_time, sta_time
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"simulate the worst path of the {TREE.cell} tree in ngspice with "
                                                 "the routed wire and compare it with OpenSTA")
    parser.add_argument("--path", default=str(REPO / "build" / "block" / "timing" / f"path_{TREE.cell}_tt.rpt"))
    parser.add_argument("--netlist", default=str(REPO / "build" / "block" / "parity_final.v"))
    parser.add_argument("--spef", default=str(REPO / "build" / "block" / "timing" / "parity.spef"))
    parser.add_argument("--extracted", default=str(REPO / "build" / "extracted"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--corner-file", default=str(REPO / "signoff" / "ovrail.limits.toml"))
    parser.add_argument("--out", default=str(REPO / "build" / "tree_check"))
    args = parser.parse_args(argv)

    try:
        models = ch.kit_models()
        corner = ch.named_corners(args.corner_file, [args.corner])[args.corner]
    except ch.CharacterizeError as error:
        raise CheckError(str(error)) from None
    found = plan(args.path, args.netlist)
    wires = read_spef(args.spef)
    netlists = Netlists(args.extracted, sorted({cell for _, cell, _ in found["cells"]}))
    slew_ns = found["points"][0].slew
    print(f"tree_check: {found['start']} to {found['end']}, {len(found['cells'])} cells, "
          f"{len(found['switched'])} switching nets, {len(found['held'])} nets held", flush=True)

    # Run one single-threaded ngspice
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "tree_check.sp").write_text(deck(found, wires, corner, models, netlists, slew_ns))
    print(f"tree_check: ngspice in {folder}", flush=True)
    start = time.monotonic()
    try:
        log, _ = derate.run_tool(["ngspice", "-b", "tree_check.sp"], folder, "ngspice.log", "tree check")
        names = [f"t{index}" for index in range(len(found["path_nets"]))]
        values = derate.spice_values(log, names + ["level"], f"tree check (see {folder / 'ngspice.log'})")
    except derate.DerateError as error:
        raise CheckError(str(error)) from None
    crossings = [values[name] * 1e9 for name in names]
    rail = corner.vdd if found["path_nets"][-1][1] else 0.0
    if abs(values.get("level", -1.0) - rail) > ch.SETTLED * corner.vdd:
        raise CheckError(f"{found['end']} ends at {values.get('level')} V, not at {rail:g} V "
                         f"(see {folder / 'ngspice.log'})")
    spice_ns = crossings[-1] - crossings[0]
    difference, within = compare(spice_ns, found["arrival_ns"])

    # Print the path stage by stage, then the whole
    lines = [f"Worst path of the {TREE.cell} tree at {corner.name}, {found['start']} to {found['end']}, ngspice on "
             f"{args.extracted} with the wire of {args.spef} against OpenSTA in {args.path}",
             f"{'output':<24}{'edge':<6}{'ngspice ps':>12}{'OpenSTA ps':>12}{'diff ps':>10}",
             *stage_lines(found, crossings),
             f"path: ngspice {spice_ns * 1e3:.1f} ps, OpenSTA {found['arrival_ns'] * 1e3:.1f} ps, "
             f"{difference:+.1f} % (limit {LIMIT_PCT:g} %)"]
    for line in lines:
        print(f"tree_check: {line}")
    (folder / "table.txt").write_text("\n".join(lines) + "\n")
    (folder / "result.json").write_text(json.dumps({
        "corner": corner.name, "start": found["start"], "end": found["end"], "ngspice_ps": spice_ns * 1e3,
        "opensta_ps": found["arrival_ns"] * 1e3, "difference_pct": difference, "limit_pct": LIMIT_PCT,
        "wire": str(args.spef), "seconds": time.monotonic() - start}, indent=1))
    if not within:
        raise CheckError(f"ngspice gives {spice_ns * 1e3:.1f} ps against OpenSTA's {found['arrival_ns'] * 1e3:.1f} ps, "
                         f"{difference:+.1f} %, past {LIMIT_PCT:g} %")
    print(f"tree_check: ngspice lies within {LIMIT_PCT:g} % of OpenSTA")


if __name__ == "__main__":
    try:
        main()
    except (CheckError, block.BlockError, energy.EnergyError) as error:
        print(f"tree_check: {error}", file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        print(f"tree_check: {error.filename}: {error.strerror}" if error.filename else f"tree_check: {error}",
              file=sys.stderr)
        sys.exit(1)
