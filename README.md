# ovrail

ovrail is a small SKY130 standard-cell library drawn on its own 12-track template, with a transmission-gate XOR (`xor2tg_1`) for parity and checksum trees whose inputs arrive in both polarities. The cells are drawn from hand-written sources, abstracted by Magic and judged by the sign-off command `signoff`.

```
make
make test
```

The first command sets up the Python environment in `.venv`, draws every cell, writes the abstracts and runs the sign-off. The second runs the unit tests and the same flow, printing the time of each stage. Both start from a fresh clone.

## What you need

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality and the planted faults |
| Magic | abstracts (`tech/lef.tcl`), and inside `signoff` |
| Netgen, KLayout, ngspice, OpenROAD | inside `signoff`, and later for characterisation and the block |
| sky130A in `$PDK_ROOT` | device models, rule decks and the technology files |
| Python 3.11 with `venv` | the `ovrail` package; `make setup` installs gdstk, lclayout and pytest from PyPI |

`signoff` is a tool that the project needs and does not contain. A run is signed off only when its last line is `SIGNOFF PASS`. Until every part of the specification is built, the run ends `SIGNOFF OPEN`, and every failure that remains stands in `signoff/pending` with its reason. `.ci/run` prints that list after the run.

## Template

The site `ovrail12t` is 0.46 um wide and 4.08 um tall, which gives twelve horizontal met1 tracks at 0.34 um. VGND runs along the bottom edge and VPWR along the top, each as met1 0.48 um wide with li1 and mcon below it. Signal pins are li1 shapes centred on the vertical li1 tracks at x = 0.23 + 0.46k. Every number is stated once in `tech/rules.toml`, which the generators and the site LEF read, and each kit rule a generator relies on is listed there under the kit's rule name.

The n diffusion of every cell ends at y = 1.20 um and the p diffusion starts at y = 2.62 um. The band between them holds gate contacts and pins. The n-well starts at y = 1.90 um and overhangs the cell by 0.19 um on the top and both sides, so that flipped rows share it. nsdm lies below y = 1.90 um and psdm above it. `tap_1` keeps each tap in an island of the other implant, clear of the cell edges, so that two taps in neighbouring rows never meet at a corner.

## Cells

| Cell | Function | Width | Generator |
|---|---|---|---|
| `tap_1` | ties the n-well to VPWR and the substrate to VGND | 1 site | gdstk |
| `fill_1` | rails only | 1 site | gdstk |
| `conb_1` | HI and LO ties; each output is driven by a transistor whose gate sits on a diode, so no gate is tied to a rail | 3 sites | gdstk |
| `inv_1` | Y = !A (nfet 0.65 um, pfet 1.0 um) | 3 sites | gdstk |
| `xor2tg_1` | y = a ^ b from a, an, b and bn (nfets 0.42 um, pfets 0.84 um) | 4 sites | gdstk |

`cells/cells.toml` names the generator of each cell, and a generator that fails stops the build. `inv_1` and `xor2tg_1` were meant for lclayout. Its cells are LVS clean, but lclayout places the outer diffusion contact on the first li1 track, so the diffusion ends 0.085 um from the cell edge and breaks difftap.3 (0.27 um) against any neighbour; its `xor2tg_1` also brings internal met1 within 0.14 um of the VPWR rail (m1.2). Both cells are therefore drawn by gdstk from `cells/CELL.draw.toml`. The lclayout sources (`cells/CELL.layout.sp`, `cells/CELL.place.json`) and the generator stay in the project, and `tests/test_layout.py` keeps both cases as listed misses.

## Pass inputs and timing

A pass input (b and bn of a pass XOR) drives y through the transmission gates, so the cell that drives b also charges y's load, which Liberty cannot show. Measured on the extracted cells with `make pass-driver`, an `inv_1` driving b and bn with 10 fF on y adds 45 ps (rising) and 17 ps (falling) at tt to the static-timing sum. The a and b arcs of each pass XOR are therefore also to be characterised with `inv_1` driving b and bn, up to a stated largest load on y, and the difference is to ship as a late derate for each pass XOR, applied in the block's timing and stated in the datasheet. Until the characteriser exists this stands under `ovrail:liberty` in the pending list.

## Flow

| Target | Does |
|---|---|
| `make setup` | creates `.venv` and installs the Python packages |
| `make template` | site LEF, track file and lclayout's technology module in `build/tech/` |
| `make cells` | GDS of every cell in `build/gds/` |
| `make lef` | Magic abstracts in `build/lef/` |
| `make views` | copies the built LEF into `lef/`; you run it before a commit, and CI never does |
| `make pass-driver` | the delay that Liberty leaves out when `inv_1` drives b and bn of `xor2tg_1` |
| `make report` | `doc/cells.md` from the last `make test` |
| `make signoff` | `signoff run signoff/ovrail.toml` on the committed views |
| `make test` | unit tests, layout, abstracts and sign-off, with stage times |

The sign-off reads the committed abstracts in `lef/`, and its `[[rebuilt]]` entry compares them with `build/lef/`, so a stale committed view fails CI.

## Planted faults

| Fault | Patch | Must fail |
|---|---|---|
| a and an swapped in the layout source of `xor2tg_1` alone | `tests/faults/a_an_swapped_layout.patch` | `lvs` of `xor2tg_1` |

## Listed misses

| Test | Miss |
|---|---|
| `tests/test_layout.py::test_lclayout_diffusion_clears_the_cell_edge` | lclayout's diffusion ends 0.085 um from the cell edge in `inv_1` and `xor2tg_1` |
| `tests/test_layout.py::test_lclayout_xor2tg_1_met1_clears_the_rails` | lclayout's met1 in `xor2tg_1` comes within 0.14 um of the VPWR rail |

These tests are marked as expected failures, so they are reported in every run and do not fail CI.

The measured figures of the cells are in `doc/cells.md`, and the design review with the test or run that covers each finding is in `doc/design_review.rst`.
