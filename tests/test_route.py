"""Parity block flow driver"""

import os
import re
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from ovrail import route, rules, template

CLEAN = """[WARNING ODB-0220] WARNING (LEFPARS-2008): NOWIREEXTENSIONATPIN statement is obsolete in version 5.6 or later.
[INFO DRT-0199]   Number of violations = 0.
Total wire length = 106 um.
[INFO ANT-0002] Found 0 net violations.
Design area 303 um^2 20% utilization.
flow: wrote build/block/parity.odb and build/block/parity.def
"""


def test_clean_log_gives_its_figures():
    assert route.summary(CLEAN, "flow.log") == {"violations": 0, "antenna": 0, "wire_um": 106.0,
                                                "cell_um2": 303.0, "utilisation_pct": 20.0}


def test_last_violation_count_is_taken():
    log = CLEAN.replace("Number of violations = 0.", "Number of violations = 7.\n[INFO DRT-0199]   Number of violations = 2.")
    assert route.summary(log, "flow.log")["violations"] == 2


def test_pin_not_found_stops_the_flow():
    log = "[WARNING STA-0201] parity.v line 12, instance xor_l1_0 port q not found.\n"
    with pytest.raises(route.RouteError, match="linking the netlist warned"):
        route.check_link(log, "link.log")


def test_lef_notice_does_not_stop_the_link():
    route.check_link(CLEAN.splitlines()[0] + "\nlink: 12 instances\n", "link.log")


@pytest.mark.parametrize("text, message", [
    (CLEAN.replace("flow: wrote", "flow: stopped"), "did not reach its end"),
    (CLEAN.replace("Total wire length = 106 um.\n", ""), "no routing result"),
    (CLEAN + "[ERROR DRT-0509] -bottom_routing_layer is deprecated.\n", "DRT-0509"),
])
def test_unfinished_or_failed_flow_fails(text, message):
    with pytest.raises(route.RouteError, match=message):
        route.summary(text, "flow.log")


# Instances of each cell after fill

COUNTS = "flow: 1 conb_1\nflow: 214 decap_4\nflow: 32 diode_2\nflow: 24 fill_1\n"


def test_cell_counts_are_read():
    assert route.cell_counts(CLEAN + COUNTS, "flow.log") == {"conb_1": 1, "decap_4": 214, "diode_2": 32, "fill_1": 24}


@pytest.mark.parametrize("log, message", [
    (CLEAN, "no count of instances by cell"),
    (CLEAN + COUNTS + "flow: many fill_2\n", "cannot read the line 'flow: many fill_2'"),
    (CLEAN + COUNTS + "flow: 3 decap_4\n", "decap_4 is counted twice"),
], ids=["none", "garbled", "twice"])
def test_cell_counts_fail_unless_read_whole(log, message):
    with pytest.raises(route.RouteError) as error:
        route.cell_counts(log, "flow.log")
    assert str(error.value) == f"flow.log: {message}"


def test_missing_log_fails(tmp_path):
    with pytest.raises(route.RouteError, match="does not exist"):
        route.read_log(tmp_path / "flow.log")


@pytest.fixture
def flow_home():
    """The OpenROAD flow's home; a test that needs OpenROAD fails without it, never skips."""
    assert shutil.which("openroad"), "openroad is not on PATH"
    assert os.environ.get("FLOW_HOME"), "FLOW_HOME is not set, so the sky130hd platform cannot be found"
    return Path(os.environ["FLOW_HOME"])


