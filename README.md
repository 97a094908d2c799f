# ovrail

ovrail is a small SKY130 standard-cell library drawn on its own 12-track template, with a transmission-gate XOR (`xor2tg_1`) for parity and checksum trees whose inputs arrive in both polarities. The cells are drawn from hand-written sources, abstracted by Magic and judged by the sign-off command `signoff`.

```
make
make test
```

The first command sets up the Python environment in `.venv`, draws every cell, writes the abstracts, characterises the cells, places and routes the parity block and runs the sign-off. The second runs the unit tests and the same flow, each step once, printing the time of each stage. Both start from a fresh clone.

Both end with lines that name the files to read next:

| File | Holds | Written by |
|---|---|---|
| `build/signoff/ovrail/report.json` | every item of the sign-off with its figures, passed or not | both |
| `signoff/pending` | the open items, each with its reason | both (it is read, not written) |
| `build/stages.txt` | the time and exit of each stage | `make test` |

Long tables go into files, and each command prints where: the derate's points into `build/derate/points.txt`, the block's timing paths into `build/block/timing/timing.rpt`.

## What you need

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality and the planted faults |
| Magic | abstracts (`tech/lef.tcl`), and inside `signoff` |
| Netgen, KLayout, ngspice, OpenROAD | inside `signoff`; ngspice for characterisation, OpenROAD for the block |
| Yosys | the proof that the block computes parity, and the Verilog models' tests |
| KLayout's Python module in `$PYTHON_EXE` | the block's stream-out |
| the sky130hd platform in `$FLOW_HOME/platforms/sky130hd` | the technology LEF and KLayout layer map of the block |
| sky130A in `$PDK_ROOT` | device models, rule decks and the technology files |
| Python 3.11 with `venv` | the `ovrail` package; `make setup` installs gdstk, lclayout, liberty-parser and pytest from PyPI |

`signoff` is a tool that the project needs and does not contain. A run is signed off only when its last line is `SIGNOFF PASS`. Until every part of the specification is built, the run ends `SIGNOFF OPEN`, and every failure that remains stands in `signoff/pending` with its reason. `.ci/run` prints that list after the run.

## Template

The site `ovrail12t` is 0.46 um wide and 4.08 um tall, which gives twelve horizontal met1 tracks at 0.34 um. VGND runs along the bottom edge and VPWR along the top, each as met1 0.48 um wide with li1 and mcon below it. Signal pins are li1 shapes centred on the vertical li1 tracks at x = 0.23 + 0.46k. Every number is stated once in `tech/rules.toml`, which the generators and the site LEF read, and each kit rule a generator relies on is listed there under the kit's rule name.

The n diffusion of every cell lies between y = 0.36 and 1.20 um and the p diffusion between 2.62 and 3.72 um; most cells fill the row up to 1.20 um and from 2.62 um. The band between them holds gate contacts and pins. The n-well starts at y = 1.90 um and overhangs the cell by 0.19 um on the top and both sides, so that flipped rows share it. nsdm lies below y = 1.90 um and psdm above it. `tap_1` keeps each tap in an island of the other implant, clear of the cell edges, so that two taps in neighbouring rows never meet at a corner; each island encloses its tap by nsd.5b or psd.5b (0.125 um). Diffusion, poly, li1 and met1 keep 0.135, 0.105, 0.085 and 0.07 um from each side of the cell, half of difftap.3, poly.2, li.3 and m1.2, so that any two cells abut.

The rule loader refuses a table in which a length is zero or negative, a length is off the 5 nm grid, or the rail mcons would not sit symmetric on the site grid, and it names the key. The drawer refuses a shape off the 5 nm grid, a licon that li1 does not enclose by li.5 on one pair of opposite sides, and any shape inside a keep-out of the template (rails, cell sides, implant edge), each with the shape and the rule, before it writes a GDS.

## Cells

| Cell | Function | Width | Generator |
|---|---|---|---|
| `tap_1` | ties the n-well to VPWR and the substrate to VGND | 1 site | support |
| `fill_1` | rails only | 1 site | support |
| `fill_2` | rails only | 2 sites | support |
| `decap_4` | gate capacitance between VPWR and VGND, from a cross-coupled pair so that no gate sits on a rail | 4 sites | support |
| `diode_2` | antenna diode (`sky130_fd_pr__diode_pw2nd_05v5`) from DIODE to the substrate | 2 sites | gdstk |
| `conb_1` | HI and LO ties; each output is driven by a transistor whose gate sits on a diode, so no gate is tied to a rail | 3 sites | gdstk |
| `inv_1` | Y = !A (nfet 0.65 um, pfet 1.0 um) | 3 sites | gdstk |
| `xor2tg_1` | y = a ^ b from a, an, b and bn (nfets 0.42 um, pfets 0.84 um) | 4 sites | gdstk |
| `xor2pn_1` | y = a ^ b from a, an, b and bn through two nfet pass devices of 1 um, the study's reduced-swing baseline | 7 sites | gdstk |
| `xor2s_1` | y = a ^ b from a, an, b and bn as an eight-device static gate (every device 0.42 um) | 5 sites | gdstk |
| `buf_2` | X = A in two stages (nfet 0.42 um and pfet 0.84 um, then two nfets of 0.65 um and two pfets of 1.0 um) | 4 sites | gdstk |
| `spare_1` | Y1 = !A1, Y2 = !(A2 B2) and Y3 = !(A3 + B3), each gate with its own pins, for repairs that change only metal | 12 sites | gdstk |

`xor2tg_1` has no metal inside it but its rails. The poly of a runs from its n gate out to the right side and back along a run to its p gate, and an crosses that run on an li1 bridge, so a and an cross without a met1 jumper. The device rows stand apart (n diffusion 0.615 to 1.035 um, p diffusion 2.835 to 3.675 um) to give the crossing its height. The pins b, y, an, bn and a stand in five li1 columns at x = 0.17, 0.51, 0.85, 1.19 and 1.53 um, on the met1 grid, and each offers at least four access points on the met1 tracks (see `doc/cells.md`).

The redraw kept the width and the devices and changed the figures below, each measured by the same deck before (commit 0f35d27, with the met1 jumper) and after (commit d48f596). The delay is the study's b-to-y delay with a low into the receiving inverter, from `signoff sim signoff/ovrail.toml study` before and the sign-off's study bench after.

| Figure | Before | After | `sky130_fd_sc_hd__xor2_1` |
|---|---|---|---|
| Width | 4 sites | 4 sites | 7 of its own sites |
| Area | 7.507 um2 | 7.507 um2 | 8.758 um2 |
| Extracted wiring on y | 0.478 fF | 0.550 fF | |
| b-to-y delay at tt | 29.69 ps | 29.30 ps | |
| b-to-y delay at ss | 35.36 ps | 34.92 ps | |

`cells/cells.toml` names the generator of each cell, and a generator that fails stops the build and removes that cell's GDS and LEF of an earlier build, so that a later sign-off cannot pass on them. A cell drawn by lclayout is read back and held to the same template check as a drawn source. `inv_1` and `xor2tg_1` were meant for lclayout. Its cells are LVS clean, but lclayout places the outer diffusion contact on the first li1 track, so the diffusion ends 0.085 um from the cell edge and breaks difftap.3 (0.27 um) against any neighbour; its `xor2tg_1` also brings internal met1 within 0.14 um of the VPWR rail (m1.2). Both cells are therefore drawn by gdstk from `cells/CELL.draw.toml`. The lclayout sources (`cells/CELL.layout.sp`, `cells/CELL.place.json`) and the generator stay in the project, the template check names both defects when lclayout is chosen, and `tests/test_layout.py` keeps both cases as listed misses.

## Buffer and spare

