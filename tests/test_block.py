"""Parity block netlist"""

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from decimal import Decimal
from fractions import Fraction
from pathlib import Path

import pytest

from ovrail import block, energy

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "block" / "parity.v"
MODELS = ROOT / "verilog"
WRAPPER = ROOT / "tests" / "cases" / "block_parity_check.v"
CASES = ROOT / "tests" / "cases"
SUPPLIES = {"VGND", "VNB", "VPB", "VPWR"}


class ProofError(AssertionError):
    pass


def models(folder=MODELS):
    files = sorted(Path(folder).glob("*.v"))
    if not files:
        raise ProofError(f"{folder} holds no cell models")
    return files


def wrapper(width):
    """Text of the proof wrapper for a netlist of the given width."""
    lines = ["// Parity proof wrapper, written by wrapper() in tests/test_block.py", "", "`default_nettype none", "",
             "module parity_check (",
             f"    input wire [{width - 1}:0] x,", "    output wire ok", ");", "",
             f"    wire [{width - 1}:0] xn = ~x;"] + [f"    wire {port};" for port in ("p", "pn", "q", "qn", "s", "sn")]
    lines += ["", "    parity block ("]
    lines += [f"        .x{bit}(x[{bit}])," for bit in range(width)]
    lines += [f"        .xn{bit}(xn[{bit}])," for bit in range(width)]
    lines += [f"        .{port}({port})," for port in ("p", "pn", "q", "qn", "s")] + ["        .sn(sn)", "    );", ""]
    lines += ["    // Compare the outputs of the three trees with the reduction XOR",
              "    assign ok = (p == ^x) & (pn == ~^x) & (q == ^x) & (qn == ~^x) & (s == ^x) & (sn == ~^x);", "",
              "endmodule", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def prove(netlist, folder=MODELS, width=16):
    """Prove ok = 1 over every input pattern; True when proved, False on a counterexample."""
    assert shutil.which("yosys"), "yosys is not on PATH"
    with tempfile.TemporaryDirectory() as scratch:
        check = WRAPPER
        if width != 16:
            check = Path(scratch) / "parity_check.v"
            check.write_text(wrapper(width))
        files = " ".join(str(path) for path in [*models(folder), netlist, check])
        # read an empty model, such as the diode's, as a module to flatten away rather than a blackbox
        script = (f"read_verilog -noblackbox {files}; hierarchy -check -top parity_check; proc; flatten; "
                  f"sat -prove ok 1 -verify -show-inputs -enable_undef -set-def-inputs")
        start = time.monotonic()
        result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    proved = "SAT proof finished - no model found: SUCCESS!" in log
    failed = "SAT proof finished - model found: FAIL!" in log

    # Anything but one clear verdict is an error, never a pass
    if proved and not failed and result.returncode == 0:
        print(f"proof: {Path(netlist).name} holds for all {2 ** width} patterns of {width} inputs "
              f"({time.monotonic() - start:.2f} s)")
        return True
    if failed and not proved and result.returncode != 0:
        example = re.search(rf"^\s*\\x\s+\S+\s+\S+\s+([01]{{{width}}})\s*$", log, re.MULTILINE)
        print(f"proof: {Path(netlist).name} fails at x = {example.group(1) if example else '?'}")
        return False
    lines = log.strip().splitlines() or ["no output"]
    error = next((index for index, line in enumerate(lines) if line.startswith("ERROR")), len(lines) - 1)
    passes = [line for line in lines[:error] if re.match(r"\d+\. Executing ", line)]
    frontend = re.search(r"Verilog-2005 frontend: (\S+)", passes[-1]) if passes else None
    where = f" while reading {frontend.group(1)}" if frontend else ""
    raise ProofError(f"yosys gave no verdict on {netlist} (exit {result.returncode}){where}: {lines[error]}")


def corrupt(tmp_path, *changes):
    """Copy of the generator's 16-input netlist, which the committed one must equal, with each (old, new) replaced
    once."""
    text = block.render(block.tree(16), 16)
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not in the 16-input netlist exactly once"
        text = text.replace(old, new)
    path = tmp_path / "parity.v"
    path.write_text(text)
    return path


# Changes that break the tree in different ways
WITHIN_LEAF = [(".b(x7), .bn(xn7), .y(y_l1_3)", ".b(xn7), .bn(x7), .y(y_l1_3)")]
BETWEEN_LEAVES = [(".bn(xn1), .y(y_l1_0)", ".bn(xn3), .y(y_l1_0)"), (".bn(xn3), .y(y_l1_1)", ".bn(xn1), .y(y_l1_1)")]
PASS_FROM_PASS = [(".b(b_l1_1), .bn(bn_l1_1)", ".b(y_l1_1), .bn(bn_l1_1)")]
PASS_FROM_PORT = [(".b(b_l1_1), .bn(bn_l1_1)", ".b(x1), .bn(xn1)")]
# an xor2pn_1 of level 2 gated by the unrestored output of the level below, as in the plan's C1
UNRESTORED = [(".a(pn_r_l1_0), .an(pn_rn_l1_0)", ".a(pn_y_l1_0), .an(pn_rn_l1_0)")]
# the twin of an xor2s_1 leaf with a and an left as in the gate, so both give the node and none its complement
TWIN_UNEXCHANGED = [("s_xorn_l1_2 (.a(xn4), .an(x4)", "s_xorn_l1_2 (.a(x4), .an(xn4)")]
# an xor2s_1 of level 2 with the node and its complement swapped on a and an
COMPLEMENT_SWAPPED = [("s_xor_l2_0 (.a(s_y_l1_0), .an(s_yn_l1_0)", "s_xor_l2_0 (.a(s_yn_l1_0), .an(s_y_l1_0)")]
# the complement of an xor2s_1 leaf from an inverter in place of its twin, which computes the same
INVERTED_TWIN = [("xor2s_1 s_xorn_l1_0 (.a(xn0), .an(x0), .b(x1), .bn(xn1), .y(s_yn_l1_0));",
                  "inv_1 s_inv_l1_0 (.A(s_y_l1_0), .Y(s_yn_l1_0));")]
# widths of the generated trees: the smallest, odd ones with an input carried up, one with a gate carried up
WIDTHS = [2, 3, 5, 6, 7, 16, 24]


def generated(tmp_path, width):
    out = tmp_path / f"parity{width}.v"
    block.main(["--width", str(width), "--out", str(out)])
    return out


# Proof

def test_netlist_computes_parity():
    assert prove(NETLIST) is True


def test_wrapper_of_16_inputs_is_the_committed_one():
    assert wrapper(16) == WRAPPER.read_text()


@pytest.mark.parametrize("width", WIDTHS)
def test_generated_netlist_computes_parity(tmp_path, width):
    assert prove(generated(tmp_path, width), width=width) is True


def test_proof_fails_on_a_wide_tree_with_a_swapped_leaf(tmp_path):
    netlist = generated(tmp_path, 24)
    text = netlist.read_text()
    old = ".b(x23), .bn(xn23), .y(y_l1_11)"
    assert text.count(old) == 1
    netlist.write_text(text.replace(old, ".b(xn23), .bn(x23), .y(y_l1_11)"))
    assert prove(netlist, width=24) is False


def test_proof_fails_on_a_swapped_leaf(tmp_path):
    assert prove(corrupt(tmp_path, *WITHIN_LEAF)) is False


def test_proof_fails_on_complements_swapped_between_leaves(tmp_path):
    # the model of xor2tg_1 passes b or bn as the circuit does, so the proof sees bn wired to the wrong input
    assert prove(corrupt(tmp_path, *BETWEEN_LEAVES)) is False


def test_proof_fails_on_a_swapped_leaf_of_the_reduced_tree(tmp_path):
    # the xor2tg_1 tree is whole, so only q and qn can show it
    assert prove(corrupt(tmp_path, (".a(x4), .an(xn4), .b(x5), .bn(xn5), .y(pn_y_l1_2)",
                                     ".a(x4), .an(xn4), .b(xn5), .bn(x5), .y(pn_y_l1_2)"))) is False


@pytest.mark.parametrize("changes", [TWIN_UNEXCHANGED, COMPLEMENT_SWAPPED], ids=["twin unexchanged",
                                                                          "complement swapped"])
def test_proof_fails_on_a_swapped_complement_of_the_twinned_tree(tmp_path, changes):
    # the other two trees are whole, so only s and sn can show it
    assert prove(corrupt(tmp_path, *changes)) is False


def test_proof_fails_on_a_wide_twinned_tree_with_a_swapped_complement(tmp_path):
    netlist = generated(tmp_path, 24)
    text = netlist.read_text()
    old = "s_xorn_l1_11 (.a(xn22), .an(x22)"
    assert text.count(old) == 1
    netlist.write_text(text.replace(old, "s_xorn_l1_11 (.a(x22), .an(xn22)"))
    assert prove(netlist, width=24) is False


def test_proof_passes_a_twinned_tree_with_an_inverter_that_the_structure_check_refuses(tmp_path):
    # An inverter gives the same complement as the twin, so only the structure check can keep the tree free of them
    netlist = corrupt(tmp_path, *INVERTED_TWIN)
    assert prove(netlist) is True
    found = problems(*read(netlist))
    print(found)
    assert "s_xor_l1_0 has no twin with a and an exchanged" in found
    assert "s_xor_l2_0.an is driven by inv_1 s_inv_l1_0" in found


def test_proof_passes_an_unrestored_tree_that_the_structure_check_refuses(tmp_path):
    # The models know no voltage, so a gate driven by a 1.1 V high level proves as well as a restored one; only the
    # structure check can refuse it
    netlist = corrupt(tmp_path, *UNRESTORED)
    assert prove(netlist) is True
    found = problems(*read(netlist))
    print(found)
    assert "pn_xor_l1_0.y drives xor2pn_1 pn_xor_l2_0.a" in found


@pytest.mark.parametrize("damage", ["missing", "garbled", "wrong"])
def test_proof_rejects_a_bad_model(tmp_path, damage):
    folder = tmp_path / "models"
    folder.mkdir()
    for path in models():
        shutil.copy(path, folder)
    model = folder / "xor2tg_1.v"
    source = model.read_text()
    if damage == "missing":
        model.unlink()
    elif damage == "garbled":
        model.write_text(source[: len(source) // 2])
    else:
        assert "assign y = ~a & an & b | a & ~an & bn;" in source
        model.write_text(source.replace("assign y = ~a & an & b | a & ~an & bn;", "assign y = a | b;"))
    print(f"proof with a {damage} xor2tg_1 model")

    # A model that computes the wrong function gives a counterexample; the others no verdict
    if damage == "wrong":
        assert prove(NETLIST, folder) is False
        return
    with pytest.raises(ProofError, match="no verdict") as error:
        prove(NETLIST, folder)
    print(error.value)
    if damage == "missing":
        assert re.search(r"Module `\\?xor2tg_1' referenced in module `\\?parity'", str(error.value))
    else:
        assert f"while reading {model}: ERROR" in str(error.value)


def test_proof_needs_its_inputs(tmp_path):
    with pytest.raises(ProofError, match="holds no cell models"):
        prove(NETLIST, tmp_path)
    with pytest.raises(ProofError, match="no verdict") as error:
        prove(tmp_path / "parity.v")
    print(error.value)


def test_proof_fails_without_a_diode_model(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    for path in models():
        if path.name != "diode_2.v":
            shutil.copy(path, folder)
    with pytest.raises(ProofError, match="no verdict") as error:
        prove(generated(tmp_path, 2), folder, width=2)
    print(error.value)
    assert re.search(r"Module `\\?diode_2' referenced in module `\\?parity'", str(error.value))


# Structure, read back through yosys

def read(netlist):
    """Ports, and cells with the direction and net of each pin, as yosys reads the netlist."""
    files = " ".join(str(path) for path in [*models(), netlist])
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "parity.json"
        result = subprocess.run(["yosys", "-q", "-p", f"read_verilog {files}; hierarchy -check -top parity; "
                                 f"write_json {out}"], capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        module = json.loads(out.read_text())["modules"]["parity"]
    names = {bit: name for name, net in module["netnames"].items() for bit in net["bits"]}
    ports = {name: port["direction"] for name, port in module["ports"].items()}
    cells = {}
    for name, cell in module["cells"].items():
        pins = {}
        for pin, bits in cell["connections"].items():
            assert len(bits) <= 1, f"{name}.{pin} has {len(bits)} bits"
            pins[pin] = (cell["port_directions"][pin], names.get(bits[0], str(bits[0])) if bits else None)
        cells[name] = (cell["type"], pins)
    return ports, cells


def drivers(ports, cells):
    """Driving cell type and instance of each net, with ("port", name) for the inputs."""
    result = {name: ("port", name) for name, direction in ports.items() if direction == "input"}
    for name, (cell, pins) in cells.items():
        for direction, net in pins.values():
            if direction == "output" and net is not None:
                result[net] = (cell, name)
    return result


def trace(net, driven, cells):
    """Instances from a net back to its source through inv_1 and buf_2, ending at a port, a gate or "undriven"."""
    chain = []
    while net in driven and driven[net][0] in ("inv_1", "buf_2") and len(chain) <= len(cells):
        chain.append(driven[net][1])
        net = cells[driven[net][1]][1]["A"][1]
    chain.append(driven[net][1] if net in driven else "undriven")
    return chain


def twin(name, cells):
    """The other xor2s_1 on the same b and bn with a and an exchanged, or None."""
    pins = cells[name][1]
    found = [other for other, (cell, others) in cells.items() if cell == "xor2s_1" and other != name
             and [others[pin][1] for pin in ("a", "an", "b", "bn")]
             == [pins[pin][1] for pin in ("an", "a", "b", "bn")]]
    return found[0] if len(found) == 1 else None


def value(net, driven, cells):
    """Source of a net and whether it arrives inverted; a twin whose a arrives inverted gives the complement of
    the other."""
    chain = trace(net, driven, cells)
    source = chain[-1]
    inverted = sum(cells[name][0] == "inv_1" for name in chain[:-1]) % 2 == 1
    if source in cells and cells[source][0] == "conb_1":
        tie = cells[chain[-2]][1]["A"][1] if len(chain) > 1 else net
        return "tie", inverted != (tie == cells[source][1]["HI"][1])
    match = re.fullmatch(r"x(n?)(\d+)", source)
    if match:
        return f"x{match.group(2)}", inverted != bool(match.group(1))
    other = twin(source, cells) if source in cells and cells[source][0] == "xor2s_1" else None
    if other and value(cells[source][1]["a"][1], driven, cells)[1]:
        return other, not inverted
    return source, inverted


def problems(ports, cells):
    """Every way the read-back netlist breaks the rules for pass inputs and ties."""
    found = []
    driven = drivers(ports, cells)
    for name, (cell, pins) in cells.items():
        for pin, (direction, net) in pins.items():
            if net in ("0", "1", "x", "z"):
                found.append(f"{name}.{pin} is tied to the constant {net}")

    # Pass inputs from restoring gates, and both pairs in opposite polarities; a twin's a may carry the complement
    for name, (cell, pins) in cells.items():
        if cell not in block.XORS:
            continue
        leaf = all(driven.get(pins[pin][1], ("nothing",))[0] == "port" for pin in ("a", "an"))
        for pin in ("b", "bn") if cell in block.PASS else ():
            kind, driver = driven.get(pins[pin][1], ("nothing", None))
            if kind not in ("inv_1", "port", "conb_1"):
                found.append(f"{name}.{pin} is driven by {kind} {driver}")
            elif kind == "port" and not leaf:
                found.append(f"{name}.{pin} is driven by the port {driver} above the leaves")
        if cell == "xor2s_1" and pins["y"][1] is not None and twin(name, cells) is None:
            found.append(f"{name} has no twin with a and an exchanged")
        for true, complement in (("a", "an"), ("b", "bn")):
            source, inverted = value(pins[true][1], driven, cells)
            allowed = cell == "xor2s_1" and true == "a" and twin(name, cells) is not None
            if (inverted and not allowed) or value(pins[complement][1], driven, cells) != (source, not inverted):
                found.append(f"{name}.{true} and {complement} are not a signal and its complement")

    # The xor2s_1 tree takes every input straight from a port or an xor2s_1
    for name, (cell, pins) in cells.items():
        if cell == "xor2s_1" and pins["y"][1] is not None:
            for pin in ("a", "an", "b", "bn"):
                kind, driver = driven.get(pins[pin][1], ("nothing", None))
                if kind not in ("port", "xor2s_1"):
                    found.append(f"{name}.{pin} is driven by {kind} {driver}")

    # Ties feed only spare gates, whose outputs float
    for net, (kind, name) in driven.items():
        if kind != "conb_1":
            continue
        for load, (_, pins) in cells.items():
            if any(direction == "input" and other == net for direction, other in pins.values()):
                if any(direction == "output" and other is not None for direction, other in pins.values()):
                    found.append(f"{load} is tied by {name} but drives a net")

    # Every input of a spare_1 comes from a tie, and both outputs leave through a buf_2
    for name, (cell, pins) in cells.items():
        if cell == "spare_1":
            for pin, (direction, net) in pins.items():
                if direction == "input" and driven.get(net, ("nothing",))[0] != "conb_1":
                    found.append(f"{name}.{pin} is not tied through conb_1")
    for port in block.outputs():
        if driven.get(port, ("nothing",))[0] != "buf_2":
            found.append(f"{port} does not leave through a buf_2")

    # An xor2pn_1 output reaches nothing but inverters
    for name, (cell, pins) in cells.items():
        if cell != "xor2pn_1" or pins["y"][1] is None:
            continue
        for load, (kind, others) in cells.items():
            for pin, (direction, net) in others.items():
                if direction == "input" and net == pins["y"][1] and kind != "inv_1":
                    found.append(f"{name}.y drives {kind} {load}.{pin}")
    return found


def totals(cells):
    result = {}
    for cell, _ in cells.values():
        result[cell] = result.get(cell, 0) + 1
    return result


def diodes(cells):
    """Net of each diode_2 by instance, with its one pin read back as an input."""
    result = {}
    for name, (cell, pins) in cells.items():
        if cell == "diode_2":
            assert set(pins) == {"DIODE"} and pins["DIODE"][0] == "input", f"{name}: {pins}"
            result[name] = pins["DIODE"][1]
    return result


def test_structure_of_the_committed_netlist():
    ports, cells = read(NETLIST)
    print("cells:", totals(cells))
    assert problems(ports, cells) == []
    assert totals(cells) == {"xor2tg_1": 16, "xor2pn_1": 15, "xor2s_1": 30, "inv_1": 54, "buf_2": 6, "spare_1": 2,
                             "conb_1": 1, "diode_2": 32}
    assert set(ports) == {f"x{bit}" for bit in range(16)} | {f"xn{bit}" for bit in range(16)} | {"p", "pn", "q", "qn",
                                                                                                "s", "sn"}
    assert ports["p"] == ports["pn"] == ports["q"] == ports["qn"] == ports["s"] == ports["sn"] == "output"
    assert diodes(cells) == {f"diode_{port}": port for port in block.inputs(16)}

    # Leaves in input order, left child on a directly and right child on b through two inverters
    driven = drivers(ports, cells)

    def pin(name, port):
        return cells[name][1][port][1]

    for position in range(8):
        name = f"xor_l1_{position}"
        assert [pin(name, port) for port in ("a", "an", "b", "bn")] == [
            f"x{2 * position}", f"xn{2 * position}", f"x{2 * position + 1}", f"xn{2 * position + 1}"]
    for level, width in ((2, 4), (3, 2), (4, 1)):
        for position in range(width):
            name, left, right = f"xor_l{level}_{position}", f"xor_l{level - 1}_{2 * position}", \
                f"xor_l{level - 1}_{2 * position + 1}"
            assert trace(pin(name, "a"), driven, cells) == [left]
            assert trace(pin(name, "an"), driven, cells)[1:] == [left]
            assert trace(pin(name, "b"), driven, cells)[2:] == [right]
            assert trace(pin(name, "bn"), driven, cells)[1:] == [right]
    assert trace("pn", driven, cells) == ["buf_pn_l4_0", "inv_pn_l4_0", "xor_l4_0"]
    assert trace("p", driven, cells) == ["buf_p_l4_0", "inv_p_l4_0", "inv_pn_l4_0", "xor_l4_0"]

    # The xor2pn_1 tree: each y restored by inv_1 to its complement rn and again to r, the next level on r and rn
    for position in range(8):
        name = f"pn_xor_l1_{position}"
        assert [pin(name, port) for port in ("a", "an", "b", "bn")] == [
            f"x{2 * position}", f"xn{2 * position}", f"x{2 * position + 1}", f"xn{2 * position + 1}"]
    for level, width in ((2, 4), (3, 2), (4, 1)):
        for position in range(width):
            name, left, right = f"pn_xor_l{level}_{position}", f"pn_xor_l{level - 1}_{2 * position}", \
                f"pn_xor_l{level - 1}_{2 * position + 1}"
            tag = f"l{level - 1}_{2 * position}"
            assert trace(pin(name, "a"), driven, cells) == [f"pn_inv_r_{tag}", f"pn_inv_rn_{tag}", left]
            assert trace(pin(name, "an"), driven, cells) == [f"pn_inv_rn_{tag}", left]
            assert trace(pin(name, "b"), driven, cells)[2:] == [right]
            assert trace(pin(name, "bn"), driven, cells)[1:] == [right]
    assert trace("qn", driven, cells) == ["pn_buf_qn_l4_0", "pn_inv_rn_l4_0", "pn_xor_l4_0"]
    assert trace("q", driven, cells) == ["pn_buf_q_l4_0", "pn_inv_r_l4_0", "pn_inv_rn_l4_0", "pn_xor_l4_0"]
    assert reduced_loads(cells) == {f"pn_xor_l{level}_{position}": [f"pn_inv_rn_l{level}_{position}.A"]
                                    for level, width in ((1, 8), (2, 4), (3, 2), (4, 1)) for position in range(width)}
    # The xor2s_1 tree: each node a gate and its twin on the same inputs with a and an exchanged, and no inverter
    assert len(twinned_cone(ports, cells)) == 32
    for level, width in ((1, 8), (2, 4), (3, 2), (4, 1)):
        for position in range(width):
            tag = f"l{level}_{position}"
            true, complement = (cells[f"s_{kind}_{tag}"][1] for kind in ("xor", "xorn"))
            assert [complement[pin][1] for pin in ("a", "an", "b", "bn")] == [true[pin][1] for pin in
                                                                              ("an", "a", "b", "bn")]
            assert (true["y"][1], complement["y"][1]) == (f"s_y_{tag}", f"s_yn_{tag}")
            if level > 1:
                left, right = f"l{level - 1}_{2 * position}", f"l{level - 1}_{2 * position + 1}"
                assert [true[pin][1] for pin in ("a", "an", "b", "bn")] == [f"s_y_{left}", f"s_yn_{left}",
                                                                           f"s_y_{right}", f"s_yn_{right}"]
    assert trace("s", driven, cells) == ["s_buf_s_l4_0", "s_xor_l4_0"]
    assert trace("sn", driven, cells) == ["s_buf_sn_l4_0", "s_xorn_l4_0"]
    assert value("sn", driven, cells) == ("s_xor_l4_0", True)
    assert sorted(name for name in cells if "spare" in name) == ["gates_spare_0", "gates_spare_1", "inv_spare_0",
                                                                 "tie_spare_0", "xor_spare_0"]
    for name in ("gates_spare_0", "gates_spare_1"):
        assert [value(cells[name][1][pin][1], driven, cells) for pin in ("A1", "A2", "B2", "A3", "B3")] == \
            [("tie", False)] * 5
        assert [cells[name][1][pin] for pin in ("Y1", "Y2", "Y3")] == [("output", None)] * 3

    # No supply pins and no constants in the text
    text = NETLIST.read_text()
    assert not SUPPLIES & set(re.findall(r"\w+", text))
    assert "'b" not in text


def twinned_cone(ports, cells):
    """The cells of the xor2s_1 tree, from s and sn back to the ports, checked to hold no inverter and to pair each
    gate with its twin."""
    driven = drivers(ports, cells)
    cone, stack = set(), ["s", "sn"]
    while stack:
        kind, name = driven[stack.pop()]
        if kind == "port" or name in cone:
            continue
        cone.add(name)
        stack += [net for direction, net in cells[name][1].values() if direction == "input"]
    assert {cells[name][0] for name in cone} == {"xor2s_1", "buf_2"}, "the xor2s_1 tree holds another cell"
    gates = [name for name in cone if cells[name][0] == "xor2s_1"]
    assert all(twin(name, cells) in cone for name in gates)
    assert len({frozenset((name, twin(name, cells))) for name in gates}) * 2 == len(gates)
    return cone


def reduced_loads(cells):
    """Pins that each xor2pn_1 output drives, by gate."""
    loads = {}
    for name, (cell, pins) in cells.items():
        if cell == "xor2pn_1":
            loads[name] = sorted(f"{load}.{pin}" for load, (_, others) in cells.items()
                                 for pin, (direction, net) in others.items()
                                 if direction == "input" and net == pins["y"][1])
    return loads


def expected_totals(width):
    """Cells of the three trees. The xor2tg_1 tree: a gate for each input but one and a spare; three inverters for
    each inner gate, one fewer where a carried input drives a and an, two at the root and a spare. The xor2pn_1 tree:
    a gate for each input but one, each with two inverters. The xor2s_1 tree: two gates for each input but one and
    no inverter. A buffer for each output and two spare gate cells."""
    inner = width - 1 - width // 2
    return {"xor2tg_1": width, "xor2pn_1": width - 1, "xor2s_1": 2 * (width - 1),
            "inv_1": 3 * inner - width % 2 + 3 + 2 * (width - 1), "buf_2": 6, "spare_1": 2, "conb_1": 1,
            "diode_2": 2 * width}


@pytest.mark.parametrize("width", WIDTHS)
def test_structure_of_each_width(tmp_path, width):
    ports, cells = read(generated(tmp_path, width))
    print(f"{width} inputs:", totals(cells))
    assert problems(ports, cells) == []
    assert totals(cells) == expected_totals(width)
    assert set(ports) == {f"x{bit}" for bit in range(width)} | {f"xn{bit}" for bit in range(width)} | {
        "p", "pn", "q", "qn", "s", "sn"}
    assert diodes(cells) == {f"diode_{port}": port for port in block.inputs(width)}

    # The xor2s_1 tree holds its gates and their twins and two buffers alone
    assert len(twinned_cone(ports, cells)) == 2 * (width - 1) + 2

    # Each xor2pn_1 output drives one inv_1 alone, whose output and the inverter after it feed the next level
    loads = reduced_loads(cells)
    assert len(loads) == width - 1
    for name, taken in loads.items():
        assert len(taken) == 1 and taken[0].endswith(".A") and cells[taken[0][:-2]][0] == "inv_1", (name, taken)

    # Above the leaves every pass input comes from an inverter, and a carried input drives a and an
    driven = drivers(ports, cells)
    for gate in block.PASS:
        inner = [name for name, (cell, _) in cells.items()
                 if cell == gate and "_l1_" not in name and "spare" not in name]
        for name in inner:
            assert {driven[cells[name][1][pin][1]][0] for pin in ("b", "bn")} == {"inv_1"}, name
        carried = [name for name in inner if driven[cells[name][1]["a"][1]][0] == "port"]
        assert carried == ([] if width % 2 == 0 else [
            next(name for name in inner if cells[name][1]["a"][1] == f"x{width - 1}")]), gate


@pytest.mark.parametrize("changes, message", [
    (WITHIN_LEAF, "xor_l1_3.b and bn are not a signal and its complement"),
    (BETWEEN_LEAVES, "xor_l1_0.b and bn are not a signal and its complement"),
    (PASS_FROM_PASS, "xor_l2_0.b is driven by xor2tg_1 xor_l1_1"),
    (PASS_FROM_PORT, "xor_l2_0.b is driven by the port x1 above the leaves"),
    ([(".a(spare_lo), .an(spare_hi)", ".a(spare_lo), .an(1'b1)")], "xor_spare_0.an is tied to the constant 1"),
    ([("    wire spare_lo;\n", "    wire spare_lo;\n    wire spare_y;\n"),
      (".A(spare_lo), .Y()", ".A(spare_lo), .Y(spare_y)")], "inv_spare_0 is tied by tie_spare_0 but drives a net"),
    ([("gates_spare_1 (.A1(spare_lo)", "gates_spare_1 (.A1(x0)")], "gates_spare_1.A1 is not tied through conb_1"),
    ([("gates_spare_0 (.A1(spare_lo), .A2(spare_lo), .B2(spare_lo), .A3(spare_lo), .B3(spare_lo), .Y1()",
       "gates_spare_0 (.A1(spare_lo), .A2(spare_lo), .B2(spare_lo), .A3(spare_lo), .B3(spare_lo), .Y1(spare_y)"),
      ("    wire spare_lo;\n", "    wire spare_lo;\n    wire spare_y;\n")],
     "gates_spare_0 is tied by tie_spare_0 but drives a net"),
    ([("buf_2 buf_pn_l4_0 (.A(pn_l4_0), .X(pn));", ""), (".Y(pn_l4_0));", ".Y(pn));"),
      ("inv_1 inv_p_l4_0 (.A(pn_l4_0)", "inv_1 inv_p_l4_0 (.A(pn)")], "pn does not leave through a buf_2"),
    (UNRESTORED, "pn_xor_l1_0.y drives xor2pn_1 pn_xor_l2_0.a"),
    ([(".b(pn_r_l1_1), .bn(pn_rn_l1_1)", ".b(pn_y_l1_1), .bn(pn_rn_l1_1)")],
     "pn_xor_l2_0.b is driven by xor2pn_1 pn_xor_l1_1"),
    ([("pn_buf_q_l4_0 (.A(pn_r_l4_0)", "pn_buf_q_l4_0 (.A(pn_y_l4_0)")], "pn_xor_l4_0.y drives buf_2 pn_buf_q_l4_0.A"),
    (TWIN_UNEXCHANGED, "s_xor_l1_2 has no twin with a and an exchanged"),
    (COMPLEMENT_SWAPPED, "s_xor_l2_0 has no twin with a and an exchanged"),
    (INVERTED_TWIN, "s_xorn_l2_0.a is driven by inv_1 s_inv_l1_0"),
], ids=["within leaf", "between leaves", "pass from pass", "pass from port", "constant", "used spare",
        "spare on a port", "used spare gate", "no output buffer", "unrestored gate", "b from reduced pass",
        "unrestored buffer", "twin unexchanged", "complement swapped", "inverted twin"])
def test_structure_check_finds_each_fault(tmp_path, changes, message):
    ports, cells = read(corrupt(tmp_path, *changes))
    found = problems(ports, cells)
    print(found)
    assert message in found


# Generator

def test_committed_netlist_is_current(tmp_path):
    out = tmp_path / "parity.v"
    block.main(["--out", str(out)])
    assert out.read_text().splitlines()[0] == ("// Generated by ovrail.block (16 inputs); make block writes it to "
                                               "build/block/parity.v. Do not edit.")
    assert out.read_text() == NETLIST.read_text(), "block/parity.v is stale; copy build/block/parity.v over it"


def test_generator_writes_to_the_build_folder_by_default(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    block.main([])
    assert (tmp_path / "build" / "block" / "parity.v").read_text() == NETLIST.read_text()


def test_pins_follow_the_schematics():
    for cell, pins in block.PINS.items():
        line = next(line for line in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines()
                    if line.upper().startswith(".SUBCKT"))
        assert tuple(name for name in line.split()[2:] if name not in SUPPLIES) == pins


def rewired(instance, instances=None, **pins):
    """Tree, or the given instances, with the pins of one instance moved to other nets."""
    instances = list(block.tree() if instances is None else instances)
    for index, (name, cell, connections) in enumerate(instances):
        if name == instance:
            assert set(pins) <= set(connections)
            instances[index] = (name, cell, {**connections, **pins})
            return instances
    raise AssertionError(f"{instance} is not in the tree")


@pytest.mark.parametrize("width", WIDTHS)
def test_generator_check_passes_the_tree(width):
    block.check(block.tree(width), width)


def carried_on_b(width):
    """Tree of an odd width with the carried input moved to b and bn and the gate below to a and an."""
    instances = block.tree(width)
    for index, (name, cell, pins) in enumerate(instances):
        if cell == "xor2tg_1" and pins["a"] == f"x{width - 1}":
            below = pins["bn"][len("bn_"):]
            instances[index] = (name, cell, {**pins, "a": f"y_{below}", "an": pins["bn"], "b": f"x{width - 1}",
                                             "bn": f"xn{width - 1}"})
            # the inverter pair below now feeds an alone
            return [entry for entry in instances if entry[0] != f"inv_b_{below}"]
    raise AssertionError(f"no gate takes x{width - 1} on a")


@pytest.mark.parametrize("instances, message", [
    (rewired("xor_l2_0", b="y_l1_1"), "xor_l2_0.b is driven by the pass output xor_l1_1.y"),
    (rewired("xor_l2_0", bn="y_l1_1", b="bn_l1_1"), "xor_l2_0.bn is driven by the pass output xor_l1_1.y"),
    (rewired("xor_l1_0", b="xn1", bn="x1"), "xor_l1_0: b (xn1) and bn (x1) are not a signal and its complement"),
    (rewired("xor_l1_0", a="xn0", an="x0"), "xor_l1_0: a (xn0) and an (x0) are not a signal and its complement"),
    (block.tree() + [("inv_extra", "inv_1", {"A": "x0", "Y": "dangling"})], "dangling drives nothing"),
    (rewired("inv_spare_0", Y="pn"), "pn is driven by inv_spare_0.Y and by buf_pn_l4_0.X"),
    (rewired("inv_spare_0", A="floating"), "floating has no driver"),
    (rewired("xor_l3_0", an=None), "xor_l3_0.an is not connected"),
    (block.tree() + [("inv_spare_0", "inv_1", {"A": "spare_lo", "Y": None})], "inv_spare_0 is placed twice"),
    (rewired("xor_l2_0", b="x1", bn="xn1"), "xor_l2_0.b is driven by the port x1 above the leaves"),
    ([entry for entry in block.tree() if entry[0] != "diode_xn7"], "xn7 carries no diode_2"),
    (block.tree() + [("diode_x3_again", "diode_2", {"DIODE": "x3"})], "x3 carries 2 diodes (diode_x3, diode_x3_again)"),
    (rewired("diode_x3", DIODE="y_l1_0"), "diode_x3 stands on y_l1_0, which is not an input"),
    (rewired("diode_x3", DIODE=None), "diode_x3.DIODE is not connected"),
    (rewired("diode_x3", DIODE="floating"), "diode_x3 stands on floating, which is not an input"),
    (rewired("s_xorn_l1_1", rewired("s_xor_l1_1", rewired("pn_xor_l1_1", rewired("xor_l1_1", a="x0", an="xn0"),
                                                          a="x0", an="xn0"), a="x0", an="xn0"), a="xn0", an="x0"),
     "x2 drives nothing"),
    (rewired("gates_spare_1", B3="y_l1_0"), "gates_spare_1.B3 of a spare is on y_l1_0, not on a conb_1 output"),
    (rewired("gates_spare_0", Y2="spare_y") + [("inv_load", "inv_1", {"A": "spare_y", "Y": None})],
     "gates_spare_0 is tied by conb_1 but drives spare_y"),
    (rewired("inv_spare_0", A="x3"), "inv_spare_0.A of a spare is on x3, not on a conb_1 output"),
    ([entry for entry in rewired("inv_p_l4_0", Y="p") if entry[0] != "buf_p_l4_0"],
     "p leaves through inv_p_l4_0.Y, not through a buf_2"),
    (rewired("buf_pn_l4_0", A="p_l4_0"), "p and pn are not an xor2tg_1 output and its complement"),
    (rewired("pn_xor_l2_0", a="pn_y_l1_0"),
     "pn_xor_l1_0.y drives pn_xor_l2_0.a; an xor2pn_1 output may drive only inv_1"),
    (rewired("pn_buf_q_l4_0", A="pn_y_l4_0"),
     "pn_xor_l4_0.y drives pn_buf_q_l4_0.A; an xor2pn_1 output may drive only inv_1"),
    (rewired("pn_xor_l2_0", b="pn_y_l1_1"), "pn_xor_l2_0.b is driven by the pass output pn_xor_l1_1.y"),
    (rewired("pn_xor_l2_0", a="y_l1_0", an="an_l1_0"),
     "pn_xor_l2_0.a comes from xor_l1_0, which is neither a port nor an xor2pn_1"),
    (rewired("xor_l2_0", b="pn_r_l1_1", bn="pn_rn_l1_1"),
     "xor_l2_0.b comes from pn_xor_l1_1, which is neither a port nor an xor2tg_1"),
    (rewired("pn_buf_qn_l4_0", A="pn_r_l4_0"), "q and qn are not an xor2pn_1 output and its complement"),
    (rewired("pn_buf_q_l4_0", A="p_l4_0"), "q and qn are not an xor2pn_1 output and its complement"),
    (rewired("s_xorn_l1_2", a="x4", an="xn4"), "s_xor_l1_2 has 0 twins with a and an exchanged, not one"),
    (rewired("s_xor_l2_0", a="s_yn_l1_0", an="s_y_l1_0"), "s_xor_l2_0 has 0 twins with a and an exchanged, not one"),
    (rewired("s_xorn_l1_1", b="xn3", bn="x3"), "s_xor_l1_1 has 0 twins with a and an exchanged, not one"),
    ([entry for entry in block.tree() if entry[0] != "s_xorn_l1_0"]
     + [("s_inv_l1_0", "inv_1", {"A": "s_y_l1_0", "Y": "s_yn_l1_0"})],
     "s_xor_l2_0.an is driven by s_inv_l1_0.Y; an xor2s_1 takes only ports and xor2s_1 outputs"),
    (block.tree() + [("s_xor_l1_0_again", "xor2s_1", {"a": "x0", "an": "xn0", "b": "x1", "bn": "xn1",
                                                      "y": "s_extra"})],
     "s_xorn_l1_0 has 2 twins with a and an exchanged, not one"),
    (rewired("s_buf_sn_l4_0", A="s_y_l4_0"), "s and sn are not an xor2s_1 output and its complement"),
    (rewired("s_xorn_l2_0", rewired("s_xor_l2_0", a="y_l1_0", an="an_l1_0"), a="an_l1_0", an="y_l1_0"),
     "s_xor_l2_0.a is driven by xor_l1_0.y; an xor2s_1 takes only ports and xor2s_1 outputs"),
], ids=["b from pass", "bn from pass", "b polarity", "a polarity", "unused net", "two drivers", "no driver",
        "open pin", "same name", "b from port", "no diode", "two diodes", "diode inside", "open diode",
        "diode on no net", "diode alone", "spare on a node", "spare gate used", "inverter spare on a port",
        "no buffer", "buffer on the wrong node", "unrestored gate", "unrestored buffer", "b from reduced pass",
        "gate from the other tree", "pass from the other tree", "q and qn alike", "q from the other tree",
        "twin unexchanged", "complement swapped", "twin's b swapped", "inverted twin", "two twins", "s and sn alike",
        "s from the other tree"])
def test_generator_check_finds_each_fault(instances, message):
    with pytest.raises(block.BlockError) as error:
        block.check(instances)
    print(error.value)
    assert str(error.value) == message


@pytest.mark.parametrize("width, message", [
    (3, "xor_l2_0.b is driven by the port x2 above the leaves"),
    (5, "xor_l3_0.b is driven by the port x4 above the leaves"),
])
def test_generator_check_finds_a_carried_input_on_b(width, message):
    with pytest.raises(block.BlockError) as error:
        block.check(carried_on_b(width), width)
    print(error.value)
    assert str(error.value) == message


def test_generator_writes_nothing_after_a_failed_check(tmp_path, monkeypatch):
    broken = rewired("xor_l2_0", b="y_l1_1")
    monkeypatch.setattr(block, "tree", lambda width: broken)
    out = tmp_path / "parity.v"
    with pytest.raises(block.BlockError, match="pass output"):
        block.main(["--out", str(out)])
    assert not out.exists()


def test_command_fails_in_one_line(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    result = subprocess.run([sys.executable, "-m", "ovrail.block", "--out", str(blocker / "parity.v")],
                            capture_output=True, text=True, cwd=ROOT, env=environment)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1 and "Traceback" not in result.stderr
    assert result.stderr.startswith(f"block: {blocker / 'parity.v'}: cannot be written")


@pytest.mark.parametrize("text, message", [
    ("1", "--width 1 is below 2, the fewest inputs of a parity tree"),
    ("0", "--width 0 is below 2, the fewest inputs of a parity tree"),
    ("-3", "--width -3 is below 2, the fewest inputs of a parity tree"),
    ("1.5", "--width '1.5' is not a whole number of inputs"),
    ("16.0", "--width '16.0' is not a whole number of inputs"),
    ("4_0", "--width '4_0' is not a whole number of inputs"),
    ("sixteen", "--width 'sixteen' is not a whole number of inputs"),
    ("", "--width '' is not a whole number of inputs"),
])
def test_width_below_two_or_not_whole_fails(tmp_path, text, message):
    out = tmp_path / "parity.v"
    with pytest.raises(block.BlockError) as error:
        block.main(["--width", text, "--out", str(out)])
    print(error.value)
    assert str(error.value) == message
    assert not out.exists()


def test_tree_needs_two_inputs():
    assert len(block.tree(2)) == 23
    with pytest.raises(block.BlockError, match="at least 2 inputs, not 1"):
        block.tree(1)


@pytest.mark.parametrize("text", ["1", "2.5"])
def test_width_fails_in_one_line(tmp_path, text):
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    result = subprocess.run([sys.executable, "-m", "ovrail.block", "--width", text, "--out", str(tmp_path / "p.v")],
                            capture_output=True, text=True, cwd=ROOT, env=environment)
    print(result.stderr.strip())
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1 and result.stderr.startswith("block: --width")
    assert not (tmp_path / "p.v").exists()


# Figures of each tree in the routed block

ROUTED_3 = CASES / "block_routed_3.v"
CELL_SIZES = CASES / "block_cells.lef"
TIMING = CASES / "block_timing.rpt"
TREES_SCRIPT = ROOT / "block" / "trees.py"


def figures_of(text, tmp_path):
    netlist = tmp_path / "parity_final.v"
    netlist.write_text(text)
    return block.tree_figures(*block.read_netlist(netlist), block.cell_areas([CELL_SIZES]))


def test_tree_figures_of_a_routed_netlist_by_hand(tmp_path):
    # the pass trees of 3 inputs hold 2 gates, 4 inverters and 2 buffers each, the xor2s_1 tree 4 gates and 2
    # buffers; the sizes are those of block_cells.lef: xor2tg_1 and buf_2 1.84 x 4.08 = 7.5072 um2, xor2pn_1
    # 3.22 x 4.08 = 13.1376 um2, xor2s_1 2.30 x 4.08 = 9.384 um2, inv_1 1.38 x 4.08 = 5.6304 um2
    figures = figures_of(ROUTED_3.read_text(), tmp_path)
    print(figures)
    full, reduced, twinned = figures["xor2tg_1"], figures["xor2pn_1"], figures["xor2s_1"]
    assert full["outputs"] == ("p", "pn") and reduced["outputs"] == ("q", "qn") and twinned["outputs"] == ("s", "sn")
    assert dict(full["counts"]) == {"xor2tg_1": 2, "inv_1": 4, "buf_2": 2} and full["cells"] == 8
    assert dict(reduced["counts"]) == {"xor2pn_1": 2, "inv_1": 4, "buf_2": 2} and reduced["cells"] == 8
    assert dict(twinned["counts"]) == {"xor2s_1": 4, "buf_2": 2} and twinned["cells"] == 6
    assert full["area_um2"] == Fraction("52.5504") and full["logic_um2"] == Fraction("37.536")
    assert reduced["area_um2"] == Fraction("63.8112") and reduced["logic_um2"] == Fraction("48.7968")
    assert twinned["area_um2"] == Fraction("52.5504") and twinned["logic_um2"] == Fraction("37.536")
    # pn_y_l1_0 and pn_y_l2_0 each drive one inv_1, and no xor2s_1 output drives one
    assert reduced["receivers"] == 2 and twinned["receivers"] == 0


def test_tree_figures_of_the_committed_netlist():
    # 16 inputs: 15 xor2tg_1, 23 inv_1 and 2 buf_2 (112.608 + 129.4992 + 15.0144 um2); 15 xor2pn_1, 30 inv_1 and
    # 2 buf_2 (197.064 + 168.912 + 15.0144 um2); 30 xor2s_1 and 2 buf_2 (281.52 + 15.0144 um2)
    figures = block.tree_figures(*block.read_netlist(NETLIST), block.cell_areas([CELL_SIZES]))
    full, reduced, twinned = figures["xor2tg_1"], figures["xor2pn_1"], figures["xor2s_1"]
    assert dict(full["counts"]) == {"xor2tg_1": 15, "inv_1": 23, "buf_2": 2}
    assert dict(reduced["counts"]) == {"xor2pn_1": 15, "inv_1": 30, "buf_2": 2}
    assert dict(twinned["counts"]) == {"xor2s_1": 30, "buf_2": 2}
    assert (full["cells"], reduced["cells"], twinned["cells"]) == (40, 47, 32)
    assert full["area_um2"] == Fraction("257.1216") and reduced["area_um2"] == Fraction("380.9904")
    assert twinned["area_um2"] == Fraction("296.5344")
    assert reduced["receivers"] == 15


def test_tree_figures_allow_a_diode_on_a_reduced_output(tmp_path):
    # repair_antennas may put a diode on any routed net, and a diode is no receiver
    text = ROUTED_3.read_text().replace("endmodule", " diode_2 ANTENNA_1 (.DIODE(pn_y_l1_0));\nendmodule")
    assert figures_of(text, tmp_path)["xor2pn_1"]["receivers"] == 2


@pytest.mark.parametrize("old, new, message", [
    ("    .b(pn_r_l1_0),", "    .b(pn_y_l1_0),",
     "pn_xor_l1_0.y drives pn_xor_l2_0.b; an xor2pn_1 output may drive only inv_1"),
    (" buf_2 pn_buf_q_l2_0 (.A(pn_r_l2_0),", " buf_2 pn_buf_q_l2_0 (.A(pn_y_l2_0),",
     "pn_xor_l2_0.y drives pn_buf_q_l2_0.A; an xor2pn_1 output may drive only inv_1"),
    (" xor2pn_1 pn_xor_l2_0 (.a(x2),\n    .an(xn2),\n    .b(pn_r_l1_0),\n    .bn(pn_rn_l1_0),",
     " xor2pn_1 pn_xor_l2_0 (.a(x2),\n    .an(xn2),\n    .b(b_l1_0),\n    .bn(bn_l1_0),",
     "the cone of q and qn holds xor2pn_1 and xor2tg_1, not xor2pn_1 alone"),
    (" output q;\n", "", "the netlist has no output q of the xor2pn_1 tree"),
    ("    .X(q));", "    .X(spare_q));", "q in the xor2pn_1 tree has no driver"),
    (" inv_1 pn_inv_rn_l1_0 (.A(pn_y_l1_0),\n    .Y(pn_rn_l1_0));\n", "",
     "pn_rn_l1_0 in the xor2pn_1 tree has no driver"),
    (" inv_1 inv_spare_0 (.A(spare_lo));", " inv_1 inv_spare_0 (.A(spare_lo), .Y(pn_r_l1_0));",
     "pn_r_l1_0 is driven by pn_inv_r_l1_0.Y and by inv_spare_0"),
    (" tap_1 TAP_TAPCELL_ROW_0_0 ();", " tap_1 TAP_TAPCELL_ROW_0_0 (.VPWR(VPWR));",
     "TAP_TAPCELL_ROW_0_0 of tap_1 has pins VPWR, which the block does not know"),
    (" inv_1 inv_spare_0 (.A(spare_lo));", " inv_1 inv_spare_0 (.A(spare_lo), .Z(x0));",
     "inv_spare_0 of inv_1 has pins A, Z, not among A, Y"),
    (" tap_1 TAP_TAPCELL_ROW_0_0 ();", " tap_1 TAP_TAPCELL_ROW_0_0 (;",
     "cannot read the statement 'tap_1 TAP_TAPCELL_ROW_0_0 ('"),
], ids=["reduced into a gate", "reduced into a buffer", "trees mixed", "no output", "undriven output",
        "no driver", "two drivers", "unknown pins", "wrong pin", "garbled"])
def test_tree_figures_refuse_each_fault(tmp_path, old, new, message):
    text = ROUTED_3.read_text()
    assert text.count(old) == 1, old
    with pytest.raises(block.BlockError) as error:
        figures_of(text.replace(old, new), tmp_path)
    print(error.value)
    assert str(error.value).endswith(message)


def test_tree_figures_need_every_size(tmp_path):
    sizes = tmp_path / "cells.lef"
    sizes.write_text(CELL_SIZES.read_text().replace("MACRO xor2pn_1", "MACRO xor2pn_2").replace("END xor2pn_1",
                                                                                             "END xor2pn_2"))
    with pytest.raises(block.BlockError, match="no LEF gives the size of xor2pn_1"):
        block.tree_figures(*block.read_netlist(ROUTED_3), block.cell_areas([sizes]))
    with pytest.raises(block.BlockError, match="does not exist"):
        block.cell_areas([tmp_path / "none.lef"])
    with pytest.raises(block.BlockError, match="does not exist; run make block"):
        block.read_netlist(tmp_path / "none.v")


# Rest current of the receivers of the xor2pn_1 tree

def test_rest_current_by_hand():
    # 15 receivers at 115.9212 and 51.7902 nA each; 3 at the same figures
    figure = block.rest_figure(CASES / "block_values.csv")
    assert figure == {"tt": Decimal("115.9212"), "ss": Decimal("51.7902")}
    assert block.rest_current(15, figure) == {"tt": Decimal("1738.818"), "ss": Decimal("776.853")}
    assert block.rest_current(3, figure) == {"tt": Decimal("347.7636"), "ss": Decimal("155.3706")}


@pytest.mark.parametrize("case, message", [
    ("block_values_none.csv", "block_values_none.csv does not exist, so the xor2pn_1 tree's rest current has no "
                              "figure; run signoff run signoff/ovrail.toml first"),
    ("block_values_no_pn.csv", "block_values_no_pn.csv has no pn_rest at tt and ss, so the xor2pn_1 tree's rest "
                               "current has no figure"),
    ("block_values_no_ss.csv", "block_values_no_ss.csv has no pn_rest at ss, so the xor2pn_1 tree's rest current "
                               "has no figure"),
    ("block_values_garbled.csv", "block_values_garbled.csv:3: cannot read the value 'n/a' of pn_rest as a current "
                                 "at rest"),
    ("block_values_empty.csv", "block_values_empty.csv:2: cannot read the value '' of pn_rest as a current at rest"),
    ("block_values_negative.csv", "block_values_negative.csv:2: cannot read the value '-115.9212' of pn_rest as a "
                                  "current at rest"),
    ("block_values_unit.csv", "block_values_unit.csv:2: pn_rest is given in uA, not in nA"),
    ("block_values_twice.csv", "block_values_twice.csv:4: pn_rest is given twice at tt"),
    ("block_values_header.csv", "block_values_header.csv:1: the header is not row,where,value,unit,netlist"),
    ("block_values_short.csv", "block_values_short.csv:2: pn_rest has 4 fields, not 5"),
    ("study_not_utf8.csv", "study_not_utf8.csv: is not UTF-8 text"),
], ids=["no file", "no row", "no ss", "garbled", "empty", "negative", "unit", "twice", "header", "short",
        "not utf-8"])
def test_missing_or_garbled_rest_figure_fails(case, message):
    with pytest.raises(block.BlockError) as error:
        block.rest_figure(CASES / case)
    print(error.value)
    assert message in str(error.value)


# Swing of the xor2pn_1 outputs for their switching energy

def test_swing_figure_is_read():
    assert block.swing_figure(CASES / "block_values.csv") == {"tt": Decimal("1.09824"), "ss": Decimal("1.051611")}


@pytest.mark.parametrize("rows, message", [
    ("pn_switch,tt,1.09824,V,layout\n",
     "has no pn_switch at ss, so the xor2pn_1 tree's switching energy has no figure"),
    ("pn_switch,tt,1098.24,mV,layout\npn_switch,ss,1.051611,V,layout\n", "pn_switch is given in mV, not in V"),
    ("pn_switch,tt,n/a,V,layout\npn_switch,ss,1.051611,V,layout\n",
     "cannot read the value 'n/a' of pn_switch as a level after an edge"),
], ids=["no ss", "unit", "garbled"])
def test_missing_or_garbled_swing_fails(tmp_path, rows, message):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n" + rows)
    with pytest.raises(block.BlockError) as error:
        block.swing_figure(values)
    print(error.value)
    assert message in str(error.value)
    with pytest.raises(block.BlockError, match="does not exist, so the xor2pn_1 tree's switching energy has no figure"):
        block.swing_figure(tmp_path / "none.csv")


# Delays of each tree from block/timing.tcl

def test_tree_delays_are_read():
    assert block.tree_delays(TIMING.read_text(), TIMING, cells=block.XORS) == {
        ("xor2tg_1", "tt"): (Decimal("0.6000"), Decimal("0.9000")), ("xor2tg_1", "ss"): (Decimal("0.7500"),
                                                                                         Decimal("1.1000")),
        ("xor2pn_1", "tt"): (Decimal("0.7000"), Decimal("0.8000")), ("xor2pn_1", "ss"): (Decimal("0.8500"),
                                                                                         Decimal("0.9500")),
        ("xor2s_1", "tt"): (Decimal("0.6500"), Decimal("0.6500")), ("xor2s_1", "ss"): (Decimal("0.8000"),
                                                                                       Decimal("0.8000"))}


@pytest.mark.parametrize("old, new, message", [
    ("tree xor2pn_1 ss worst input to output 0.8500 ns, 0.9500 ns with the derate\n", "",
     "has no worst delay of the tree of xor2pn_1 at ss"),
    ("tree xor2tg_1 tt worst", "tree xor2pn_1 tt worst", "gives the xor2pn_1 tree at tt twice"),
    ("ss worst input to output 0.8500 ns, 1.1000 ns with the derate\n", "", "has no worst delay of the block at ss"),
    # the xor2pn_1 tree is the slower without the derate and the xor2tg_1 tree with it, so both orders are held
    ("tt worst input to output 0.7000 ns, 0.9000", "tt worst input to output 0.6000 ns, 0.9000",
     "the block's worst delay at tt without the derate, 0.6000 ns, is not the slower tree's 0.7000 ns"),
    ("tt worst input to output 0.7000 ns, 0.9000", "tt worst input to output 0.7000 ns, 0.8000",
     "the block's worst delay at tt with the derate, 0.8000 ns, is not the slower tree's 0.9000 ns"),
    ("tree xor2s_1 tt worst input to output 0.6500 ns", "tree xor2s_1 tt worst input to output 0.9500 ns",
     "the block's worst delay at tt without the derate, 0.7000 ns, is not the slower tree's 0.9500 ns"),
], ids=["no tree line", "twice", "no block line", "faster tree plain", "faster tree derated", "xor2s_1 slower"])
def test_tree_delays_fail_unless_whole(old, new, message):
    text = TIMING.read_text()
    assert text.count(old) == 1, old
    with pytest.raises(block.BlockError) as error:
        block.tree_delays(text.replace(old, new), TIMING, cells=block.XORS)
    print(error.value)
    assert message in str(error.value)


# The command that adds the trees to the report

KIT_REPORT = CASES / "block_kit_timing.rpt"


def run_trees(tmp_path, values, kit=KIT_REPORT):
    """block/trees.py on the routed 3-input block, with its worst paths and nets from block/timing.tcl beside the
    report, the committed Liberty and a kit report."""
    lefs = tmp_path / "lef"
    lefs.mkdir(exist_ok=True)
    shutil.copy(CELL_SIZES, lefs / "cells.lef")
    report = tmp_path / "timing.rpt"
    if not report.exists():
        shutil.copy(TIMING, report)
    for case in CASES.glob("block_path_*.rpt"):
        shutil.copy(case, tmp_path / case.name[len("block_"):])
    for case in CASES.glob("block_nets_*.txt"):
        shutil.copy(case, tmp_path / case.name[len("block_"):])
    environment = {**os.environ, "PYTHONPATH": str(ROOT / "src")}
    run = subprocess.run([sys.executable, str(TREES_SCRIPT), "--netlist", str(ROUTED_3), "--lef", str(lefs),
                          "--values", str(values), "--report", str(report), "--kit-report", str(kit)],
                         capture_output=True, text=True, cwd=ROOT, env=environment)
    print(run.stdout + run.stderr)
    return run, report.read_text()


def table(text):
    """The rows of the table of every tree, by figure, each a list of its cells."""
    lines = text[text.index("Figure  "):].splitlines()
    rows = {}
    for line in lines[1:]:
        cells = re.split(r"\s{2,}", line.strip())
        if len(cells) != 5:
            break
        rows[cells[0]] = cells[1:]
    return rows


def energies(text):
    """Each tree's energy of one input edge at each corner, from its line of the report."""
    return {(match[1], match[2]): float(match[3]) for match in re.finditer(
        r"^tree (\S+) (tt|ss) switching energy of one input edge ([0-9.]+) fJ:", text, re.MULTILINE)}


def test_trees_command_writes_every_tree(tmp_path):
    run, text = run_trees(tmp_path, CASES / "block_values.csv")
    assert run.returncode == 0
    assert ("tree xor2tg_1: outputs p and pn, 8 cells (2 xor2tg_1, 2 buf_2, 4 inv_1), 52.5504 um2 of cells, "
            "37.536 um2 without the output buffers") in text
    assert ("tree xor2s_1: outputs s and sn, 6 cells (4 xor2s_1, 2 buf_2), 52.5504 um2 of cells, "
            "37.536 um2 without the output buffers") in text
    assert ("tree xor2pn_1: its xor2pn_1 outputs drive 2 inv_1, and at rest they draw 2 x 115.9212 nA = 231.8424 nA at "
            "tt and 2 x 51.7902 nA = 103.5804 nA at ss") in text

    # The table: one column a tree and the kit's last, with the figures of the cases from a hand calculation
    rows = table(text)
    print(rows)
    assert rows["Cells"] == ["8", "8", "6", "16"]
    assert rows["Cell area (um2)"] == ["52.55", "63.81", "52.55", "136.38"]
    assert rows["Worst delay at tt (ns)"] == ["0.6000", "0.7000", "0.6500", "0.9000"]
    assert rows["Worst delay at ss with the derate (ns)"] == ["1.1000", "0.9500", "0.8000", "1.2000"]
    assert rows["Rest current of the receivers at tt (nA)"] == ["-", "231.8424", "-", "-"]
    # 52.5504 / 136.3808 and 63.8112 / 136.3808; 0.6 / 0.9, 0.7 / 0.9 and 0.65 / 0.9; 1.1 / 1.2 and 0.95 / 1.2
    assert rows["Area over the kit tree's"] == ["0.385", "0.468", "0.385", "1.000"]
    assert rows["Delay at tt over the kit tree's"] == ["0.667", "0.778", "0.722", "1.000"]
    assert rows["Delay at ss with the derate over the kit tree's"] == ["0.917", "0.792", "0.667", "1.000"]

    # Each energy is its tree's line, over the kit's 120 fJ at tt and 110 fJ at ss
    found = energies(text)
    assert sorted(found) == sorted((cell, corner) for cell in block.XORS for corner in block.CORNERS)
    for corner, kit in (("tt", 120.0), ("ss", 110.0)):
        row = table(text)[f"Energy of one input edge at {corner} (fJ)"]
        assert row == [f"{found[(cell, corner)]:.1f}" for cell in block.XORS] + [f"{kit:.1f}"]
        assert table(text)[f"Energy at {corner} over the kit tree's"] == [
            f"{found[(cell, corner)] / kit:.3f}" for cell in block.XORS] + ["1.000"]

    # A second run would give the trees twice
    run, again = run_trees(tmp_path, CASES / "block_values.csv")
    assert run.returncode == 1 and again == text
    assert run.stderr.strip().endswith("holds the trees already; run block/timing.tcl again")


def test_trees_command_says_plainly_that_the_kit_tree_has_not_run(tmp_path):
    run, text = run_trees(tmp_path, CASES / "block_values.csv", kit=tmp_path / "none.rpt")
    assert run.returncode == 0
    assert f"the kit tree's column empty, since {tmp_path / 'none.rpt'} does not exist: make kit-tree has not run" \
        in text
    rows = table(text)
    assert all(row[3] == "make kit-tree has not run" for row in rows.values())
    assert rows["Area over the kit tree's"][:3] == ["no kit tree"] * 3
    assert rows["Cells"][:3] == ["8", "8", "6"]
    assert not re.search(r"\b0\.0+\b", "\n".join(" ".join(row) for row in rows.values()))


@pytest.mark.parametrize("old, new, message", [
    ("tree sky130_fd_sc_hd__xor2_1 ss switching energy", "tree sky130_fd_sc_hd__xor2_1 ss switching power",
     "has no switching energy of the kit tree at ss"),
    ("tree sky130_fd_sc_hd__xor2_1: outputs p, 16 cells", "tree sky130_fd_sc_hd__xor2_1: outputs p, sixteen cells",
     "gives the cells and area of the kit tree 0 times, not once"),
    ("tree sky130_fd_sc_hd__xor2_1 tt worst input to output 0.9000 ns", "tree sky130_fd_sc_hd__xor2_1 tt worst 0.9 ns",
     "has no worst delay of the tree of sky130_fd_sc_hd__xor2_1 at tt"),
], ids=["no energy", "garbled cells", "no delay"])
def test_trees_command_fails_on_a_garbled_kit_report(tmp_path, old, new, message):
    kit = tmp_path / "kit.rpt"
    text = KIT_REPORT.read_text()
    assert text.count(old) == 1
    kit.write_text(text.replace(old, new))
    run, _ = run_trees(tmp_path, CASES / "block_values.csv", kit=kit)
    assert run.returncode == 1
    assert run.stderr.startswith("trees: ") and message in run.stderr and len(run.stderr.splitlines()) == 1


def test_trees_command_fails_without_the_rest_figure(tmp_path):
    values = tmp_path / "values.csv"
    run, text = run_trees(tmp_path, values)
    assert run.returncode == 1
    assert run.stderr == (f"trees: {values} does not exist, so the xor2pn_1 tree's rest current has no figure; "
                          "run signoff run signoff/ovrail.toml first\n")
    # the report keeps the other figures and says plainly that these are missing, never zero
    assert "tree xor2pn_1: its xor2pn_1 outputs drive 2 inv_1, and their current at rest has no figure" in text
    assert "tree xor2pn_1 tt switching energy of one input edge has no figure" in text
    rows = table(text)
    assert rows["Rest current of the receivers at tt (nA)"][1] == "none"
    assert rows["Energy of one input edge at tt (fJ)"][1] == "none"
    assert rows["Energy at tt over the kit tree's"][1] == "none"


# Switching energy of one input edge

ENERGY_NETLIST = CASES / "tree_energy_s.v"
ENERGY_PATH = CASES / "tree_energy_path.rpt"
ENERGY_NETS = CASES / "tree_energy_nets.txt"
ENERGY_LIBERTY = CASES / "tree_energy.lib"


def twinned_energy(path=ENERGY_PATH, nets=ENERGY_NETS, netlist=ENERGY_NETLIST):
    ports, instances = block.read_netlist(netlist)
    drivers_of, _ = block.net_drivers(instances, block.OUTPUTS)
    members = block.cone(ports, instances, drivers_of, ("s", "sn"), block.OUTPUTS, "the xor2s_1 tree")
    return energy.edge_energy(ports, instances, members, path, nets, [ENERGY_LIBERTY], None)


def test_energy_of_a_twinned_tree_by_hand():
    found, reduced = twinned_energy()
    print(found)
    # x0 rising: s_xor_l1_0 a rising into y rising with b low, 10 fJ; its twin a (xn0) falling into y falling, 4 fJ;
    # the buffers rising and falling, 5 and 3 fJ. Nets: s_y 6, s_yn 5, s 2 and sn 2 fF, and x0 and xn0 with the
    # two 2 fF pins of the tree on each, not the xor2tg_1 pins or the wire, 23 fF in all: 23 x 1.8 x 1.8 / 2 fJ
    assert sorted(step.instance for step in found.steps) == ["s_buf_s_l1_0", "s_buf_sn_l1_0", "s_xor_l1_0",
                                                             "s_xorn_l1_0"]
    assert found.internal_fJ == pytest.approx(22.0)
    assert found.nets_fJ == pytest.approx(37.26)
    assert found.total_fJ == pytest.approx(59.26)
    assert reduced == 0 and (found.start, found.end) == ("x0", "s")


def test_energy_of_reduced_outputs_takes_their_swing():
    # Each xor2pn_1 output that switches draws C V times its swing, so 1.1 V in place of 1.8 V takes
    # C x 1.8 x 0.7 / 2 off each
    ports, instances = block.read_netlist(ROUTED_3)
    members = block.tree_figures(ports, instances, block.cell_areas([CELL_SIZES]))["xor2pn_1"]["instances"]
    libraries = [ROOT / "lib" / "ovrail_tt.lib", ROOT / "lib" / "ovrail_pn_tt.lib"]
    found = {swing: energy.edge_energy(ports, instances, members, CASES / "block_path_xor2pn_1_tt.rpt",
                                      CASES / "block_nets_tt.txt", libraries, swing) for swing in ("1.8", "1.1")}
    outputs = [step.load for step in found["1.8"][0].steps if step.cell == "xor2pn_1"]
    print(found["1.8"][0].total_fJ, found["1.1"][0].total_fJ, outputs)
    assert found["1.8"][1] == found["1.1"][1] == len(outputs) == 2
    assert found["1.8"][0].total_fJ - found["1.1"][0].total_fJ == pytest.approx(sum(outputs) * 1.8 * 0.7 / 2 * 1e3)
    with pytest.raises(energy.EnergyError, match="is an xor2pn_1 output, whose swing has no figure"):
        energy.edge_energy(ports, instances, members, CASES / "block_path_xor2pn_1_tt.rpt", CASES / "block_nets_tt.txt",
                          libraries, None)


@pytest.mark.parametrize("case, change, message", [
    ("nets", lambda text: text.replace("net s_yn_l1_0 0.005000\n", ""), "no capacitance of s_yn_l1_0"),
    ("nets", lambda text: text.replace("pin s_buf_sn_l1_0/A 0.280000 0.090000", "pin s_buf_sn_l1_0/A 0.28"),
     "cannot read the line 'pin s_buf_sn_l1_0/A 0.28'"),
    ("nets", lambda text: text.replace("; capacitance in pF and slew in ns", ""),
     "does not state capacitance in pF and slew in ns"),
    ("nets", lambda text: text.replace("pin s_xorn_l1_0/a 0.055000 0.056000\n", ""), "gives no slew at s_xorn_l1_0/a"),
    ("path", lambda text: text.replace("s_xor_l1_0/a (xor2s_1)", "s_xor_l1_0/q (xor2s_1)"), "is on no net"),
    ("path", lambda text: text.replace("^ s_buf_s_l1_0/X", "v s_buf_s_l1_0/X"), "both edges"),
], ids=["no net", "garbled pin", "no units", "no slew", "unknown pin", "two edges"])
def test_energy_fails_on_a_garbled_input(tmp_path, case, change, message):
    source = ENERGY_NETS if case == "nets" else ENERGY_PATH
    damaged = tmp_path / source.name
    damaged.write_text(change(source.read_text()))
    with pytest.raises((block.BlockError, energy.EnergyError), match=message):
        twinned_energy(**{case: damaged})
    with pytest.raises(energy.EnergyError, match="does not exist"):
        twinned_energy(nets=tmp_path / "none.txt")


# Table of every tree

def column(label, area, delay, energy_fJ, missing=None):
    delays = {corner: (Decimal(delay), Decimal(delay)) for corner in block.CORNERS}
    return block.Column(label, 10, Decimal(area), delays, {corner: energy_fJ for corner in block.CORNERS}, "-", missing)


@pytest.mark.parametrize("order", ["larger first", "smaller first"])
def test_table_ratios_by_hand_in_both_orders(order):
    # 200 / 100 and 50 / 100 of area, 0.9 / 0.6 and 0.3 / 0.6 of delay, 150 / 120 and 60 / 120 of energy
    larger, smaller = column("big", "200", "0.9", 150.0), column("small", "50", "0.3", 60.0)
    trees = [larger, smaller] if order == "larger first" else [smaller, larger]
    lines = block.table_lines(trees + [column("kit", "100", "0.6", 120.0)])
    print("\n".join(lines))
    rows = {re.split(r"\s{2,}", line)[0]: re.split(r"\s{2,}", line)[1:] for line in lines}
    expected = {"big": ("2.000", "1.500", "1.250"), "small": ("0.500", "0.500", "0.500")}
    for index, tree in enumerate(trees):
        area, delay, energy_ratio = expected[tree.label]
        assert rows["Area over the kit tree's"][index] == area
        assert rows["Delay at ss with the derate over the kit tree's"][index] == delay
        assert rows["Energy at tt over the kit tree's"][index] == energy_ratio
    assert rows["Area over the kit tree's"][2] == "1.000"


def test_table_refuses_a_kit_figure_of_zero():
    with pytest.raises(block.BlockError, match="is not above zero"):
        block.table_lines([column("tree", "50", "0.3", 60.0), column("kit", "0", "0.6", 120.0)])
