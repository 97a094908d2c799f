"""Pass XOR chain check"""

import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "src"))

from ovrail import characterize as ch  # noqa: E402
from ovrail import derate  # noqa: E402
from ovrail import text as text_file  # noqa: E402
from ovrail.derate import DerateError  # noqa: E402

DECK = REPO / "benches" / "chain.sp"
# slew of the input ramp, in ns (20 % to 80 %): the kit's third index point
SLEW_NS = 0.0531329
LOADED = re.compile(r"^p?y\d+$")
PORTS = re.compile(r"^\*\s*ports\s+(\S+)\s+(.+)$")
CHAIN = re.compile(r"^\*\s*chain\s+(\S+)\s+(\S+)\s*$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
EDGES = ("rise", "fall")


def farads(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise DerateError(f"{DECK.name}: cannot read the capacitance {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def read_deck(text, cells):
    """The deck's sources, instances, capacitors and chains, with its lines before and after the circuit.

    Each chain is declared by its pass cell and its output net.
    """
    orders = {}
    bench = derate.Bench("chain")
    head, tail, sources = [], [], []
    in_control = False
    for line in text.splitlines():
        words = line.split()
        declared = PORTS.match(line)
        if declared:
            orders[declared[1]] = declared[2].split()
            continue
        chain = CHAIN.match(line)
        if chain:
            if chain[1] in bench.chains:
                raise DerateError(f"{DECK.name}: declares the chain of {chain[1]} twice")
            bench.chains[chain[1]] = chain[2]
            continue
        if in_control or line.lower().startswith(".control"):
            in_control = not line.lower().startswith(".endc")
            tail.append(line)
        elif not words or line.startswith("*"):
            continue
        elif words[0][0].upper() == "X":
            cell = words[-1]
            if cell not in orders:
                raise DerateError(f"{DECK.name}: {words[0]} is a {cell}, whose port order the deck does not name")
            if len(words) - 2 != len(orders[cell]):
                raise DerateError(f"{DECK.name}: {words[0]} has {len(words) - 2} nets for the "
                                  f"{len(orders[cell])} ports of {cell}")
            bench.add(f"u_{words[0][1:]}", cell, dict(zip(orders[cell], words[1:-1])))
        elif words[0][0].upper() == "C":
            if words[2] != "0":
                raise DerateError(f"{DECK.name}: {words[0]} must go to ground")
            bench.load(words[1], farads(words[3]) * 1e12)
        elif words[0][0].upper() == "V":
            sources.append(line)
            if "PULSE" in line.upper():
                bench.sources.append((words[1], False))
        elif line.startswith(".end"):
            continue
        else:
            head.append(line)

    # check the declared orders against the extracted cells
    for cell, order in orders.items():
        if cell not in cells:
            raise DerateError(f"{DECK.name}: names the ports of {cell}, which is not measured")
        if sorted(order) != sorted(cells[cell].ports):
            raise DerateError(f"{DECK.name}: ports {' '.join(order)} of {cell} are not the extracted "
                              f"{' '.join(cells[cell].ports)}")
    if not bench.sources:
        raise DerateError(f"{DECK.name}: no PULSE source")
    if not bench.chains:
        raise DerateError(f"{DECK.name}: declares no chain")
    for cell in bench.chains:
        if cell not in cells or not cells[cell].pass_inputs:
            raise DerateError(f"{DECK.name}: declares a chain of {cell}, which is not a measured pass cell")
    return bench, head, sources, tail


def check_outputs(bench):
    """The deck's outputs must be exactly the declared chains' outputs."""
    declared = sorted(bench.chains.values())
    if sorted(bench.outputs) != declared:
        raise DerateError(f"{DECK.name}: the outputs {', '.join(sorted(bench.outputs)) or 'none'} are not the "
                          f"declared chains' {', '.join(declared)}")


def hold_rails(bench, cells):
    """Signal pins on the supply or the ground become the held nets hi and lo."""
    for name, cell, nets in bench.instances:
        supply = next(net for port, net in nets.items() if ch.SUPPLIES.get(port) == "supply")
        for port, net in nets.items():
            if port in ch.SUPPLIES:
                continue
            if net == "0":
                nets[port] = "lo"
            elif net == supply:
                nets[port] = "hi"


def outputs(bench, cells):
    """Nets driven by a cell output and read by no cell input."""
    driven, read = [], set()
    for _, cell, nets in bench.instances:
        driven += [nets[pin] for pin in cells[cell].outputs]
        read |= {nets[pin] for pin in cells[cell].inputs}
    return [net for net in driven if net not in read]


def load_nets(bench, cells, liberty, limit=derate.LOAD_PF):
    """A capacitor on each net y1, y2, py1, py2 and so on, so that with its pins it carries the load limit."""
    loaded = sorted({net for _, _, nets in bench.instances for net in nets.values() if LOADED.match(net)})
    if not loaded:
        raise DerateError(f"{DECK.name}: no net y1, y2 and so on to load")
    for net in loaded:
        pins = sum(derate.cell_pin(liberty, cell, pin) for _, cell, nets in bench.instances
                   for pin in cells[cell].inputs if nets[pin] == net)
        bench.load(net, limit - pins)
    return loaded


def write_deck(bench, cells, head, sources, tail, corner, netlists, models, slew_ns):
    lines = ["* Chain of four pass XOR levels at " + corner.name + ", written by benches/chain.py"]
    for line in head:
        words = line.split()
        if words[0].lower() == ".lib":
            line = f".lib \"{models}\" {corner.process}"
        elif words[0].lower() == ".include":
            name = Path(words[1]).stem
            if name not in netlists:
                raise DerateError(f"{DECK.name}: includes {words[1]}, which is not a measured cell")
            line = f".include \"{netlists[name]}\""
        elif words[0].lower() == ".temp":
            line = f".temp {corner.temp:g}"
        elif words[0].lower() == ".param":
            line = f".param vdd={corner.vdd:g} ramp={ch.ramp_ns(slew_ns) * 1e3:.6g}p"
        lines.append(line)
    lines += sources
    lines += derate.spice_lines(bench, cells)
    lines += tail
    lines += [".end"]
    return "\n".join(lines) + "\n"


def sta_script(liberty, bench, derate_path, slew_ns):
    sources = " ".join(net for net, _ in bench.sources)
    lines = [f"set_input_transition {slew_ns * 1e3:.7g} [get_ports {{{sources}}}]"]
    for output in bench.outputs:
        lines.append(f"paths plain_{output} 0 {output} {{{sources}}} from")
    lines.append(f"source {{{derate_path}}}")
    for output in bench.outputs:
        lines.append(f"paths derated_{output} 0 {output} {{{sources}}} from")
    return (derate.sta_header(liberty, "chain.v", bench.name, bench.outputs, bench.capacitors)
            + "\n".join(lines) + "\n")


def spice_names(bench):
    return [f"{kind}_{edge}_{output}" for output in bench.outputs for kind in ("d", "v") for edge in EDGES]


def compare(real, paths, output):
    """Delays in ps by input edge: ngspice, OpenSTA and OpenSTA derated; the derated one must not be below."""
    rows = {}
    for edge in EDGES:
        plain = paths[(f"plain_{output}", 0, edge)][-1][1]
        derated = paths[(f"derated_{output}", 0, edge)][-1][1]
        rows[edge] = (real[edge], plain, derated)
    short = [edge for edge, (spice, _, derated) in rows.items() if derated < spice]
    return rows, short


def settled(values, vdd, corner, output):
    """The output must sit at opposite rails at the ends of the two windows."""
    levels = [values[f"v_rise_{output}"], values[f"v_fall_{output}"]]
    rails = [min((0.0, vdd), key=lambda rail: abs(level - rail)) for level in levels]
    if any(abs(level - rail) > derate.SETTLED * vdd for level, rail in zip(levels, rails)) or rails[0] == rails[1]:
        raise DerateError(f"{corner}: {output} stands at {levels[0]:.3f} V and {levels[1]:.3f} V at the "
                          f"ends of the two windows, not at opposite rails")


def run(corner, cells, netlists, models, liberty, derate_path, folder, slew_ns=SLEW_NS):
    """Both timings of every chain of the deck at one corner, by pass cell.

    liberty is the file, or the files, that hold the chain's cells.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    where = f"chain at {corner.name}"

    bench, head, sources, tail = read_deck(text_file.read_text(DECK, DerateError), cells)
    hold_rails(bench, cells)
    bench.outputs = outputs(bench, cells)
    check_outputs(bench)
    load_nets(bench, cells, liberty)

    # simulate the chain
    (folder / "chain.sp").write_text(write_deck(bench, cells, head, sources, tail, corner, netlists, models,
                                                slew_ns))
    print(f"chain: {corner.name}: ngspice in {folder}", flush=True)
    log, spice_time = derate.run_tool(["ngspice", "-b", "chain.sp"], folder, "ngspice.log", where)
    values = derate.spice_values(log, spice_names(bench), f"{where} (see {folder / 'ngspice.log'})")
    for output in bench.outputs:
        settled(values, corner.vdd, corner.name, output)

    # time it in OpenSTA without and with the derate
    (folder / "chain.v").write_text(derate.verilog(bench, cells))
    libraries = [Path(path).resolve() for path in derate.liberty_list(liberty)]
    (folder / "chain.tcl").write_text(sta_script(libraries, bench, Path(derate_path).resolve(), slew_ns))
    log, sta_time = derate.run_tool(["sta", "-no_init", "-no_splash", "-exit", "chain.tcl"], folder, "sta.log",
                                    where)
    wanted = [(f"{label}_{output}", 0, edge) for output in bench.outputs for label in ("plain", "derated")
              for edge in EDGES]
    paths = derate.sta_paths(log, wanted, f"{where} (see {folder / 'sta.log'})")
    print(f"chain: {corner.name}: ngspice {spice_time:.0f} s, OpenSTA {sta_time:.0f} s", flush=True)
    results = {}
    for cell, output in bench.chains.items():
        real = {edge: values[f"d_{edge}_{output}"] * 1e12 for edge in EDGES}
        results[cell] = compare(real, paths, output)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the delay of a chain of pass XORs in ngspice "
                                                 "with OpenSTA's, without and with the derate")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--corner-file", default=str(REPO / "signoff" / "ovrail.limits.toml"))
    parser.add_argument("--list", default=str(REPO / "cells" / "cells.toml"))
    parser.add_argument("--extracted", default=str(REPO / "build" / "extracted"))
    parser.add_argument("--lib-dir", default=str(REPO / "lib"))
    parser.add_argument("--derate", default=str(REPO / "lib" / "ovrail_derate.tcl"))
    parser.add_argument("--out", default=str(REPO / "build" / "chain"))
    args = parser.parse_args(argv)

    try:
        models = ch.kit_models()
    except ch.CharacterizeError as error:
        raise DerateError(str(error)) from None
    if not Path(args.derate).is_file():
        raise DerateError(f"derate file {args.derate} does not exist; run python -m ovrail.derate first")
    try:
        corners = ch.named_corners(args.corner_file, args.corners)
    except ch.CharacterizeError as error:
        raise DerateError(str(error)) from None
    cells, _ = derate.load_cells(args.list, args.extracted)
    netlists = {name: (Path(args.extracted) / f"{name}.spice").resolve() for name in cells}
    liberty = {corner: derate.library_files(args.lib_dir, corner, cells) for corner in args.corners}

    # run one session for each corner
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=len(args.corners)) as pool:
        futures = {corner: pool.submit(run, corners[corner], cells, netlists, models, liberty[corner], args.derate,
                                       Path(args.out) / corner) for corner in args.corners}
        results = {corner: future.result() for corner, future in futures.items()}

    print(f"\n{'chain':<10}{'corner':<8}{'input':<7}{'ngspice ps':>11}{'OpenSTA ps':>11}{'derated ps':>11}")
    failed = []
    tables = {}
    for corner, chains in results.items():
        for cell, (rows, short) in chains.items():
            for edge, (spice, plain, derated) in rows.items():
                print(f"{cell:<10}{corner:<8}{edge:<7}{spice:>11.1f}{plain:>11.1f}{derated:>11.1f}")
            failed += [f"{cell} {corner} {edge}" for edge in short]
            tables.setdefault(cell, {})[corner] = {
                edge: {"ngspice_ps": spice, "opensta_ps": plain, "derated_ps": derated}
                for edge, (spice, plain, derated) in rows.items()}
    print(f"chain: {time.monotonic() - start:.0f} s")

    # the three delays of each chain, corner and edge; the datasheet of xor2tg_1 reads its chain under corners
    result = {"derate": str(args.derate), "corners": tables.get("xor2tg_1", {}), "chains": tables}
    (Path(args.out) / "result.json").write_text(json.dumps(result, indent=1))
    if failed:
        raise DerateError(f"OpenSTA with the derate is below ngspice at {', '.join(failed)}")
    print("chain: OpenSTA with the derate is not below ngspice in any chain, corner or edge")


if __name__ == "__main__":
    try:
        main()
    except DerateError as error:
        print(f"chain: {error}", file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        print(f"chain: {error.filename}: {error.strerror}" if error.filename else f"chain: {error}",
              file=sys.stderr)
        sys.exit(1)