The output stage of `buf_2` has the drive of `sky130_fd_sc_hd__buf_2`: two nfets of 0.65 um and two pfets of 1.0 um. Its first stage (nfet 0.42 um, pfet 0.84 um) was chosen from five candidates simulated on the schematic at tt and ss with a 0.0531 ns input edge into 4.29 fF, because it alone gives nearly equal rise and fall delays with our standard-threshold pfets, and 0.42 um is the narrowest nfet, which keeps the input small for the XOR that drives it in a tree. The kit's first stage (pfet 0.64 um) falls 21 % slower than it rises here. Larger first stages are 4 to 9 % faster at that load but take more input capacitance than the kit's 1.73 fF.

| First stage, n and p (um) | Fanout | Rise and fall at tt (ps) | Rise and fall at ss (ps) | Input capacitance (fF) |
|---|---|---|---|---|
| 0.42 and 0.42 | 3.9 | 76.0 and 119.6 | 90.8 and 145.3 | 1.11 |
| 0.42 and 0.64 (the kit's sizes) | 3.1 | 76.9 and 92.7 | 92.1 and 110.6 | 1.37 |
| 0.42 and 0.84 (chosen) | 2.6 | 77.7 and 80.8 | 93.1 and 93.7 | 1.61 |
| 0.55 and 0.84 | 2.4 | 70.0 and 81.6 | 79.9 and 94.6 | 1.81 |
| 0.65 and 1.0 | 2.0 | 65.0 and 76.3 | 74.0 and 87.1 | 2.14 |

These schematic runs carry no junctions or wiring, so their delays lie below the extracted cell's. The cell is 4 sites wide, as the kit's, with no metal but its rails.

Read from both Liberty files at tt, at an input slew of 0.0531 ns and a load of 4.29 fF (the third of the kit's index), with the worst arc of each:

| Figure | `buf_2` | `sky130_fd_sc_hd__buf_2` |
|---|---|---|
| Delay | 97.3 ps (fall) | 122.5 ps (fall) |
| Transition | 31.5 ps (rise) | 34.2 ps (rise) |
| Input capacitance | 2.28 fF | 1.73 fF |
| Leakage | 0.798 nW | 0.00393 nW |
| Switching energy, rise plus fall | 30.2 fJ | 26.3 fJ |
| Area | 7.507 um2 | 5.005 um2 |

Our pfets are of standard threshold and the kit's of high threshold, which gives the leakage its factor of 200, as for `inv_1`. About 0.5 fF of the input capacitance is wiring on A, part of it coupled to the inner node. These figures come from the run of `make test` on commit 692fca0 on 2 cores.

`spare_1` holds an inverter and a NAND2 at the sizes of the kit's `inv_1` and `nand2_1` (nfets 0.65 um, pfets 1.0 um) and a NOR2 sized to "Size the NOR to Match the NAND": rise at most 80 ps and fall at most 51 ps on each input into 10 fF with 50 ps edges at tt, in a gate area of at most 1.06 um2. The NOR2's pull-up is four series pairs of equal 0.64 um pfets. Two pairs have the B3 pfet at VPWR and the A3 pfet at Y3, and the other two the reverse, so that a rise from either input finds two middle nodes already high and the two rises come out equal. Its pull-down is four nfets of 0.485 um, two on each input. The cell is 12 sites wide with no metal but its rails. `benches/nor.sp` runs the reference's bench on the NOR2 of the extracted cell, and `benches/gates.py spare_1 --gate A3 --gate B3` sums W times L over its devices. `tests/test_nor.py` runs the same bench on the published starter, which gives every published figure within 0.16 %.

| Row | `spare_1` at tt | Limit | Margin | Published starter on the same bench |
|---|---|---|---|---|
| `nor_rise_a` | 79.78 ps | at most 80 ps | +0.28 % | 159.66 ps (published 159.6 ps) |
| `nor_rise_b` | 79.49 ps | at most 80 ps | +0.64 % | 149.35 ps (149.3 ps) |
| `nor_fall_a` | 50.57 ps | at most 51 ps | +0.84 % | 39.19 ps (39.13 ps) |
| `nor_fall_b` | 50.40 ps | at most 51 ps | +1.17 % | 36.95 ps (36.9 ps) |
| `nor_gate_area` | 1.059 um2 | at most 1.06 um2 | +0.09 % | 0.600 um2 (0.600 um2) |

Every row passes, with little room: the rise and the fall from A3 pass by 0.3 % and 0.8 %. The rows come from the sign-off in the run of `make test` on commit 93dc234 on 2 cores, and the starter's from `tests/test_nor.py`.

The first drawing (commit 692fca0) had three pairs, each with a 1.0 um A3 pfet at VPWR and a 0.71 um B3 pfet at Y3, over two 0.545 um A3 nfets and one 0.84 um B3 nfet. It passed every row on the schematic and missed `nor_rise_a` at 86.44 ps once extracted. Scratch runs on copies of its extracted netlist with the devices rescaled, made while the cell was redrawn and not repeated by `make test`, showed why. No sizes within 1.06 um2 brought the rise from A3 below 83.4 ps with both falls passing, because the extraction added about 9.5 ps to it: 3.7 ps from the wiring on Y3, whose li1 crossed five gates, 3.9 ps from Y3's junctions and 1.8 ps from the middle nodes' junctions. With A3 at VPWR in every pair, a rise from A3 must also charge every middle node, while a rise from B3 finds them high. Reversing half the pairs shares that cost between the inputs, equal widths let the middle nodes shrink to the 0.21 um poly spacing, and the Y3 li1 now runs as one trunk across the middle of the cell that crosses A3 twice and B3 nowhere.

`buf_2` and `spare_1` added 958 s to the `liberty` stage of `make test` on 2 cores (`taskset -c 0,1`), from 430 s on commit c1d178c to 1388 s on commit 692fca0, with the first drawing of `spare_1`, whose sessions took 811 s at tt and 822 s at ss against about 120 s for `xor2tg_1`. The redrawn `spare_1` takes 613 s and 557 s (run of commit 93dc234); why its five arcs take that long was not worked out.

| Stage of `make test` on 2 cores | 692fca0 | 93dc234 | 85fab4c | a0d6900 |
|---|---|---|---|---|
| unit | 310 s | 267 s | 334 s | 565 s |
| liberty | 1388 s | 1073 s | 1203 s | 3030 s |
| block | 9 s | 7 s | 13 s | 23 s |
| signoff | 83 s | 72 s | 96 s | 183 s |
| study | 111 s | 106 s | 349 s | 1093 s |
| whole run | 1910 s | 1558 s | 2029 s | 4903 s |

`xor2pn_1` added sessions of 48 s at tt and 52 s at ss to the characterisation, which run beside those of `spare_1`, and 149 s and 145 s of derate sessions, which run beside those of `xor2tg_1`, so the `liberty` stage still waits on `spare_1`. The block stage no longer holds the timing, which moved after the sign-off into the study stage. On commit 85fab4c `xor2s_1` and its tree added 130 s to the `liberty` stage, and the study stage grew by 243 s, nearly all of it `make kit-tree`, which characterises the kit's `xor2_1` and `buf_2` and routes their tree. `.ci/run` on a clean clone of that commit with an empty HOME on 2 cores (`taskset -c 2,3`) took 2045 s of `make test`.

Since commit 379d56c every output edge is measured in both histories (see Liberty and Verilog), which doubles the characteriser's timing runs. On commit a0d6900 the two timing sessions of `spare_1` took 780 and 782 s at tt and 727 and 726 s at ss, those of the kit's `xor2_1` in `make kit-tree` 241 to 308 s, and `make history` 199 s of ngspice, and the whole run took 4903 s, past the budget of 60 minutes on 2 cores (see Listed misses). The unit stage grew with the characteriser's tests, whose sessions run side by side since commit 6156728.

## Liberty and Verilog

`ovrail.characterize` measures every cell on the netlist that `signoff extract` writes into `build/extracted/`, with the kit's combined models. Up to four single-threaded ngspice sessions cover one cell at one corner, in their own run folder under `build/characterize/CORNER/CELL/`: the timing runs that start with each toggled pin low, those that start with it high, the pin charge runs and the leakage of every input state. `make lib` runs as many sessions at once as the cores it may use, the longest first. The corners (tt and ss, 27 C, 1.8 V) are read from `signoff/ovrail.limits.toml`. Every figure, row and Liberty table of the project holds at 27 C and 1.8 V, and no other temperature or supply was run. Scratch runs at ss, -40 C and 1.62 V, not repeated by `make test`, saw two cases fail: `decap_4` stayed off long after power-up (see Support cells), and the `xor2pn_1` tree of the block did not give its output within 8 ns of an input edge.

| Item | How it is measured |
|---|---|
| Input edges | straight ramps; the slew index is the kit's (0.01 to 1.5 ns, 20 % to 80 %) |
| Delay and transition | at 50 %, and between 20 % and 80 % of the supply, with no slew derating |
| Input history | each output edge twice, as the first edge after the DC operating point and 6 ns after the end of the opposite edge; each delay and transition table holds the slower of the two |
| Load index | `loads_pf` of each cell in `cells/cells.toml`: the kit's `inv_1` index for `inv_1`, the kit's `xor2_1` index (to 76.9 fF) for `xor2tg_1` |
| Arcs | one timing group for each input and each state of the other inputs of its output's function, with its `when`, and the inputs of the cell's other gates held low; `an` and `bn` carry the arcs of `a` and `b` with the opposite sense, since each pair switches together, both pins crossing the input threshold at the same time; on the 30 % thresholds of `xor2pn_1` two ramps that start together cross 40 % of the ramp apart, and a cell driven so is off its tables by up to that much |
| Pin capacitance | charge over swing of the pin's own source, at a 0.0531 ns slew with each output on its smallest load, the largest over the states of the other inputs of the functions that read the pin |
| Leakage | from the operating point of each input state, drawn through VPWR and VPB |
| Internal energy | supply energy of each edge less leakage, and less half the load's C V2 on each edge where the cell's own supplies charge the load, so rise plus fall is the cycle's energy less C V2 |

The rails of `xor2tg_1` feed only its wells, because y is charged through b and bn. Its Liberty leakage (6 to 12 pW at tt) and energy (about 2 fJ an edge, of opposite signs on the two edges) are the wells' alone. At tt the operating point also draws about 445 pW from the inputs that hold b and bn, which no Liberty figure of the cell carries.

`xor2pn_1` is characterised into a library of its own on lower thresholds (see Reduced-swing baseline), and the table above holds for every other cell.

The history matters where a cell holds charge on an inner node or stops short of a rail. The inner node of the `xor2s_1` pull-up keeps part of its charge 6 ns after y falls and loses it at rest, so y rises more slowly from rest. A high y of `xor2pn_1` stands higher at rest than a few ns after it rose, so it falls later from rest, and its fall soon after a rise has the slower transition. The sign-off's `arcs` check takes every edge from the DC operating point alone. `make history` (`benches/history.py`, in the study stage of `make test`) therefore re-simulates the committed Liberty apart from the characteriser, at the points of `benches/history.toml` at tt and ss, with each edge from rest and 6 ns after the opposite edge, and fails unless each table of the pin and of its complement lies within 5 % or 2 ps of one history and not below the other by more. All 120 figures held in the run of commit a0d6900, where the slower history of an `xor2s_1` edge is up to 23 % and that of an `xor2pn_1` edge up to 75 % above the faster (`build/history/table.md`).

`ovrail.verilog` writes a model of each cell from the tt Liberty that holds it. Each `specify` path takes cell_rise and cell_fall at the third slew and the third load of its table, as the file's first lines state. The paths are written as full connections (`+*>`), which equal parallel ones for one-bit ports, so that Yosys reads the same file with and without `-specify`.

`tests/test_characterize.py` compares each kind of figure once with a second source:

| Figure | Compared with | Result |
|---|---|---|
| Delay | the published starter of "Size the NOR to Match the NAND" (example 1), 10 fF, 50 ps edges | within 0.40 % on all four delays, the rise from a (160.23 ps against 159.6 ps) being the slower of its two histories |
| Delay and transition in both histories | a deck of PWL sources that starts each pair of `xor2pn_1` at both levels, 20 fF, 53 ps edges | within 0.03 ps on all six figures, where the two histories of each fall differ by 17 and 33 % |
| Pin capacitance | a hand sum of gate and overlap capacitance of `inv_1` from the models' oxide thickness and overlap values | 2.14 fF measured on the schematic, against 2.46 fF from the hand sum |
| Leakage | the settled supply current of a transient run | within 0.1 % in both states of `inv_1` |
| Energy | C V2 of the kit's largest `inv_1` load, 181.3 fF | 591.3 fJ drawn a cycle against 587.4 fJ |

The delay rows were printed by `pytest -s tests/test_characterize.py` on commit 6156728, and the others on commit f7a5c91.

## Model sets

Every figure of the project comes from the kit's `libs.tech/combined` models (`sky130.lib.spice`), which `signoff`, the characteriser, the derate and every bench load. The kit's older `libs.tech/ngspice` set gives other figures, so you should not mix the two. `make model-sets` runs the study's `tg_delay` (b to y with a low, into the receiving inverter, the slower edge) on the extracted `xor2tg_1` under both sets, one single-threaded ngspice session a set and corner with that set's own start-up file, and stops unless its combined figure lies within 1 % of the sign-off's own.

| Corner | Combined | Older ngspice set | Older over combined |
|---|---|---|---|
| tt | 29.30 ps | 28.04 ps | 0.957 |
| ss | 34.92 ps | 39.69 ps | 1.137 |

These figures come from the run of `make test` on commit 3662f4a. A whole path differs by more or less than the cell alone, because its inverters shift by their own amounts.

## Support cells

`ovrail.support` draws every tap, fill and decap cell at any width in sites from `tech/rules.toml` alone, with no layout source: rails, wells, implants and markers as for a drawn cell, and the taps' and decaps' diffusion, poly and contacts placed by the kit rules that the table names. It passes what it draws through the drawer's template check, so a rule-table change that the generated cells cannot follow stops the build. `cells/cells.toml` gives each such cell its `kind` and `sites`. The narrowest decap is 3 sites; a narrower one, a tap of no sites or an unknown kind stops the build with one line that says why.

`decap_4` holds an nfet (W 0.84 um, L 1.00 um) whose gate is the pfet's drain and a pfet (W 1.10 um, L 1.00 um) whose gate is the nfet's drain. Each device turns the other on, so both channels are inverted and their gates hold 1.94 um2 of capacitance between the rails, while no gate is tied straight to a rail, where an edge on the supply would stress it. That was run at 27 C and 1.8 V only. In a scratch run at ss, -40 C and 1.62 V, not repeated by `make test`, the pair stayed off long after power-up. `benches/decap.sp` reads the capacitance between the rails from a small-signal run at 1 MHz and the current between them at 1.8 V. `tests/test_decap.py` compares the capacitance on the schematic with the gate area times the oxide capacitance of the kit's models (`toxe` of the nfet and pfet bins in `libs.tech/combined/continuous/models_fet.spice`): 15.36 fF against 15.97 fF, inside its 15 % tolerance, which half or twice the gate area breaks.

`diode_2` is an n diffusion of 0.65 by 0.84 um (0.546 um2, 2.98 um of perimeter) in the substrate under the kit's diode marker (`areaid.diode`, 81/23), so Magic extracts it as `sky130_fd_pr__diode_pw2nd_05v5`. Its LEF pin DIODE carries `ANTENNADIFFAREA 0.546`, and `ovrail.cells` drops the `ANTENNAGATEAREA` that Magic also writes for it, which would add gate area to every net that a diode sits on and lower the antenna ratios that the router checks. Its Liberty cell has the pin and its capacitance and no arc. `benches/diode.sp` measures the reverse current at 1.8 V with ngspice's gmin lowered to 1e-18 S, because the default gmin passes about 800 times the diode's own current, and the voltage with 100 uA drawn out of DIODE. `tests/test_diode.py` compares that voltage with the diode equation from the model's `js`, `jsw` and `n` (`libs.tech/combined/continuous/models_diodes.spice`, model `ndiode`): the bench reads -0.819736 V against -0.819723 V.

| Figure | Ours | The kit's |
|---|---|---|
| `decap_4` capacitance between the rails at tt and ss | 17.15 and 17.12 fF | not measured |
| `decap_4` gate area, and for each um2 of cell | 1.94 um2, 0.258 | 1.491 um2, 0.298 |
| `decap_4` capacitance for each um2 of cell at tt | 2.28 fF | 2.63 fF, estimated from its gate area |
| `diode_2` diffusion (ANTENNADIFFAREA), and for each um2 of cell | 0.546 um2, 0.146 | 0.4347 um2, 0.174 |
| `diode_2` reverse current at 1.8 V, and voltage with 100 uA drawn out | 2.26 fA, -0.820 V | |

The kit's gate areas and diode come from its `sky130_fd_sc_hd.spice`, and its areas from its LEF. Its decap is not simulated here, so its capacitance is its gate area times the capacitance that `decap_4` holds for each um2 of gate. Our rows are 1.5 times as tall as the kit's, so a cell of equal width has 1.5 times the area. These figures come from the run of `make test` on commit c1d178c on 2 cores, and are given in full in `doc/datasheets/`.

The three new cells and the support-cell generator added about 110 s to `make test` on 2 cores (`taskset -c 0,1`), from 796 s on commit 3662f4a to 906 s on commit c1d178c: 53 s of unit tests, 50 s in the `liberty` stage for the new cells' characterisation, 17 s in the sign-off, 3 s in layout and block, and the study stage was 13 s faster, within the spread between runs.

`tap_1`, `fill_1`, `fill_2`, `decap_4` and `diode_2` have no logic, so `signoff` judges them by their rows with `benches/tap.sp`, `benches/fill1.sp`, `benches/fill2.sp`, `benches/decap.sp` and `benches/diode.sp` in place of the logic and arc checks. The tap, fill and decap leakage rows read 0 nA, because Magic extracts no junction between the n-well and the substrate and the kit's models hold no gate tunnelling, so these rows do not measure the well's leakage. The kit's combined models, which `signoff` loads, hold no model of that junction, and the older set's diode passes only ngspice's gmin current in a simulation, so the datasheets of `tap_1`, `fill_1`, `fill_2` and `decap_4` work its leakage out from the drawn n-well and the kit's saturation current densities instead. `benches/tie.sp` measures `conb_1` with 1 uA drawn from HI and fed into LO, and the return of each output within 50 mV of its rail after a 1.8 V step with 50 ps edges through 20 fF.

## Parity block

`block/parity.v` holds three 16-input parity trees on the same inputs, of `xor2tg_1`, `xor2pn_1` and `xor2s_1`, generated by `ovrail.block`. `make netlist` writes it into `build/block/parity.v`, never over the committed file, and the sign-off's `[[rebuilt]]` entry compares the two, so an edit to the committed netlist fails the sign-off; `make views` copies the built one over it. `make block WIDTH=24` builds and routes the trees of any width from 2; a width that is not a power of two carries the odd node up a level. Each input comes with its complement (`x0` to `x15`, `xn0` to `xn15`).

The `xor2tg_1` tree gives the parity `p` and its complement `pn`. A node that feeds the next level's a side drives a directly and an through one `inv_1`. A node that feeds the b side drives bn through one `inv_1` and b through a second, so every pass input is driven by a restoring gate. The root ends in an `inv_1` pair.

The `xor2pn_1` tree gives `q` and `qn`. Each node's y drives exactly one `inv_1`, which gives its complement at full swing, and a second `inv_1` on that gives the restored node. The next level takes a or b from the restored node and an or bn from the complement, so no gate and no pass input sees the reduced high level. Without that, a high y of about 1.1 V after an edge, on the next level's gates, leaves that level's high output near 0.5 V, which reads as 0 while the Yosys proof and `routed` both pass (C1 in `doc/design_review.rst`). `ovrail.block` refuses a netlist in which an `xor2pn_1` output drives anything but one `inv_1`, and `block/trees.py` checks the routed netlist again, where an antenna diode may also stand on y.

The `xor2s_1` tree gives `s` and `sn`. Each node is two `xor2s_1` on the same inputs, the second with a and an exchanged, which gives the node's complement in the same stage, so every level is one restoring gate and the tree has no inverter. `ovrail.block` refuses an `xor2s_1` without exactly one twin, or with an input driven by anything but a port or another `xor2s_1`.

Each tree's two outputs leave through a `buf_2`. One `conb_1` ties off a spare `xor2tg_1`, a spare `inv_1` and two `spare_1`, every input of which is tied through it and none straight to a rail, so the trees themselves have no constant input. A `diode_2` sits on every input net, so that the antenna cell stands in the block even where no antenna needs it. `tests/test_block.py` proves with Yosys, over all 65,536 input patterns, that the netlist computes the parity of its inputs on every tree with the cells' Verilog models, proves the trees of 2, 3, 5, 6, 7 and 24 inputs the same way, and shows that the proof fails on a netlist with a complement swapped within a leaf or between two leaves, and that it passes an unrestored `xor2pn_1` tree, which the structure check refuses.

`make block` links the netlist (a warning from linking stops the flow), then runs `block/flow.tcl` in OpenROAD on the committed LEF and Liberty with the kit's sky130hd technology LEF: rows of `ovrail12t` in a core sized from the netlist's cell area (the cells fill 17.6 % of it before the taps, and it is about 2.5 times as wide as it is tall, which gives the 16-input tree 60.72 by 24.48 um), the template's tracks, `tapcell -distance 14` with `tap_1`, met1 rails and met4 straps, placement, global routing, antenna repair with `diode_2`, detailed routing on met1 to met4 with li1 for pin access only, the antenna check, and fill: `decap_4` wherever four sites are free, then `fill_2` and `fill_1`. `block/stream.py` then streams `build/block/parity.gds` with each cell's own GDS through KLayout. `make taps` holds every row of the routed DEF to the template's tap rule.

`make taps` also requires every tap to stand on a site of its row and to overlap no other instance, with the size of every placed cell taken from its LEF.

| Figure | 16 inputs |
|---|---|
| Core area | 6373.6 um2 (12 rows of 283 sites) |
| Cells, taps included, before fill | 1237 um2, 19 % of the core |
| Logic, buffers, spares and diodes | 16 `xor2tg_1`, 15 `xor2pn_1`, 30 `xor2s_1`, 54 `inv_1`, 6 `buf_2`, 2 `spare_1`, 1 `conb_1`, 32 `diode_2` |
| Taps and fill | 63 `tap_1`, 638 `decap_4`, 64 `fill_2`, 57 `fill_1` |
| Routed wire | 2402 um, with no routing and no antenna violation |
| Largest load on a pass output at tt | 8.19 fF |
| Taps | the tap rule holds in all 12 rows |
| `routed` in `signoff` | DRC in KLayout and Magic and LVS clean |

| Tree | Cells, without the output buffers | Logic area | Worst delay at tt and ss | With the derate |
|---|---|---|---|---|
| `xor2tg_1` | 15 `xor2tg_1`, 23 `inv_1` | 242.1 um2 | 0.760 and 0.925 ns | 0.972 and 1.179 ns |
| `xor2pn_1` | 15 `xor2pn_1`, 30 `inv_1` | 366.0 um2 | 0.813 and 0.996 ns | 5.860 and 6.791 ns |
| `xor2s_1` | 30 `xor2s_1` | 281.5 um2 | 1.210 and 1.581 ns | no derate |

The delays run from an input to a tree's output through its output buffer. A path of the `xor2pn_1` tree adds its cells' delays, taken at 30 % of the supply, to those of `inv_1` and `buf_2`, taken at 50 %, so its delays are not comparable with the other tree's, and its derated delays carry the factor of 24.410 (see Reduced-swing baseline). The 15 receivers of the `xor2pn_1` outputs draw 15 x 115.9 = 1738.8 nA at rest at tt and 15 x 51.8 = 776.9 nA at ss, from the study's `pn_rest`, which uses a receiver of nfet 1 um and pfet 2 um at the level at rest; the block's `inv_1` is smaller, and after an edge y stands lower for microseconds. `make timing` runs after the sign-off in `make test`, because it reads `pn_rest` from the sign-off's values, and fails when that figure is missing.

These figures come from the run of `make test` on commit 85fab4c on 2 cores (`taskset -c 0,1`), and the delays of the `xor2pn_1` tree with the derate and of the `xor2s_1` tree from that of commit a0d6900, after each edge was measured in both histories. The `routed` check does not judge the block's timing, antennas or density. The block uses every row cell of the library, and it has no clock or timing constraints; its timing is reported, not gated.

Magic writes no cut layers into a LEF, so `ovrail.cells` adds the mcon cuts inside each signal pin's li1 to that pin. Without them the router dropped an mcon that overlapped the cell's own by 5 nm on the an pin of `xor2tg_1`, which both DRC decks rejected. `tap_1` is written as `CORE WELLTAP` and `fill_1` as `CORE SPACER`.

## XOR study

`benches/study.sp` holds every rival, `xor2tg_1`, `xor2pn_1` and `xor2s_1`, each in five places with its own receiving inverter (nfet 1 um, pfet 2 um) on a supply of its own: four with the inputs held in one row and one with b and bn switching with 50 ps edges while a is low. A sixth copy has b and bn driven by `inv_1`. The deck starts from the DC operating point and reads the rows at rest 1 ns after the start. The rest current is the largest current of a row's own supply, which feeds the cell's rails and the receiver; the ideal sources that hold a, an, b and bn are not counted, as in the XOR reference. `benches/gates.py` sums W times L over the devices of the extracted `xor2tg_1`: 0.378 um2, equal to the hand sum 2 x 0.42 x 0.15 + 2 x 0.84 x 0.15.

| Row | tt | ss | Limit | Margin at the worse corner |
|---|---|---|---|---|
| `tg_y00`, `tg_y11` | 0.56 uV | 0.08 uV | at most 0.05 V | +100 % |
| `tg_y01`, `tg_y10` | 1.800 V | 1.800 V | at least 1.75 V | +2.86 % |
| `tg_rest` | 0.43 nA | 0.03 nA | at most 10 nA | +95.7 % |
| `tg_delay` | 29.3 ps | 34.9 ps | at most 60 ps | +41.8 % |
| `tg_driven` (stretch) | 44.0 ps | 56.4 ps | at most 60 ps | +5.9 % |
| `tg_gate_area` | 0.378 um2 | 0.378 um2 | at most 0.4 um2 | +5.5 % |

These figures come from the sign-off in the run of `make test` on commit 3662f4a on 2 cores (`taskset -c 0,1`). `make study` writes `build/study.md` from the run's `spec/values.csv`: every row of every rival at every corner with its margin (the distance to the limit divided by the limit), and the rivals ranked by their margins from the worst up. Margins are compared at 0.1 % of the limit and a tie goes to the next worst, because a full-swing cell's high rows cannot have more than 2.9 % of margin. The ranking reads each rival's binding rows alone; ranking every rival on the same rows, stretch rows included, is not built yet and stands in the pending list as `brief:study:ranking`.

`make published` runs the three published netlists of the XOR reference ("Turn a two-transistor pass XOR into one whose output reaches both rails, in a small gate area", its three examples) through the same deck in ngspice 45 at tt, and writes `build/published/table.csv`. `tools/copy_published.py` copied the netlists and their figures into `tests/fixtures/published/` from the reference documents; CI reads only the copies. The comparison is printed and gates nothing. Every figure of the first two-nfet netlist came within 0.04 % of its published value (1.42654 against 1.427 V, 116.195 against 116.2 nA, 66.449 against 66.45 ps), and the worst figure of the three netlists is the second one's delay, 146.53 against 146.4 ps (+0.09 %).

## Reduced-swing baseline

`xor2pn_1` is the users' first XOR, kept as the study's baseline so that each rival is measured against the problem it solves. It is the first published netlist of the XOR reference: two `sky130_fd_pr__nfet_01v8` pass devices of W = 1 um and L = 0.15 um, one passing b while a is low and one passing bn while a is high. A high y stops about a threshold below the supply, so the inverter that receives it draws current at rest.

The template's n row holds at most 0.84 um of diffusion. Each device therefore lies on its side in the n row, its gate running across a 1 um wide island with y below and b or bn above, and each gate turns up beside its island to a pad. The cell is 7 sites (3.22 um) wide, with its pins on li1 and no metal but its rails, and misses the stretch row `pn_width` (at most 1.76 um) at 3.60 um. Folding each device into two fingers of 0.5 um would fit 5 sites, but the kit's models bin a 0.5 um device apart from a 1 um one: the reference's second netlist, of two 0.5 um devices, rests at 1.393 V at tt against the first one's 1.427 V (`make published`), and a folded draft of this cell, not kept, rested at 1.331 V at ss in `signoff sim signoff/ovrail.toml study --corner ss`, below the swing limit.

| Row | `xor2pn_1` at tt | at ss | Limit | Margin at the worse corner | `xor2tg_1` at tt and ss |
|---|---|---|---|---|---|
| `pn_y00`, `pn_y11` | 0.19 nV | 0.02 nV | at most 0.05 V | +100 % | 0.56 and 0.08 uV |
| `pn_y01`, `pn_y10` | 1.4267 V | 1.3713 V | at least 1.35 V | +1.58 % | 1.800 and 1.800 V |
| `pn_rest` (stretch) | 115.9 nA | 51.8 nA | at most 10 nA | -1059 % | 0.43 and 0.03 nA |
| `pn_delay` (stretch) | 78.3 ps | 155.8 ps | at most 60 ps | -160 % | 29.3 and 34.9 ps |
| `pn_driven` (stretch) | 77.0 ps | 152.6 ps | at most 60 ps | -154 % | 44.0 and 56.4 ps |
| `pn_switch` (stretch) | 1.098 V | 1.052 V | at least 1.0 V | +5.2 % | |
| `pn_gate_area` (stretch) | 0.300 um2 | 0.300 um2 | at most 0.4 um2 | +25.0 % | 0.378 um2 |
| `pn_width` (stretch) | 3.60 um | 3.60 um | at most 1.76 um | -104.5 % | 2.22 um |

The rest rows and the swing rows bind, and the others are printed and gate nothing. `pn_switch` is y 1.8 ns after b starts to rise with a low, well short of its level at rest. The rest current is the users' original problem, measured: the inverter that receives a high y of `xor2pn_1` draws 115.9 nA at tt, against 0.43 nA for `xor2tg_1`. These figures come from the sign-off in the run of `make test` on commit 93dc234 on 2 cores.

Against the published first netlist on the same bench (`make published`, the same run), the extracted cell keeps its levels and rest current and is slower, because each 1 um device brings a junction of 0.265 um2 on y and on b or bn, and y's li1 runs under both islands.

| Figure | Published | Published netlist, `make published` | Extracted `xor2pn_1` |
|---|---|---|---|
| y for a = 0, b = 1 | 1.427 V | 1.4265 V | 1.4267 V |
| Largest current at rest | 116.2 nA | 116.2 nA | 115.9 nA |
| Slower b-to-y delay | 66.45 ps | 66.45 ps | 78.3 ps |
| Gate area | 0.300 um2 | 0.300 um2 | 0.300 um2 |

`xor2pn_1` has its own Liberty, `lib/ovrail_pn_tt.lib` and `lib/ovrail_pn_ss.lib`, because after an edge y reaches only about 1.1 V within 2 ns and then creeps up over microseconds. On the heaviest load of its index (76.9 fF) y stands at 0.996 V at ss at the end of its window, 6 ns after the input ramp, so delays are taken at 30 % of the supply at inputs and outputs alike and slews between 10 % and 45 %, as the header states. Inputs are taken at 30 % too, because y follows b through a pass device and would otherwise cross its threshold before b crosses 50 %. The characteriser requires each rising y to stand at 50 % or more at the end of its window. The library's leakage is zero, because no device touches VPWR or VPB. The `[[cell]]` entry of `signoff/ovrail.toml` gives the logic check `levels = { y = [0.18, 0.9] }`: the lowest 1 lies 0.15 V below `pn_switch` at ss. The Liberty and Verilog pass `logic`, `liberty`, `arcs` and `rebuilt` in the sign-off.

`ovrail.derate` measures `xor2pn_1` as it measures `xor2tg_1`. Its derate is 24.410 (run of commit a0d6900), worst at ss on the b arc with a low and y rising into the next `inv_1` alone at a 23.1 ps input slew, where the real delay is 243.5 ps over the static-timing sum on a 10.4 ps cell delay. The excess is the slow creep of y from 30 % of the supply up to the switching point of the next `inv_1`, about 0.86 V, which no threshold below y's level removes. The factor multiplies every arc of the cell, so it is far too pessimistic on the a arcs, and the derated delays of the `xor2pn_1` tree below mean little. `benches/chain.py` runs four levels of `xor2pn_1` restored as in the block beside the chain of `xor2tg_1`, with 20 fF on every y, and with that load the derated OpenSTA figure stays above ngspice's. With only the next gates on each y, at ss, it falls below the transistors' figure in scratch runs not repeated by `make test`: y creeps across the threshold of the first restoring `inv_1`, both restoring inverters then switch slowly, and the derate, taken at the first `inv_1`'s output, leaves that out.

| Corner | Input edge | ngspice | OpenSTA | OpenSTA with the derate |
|---|---|---|---|---|
| tt | rise | 2246.8 ps | 895.2 ps | 7240.8 ps |
| tt | fall | 1001.7 ps | 684.1 ps | 6901.2 ps |
| ss | rise | 3363.3 ps | 1164.6 ps | 8842.2 ps |
| ss | fall | 1361.5 ps | 844.0 ps | 8053.5 ps |

The swing-limit fault raises the limit of `pn_y01` to 1.375 V in a copy of the limits, just above the level at ss and below the one at tt; see Planted faults.

## Static rival

`xor2s_1` is the third published netlist of the XOR reference, at its sizes: eight devices of W = 0.42 um and L = 0.15 um, 0.504 um2 of gate. y is pulled down through a and b in series or through an and bn in series, and pulled up through a or b in series with an or bn. It restores its output, so unlike the pass XORs it needs no restoring driver on its inputs, and its Liberty function, `!((a&b)|(an&bn))`, equals a ^ b whenever each pair is complementary, which the `[[cell]]` entry states with `legal`.

Four straight poly columns, a, b, bn and an, cross both rows. The p strip holds four gates and five contacts, 1.97 um of diffusion, so the cell is 5 sites (2.30 um) wide, with its pins on li1 and no metal but its rails; it misses the stretch row `s_width` at 2.68 um. Its Liberty uses its own load index, the kit's `xor2_1` index moved down one step to end at 33.2 fF, because through two series pfets of 0.42 um y reached only 1.592 V at ss on the kit's last load of 76.9 fF by the end of the characteriser's window.

| Row | `xor2s_1` at tt | at ss | Limit | Margin at the worse corner |
|---|---|---|---|---|
| `s_y00`, `s_y11` | 0.15 uV | 0.06 uV | at most 0.05 V | +100 % |
| `s_y01`, `s_y10` | 1.800 V | 1.800 V | at least 1.75 V | +2.86 % |
| `s_rest` | 0.431 nA | 0.033 nA | at most 10 nA | +95.7 % |
| `s_delay` (stretch) | 200.9 ps | 251.2 ps | at most 60 ps | -319 % |
| `s_driven` (stretch) | 184.6 ps | 233.5 ps | at most 60 ps | -289 % |
| `s_gate_area` (stretch) | 0.504 um2 | 0.504 um2 | at most 0.4 um2 | -26.0 % |
| `s_width` (stretch) | 2.68 um | 2.68 um | at most 1.76 um | -52.3 % |

Its levels and rest current bind and pass; its delay, gate area and width are stretch rows and are missed. These figures come from the sign-off in the run of `make test` on commit 85fab4c on 2 cores. Against the published netlist on the same bench (`make published`, the same run) the extracted cell keeps its levels and rest current and is slower:

| Figure | Published | Published netlist, `make published` | Extracted `xor2s_1` |
|---|---|---|---|
| y for a = 0, b = 0 | 150.8 nV | 150.8 nV | 0.15 uV |
| y for a = 0, b = 1 | 1.8 V | 1.800 V | 1.800 V |
| Largest current at rest | 431.1 pA | 431.1 pA | 431.0 pA |
| Slower b-to-y delay | 162.1 ps | 162.1 ps | 200.9 ps |
| Gate area | 0.504 um2 | 0.504 um2 | 0.504 um2 |

Scratch runs on copies of the extracted netlist, made while the cell was drawn and not repeated by `make test`, put the extra delay on y: without y's wiring (0.99 fF) the slower delay at tt is 174.4 ps, without its junctions 187.2 ps, and without both 160.7 ps.

## Trees beside the kit's

The users build their parity trees today from `sky130_fd_sc_hd__xor2_1` on true inputs alone. `make kit-tree` builds that 16-input tree (15 `xor2_1` in four levels, leaving through the kit's `buf_2`) on the sky130hd platform with the block's own scripts: the same OpenROAD steps with the kit's site, taps, diode and fill, OpenRCX parasitics, and the same timing script with a 53 ps input slew and no output load. The kit's Liberty has no corner at ss, 27 C and 1.8 V (its ss files are at 100 C and -40 C, and an ss column from them would favour our trees by 20 to 60 %), so `signoff extract signoff/kit.toml` extracts `xor2_1` and `buf_2` from the kit's GDS where they lie and `ovrail.characterize` measures them at our tt and ss into `build/kit/`, never into `lib/`.

At tt the kit's own Liberty is a cross-check (C5 in `doc/design_review.rst`). For the rise from A to X with B low at a 0.0531 ns input slew and 2.68 fF, our measurement of `xor2_1` gives 137.9 ps against the kit's 127.0 ps (+8.6 %), a transition of 108.0 ps against 97.1 ps (+11.2 %), and an A capacitance of 4.436 fF against 4.377 fF (+1.3 %). The kit's file is at 25 C and ours at 27 C; the rest of the difference was not worked out.

`make timing` then sets every tree of the block beside the kit's in one table:

| Figure | `xor2tg_1` | `xor2pn_1` | `xor2s_1` | `sky130_fd_sc_hd__xor2_1` |
|---|---|---|---|---|
| Cells | 40 | 47 | 32 | 16 |
| Cell area | 257.12 um2 | 380.99 um2 | 296.53 um2 | 136.38 um2 |
| Worst delay at tt | 0.760 ns | 0.813 ns | 1.210 ns | 0.919 ns |
| Worst delay at ss | 0.925 ns | 0.996 ns | 1.581 ns | 1.157 ns |
| Worst delay at tt with the derate | 0.972 ns | 5.860 ns | 1.210 ns | 0.919 ns |
| Worst delay at ss with the derate | 1.179 ns | 6.791 ns | 1.581 ns | 1.157 ns |
| Energy of one input edge at tt | 209.6 fJ | 112.0 fJ | 171.7 fJ | 129.2 fJ |
| Energy of one input edge at ss | 209.1 fJ | 110.6 fJ | 169.6 fJ | 129.3 fJ |
| Rest current of the receivers at tt and ss | | 1738.8 and 776.9 nA | | |
| Area over the kit tree's | 1.885 | 2.794 | 2.174 | 1 |
| Delay at tt over the kit tree's | 0.827 | 0.884 | 1.317 | 1 |
| Delay at ss over the kit tree's | 0.799 | 0.860 | 1.366 | 1 |
| Delay at tt with the derate over the kit tree's | 1.058 | 6.377 | 1.317 | 1 |
| Energy at tt over the kit tree's | 1.622 | 0.867 | 1.329 | 1 |

The delays run from an input to the tree's output through its output buffer. The energy is that of one input edge through the worst path: the internal energy of every cell that the edge switches, at OpenSTA's slews and loads, and half C V2 of every net it switches, complements, inverters and twins included, with the `xor2pn_1` outputs at C V times their swing after an edge (`pn_switch`). It leaves out the input wire that the three trees share, the creep of a high `xor2pn_1` output after the edge, and the current that a receiver of a reduced high draws. Against the kit's tree, at tt and without derates, the `xor2tg_1` tree takes 0.83 of its delay, 1.89 of its cell area and 1.62 of its energy; the `xor2s_1` tree 1.32, 2.17 and 1.33; and the `xor2pn_1` tree 0.88, 2.79 and 0.87, while its receivers draw 1738.8 nA at rest. With its derate the `xor2tg_1` tree takes 1.06 of the kit tree's delay at tt. The `xor2s_1` tree is the slowest: its pull-up is two 0.42 um pfets in series, which gives rise slews of about 0.4 ns, and each node drives two gates. These figures come from the run of `make test` on commit a0d6900 on 2 cores, in which `make kit-tree` took part of the 1093 s study stage (349 s on commit 85fab4c, before each edge was measured in both histories, and 106 s without the kit's tree and the tree check on commit 93dc234).

`make tree-check` simulates the worst path of the `xor2s_1` tree at tt in ngspice from the extracted cells, with each routed net's capacitance from the OpenRCX SPEF as one grounded capacitor and no wire resistance, and compares it with OpenSTA's figure for the same path: 1177.7 ps against 1210.0 ps (-2.7 %, run of commit a0d6900), inside the 10 % that it allows. One stage, an `xor2s_1` rising on level 3, comes out 47.5 ps under OpenSTA, because the two gates that it drives draw less than their Liberty pin capacitance during that edge (scratch runs of that stage alone, not repeated by `make tree-check`).

## Pass inputs and timing

A pass input (b and bn of a pass XOR) drives y through the transmission gates, so the cell that drives b also charges y's load, which Liberty, measured from an ideal ramp at each input, cannot show. Measured on the extracted cells with `make pass-driver`, an `inv_1` driving b and bn with 10 fF on y adds 45 ps (rising) and 17 ps (falling) at tt to the static-timing sum.

`ovrail.derate` therefore measures every arc and edge of `xor2tg_1` a second time with `inv_1` driving b and bn (and holding them for the a arc), with input slews of 10 to 282 ps and loads on y from the next `inv_1` alone up to 20 fF, the stated largest load, which the Liberty carries as `max_capacitance` on y. E is the real delay, taken at the output of the next `inv_1`, less the static-timing sum that OpenSTA gives on the same netlist, and D is the XOR's own delay in that sum. The derate is 1 + E / D at the worst point, rounded up, and ships in `lib/ovrail_derate.tcl` as `set_timing_derate -late -cell_delay` on `xor2tg_1`. Read it after the Liberty and the netlist are linked; OpenSTA warns that a factor above 2 is large.

| Figure | Value |
|---|---|
| Derate | 2.218 |
| Worst point | ss, the a arc with b low, y rising, 12.5 fF, 10 ps input slew: 103.6 ps over the static-timing sum on an 85.1 ps cell delay |
| Load limit | 20 fF on y |

The a arc is the worst, because the `inv_1` that holds b or bn charges y through the gate, while Liberty measured that arc with b held by an ideal source. A single factor has to cover that arc, so the derate is pessimistic on the b arcs. The derate holds only for the input slews that it was measured at, up to 282 ps, while the Liberty allows 1.5 ns. With slower inputs at the load limit it falls short of the transistors: with a 1.5 ns slew into the driving `inv_1` and 20 fF on y, ngspice is slower than OpenSTA with the derate at tt, in scratch runs not repeated by `make test`.

`benches/chain.py` strings four levels of `inv_1` and `xor2tg_1` from the extracted netlists, with 20 fF on every y and every pass input driven by `inv_1`, and compares ngspice with OpenSTA, with and without the derate. The derated figure must not be below ngspice's, and `make test` fails if it is.

| Corner | Input edge | ngspice | OpenSTA | OpenSTA with the derate |
|---|---|---|---|---|
| tt | rise | 1260.1 ps | 845.4 ps | 1490.7 ps |
| tt | fall | 1169.1 ps | 876.4 ps | 1478.8 ps |
| ss | rise | 1581.1 ps | 1062.2 ps | 1887.1 ps |
| ss | fall | 1497.1 ps | 1111.2 ps | 1897.7 ps |

`block/timing.tcl` extracts the routed block's parasitics with OpenRCX and the platform's rules and times it in OpenSTA with the committed Liberty of each corner and a 53 ps input slew, and `block/trees.py` gives each tree's worst path (see Parity block). The worst input-to-output delay of the `xor2tg_1` tree, through its output buffers, is 0.760 ns at tt (0.972 ns with the derate) and 0.925 ns at ss (1.179 ns with the derate), from the run of `make test` on commit 85fab4c. The largest load on any y of the block is 8.19 fF, inside the load limit. With the tree alone it was 0.725 ns at tt (run of commit 692fca0), before the antenna diodes and the output buffers 0.634 ns (run of commit 3662f4a), and with the diodes alone 0.666 ns (run of commit c1d178c). Level 1 takes b and bn straight from the block's inputs, whose drivers the derate does not cover. The plan states 0.60 ns at tt for the users' tree of `sky130_fd_sc_hd__xor2_1`, built by the OpenROAD flow scripts on sky130hd with no input slew and timed with the kit's own Liberty. `make kit-tree` builds that tree with this project's scripts and times it with the kit cells measured at our corners (see Trees beside the kit's).

The derate and chain figures of this section come from the run of `make test` on commit a0d6900 on 2 cores (`taskset -c 0,1`), unless a commit is named.

## Datasheets

`make datasheets` writes `doc/datasheets/CELL.md` and a picture of each layout, `doc/datasheets/CELL.svg`, drawn from its GDS by `ovrail.datasheet`. Each sheet gives the function, the pins, the width and area (`spare_1` each gate beside its own kit cell, `sky130_fd_sc_hd__inv_1`, `nand2_1` and `nor2_1`, as `kit_cells` in `cells/cells.toml` names them), and for each logic cell its delay, transition, input capacitance, leakage for each state and switching energy at one stated slew and load, beside the nearest `sky130_fd_sc_hd` cell from the kit's tt Liberty, with the conditions that differ (row height, the pfets' threshold flavour, the kit's corners). The sheets of the pass XORs also give the derate and its load limit, the study's rows at tt and ss, and the energy drawn through b and bn, which `benches/input_energy.py` measures and checks against C V2 of a 10 fF load for `xor2tg_1`, and against C V dV for `xor2pn_1`, whose y rises by only dV. The sheet of `xor2pn_1` also gives the thresholds of its own library, its two high levels with the margin of the level at rest over the swing limit, and the rest current of its receiver beside that of `xor2tg_1`. Each sheet names the run that made its figures. You run `make datasheets` and then `make report` after `make test` on a clean commit, and commit the pages; CI never writes the documents. Both generators refuse a run whose commit had uncommitted changes, and each page states the commit and the CPUs that its run had. `make datasheets` comes first because its energy bench records the commit at its own start, which `make report` would leave with changes.

## Flow

| Target | Does |
|---|---|
| `make setup` | creates `.venv` and installs the Python packages |
| `make template` | site LEF, track file and lclayout's technology module in `build/tech/` |
| `make cells` | GDS of every cell in `build/gds/` |
| `make lef` | Magic abstracts in `build/lef/` |
| `make extract` | the netlists that `signoff extract` writes from the GDS, in `build/extracted/` |
| `make lib` | Liberty at tt and ss in `build/lib/` |
| `make verilog` | Verilog models in `build/verilog/` |
| `make netlist` | the parity netlist in `build/block/parity.v`, 16 inputs or `WIDTH` |
| `make block` | the netlist, its place and route, and `build/block/parity.gds`; `make block WIDTH=24` for another width |
| `make taps` | the template's tap rule on `build/block/parity.def` |
| `make views` | copies the built LEF, Liberty, derate, Verilog and parity netlist into `lef/`, `lib/`, `verilog/` and `block/`; you run it before a commit, and CI never does |
| `make pass-driver` | the delay that Liberty leaves out when `inv_1` drives b and bn of `xor2tg_1` |
| `make pin-access` | the access points of each pin of `xor2tg_1` in a filled row, unflipped and flipped, in `build/pin_access/` |
| `make study` | `build/study.md`, the rivals' margins from the last sign-off |
| `make published` | the published XOR netlists through the study's deck, in `build/published/table.csv` |
| `make model-sets` | the study's `tg_delay` under both of the kit's model sets, in `build/model_sets/table.md` |
| `make derate` | the derate of each pass XOR, `xor2tg_1` and `xor2pn_1`, in `build/derate/ovrail_derate.tcl`, with every point in `build/derate/points.txt` |
| `make kit-tree` | the users' tree of `sky130_fd_sc_hd__xor2_1` on the sky130hd platform, with the kit cells measured at our tt and ss, in `build/kit/` |
| `make tree-check` | the worst path of the `xor2s_1` tree at tt in ngspice against OpenSTA |
| `make history` | the committed Liberty at the points of `benches/history.toml`, each edge from rest and 6 ns after the opposite edge, in `build/history/table.md` |
| `make chain` | four levels of `inv_1` and `xor2tg_1`, and four of `xor2pn_1` restored by `inv_1` pairs, ngspice against OpenSTA with and without the derate |
| `make timing` | the routed block's worst delay in OpenSTA with its own parasitics; the paths are in `build/block/timing/timing.rpt` |
| `make datasheets` | `doc/datasheets/` from the last `make test` |
| `make report` | `doc/cells.md` from the last `make test` |
| `make signoff` | `signoff run signoff/ovrail.toml` on the committed views |
| `make test` | unit tests, layout and abstracts, Liberty and Verilog, the block and its taps, sign-off, then the kit's tree, the block's timing and tree table, the tree check, the history check, the study, the published netlists, the chains and the model sets, with stage times |

The sign-off reads the committed views in `lef/`, `lib/` and `verilog/`, and its `[[rebuilt]]` entries compare each with its twin in `build/`, so a stale committed view fails CI.

## Planted faults

The specification's swap fault has two halves, each with its own patch and `[[fault]]` entry.

| Fault | Patch | Must fail |
|---|---|---|
| a and an swapped in the layout source of `xor2tg_1` alone (the LVS half) | `tests/faults/a_an_swapped_layout.patch` | `lvs` of `xor2tg_1` |
| a and an swapped in the schematic and the layout source of `xor2tg_1` together, so y becomes the XNOR (the function half) | `tests/faults/a_an_swapped.patch` | `logic` |
| one tap of the routed block moved 1 um past the template's tap pitch, with no new routing | `tests/faults/move_tap.py` on the copy's DEF | `make taps` |
| the pfet that passes b while a is low removed from the schematic and the layout source of `xor2tg_1` together | `tests/faults/pfet_removed.patch` | `spec:tg_y01` (y stops near 1.3 V) and `spec:tg_rest` (the receiver draws 166 to 237 nA), two entries |
| the swing limit of `pn_y01` raised from 1.35 V to 1.375 V in a copy of `signoff/ovrail.limits.toml`, just above the level of `xor2pn_1` at ss and below the one at tt | `tests/faults/swing_limit.patch` | `spec:pn_y01` at ss, with tt passing |

## Listed misses

`make test` on 2 cores (`taskset -c 0,1`) took 4903 s on commit a0d6900, past the budget of 60 minutes, because the characteriser measures every edge in both histories at every point of every table (see Buffer and spare for the stages). Each session keeps its fixed time step of a twentieth of the input slew, between 0.5 and 5 ps, across the whole 6 ns window, and that step, not the solver, sets most of its time. On 8 cores, `.ci/run` on a clean clone of commit 62d9df2 with an empty HOME took 2465 s of `make test` (unit 584, liberty 1060, study 661 s).

`xor2pn_1` is 7 sites wide and misses the stretch row `pn_width` at 3.60 um (see Reduced-swing baseline); its stretch rows of rest current and delay are missed too, which is the problem that the baseline stands for.

`xor2tg_1` stays 4 sites wide, so the stretch row `tg_width` (at most 1.76 um, the layout's bounding box at 3 sites) is missed at 2.22 um. The attempts at 3 sites below were tried on paper against the kit's rules and the template's margins, and none of them was drawn. The last column says how far each was taken: worked out against the named rules, or not worked through in full, where the row was estimated from another row or its text does not show how its figure was reached.

| Attempt | What blocked it | Worked through |
|---|---|---|
| a's poly continuous, an hopping it on an li1 bridge at x = 0.85 um | a's poly must pass right of an's lower pad at x of at least 1.195 um, and its end at 1.345 um is past the 1.275 um poly margin; moving the contact puts y and an 0.10 um apart (li.3 needs 0.17 um) or b 0.07 um past the li1 margin | worked out against the poly margin, li.3 and the li1 margin |
| the same with the bridge at x = 0.51 um | the upper pad sits under a's p gate; going round it leaves a's poly 0.06 um wide (poly.1a needs 0.15 um), and moving the pad pushes bn 0.07 um past the li1 margin | worked out against poly.1a and the li1 margin |
| a hopping an instead | the same shortfall, mirrored | not worked through in full: estimated as the mirror of the two rows above |
| an contacted below the n row | the pad fits, but a then hops and meets the same 0.07 um shortfall, with a band of 1.80 um | not worked through in full: the shortfall is taken from the rows above |
| a contact above the p row | licon.9 (0.235 um) leaves its li1 0.13 um from the VPWR rail's li1 (li.3 needs 0.17 um) | worked out against licon.9 and li.3 |
| b or bn carried across the band in poly | its contacts need a free li1 height, so the poly runs the bridge's whole length and has 0.04 um of room beside a's column for 0.15 um of poly | worked out against poly.1a |
| y carried in poly | no 0.57 um poly gap anywhere in the band | not worked through in full: the text does not show how the 0.57 um gap was reached |
| a mirrored n row | the poly pitch needs 1.335 um before the pads | not worked through in full: the text does not show how the 1.335 um pitch was reached |
| a p row with horizontal gates | the stacked p row fits, because licon.11a allows 0.05 um from a diffusion contact to a gate inside `areaid.sc`; a horizontal gate must leave the row, and 0.84 um across the pfet, the 0.13 um endcap (poly.8) and 0.225 um to turn out beside the diffusion (poly.4's 0.075 um and poly.1a's 0.15 um) make 1.195 um, where 3 sites less the 0.105 um poly margin on each side leave 1.17 um | worked out against poly.8, poly.4, poly.1a, licon.11a and the poly margin |

The four attempts in which one input hops the other's poly share one cause, the width at the hopping input's poly contact: the other input's poly must pass between that pad and the cell edge, which costs 0.515 um (poly margin, poly, poly.2 and licon.8) before the licon, and what is left holds only three li1 shapes at that height, while b, y, bn and the bridge make four.

| Test | Miss |
|---|---|
| `tests/test_layout.py::test_lclayout_diffusion_clears_the_cell_edge` | lclayout's diffusion ends 0.085 um from the cell edge in `inv_1` and `xor2tg_1` |
| `tests/test_layout.py::test_lclayout_xor2tg_1_met1_clears_the_rails` | lclayout's met1 in `xor2tg_1` comes within 0.14 um of the VPWR rail |

These tests are marked as expected failures, so they are reported in every run and do not fail CI.

The measured figures of the cells are in `doc/cells.md`, and the design review with the test or run that covers each finding is in `doc/design_review.rst`.
