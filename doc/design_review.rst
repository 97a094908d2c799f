Design review
=============

The plan was reviewed once before any design work. Each finding below is given with the case that failed, its fix, and the test or run that covers it in the project now. A finding whose part is not built yet names the work that will bring it, and its part stands in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Magic, the characteriser and the Verilog writer wrote straight into ``lef/``, ``lib/`` and ``verilog/``, so ``[[rebuilt]]`` compared a view with itself and never caught a stale one.
     - high
     - Generators write only under ``build/``. ``make views`` copies into the committed folders before a commit and refuses to run under CI. ``signoff``, the block and the datasheets read the committed copies.
     - ``[[rebuilt]]`` in ``signoff/ovrail.toml`` pairs ``lef/*.lef`` with ``build/lef/*.lef`` in every ``make test``. Liberty and Verilog get their entries with the characteriser.
   * - R2
     - The baseline's swing was taken from the DC operating point (1.427 V at tt), which no transient reaches within the logic check's 2 ns steps (1.05 V at ss), so the logic check and the 70 % and 80 % slew thresholds could not be met.
     - high
     - ``xor2pn_1`` is drawn at the published W = 1 um. Rest rows keep the DC level; ``levels`` and the baseline's Liberty thresholds follow the extracted cell's switching level at ss.
     - Not built yet: ``xor2pn_1`` is in the third batch (``brief:cell:xor2pn_1`` in the pending list).
   * - R3
     - lclayout drew from the very netlist that LVS compared it with, so LVS was a tautology, and a silent fallback could build a correct cell from a faulty source.
     - high
     - An lclayout cell has its own layout netlist beside its placement. ``cells/cells.toml`` names each cell's generator, and a failing generator stops the build.
     - ``tests/test_cells.py::test_failing_generator_stops_the_build``. The bounded lclayout attempt gave LVS-clean cells that break difftap.3 and m1.2, so ``inv_1`` and ``xor2tg_1`` are drawn by gdstk from their own layout sources, apart from their schematics; ``tests/test_layout.py`` keeps both lclayout cases as listed misses. The fault ``a_an_swapped_layout`` patches the layout source alone and is caught by LVS in every ``make test``.
   * - R4
     - ``tapcell -distance 28`` put taps 55.7 um apart in a row, and after any one tap moved, the partner row still kept every diffusion within Magic's 14.9 um, so a moved tap failed nothing.
     - high
     - ``tech/rules.toml`` states the template's own tap rule per row (28 um between taps, 28 um from each row end) and the placement ``tapcell -distance 14``. The project checks the rule on the block's DEF, and a fault moves one tap in a copy of that DEF.
     - ``tests/test_rules.py::test_tap_distance_past_pitch_fails`` holds the placement distance to half the pitch. The tap-rule check and its fault come with the routed block.
   * - R5
     - The CI budget summed to 52 minutes on 8 cores, and two to four times that on the 2 cores that CI may have.
     - high
     - Every stage is budgeted for 2 cores, and each piece of work times ``make test`` under ``taskset -c 0,1`` before it lands.
     - The stage times of the run that made ``doc/cells.md`` are listed there.
   * - R6
     - Without drain junctions the 0.42 um design showed 44 ps at ss. With them it gave 50.1 ps, and each fF of wiring on y added about 9 ps, so 1.1 fF broke the binding 60 ps row.
     - medium
     - nfets 0.42 um and pfets 0.84 um (0.378 um2 of gate), confirmed on the extracted cell.
     - The extracted wiring on y is given in ``doc/cells.md``. The binding delay row is measured by the study's bench, which is not built yet (``ovrail:spec``).
   * - R7
     - ``spread.toml`` lacked a typical and a slow corner or the support cells' benches, and a deck per figure per rival needed 1,200 to 1,500 ngspice sessions.
     - medium
     - ``spread.toml`` includes ``signoff/ovrail.toml`` whole; one study deck holds every rival; the mismatch rows take two samples of a deck with 50 copies of each rival.
     - Not built yet (``spread:spec`` in the pending list).
   * - R8
     - ``spare_1`` had outputs only, so its tie-offs in the block routed to nothing while OpenROAD went on after STA-0201.
     - medium
     - ``spare_1`` has five inputs and three outputs, and the block's flow stops on a link warning.
     - Not built yet: ``spare_1`` is in the second batch (``brief:cell:spare_1``).

Second review
-------------

A second reading of the plan raised one case, which was then simulated on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Liberty gives a pass XOR's b and a arcs from an ideal source, and gives the driver of b only b's pin capacitance. In the circuit the driver of b also charges y. With ``inv_1`` driving b and bn of ``xor2tg_1``, a = 0 and 10 fF on y, the real delay from the inverter's input to y exceeds the static-timing sum by 45.3 ps rising and 16.8 ps falling at tt, and by 55.3 and 21.6 ps at ss. The a-to-y arc misses 50.3 and 20.2 ps at tt. The error grows by about 4.9 ps a fF of load on y (rising, tt), so the rule that a restoring gate drives every pass input does not keep it small.
     - high
     - The a and b arcs of each pass XOR are also characterised with ``inv_1`` driving b and bn, up to a stated largest load on y. The difference ships as a late derate for each pass XOR, is applied in the block's timing, and is stated in the datasheet.
     - ``benches/pass_driver.sp`` with its runner ``benches/pass_driver.py`` (``make pass-driver``) measured the figures above on the extracted ``inv_1`` and ``xor2tg_1``. The derate itself is not built yet and comes with the characteriser (``ovrail:liberty``). The rising figures agree with a hand estimate of 0.69 R C from the inverter's own delays within 20 %; the falling figures are half that estimate, which the estimate does not explain.
