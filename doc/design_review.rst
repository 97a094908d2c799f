Design review
=============

The plan was reviewed once before any design work, read a second time for one more case, and reviewed again after batch 1 and after the routed block. Each finding below is given with the case that failed, its fix, and the test or run that covers it in the project now. Where a part is not built yet, the row of ``signoff/pending`` that holds it is named, and where no row holds it, that is said.

A check named "in every ``make test``" runs in the stages of the ``test`` target in the ``Makefile``. Figures quoted from a run come from the ``make test`` of commit b8ca15e, whose sign-off ended OPEN with every failing item under a pending row.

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
     - The four ``[[rebuilt]]`` entries in ``signoff/ovrail.toml`` pair ``lef/*.lef``, ``lib/*.lib``, ``verilog/*.v`` and ``lib/ovrail_derate.tcl`` with their twins under ``build/``, in the sign-off stage of every ``make test``. In the run of b8ca15e all 14 items passed. The ``views`` target exits when ``CI`` is set. No unit test covers either.
   * - R2
     - The baseline's swing was taken from the DC operating point (1.427 V at tt), which no transient reaches within the logic check's 2 ns steps (1.05 V at ss), so the logic check and the 70 % and 80 % slew thresholds could not be met.
     - high
     - ``xor2pn_1`` is drawn at the published W = 1 um. Rest rows keep the DC level; ``levels`` and the baseline's Liberty thresholds follow the extracted cell's switching level at ss.
     - Not built. ``brief:cell:xor2pn_1`` holds the cell, ``ovrail:spec:pn_*`` its study rows and ``brief:fault:swing_limit`` the fault on its swing limit.
   * - R3
     - lclayout drew from the very netlist that LVS compared it with, so LVS was a tautology, and a silent fallback could build a correct cell from a faulty source.
     - high
     - An lclayout cell has its own layout netlist beside its placement. ``cells/cells.toml`` names each cell's generator, and a failing generator stops the build.
     - ``tests/test_cells.py::test_failing_generator_stops_the_build``. ``inv_1`` and ``xor2tg_1`` are drawn by gdstk from their own layout sources, apart from their schematics, and ``tests/test_layout.py`` keeps both lclayout cases as expected failures (listed misses). ``tests/test_faults.py::test_layout_swap_leaves_the_schematic`` checks that the patch ``a_an_swapped_layout`` changes the layout source alone, and its ``[[fault]]`` entry must fail ``lvs:xor2tg_1`` in every ``make test``. It was caught in the run of b8ca15e.
   * - R4
     - ``tapcell -distance 28`` put taps 55.7 um apart in a row, and after any one tap moved, the partner row still kept every diffusion within Magic's 14.9 um, so a moved tap failed nothing.
     - high
     - ``tech/rules.toml`` states the template's own tap rule per row (28 um between taps, 28 um from each row end) and the placement ``tapcell -distance 14``. The project checks the rule on the block's DEF, and a fault moves one tap in a copy of that DEF.
     - ``tests/test_rules.py::test_tap_distance_past_pitch_fails`` holds the placement distance to half the pitch. ``tests/test_taps.py`` holds the rule at and just past each limit (``test_pitch_at_limit_holds``, ``test_pitch_one_step_over_breaks``, ``test_ends_one_step_over_break`` and the flipped rows), and ``test_fault_breaks_a_passing_def`` the fault script. ``make taps`` runs in the block stage of every ``make test``, and the ``[[fault]]`` entry ``tap_moved`` must make it print ``taps: FAIL``, which it did in the run of b8ca15e.
   * - R5
     - The CI budget summed to 52 minutes on 8 cores, and two to four times that on the 2 cores that CI may have.
     - high
     - Every stage is budgeted for 2 cores, and each piece of work times ``make test`` under ``taskset -c 0,1`` before it lands.
     - ``make test`` writes the time and exit of each stage to ``build/stages.txt`` and the CPUs that it may use to ``build/cores.txt``, and ``doc/cells.md`` gives both for its run. No check fails a run on its time, and a run on more than 2 CPUs does not show the time on 2.
   * - R6
     - Without drain junctions the 0.42 um design showed 44 ps at ss. With them it gave 50.1 ps, and each fF of wiring on y added about 9 ps, so 1.1 fF broke the binding 60 ps row.
     - medium
     - nfets 0.42 um and pfets 0.84 um (0.378 um2 of gate), confirmed on the extracted cell.
     - The binding row ``tg_delay`` (at most 60 ps) is measured by ``benches/study.sp`` on the extracted cell in the sign-off of every ``make test``, 34.92 ps at ss in the run of b8ca15e. ``tests/test_benches.py::test_study_takes_the_slower_edge`` checks that the deck takes the slower edge in either order, and ``tg_gate_area`` (0.378 um2) is read by ``benches/gates.py``. The extracted wiring on y is given in ``doc/cells.md``.
   * - R7
     - ``spread.toml`` lacked a typical and a slow corner or the support cells' benches, and a deck per figure per rival needed 1,200 to 1,500 ngspice sessions.
     - medium
     - ``spread.toml`` includes ``signoff/ovrail.toml`` whole; one study deck holds every rival; the mismatch rows take two samples of a deck with 50 copies of each rival.
     - Not built. ``spread:spec`` holds the spread run and its mismatch rows. The one study deck exists (``benches/study.sp``) and holds ``xor2tg_1``, the only rival built.
   * - R8
     - ``spare_1`` had outputs only, so its tie-offs in the block routed to nothing while OpenROAD went on after STA-0201.
     - medium
     - ``spare_1`` has five inputs and three outputs, and the block's flow stops on a link warning.
     - The stop on a link warning is built: ``tests/test_route.py::test_pin_not_found_stops_the_flow`` and ``test_netlist_with_an_unknown_pin_stops_at_the_link``. ``spare_1`` is not built; ``brief:cell:spare_1`` holds the cell and ``ovrail:spec:nor_*`` its NOR2 rows.

Second reading
--------------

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
     - ``make pass-driver`` (``benches/pass_driver.py``) measured the figures above. ``ovrail.derate`` writes the derate in the liberty stage of every ``make test``, and ``[[rebuilt]]`` compares ``lib/ovrail_derate.tcl`` (2.218, load limit 20 fF) with it. ``tests/test_derate.py`` holds the load limit at and just past its edge, the worst corner, edge and load in either order, and ``test_derate_file_is_applied_by_opensta``. ``block/timing.tcl`` applies it in the block stage, and the datasheet of ``xor2tg_1`` states it. The derate of ``xor2pn_1`` is not built (``brief:view:pass_derate:xor2pn_1``).

Review after batch 1
--------------------

One reader went through the plan's new parts (the derate, the 3-site redraw, the study bench and fault, the datasheets). Five findings, the first three serious.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The ratio of the real delay to the whole static-timing sum, applied to the XOR's delay alone, left the sum 13 ps short a stage at tt (92.5 against 105.3 ps), about 51 ps over four, and OpenSTA derates no slew.
     - serious
     - The derate is 1 + E / D, with D the XOR's own delay and E taken at the next ``inv_1``'s output, and a chain in ngspice checks it.
     - ``tests/test_derate.py::test_ratio_covers_the_whole_excess`` and ``test_path_splits_into_driver_cell_and_next``. ``make chain`` (``benches/chain.py``) runs four levels of ``inv_1`` and ``xor2tg_1`` in the study stage of every ``make test`` and fails when OpenSTA with the derate is below ngspice. ``tests/test_chain.py::test_derated_just_below_ngspice_fails`` and ``test_derated_equal_to_ngspice_passes`` hold that limit.
   * - B2
     - Internal energy taken as supply charge less leakage and the load's C V2 gave about -32 fJ a cycle for ``xor2tg_1`` at 10 fF, because y is charged from b and bn.
     - serious
     - C V2 is subtracted only where the cell's own supplies charge the load, and the datasheet gives the energy drawn through the inputs, checked against C V2.
     - ``ovrail.characterize`` subtracts half the load's C V2 from each edge only for cells without pass inputs. No unit test holds that rule, and the sign-off's ``arcs`` check compares the Liberty energy of ``xor2tg_1`` with its own simulation in every ``make test`` and passed in the run of b8ca15e. ``benches/input_energy.py`` measures the energy through b and bn under ``make datasheets``, not ``make test``, with ``tests/test_datasheet.py::test_energy_check_at_its_limit`` and ``test_energy_through_b_and_bn_is_the_cv2_of_the_load``.
   * - B3
     - In 3 sites, b, y and bn take three of the four li1 shapes at every height, so an li1 bridge and three tracks need 1.86 um against a 1.42 um band.
     - serious
     - The issue states the budget and the ways out, with two access points as the floor for a and an.
     - ``xor2tg_1`` is drawn in 4 sites, and the README's listed misses give each 3-site attempt and whether it was worked out against the rules. ``make pin-access`` lists the access points of every pin in the block stage of every ``make test``. It fails when OpenROAD finds no access point at all, and nothing holds a pin to two. In the run of b8ca15e each pin had at least 4 on the met1 tracks.
   * - B4
     - A full-swing cell has at most 2.9 % of margin on its high rows, so two such rivals would be ranked on microvolts.
     - not rated
     - Margins are compared at a stated resolution, a tie goes to the next worst margin, and a tied case is tested.
     - ``tests/test_study.py::test_margins_just_past_the_resolution_are_not_a_tie``, ``test_margins_one_resolution_step_apart_are_a_tie`` and ``test_tie_on_the_worst_goes_to_the_next_worst``. ``make study`` runs in the study stage of every ``make test``.
   * - B5
     - ``tg_width`` gates nothing, and a pending row under which nothing fails must be removed, so the 4-site cell could not list the miss there.
     - not rated
     - Such a miss goes into the README's listed misses.
     - ``tg_width`` is a stretch row, read at 2.22 um in the run of b8ca15e against at most 1.76 um. It is in the README's listed misses and in no pending row, and ``tests/test_study.py::test_stretch_rows_are_shown_and_not_binding`` checks that the study shows it without making it binding.

Review after the routed block
-----------------------------

One reader went through the plan's new parts (the support-cell generator, batch 2, ``xor2pn_1`` with its own Liberty and swing fault, the twin-cell trees, the kit's tree, the spread). Five findings, the first two serious.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Two levels of the two-nfet cell without restoring leave the second level's high output at 0.55 V (tt) and 0.47 V (ss), which reads as 0. Neither the Yosys proof nor ``routed`` sees it.
     - serious
     - Every ``xor2pn_1`` node is restored by an inverter before it drives the next level, and the chain check runs on that tree.
     - The block holds a second tree, of ``xor2pn_1``, on the same inputs, with the outputs ``q`` and ``qn``. Each node's y drives one ``inv_1``, which gives its complement, and a second ``inv_1`` gives the restored node from that complement. The next level takes a or b from the second inverter and an or bn from the first, so no gate or pass input of the tree sees the reduced high level. ``ovrail.block`` refuses a netlist in which an ``xor2pn_1`` output drives anything but an ``inv_1`` before it writes it (``tests/test_block.py::test_generator_check_finds_each_fault``, cases ``unrestored gate`` and ``unrestored buffer``). ``test_structure_check_finds_each_fault`` finds the same in the netlist read back through Yosys, and ``test_proof_passes_an_unrestored_tree_that_the_structure_check_refuses`` shows that the proof alone passes such a netlist. ``make timing`` checks the routed netlist again through ``block/trees.py``, where a diode from antenna repair may also stand on y. ``make chain`` (``benches/chain.py``) runs four levels of ``xor2pn_1``, restored in the same way, beside the ``xor2tg_1`` chain in the study stage of every ``make test``. It fails when a chain's output does not end at opposite rails after its two edges, or when OpenSTA with the derate is below ngspice.
   * - C2
     - The kit's junction diode between n-well and substrate exists only in ``libs.tech/ngspice``, so under the combined models that ``signoff`` loads the deck stops, and from the other set it reads gmin times 1.8 V.
     - serious
     - The tap and fill rows measure the extracted devices, and the datasheets give the junction's leakage worked out from the drawn well and the kit's saturation currents.
     - The rows ``tap_leak`` and ``fill1_leak`` measure ``benches/tap.sp`` and ``benches/fill1.sp`` on the extracted cells in every ``make test`` (0 nA in the run of b8ca15e). Under ``make datasheets``, ``ovrail.datasheet.well_leakage`` works out the junction's reverse current at 1.8 V from the nwell drawn in each cell's GDS, overhang included, and the ``js`` and ``jsw`` of ``sky130_fd_pr__model__parasitic__diode_ps2nw`` in ``libs.tech/ngspice``, scaled from the card's 30 C to 27 C. For the present GDS of ``tap_1`` and ``fill_1``, whose wells are alike, it gives 2.45e-08 nA for the cell alone and 4.04e-09 nA for its share in a row, against row limits of 1 and 0.01 nA. ``tests/test_datasheet.py::test_leakage_by_hand`` holds a hand-computed case, ``test_hand_value_tells_a_factor_of_two`` fails a swapped area and perimeter or a factor of 2, and ``test_well_leakage_matches_ngspice`` checks the formula against ngspice with gmin lowered to 1e-30 S. The sheets of ``fill_2`` and ``decap_4`` give the same figure for their own wells, and the rows ``fill2_leak`` and ``decap_leak`` measure their extracted devices.
   * - C3
     - The mismatch cross-check used a formula without the kit's geometry factors, which predicted 8.7 and 13.4 mV where fifty nfets spread by 21.5 and 58.3 mV.
     - not rated
     - The spread is predicted from the whole ``delvto`` expression.
     - Not built. ``spread:spec`` holds the mismatch deck and its rows.
   * - C4
     - Ranked on binding rows alone, ``xor2s_1`` would rank first with 162 ps against a 60 ps limit, because its slow delay is a stretch row.
     - not rated
     - Every rival is ranked on the same rows, stretch rows included.
     - Not built as written. ``ovrail.study`` ranks each rival on its binding rows alone, and ``tests/test_study.py::test_stretch_rows_are_shown_and_not_binding`` holds stretch rows out of them. Only ``xor2tg_1`` is built, so no ranking shows the difference yet. It stands in the pending list as ``brief:study:ranking``.
   * - C5
     - The kit's Liberty has ss only at 100 C and at -40 C, which would favour the project's trees by 20 to 60 % in an ss column.
     - not rated
     - The project characterises the kit cells of that tree at its own tt and ss, with the kit's tt Liberty as a cross-check.
     - ``make kit-tree`` extracts ``sky130_fd_sc_hd__xor2_1`` and ``sky130_fd_sc_hd__buf_2`` from the kit's GDS and CDL with ``signoff extract signoff/kit.toml``, measures them with ``ovrail.characterize`` at the project's tt and ss (27 C, 1.8 V) into ``build/kit/kit_tt.lib`` and ``build/kit/kit_ss.lib``, and places, routes and times the users' tree of 15 ``xor2_1`` and one ``buf_2`` with the block's own scripts and those two files. It then prints the cross-check against the kit's ``sky130_fd_sc_hd__tt_025C_1v80.lib``: the rise from A to X with B low at a 0.0531 ns input slew and 2.68 fF, and the capacitance of A, each with its difference in percent. The kit's file is at 25 C and ours at 27 C. In the run of ``make test`` on commit 85fab4c on 2 cores, the delay was 137.9 ps against the kit's 127.0 ps (+8.6 %), the transition 108.0 ps against 97.1 ps (+11.2 %) and the capacitance 4.436 fF against 4.377 fF (+1.3 %). The tree took 0.916 ns at tt and 1.154 ns at ss. ``block/timing.tcl`` on the same routed tree with the kit's own Liberty files, in a scratch run that ``make kit-tree`` does not repeat, gave 0.845 ns at tt, 1.572 ns in ss_100C_1v60 and 1.411 ns in ss_n40C_1v76, 36 % and 22 % above our ss. ``tests/test_kit_tree.py::test_cross_check_by_hand`` holds the differences of a small case against a hand calculation, ``test_cross_check_reads_the_kit_liberty`` reads the kit's own table point, and ``test_missing_kit_files_fail`` and ``test_trees_command_fails_in_one_line_without_the_kit_liberty`` refuse a missing file. ``make kit-tree`` runs in the study stage of every ``make test``, so CI repeats the cross-check and the tree's figures.

Findings in use
---------------

Each row below came from a check run on the built library.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 35

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - ``xor2s_1`` and ``xor2pn_1`` tables held the faster input history, the other up to 69 % slower.
     - high
     - Edges are measured from rest and 6 ns after the opposite edge, and tables hold the slower.
     - ``make history``, every ``make test``.
   * - U2
     - README bounded neither the library to 27 C and 1.8 V, the derate to 282 ps slews nor the ``xor2pn_1`` chain to 20 fF, and omitted that pairs cross together.
     - medium
     - Stated where a reader looks.
     - The README alone.
