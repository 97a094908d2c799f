"""Published XOR netlists on the study bench"""

import argparse
import csv
import importlib.util
import io
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "src"))

from ovrail import text as text_file  # noqa: E402

STUDY = REPO / "benches" / "study.sp"
INVERTER = REPO / "cells" / "inv_1.cdl"
FIXTURES = REPO / "tests" / "fixtures" / "published"
MODELS = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
NETLISTS = ("xor_1", "xor_2", "xor_3")
# cells that the study bench holds, each replaced by the published netlist
RIVALS = ("xor2tg_1", "xor2pn_1", "xor2s_1")
CORNER = "tt"
VDD = 1.8
TEMP = 27
PORTS = "a an b bn y vdd"
RESULT = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)
PLACEHOLDER = re.compile(r"\{(\w+)\}")

# figures that the study bench prints, with their units
BENCH = {
    "tg_y00": "V",
    "tg_y01": "V",
    "tg_y10": "V",
    "tg_y11": "V",
    "tg_rest": "nA",
    "tg_delay": "ps",
    "tg_driven": "ps",
}

# published figure and the measured figure that answers it
MAPPING = {
    "y for a = 0, b = 0": "tg_y00",
    "y for a = 0, b = 1": "tg_y01",
    "y for a = 1, b = 0": "tg_y10",
    "y for a = 1, b = 1": "tg_y11",
    "Largest current at rest (xor and the next inverter)": "tg_rest",
    "Slower of the two delays, b to y": "tg_delay",
    "Gate area": "gate_area",
}
AREA_UNIT = "µm²"

# quantity and scale of each unit
UNITS = {
    "pV": ("voltage", 1e-12),
    "nV": ("voltage", 1e-9),
    "mV": ("voltage", 1e-3),
    "V": ("voltage", 1.0),
    "pA": ("current", 1e-12),
    "nA": ("current", 1e-9),
    "ps": ("time", 1e-12),
    "mµm²": ("area", 1e-3),
    "µm²": ("area", 1.0),
}
COLUMNS = ("netlist", "figure", "unit", "published", "measured", "difference_pct")


class BenchError(RuntimeError):
    pass