def test_netlist_with_an_unknown_pin_stops_at_the_link(tmp_path, root, flow_home):
    netlist = tmp_path / "parity.v"
    netlist.write_text("module parity (x, y);\ninput x;\noutput y;\ninv_1 u0 (.A(x), .Q(y));\nendmodule\n")
    tracks = tmp_path / "tracks.tcl"
    tracks.write_text("# the link stops before the tracks are read\n")
    env = dict(os.environ, PYTHONPATH=str(root / "src"))
    run = subprocess.run([sys.executable, "-m", "ovrail.route", "--netlist", str(netlist), "--tracks", str(tracks),
                          "--out", str(tmp_path / "out")], cwd=root, env=env, capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode == 1
    assert "linking the netlist warned" in run.stderr and "Traceback" not in run.stderr
    assert not (tmp_path / "out" / "parity.odb").exists()


# Floorplan from the linked cells

SITE = (460, 4080)
CASES = Path(__file__).resolve().parent / "cases"
LATIN1_LEF = CASES / "route_latin1.lef"
LATIN1_NETLIST = CASES / "route_latin1.v"


def first_bad_byte(path):
    return Path(path).read_bytes().index(b"\xe9")


def sites(count):
    """Cell area in um2 of a number of sites."""
    return Fraction(count * SITE[0] * SITE[1], 10 ** 6)


def test_sixteen_inputs_keep_their_core(root):
    # 16 xor2tg_1 of 4 sites, 24 inv_1 and a conb_1 of 3, and 32 diode_2 of 2
    assert route.site_size(root / "lef" / "ovrail12t.lef") == SITE
    assert route.floorplan(sites(203), SITE) == (7, 165)
    assert route.areas(7, 165, SITE) == ("0 0 83.26 36.72", "3.68 4.08 79.58 32.64")


def test_sixteen_inputs_without_diodes_keep_the_first_core():
    assert route.floorplan(sites(139), SITE) == (6, 132)
    assert route.areas(6, 132, SITE) == ("0 0 68.08 32.64", "3.68 4.08 64.4 28.56")


def test_twenty_four_inputs_get_a_larger_core():
    # 24 xor2tg_1, 36 inv_1, a conb_1 and 48 diode_2
    assert route.floorplan(sites(303), SITE) == (9, 192)
    assert route.areas(9, 192, SITE) == ("0 0 95.68 44.88", "3.68 4.08 92 40.8")


def test_one_site_more_lengthens_the_rows():
    assert route.floorplan(sites(139), SITE) == (6, 132)
    assert route.floorplan(sites(140), SITE) == (6, 133)


def test_row_count_steps_up_past_its_limit():
    assert route.floorplan(sites(164), SITE) == (6, 156)
    assert route.floorplan(sites(165), SITE) == (7, 134)


def test_area_as_the_link_prints_it():
    log = "link: 73 instances, 380.990400 um2 of cells\n"
    instances, area = route.cell_area(log, "link.log")
    assert instances == 73 and route.floorplan(area, SITE) == (7, 165)


@pytest.mark.parametrize("log", ["link: 41 instances\n",
                                 "link: 41 instances, 260.872800 um2 of cells\nlink: 2 instances, 3.7 um2 of cells\n"],
                         ids=["none", "two"])
def test_link_without_one_area_fails(log):
    with pytest.raises(route.RouteError, match="no single line of instances and cell area"):
        route.cell_area(log, "link.log")


def test_no_cells_fail():
    with pytest.raises(route.RouteError, match="nothing to place"):
        route.floorplan(0, SITE)


def test_site_without_size_fails():
    with pytest.raises(route.RouteError, match="no SIZE of the site ovrail12t"):
        route.site_size(CASES / "route_site_no_size.lef")


def test_missing_site_fails(tmp_path):
    with pytest.raises(route.RouteError, match="does not exist"):
        route.site_size(tmp_path / "ovrail12t.lef")


# Text that is not UTF-8

def test_site_lef_not_utf8_fails():
    with pytest.raises(route.RouteError) as error:
        route.site_size(LATIN1_LEF)
    print(error.value)
    assert str(error.value) == f"{LATIN1_LEF}: is not UTF-8 text (byte 0xe9 at offset {first_bad_byte(LATIN1_LEF)})"


def test_log_not_utf8_fails():
    with pytest.raises(route.RouteError) as error:
        route.read_log(LATIN1_NETLIST)
    assert str(error.value) == (f"{LATIN1_NETLIST}: is not UTF-8 text (byte 0xe9 at offset "
                                f"{first_bad_byte(LATIN1_NETLIST)})")


def fake_platform(tmp_path):
    platform = tmp_path / "flow" / "platforms" / "sky130hd"
    (platform / "lef").mkdir(parents=True)
    (platform / "lef" / "sky130_fd_sc_hd.tlef").write_text("")
    (platform / "sky130hd.lyt").write_text("")
    return tmp_path / "flow"


def test_netlist_not_utf8_fails_in_one_line(tmp_path, root):
    tracks = tmp_path / "tracks.tcl"
    tracks.write_text("")
    netlist = LATIN1_NETLIST
    env = dict(os.environ, PYTHONPATH=str(root / "src"), FLOW_HOME=str(fake_platform(tmp_path)))
    run = subprocess.run([sys.executable, "-m", "ovrail.route", "--netlist", str(netlist), "--tracks", str(tracks),
                          "--out", str(tmp_path / "out")], cwd=root, env=env, capture_output=True, text=True)
    print(run.stderr.strip())
    assert run.returncode == 1
    assert run.stderr == f"route: {netlist}: is not UTF-8 text (byte 0xe9 at offset {first_bad_byte(netlist)})\n"
    assert not (tmp_path / "out").exists()


def test_stream_refuses_a_lef_not_utf8(tmp_path, root):
    text = tmp_path / "ok.txt"
    text.write_text("")
    run = subprocess.run([os.environ.get("PYTHON_EXE", "python3"), "block/stream.py", "--tech", str(text),
                          "--lef", str(LATIN1_LEF), "--def", str(text), "--gds", str(text),
                          "--out", str(tmp_path / "out.gds")], cwd=root, capture_output=True, text=True)
    print(run.stderr.strip())
    assert run.returncode == 1
    assert run.stderr == f"stream: {LATIN1_LEF}: is not UTF-8 text (byte 0xe9 at offset {first_bad_byte(LATIN1_LEF)})\n"
    assert not (tmp_path / "out.gds").exists()


def test_stream_out_failure_is_one_line_naming_its_log(tmp_path):
    log = tmp_path / "stream.log"
    script = ("echo 'stream: reading the DEF'; echo 'Traceback (most recent call last):' >&2; "
              "echo '  File \"block/stream.py\", line 9' >&2; echo 'StreamError: no GDS for the cells inv_1' >&2; "
              "echo >&2; exit 1")
    with pytest.raises(route.RouteError) as error:
        route.stream_out(["sh", "-c", script], log)
    print(error.value)
    assert str(error.value) == f"stream-out failed (exit 1), see {log}: StreamError: no GDS for the cells inv_1"
    assert "stream: reading the DEF" in log.read_text()
    with pytest.raises(route.RouteError) as error:
        route.stream_out(["sh", "-c", "exit 2"], log)
    assert str(error.value) == f"stream-out failed (exit 2), see {log}: no output"


def test_stream_out_not_utf8_fails(tmp_path):
    log = tmp_path / "stream.log"
    with pytest.raises(route.RouteError) as error:
        route.stream_out(["sh", "-c", "printf 'stream: wrote \\351\\n'"], log)
    assert str(error.value) == f"{log}: is not UTF-8 text (byte 0xe9 at offset 14)"
    assert log.read_bytes() == b"stream: wrote \xe9\n"


def test_stream_out_gives_its_output(tmp_path):
    log = tmp_path / "stream.log"
    assert route.stream_out(["sh", "-c", "printf 'stream: out.gds\\r\\n'"], log) == "stream: out.gds\n"
    assert log.read_bytes() == b"stream: out.gds\n"


@pytest.mark.parametrize("derate, says", [
    (CASES / "route_derate_latin1.tcl", "timing: {derate} is not UTF-8"),
    (Path("lib") / "ovrail_derate.tcl", "parity.odb is invalid"),
], ids=["latin-1", "utf-8"])
def test_timing_refuses_a_derate_not_utf8(tmp_path, root, flow_home, derate, says):
    # the routed database is a blank file, so a good derate gets as far as reading it
    odb = tmp_path / "parity.odb"
    odb.write_text("")
    env = dict(os.environ, OVRAIL_ODB=str(odb), OVRAIL_DERATE=str(derate), OVRAIL_OUT=str(tmp_path / "timing"),
               OVRAIL_LIB_DIR=str(blank_libraries(tmp_path)))
    run = subprocess.run(["openroad", "-exit", "-no_init", "block/timing.tcl"], cwd=root, env=env,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = run.stdout + run.stderr
    print(log.strip().splitlines()[-1])
    assert run.returncode != 0
    assert says.format(derate=derate) in log
    assert ("not UTF-8" in log) == ("latin1" in derate.name)


def blank_libraries(tmp_path, leave_out=None):
    """A Liberty folder of empty files, one left out, for a timing run that stops before it reads them."""
    folder = tmp_path / "lib"
    folder.mkdir()
    for name in ("ovrail_tt.lib", "ovrail_ss.lib", "ovrail_pn_tt.lib", "ovrail_pn_ss.lib"):
        if name != leave_out:
            (folder / name).write_text("")
    return folder


def run_timing(tmp_path, root, derate, lib_dir):
    odb = tmp_path / "parity.odb"
    odb.write_text("")
    env = dict(os.environ, OVRAIL_ODB=str(odb), OVRAIL_DERATE=str(derate), OVRAIL_LIB_DIR=str(lib_dir),
               OVRAIL_OUT=str(tmp_path / "timing"))
    run = subprocess.run(["openroad", "-exit", "-no_init", "block/timing.tcl"], cwd=root, env=env,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = run.stdout + run.stderr
    print(log.strip().splitlines()[-1])
    assert run.returncode != 0
    return log


@pytest.mark.parametrize("derate, says", [
    ("route_derate_tg_only.tcl", "sets no late cell derate on xor2pn_1"),
    ("route_derate_early.tcl", "sets no late cell derate on xor2pn_1"),
    ("route_derate_other_cell.tcl", "sets no late cell derate on xor2pn_1"),
    ("route_derate_both.tcl", "parity.odb is invalid"),
    ("route_derate_one_line.tcl", "parity.odb is invalid"),
], ids=["xor2tg_1 alone", "early", "other cell", "both", "one line"])
def test_timing_needs_a_late_derate_on_each_pass_cell(tmp_path, root, flow_home, derate, says):
    # the routed database is a blank file, so a derate that covers both cells gets as far as reading it
    log = run_timing(tmp_path, root, CASES / derate, blank_libraries(tmp_path))
    assert says in log


@pytest.mark.parametrize("missing", ["ovrail_pn_tt.lib", "ovrail_pn_ss.lib", "ovrail_ss.lib"])
def test_timing_needs_the_liberty_of_both_kinds_at_each_corner(tmp_path, root, flow_home, missing):
    lib_dir = blank_libraries(tmp_path, missing)
    log = run_timing(tmp_path, root, CASES / "route_derate_both.tcl", lib_dir)
    assert f"timing: {lib_dir / missing} does not exist" in log


def test_link_reads_both_liberty_files():
    assert route.liberty_list(route.LIBERTY) == "lib/ovrail_tt.lib lib/ovrail_pn_tt.lib"


@pytest.mark.parametrize("path", ["lib/ovrail tt.lib", "lib/{tt}.lib", "lib/$tt.lib", ""])
def test_liberty_path_that_tcl_would_split_fails(path):
    with pytest.raises(route.RouteError, match="is empty or holds a space or a Tcl special character"):
        route.liberty_list(["lib/ovrail_tt.lib", path])


def test_flow_needs_its_floorplan(tmp_path, root, flow_home):
    env = {name: value for name, value in os.environ.items() if not name.startswith("OVRAIL_")}
    env["OVRAIL_OUT"] = str(tmp_path / "out")
    run = subprocess.run(["openroad", "-exit", "-no_init", "block/flow.tcl"], cwd=root, env=env,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print((run.stdout + run.stderr).strip().splitlines()[-1])
    assert run.returncode != 0
    assert "flow: OVRAIL_DIE_AREA is not set" in run.stdout + run.stderr
    assert not (tmp_path / "out").exists()


# Order of the flow's steps

def flow_commands(root):
    return [line.strip() for line in (root / "block" / "flow.tcl").read_text().splitlines()
            if line.strip() and not line.strip().startswith("#")]


def test_flow_repairs_antennas_between_the_routers_and_fills_with_decaps_first(root):
    commands = flow_commands(root)

    def at(command):
        assert commands.count(command) == 1, f"{command!r} is not in block/flow.tcl exactly once"
        return commands.index(command)

    steps = ["tapcell -distance 14 -tapcell_master $tap", "global_route -allow_congestion -verbose",
             "repair_antennas $diode -iterations 5",
             "detailed_route -output_drc $out/route_drc.rpt -droute_end_iter 64 -verbose 1",
             "check_antennas -report_file $out/antenna.rpt", "filler_placement $fill",
             "write_db $out/parity.odb"]
    print("\n".join(steps))
    assert [at(step) for step in steps] == sorted(at(step) for step in steps)

    # the supplies are connected again after the fill
    last = max(index for index, command in enumerate(commands) if command == "global_connect")
    assert at("filler_placement $fill") < last < at("write_db $out/parity.odb")

    # the library's own tap, diode and fill unless another library's are set, decaps first
    for default in ("set tap [setting OVRAIL_TAP tap_1]", "set diode [setting OVRAIL_DIODE diode_2]",
                    "set fill [setting OVRAIL_FILL {decap_4 fill_2 fill_1}]"):
        assert at(default) < at("tapcell -distance 14 -tapcell_master $tap")


# Pin access in both row orientations

def pin_access(root, tmp_path, script, flow_home):
    tracks = tmp_path / "tracks.tcl"
    tracks.write_text(template.track_file(rules.load()))
    env = dict(os.environ, PLATFORM_DIR=str(flow_home / "platforms" / "sky130hd"),
               OVRAIL_LEF_DIR="lef", OVRAIL_TRACKS=str(tracks))
    return subprocess.run(["openroad", "-exit", "-no_init", "-python", str(script), str(tmp_path / "out")], cwd=root,
                          env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def test_pin_access_reports_both_orientations(tmp_path, root, flow_home):
    run = pin_access(root, tmp_path, root / "block" / "pin_access.py", flow_home)
    assert run.returncode == 0, (run.stdout + run.stderr)[-2000:]
    report = (tmp_path / "out" / "xor2tg_1.md").read_text()
    print(report)
    sections = report.split("\n\n")
    assert sections[0].startswith("xor2tg_1: 12 instances in one unflipped row (R0)")
    assert sections[2].startswith("xor2tg_1: 12 instances in one flipped row (MX)")
    for table in (sections[1], sections[3]):
        assert [line.split(" | ")[0] for line in table.splitlines()[2:]] == ["| a", "| an", "| b", "| bn", "| y"]


def test_pin_access_finds_points_read_in_the_wrong_frame(tmp_path, root, flow_home):
    # a copy that takes the flipped row's points as if they stood unflipped
    source = (root / "block" / "pin_access.py").read_text()
    line = "drawn = y if orientation == \"R0\" else cell_height - y"
    assert source.count(line) == 1
    script = tmp_path / "pin_access.py"
    script.write_text(source.replace(line, "drawn = y"))
    run = pin_access(root, tmp_path, script, flow_home)
    print((run.stdout + run.stderr).strip().splitlines()[-1])
    assert run.returncode != 0
    assert re.search(r"pin_access: the MX access point \([0-9.]+, [0-9.]+\) of \w+ lies off the pin as drawn",
                     run.stdout + run.stderr)
    assert not (tmp_path / "out" / "xor2tg_1.md").exists()


def test_link_warnings_come_in_one_line_with_the_first():
    log = ("[WARNING STA-0201] parity.v line 12, instance xor_l1_0 port q not found.\n"
           "[WARNING STA-0201] parity.v line 13, instance xor_l1_1 port q not found.\n")
    with pytest.raises(route.RouteError) as caught:
        route.check_link(log, "link.log")
    message = str(caught.value)
    assert "\n" not in message
    assert message == ("link.log: linking the netlist warned 2 times, so the flow stops; first: "
                       "[WARNING STA-0201] parity.v line 12, instance xor_l1_0 port q not found.")


def test_flow_errors_come_in_one_line_with_the_first():
    log = CLEAN + "[ERROR DRT-0509] -bottom_routing_layer is deprecated.\n[ERROR GRT-0001] no room.\n"
    with pytest.raises(route.RouteError) as caught:
        route.summary(log, "flow.log")
    assert str(caught.value) == "flow.log: 2 errors; first: [ERROR DRT-0509] -bottom_routing_layer is deprecated."


def test_failed_openroad_is_one_line_naming_its_log(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "openroad"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'placing'\necho '[ERROR GPL-0301] utilisation too high.'\necho 'tail'\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    log = tmp_path / "flow.log"
    with pytest.raises(route.RouteError) as caught:
        route.openroad("block/flow.tcl", log, dict(os.environ))
    assert str(caught.value) == (f"openroad block/flow.tcl failed (exit 3), see {log}: "
                                 "[ERROR GPL-0301] utilisation too high.")
    assert "tail" in log.read_text()


# The smallest block, routed and timed with every tree

def test_two_inputs_route_and_time_with_every_tree(tmp_path, root, flow_home, monkeypatch):
    # The steps of ovrail.route without the stream-out, which needs every cell's GDS
    monkeypatch.chdir(root)
    out = tmp_path / "block"
    env = dict(os.environ, PYTHONPATH=str(root / "src"))
    run = subprocess.run([sys.executable, "-m", "ovrail.block", "--width", "2", "--out", str(out / "parity.v")],
                         cwd=root, env=env, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    tracks = tmp_path / "tracks.tcl"
    tracks.write_text(template.track_file(rules.load()))
    flow = dict(env, PLATFORM_DIR=str(flow_home / route.PLATFORM), OVRAIL_LEF_DIR="lef",
                OVRAIL_LIBERTY=route.liberty_list(route.LIBERTY), OVRAIL_NETLIST=str(out / "parity.v"),
                OVRAIL_OUT=str(out), OVRAIL_TRACKS=str(tracks))
    log = route.openroad("block/link.tcl", out / "link.log", flow)
    route.check_link(log, out / "link.log")
    _, area = route.cell_area(log, out / "link.log")
    flow["OVRAIL_DIE_AREA"], flow["OVRAIL_CORE_AREA"] = route.areas(*route.floorplan(area, SITE), SITE)
    figures = route.summary(route.openroad("block/flow.tcl", out / "flow.log", flow), out / "flow.log")
    print(figures)
    assert figures["violations"] == 0

    # Time the routed block, then add the trees with a study figure from the test cases
    run = subprocess.run(["openroad", "-exit", "-no_init", "block/timing.tcl"], cwd=root, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL,
                         env=dict(env, OVRAIL_ODB=str(out / "parity.odb"), OVRAIL_OUT=str(out / "timing")))
    print("\n".join(line for line in run.stdout.splitlines() if line.startswith("timing: ")))
    assert run.returncode == 0, (run.stdout + run.stderr)[-2000:]
    run = subprocess.run([sys.executable, "block/trees.py", "--netlist", str(out / "parity_final.v"),
                          "--values", str(CASES / "block_values.csv"), "--report", str(out / "timing" / "timing.rpt"),
                          "--kit-report", str(CASES / "block_kit_timing.rpt")],
                         cwd=root, env=env, capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    text = (out / "timing" / "timing.rpt").read_text()

    # One gate, two inverters and two buffers a pass tree, a gate and its twin and two buffers the xor2s_1 tree; the
    # xor2pn_1 output drives one inverter
    assert re.search(r"^tree xor2tg_1: outputs p and pn, 5 cells \(1 xor2tg_1, 2 buf_2, 2 inv_1\)", text, re.MULTILINE)
    assert re.search(r"^tree xor2pn_1: outputs q and qn, 5 cells \(1 xor2pn_1, 2 buf_2, 2 inv_1\)", text, re.MULTILINE)
    assert re.search(r"^tree xor2s_1: outputs s and sn, 4 cells \(2 xor2s_1, 2 buf_2\)", text, re.MULTILINE)
    assert ("tree xor2pn_1: its xor2pn_1 outputs drive 1 inv_1, and at rest they draw 1 x 115.9212 nA = 115.9212 nA "
            "at tt") in text
    for cell in ("xor2tg_1", "xor2pn_1", "xor2s_1"):
        for corner in ("tt", "ss"):
            assert re.search(rf"^tree {cell} {corner} worst input to output [0-9.]+ ns", text, re.MULTILINE)
            assert re.search(rf"^tree {cell} {corner} switching energy of one input edge [0-9.]+ fJ", text,
                             re.MULTILINE)
    assert re.search(r"^Figure +xor2tg_1 +xor2pn_1 +xor2s_1 +sky130_fd_sc_hd__xor2_1$", text, re.MULTILINE)