def load_gates():
    spec = importlib.util.spec_from_file_location("gates", REPO / "benches" / "gates.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def convert(value, unit, target):
    """Value in unit, expressed in target."""
    for name in (unit, target):
        if name not in UNITS:
            raise BenchError(f"unknown unit {name!r}")
    if UNITS[unit][0] != UNITS[target][0]:
        raise BenchError(f"cannot convert {unit} ({UNITS[unit][0]}) to {target} ({UNITS[target][0]})")
    return value * UNITS[unit][1] / UNITS[target][1]


def difference_pct(measured, published):
    if published == 0:
        raise BenchError("a published value of zero has no difference in percent")
    return 100.0 * (measured - published) / abs(published)


def rounded(value, digits):
    # add zero so that a tiny negative difference reads 0.00, not -0.00
    return f"{round(value, digits) + 0.0:.{digits}f}"


def measured_name(figure):
    if figure not in MAPPING:
        raise BenchError(f"published figure {figure!r} has no measured figure to compare with")
    return MAPPING[figure]


def measured_unit(name):
    return AREA_UNIT if name == "gate_area" else BENCH[name]


def read_figures(path, netlists=NETLISTS):
    """Published figures of the XOR netlists, in the order of the file."""
    if not path.is_file():
        raise BenchError(f"{path} does not exist; run tools/copy_published.py")
    with io.StringIO(text_file.read_text(path, BenchError), newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or [word.strip() for word in header] != ["netlist", "figure", "published", "unit"]:
            raise BenchError(f"{path}: the header is not netlist,figure,published,unit")
        rows, seen = [], set()
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != 4:
                raise BenchError(f"{path}:{number}: {len(fields)} fields where 4 are expected")
            netlist, figure, text, unit = (field.strip() for field in fields)
            if netlist not in netlists:
                if netlist.startswith("xor"):
                    raise BenchError(f"{path}:{number}: {netlist} is not among {', '.join(netlists)}")
                continue
            try:
                published = float(text)
            except ValueError:
                published = math.nan
            if not math.isfinite(published):
                raise BenchError(f"{path}:{number}: published value {text!r} is not a number")
            if unit not in UNITS:
                raise BenchError(f"{path}:{number}: unknown unit {unit!r}")
            if (netlist, figure) in seen:
                raise BenchError(f"{path}:{number}: {netlist} lists {figure!r} twice")
            seen.add((netlist, figure))
            measured_name(figure)
            rows.append({"netlist": netlist, "figure": figure, "published": published, "unit": unit})

    # every netlist must list every figure, to catch a cut file
    for name in netlists:
        absent = [figure for figure in MAPPING if (name, figure) not in seen]
        if len(absent) == len(MAPPING):
            raise BenchError(f"{path}: no published figures for {name}")
        if absent:
            raise BenchError(f"{path}: {name} lacks {', '.join(repr(figure) for figure in absent)}")
    return rows


def read_netlist(name, folder=FIXTURES):
    path = folder / f"{name}.sp"
    if not path.is_file():
        raise BenchError(f"{path} does not exist; run tools/copy_published.py")
    text = text_file.read_text(path, BenchError)

    # the adapter relies on the published port order
    header = re.search(r"^\.subckt\s+xor\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not header:
        raise BenchError(f"{path}: no .subckt xor")
    if header[1].split() != PORTS.split():
        raise BenchError(f"{path}: .subckt xor has ports {header[1].strip()!r}, not {PORTS!r}")
    return text, path


def write_deck(name, folder, models, study=STUDY, fixtures=FIXTURES):
    netlist, source = read_netlist(name, fixtures)
    if not study.is_file():
        raise BenchError(f"{study} does not exist")
    if not INVERTER.is_file():
        raise BenchError(f"{INVERTER} does not exist")
    text = text_file.read_text(study, BenchError)
    inverter = text_file.read_text(INVERTER, BenchError)

    # the study deck must leave models and cells to the sign-off
    for pattern, what in ((r"^\.lib\b", "a .lib line"), (r"^\.subckt\s+(xor2tg_1|xor2pn_1|xor2s_1|inv_1|xor)\b", "its own cell")):
        if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"{study} holds {what}, which the sign-off would drop")

    # supply as the sign-off does
    text = text.replace("{vdd}", f"{VDD:g}")
    left = sorted(set(PLACEHOLDER.findall(text)))
    if left:
        raise BenchError(f"{study} uses {', '.join(left)}, which this script does not supply")

    # the published xor stands in every rival's place, and only the rows of xor2tg_1 are read
    adapter = "".join(f"* published xor in place of {rival}\n"
                      f".subckt {rival} a an b bn y VGND VNB VPB VPWR\n"
                      "Xpublished a an b bn y VPWR xor\n"
                      ".ends\n" for rival in RIVALS)
    deck = "\n".join([
        f"* {name} on the XOR study bench, written by benches/published.py",
        f".lib {models} {CORNER}",
        f".temp {TEMP}",
        "",
        netlist.rstrip("\n"),
        "",
        adapter,
        inverter.rstrip("\n"),
        "",
        text,
    ])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    return path


def parse(log, returncode, name, folder):
    """Bench figures of one run; a failed run or a missing measurement is an error."""
    errors = [line.strip() for line in log.splitlines() if line.lower().lstrip().startswith("error")]
    if returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {returncode}"
        raise BenchError(f"{name}: ngspice failed ({first}), see {folder / 'ngspice.log'}")
    values = {}
    for key, text in RESULT.findall(log):
        if key not in BENCH:
            continue
        try:
            values[key] = float(text)
        except ValueError:
            raise BenchError(f"{name}: measurement {key} reads {text!r}, not a number") from None
    missing = [key for key in BENCH if key not in values]
    if missing:
        raise BenchError(f"{name}: measurements missing: {', '.join(missing)}")
    return values


def simulate(name, folder, models):
    deck = write_deck(name, folder, models)
    print(f"published: {name}: ngspice on {deck}", flush=True)
    start = time.monotonic()
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                         stdin=subprocess.DEVNULL)
    log = text_file.write_log(run.stdout + run.stderr, folder / "ngspice.log", BenchError)
    values = parse(log, run.returncode, name, folder)
    print(f"published: {name}: done in {time.monotonic() - start:.1f} s", flush=True)
    return values


def compare(rows, measured):
    """Table rows, the measured figure in the published unit."""
    table = []
    for row in rows:
        key = measured_name(row["figure"])
        values = measured.get(row["netlist"], {})
        if key not in values:
            raise BenchError(f"{row['netlist']}: no measured {key} for {row['figure']!r}")
        value = convert(values[key], measured_unit(key), row["unit"])
        table.append({"netlist": row["netlist"], "figure": row["figure"], "unit": row["unit"],
                      "published": row["published"], "measured": value,
                      "difference_pct": difference_pct(value, row["published"])})
    return table


def write_table(table, path):
    with open(path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in table:
            writer.writerow([row["netlist"], row["figure"], row["unit"], f"{row['published']:.6g}",
                             f"{row['measured']:.6g}", rounded(row["difference_pct"], 3)])


def show(table):
    width = max(len(row["figure"]) for row in table)
    print(f"{'netlist':<8}{'figure':<{width + 2}}{'unit':<6}{'published':>11}{'measured':>11}{'diff %':>9}")
    for row in table:
        print(f"{row['netlist']:<8}{row['figure']:<{width + 2}}{row['unit']:<6}{row['published']:>11.4g}"
              f"{row['measured']:>11.4g}{rounded(row['difference_pct'], 2):>9}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the published XOR netlists through the study bench "
                                                 "and compare with their published figures")
    parser.add_argument("--out", default="build/published", help="one run folder per netlist is made here")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()

    # check the inputs before spending a session
    rows = read_figures(FIXTURES / "figures.csv")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set, so ngspice cannot find the models")
    models = Path(os.environ["PDK_ROOT"]) / MODELS
    if not models.is_file():
        raise BenchError(f"the kit's models {models} do not exist")
    gates = load_gates()

    # count gate area of every netlist first, so that a bad fixture costs no session
    measured = {}
    for name in NETLISTS:
        text, source = read_netlist(name)
        try:
            measured[name] = {"gate_area": gates.gate_area(text, "xor", source)}
        except gates.GateError as error:
            raise BenchError(str(error)) from None

    # simulate
    for name in NETLISTS:
        measured[name] |= simulate(name, out / name, models)

    # compare
    table = compare(rows, measured)
    write_table(table, out / "table.csv")
    show(table)
    for name in NETLISTS:
        print(f"published: {name}: tg_driven = {measured[name]['tg_driven']:.4g} ps (no published figure)")
    print(f"published: wrote {out / 'table.csv'}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"published: {error}", file=sys.stderr)
        sys.exit(1)
    except OSError as error:
        print(f"published: {error.filename}: {error.strerror}" if error.filename else f"published: {error}",
              file=sys.stderr)
        sys.exit(1)
