Design review findings
======================

The architecture was reviewed before any design work, and fifteen faults were found in its first version. Each is listed here with the change made for it and the test or run that covers it. Where the covering test comes with a part that is not built yet, the row says so, and the part's issue fills the row in. The items that are still open stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A block entered during the low phase only precharges from the address change to the rising edge, so a 1 read right after a block switch can start with its column near 0.3 V at ss, 1.14 V and read as 0.
     - high
     - The setup time holds the block-enable delay plus a full precharge from 0 V at ss, 1.14 V, −40 C and 85 C, and the precharge is sized for it.
     - The precharge cell bench charges bitlines of 64 bit cells from 0 V at ss, 1.14 V, −40 C and 85 C, and a test holds its figure to a hand calculation. The block-enable cell bench prints the delay from a block address change to the start of precharge and from the clock edges to the wordline and precharge clocks (``reports/cell_benches.md``). The ``read`` bench reads, at every corner on the extracted ``rom256x8``, word 138 on entering block 2 at the setup edge after word 154 of the same block left all eight columns at 0 V and word 218 of block 3 moved away (``benches/read_short.sp``; on the schematic at ss 85 C those columns started between −8 mV and −1 mV at the address change). The datasheet setup time is searched on the RC extraction of ``rom256x8_path`` at ss, 1.14 V, −40 C and 85 C with every address bit changing into the far block, its columns and mux outputs at 0 V, and a step passes only when the words read right and the bitline margin holds 150 mV: 4.906 ns at −40 C and 4.4375 ns at 85 C, and 5.094 ns for a block woken by ``EN``, so the datasheet gives 5.7 ns (report "Timing parameters"). Before the precharge clock of finding 39, the searched minimum leaned on a hazard: in a run of the then searched 4.25 ns step at 85 C with a 50 ps step, the entered block's precharge clock fell only about 0.3 ns after the rising edge, because ``CLKB`` falls late, and rose again about 1.5 ns after it, so the column was charged in the high phase before the wordline rose. At the datasheet timing the ``access`` bench reads the entered block at the setup edge, and the ``margin`` bench's entered case starts from 0 V at all 15 corners and in the 40 samples (``signoff sim signoff/rom256x8.toml margin`` on the RC path, ``.ci/run`` at 56d946d: least margin 394.3 mV at fs 85 C over the 15 corners at 1.2 V, 486.2 mV over the 40 samples at tt 27 C and 465.9 mV at ss 85 C, 1.14 V).
   * - 2
     - With a latch transparent for the whole high phase, ``Q`` glitched on repeated 0 reads, showed FFh with ``EN`` low, and the valid window was overstated.
     - high
     - Master-slave output register: the master follows the sense inverter while ``CLK`` is high, the slave passes it on the falling edge, and the master stays closed when ``EN`` was low at the rising edge.
     - ``rom_sense`` holds a NAND master latch opened by MEN (CLK and the latched enable) and a NAND slave latch opened by CLKB. The cell bench prints clock-to-Q from the falling edge at tt, ss 1.14 V 85 C and ff −40 C, and the signoff row ``enable_change_errors`` checks at every corner that ``Q`` holds when ``EN`` was low at the rising edge. The ``access`` bench times ``Q`` from the address change through the falling edge on both edges of ``Q`` (255 after 254 and 254 after 255), and its post counts a bit that is wrong or outside 10% of its rail at the end of the window as a wrong read. The co-simulation comes with the views.
   * - 3
     - A precharge sized by the optimiser could fall under the 0.42 um minimum once cut to a tenth, so the planted fault crashed ngspice instead of being caught, and no bench shortened the precharge.
     - high
     - The precharge is at least ten equal fingers of at least 0.42 um, and the fault keeps one. ``access`` and ``margin`` run at the minimum low time.
     - ``rom_precharge`` draws ten or more equal fingers of 0.42 um on every bitline and refuses fewer (``tests/test_logic_cells.py``). The margin and access decks read a 1 straight after a 0 on the same column and a block entered at the setup edge, at the datasheet's minimum high time. The patch ``tests/faults/precharge_tenth.patch`` keeps one finger in ten in the layout and schematic, and neither deck catches it at the datasheet timing: on the path's schematic at ss 85 C, 1.14 V the least margin stays at 467.5 mV and the access run reads every word, as without the fault (``pytest --runxfail tests/test_precharge_tenth.py``). The low phase is never shorter than 6.2 ns, and the entered block's address arrives 5.7 ns before the edge, time enough for one 0.42 um finger on the 32-cell column. ``tests/test_precharge_tenth.py`` lists both catches as misses. The sign-off holds no such ``[[fault]]``, because no bench catches the fault and the entry would only fail; ``goarom:fault:precharge_tenth`` stays in ``signoff/pending`` with this analysis.
   * - 4
     - The CI budget was planned on too small a netlist and came to about 134 CPU minutes, over the hour on 2 cores.
     - high
     - Decoder check on a decoder-only cell, Liberty comparison at three corners in CI, ``cut_spacing`` judged on one cell, and a re-based budget of 97 CPU minutes.
     - ``.ci/run`` prints the wall time of every step. The budget is re-based on the first run of the extracted macro, which is not built yet.
   * - 5
     - The optimiser simulated one active block while the re-simulation runs the whole macro, so trial energies read about 20% low.
     - high
     - Printed optimiser figures come from the full schematic macro. A cheaper screening deck may prune, with its figures marked.
     - The optimiser's decks (``goarom/opt/``) run the whole schematic macro of each candidate, every block with its decode, enable, precharge, multiplexers and the block multiplexer, with the wire of the extracted ``rom_bittile`` on each bitline and wordline; its screening figures are marked as such in ``reports/optimiser.md``. ``python3 -m goarom.opt.resim`` (``make checks``, so in CI) renders the chosen point's decks again in a fresh folder and fails when the energy or the access time is more than 5% from the table. ``python3 -m goarom.opt.hand`` (also in ``make checks``) holds the table's energy to a hand calculation of the switched capacitance of the fixed read pattern within 30%.
   * - 6
     - Taking the sense trip point from a second instance adds that instance's own mismatch, up to 66 mV, to the printed margin.
     - medium
     - The threshold is swept on the deciding inverter itself, in the same run, through ``SENSE_TP``.
     - The ``margin`` bench finds the trip point at the end of the same run: a switch ties ``SENSE_TP`` to a copy of the deciding inverter's output, so in the 40 mismatch samples the trip point carries each sample's own devices. ``tests/test_margin_offset.py`` runs the margin deck on the path schematic at tt 27 C with and without 100 mV in series with the gate of that inverter's nfet, and a DC sweep of the inverter alone gives the shift of its threshold, 68.52 mV. The trip point moved by 68.08 mV, the margins of the 1 cases by −68.06 mV to −68.09 mV and that of the 0 case by +68.06 mV, each within the test's 10%.
   * - 7
     - The trimmed critical path lost the load of the shared control nets, so its evaluation started about 1 ns early at ss, 85 C.
     - medium
     - ``rom256x8_path`` keeps the whole drawn load of every shared net. Since finding 32 the other blocks keep their decode columns, block enables and column multiplexers, and lose their arrays and precharge rows.
     - ``python3 -m goarom.rom.delays`` (``make checks``) holds the clock edges and three address edges of the extracted ``rom256x8_path`` within 2% of the RC macro at tt 27 C, and its report at ss, 1.14 V, 85 C. On the trimmed path every edge is within 0.25% but the inverted mux select, 1.82% early at tt and 1.69% at ss (report "Critical path against the macro", finding 36).
   * - 8
     - A stored 1 leaks away while ``CLK`` is high, reaching the mux's conduction point after some microseconds at sf, 85 C.
     - medium
     - The datasheet gives a maximum high time measured on the worst column, and a weak keeper is added if it falls below 1 us.
     - ``python3 -m goarom.rom.leak`` reads the 1 of the far column, whose other 31 cells are contacted, with ``CLK`` held high for 100 us on the RC path at fs, ff and sf 85 C and 1.2 V, and finds the trip point at the end of the same run. At no corner did the bitline margin fall to 150 mV or the word read wrong within the run; the margin at its end was 405 mV at fs, 543 mV at ff and 333 mV at sf, where the sense-node keeper holds the column at about 0.89 V. So the maximum high time is longer than 100 us and no keeper is added beyond the one in ``rom_sense`` (second review, case 3).
   * - 9
     - Off lvt pfets leak 2.4 nA/um at tt 27 C and 280 nA/um at ff 85 C, so the wordline-driver pull-ups alone could take 15 to 30 uA at ff 85 C. Disabled bitlines float up at most corners, not down.
     - medium
     - Pfets that are off in standby and on no timing path are drawn at L of 0.5 um to 1 um. The optimiser bounds standby current.
     - The wordline driver's pull-up on X, off in standby and on no timing path, is 0.5 um long. The cell benches print each decode and precharge cell's leakage at tt 27 C and ff 85 C, and the optimiser's table prints each point's standby current. The ``standby`` bench on the extracted ``rom256x8`` prints the worst of the clock stopped low, running at 10 MHz and stopped high, with ``EN`` low (rows ``standby_current`` and ``standby_current_ff``); finding 29 gives its figures and the change that they led to.
   * - 10
     - With ``EN`` low nothing held the sense nodes, which could float near the inverter threshold and draw current.
     - medium
     - The sense nodes are held at ``VDD`` while ``EN`` is low, and no node that drives a gate floats in standby.
     - One pfet in ``rom_sense`` pulls the sense node to ``VDD`` whenever PCS is low, which covers every low phase once the master latch has closed and all of standby, because PCS = not (CLKB or ENAB) and ENAB is high while the macro is idle. Every node of the cell is driven by static gates. The ``standby`` bench holds ``EN`` low on the extracted ``rom256x8`` with the clock stopped low, running and stopped high, and its post fails the run when a gate net is off its rails or held by nothing; at tt 27 C and ff 85 C it found no such net.
   * - 11
     - A full read of 256 words exceeds the 30-minute run limit at each corner.
     - medium
     - The full form of ``read`` sets a 120-minute limit and runs only at release.
     - The full form of ``read`` (``benches/read_full.sp``, all 256 addresses) runs only with ``-D form=full``, and the ``read`` bench sets ``minutes = 120``. It has not been run yet, so its cost is not measured.
   * - 12
     - A decoder check requiring one address per wordline fails a correct macro with ``M`` = 2, and dropping that clause lets tied mux selects through.
     - medium
     - Each address maps to a (block, wordline, mux path) triple, and all 256 triples must be distinct.
     - ``goarom/checks/decoder.py`` runs in ``make checks`` on the devices that Magic extracts from the built ``rom_decoder`` layout, named by its top-cell labels. The ``tied_predecoder`` fault routes the predecoder outputs G1P0 and G1P1 of ``rom_decoder`` on one channel track, and signoff requires the check to fail and to name the wordline of the first address that loses it ("WL0_0 of the address map"). In ``tests/test_decoder_check.py``, ``test_tied_predecoder_outputs_fail`` ties two predecoder outputs of a copy of the netlist and ``test_tied_mux_selects_fail`` ties two mux selects, and both must fail; ``test_shared_wordline_and_path_fail`` and ``test_swapped_rows_fail_the_address_map`` fail repeated and misplaced triples, ``test_two_wordlines_up_fail_in_either_order`` and ``test_highest_wordline_is_the_one_judged`` take unequal levels in both orders, the 90% and 10% bounds are tested on each side, and a missing or garbled netlist fails. ``test_other_geometries_decode`` passes a correct decoder schematic at ``M`` = 2 and other legal geometries.
   * - 13
     - A NAND row decoder followed by a two-inverter driver gives an active-low wordline.
     - medium
     - The wordline is active high, with an even number of inversions from the decoded AND to the wordline.
     - ``rom_rowdec`` is a NAND and an inverter and ``rom_wldrv`` a NAND with the block clock and an inverter, so two inversions lie between the decoded AND and the wordline. ``tests/test_decoder_logic.py`` drives all sixteen input states of the extracted pair and requires WL high exactly when the AND and the clock are. The decoder check holds exactly one wordline high per address on the extracted ``rom_decoder``, and the ``pattern`` bench reads every word of the extracted ``rom16x16``, with resistance, at all 15 corners (row ``pattern_errors``).
   * - 14
     - A guard-ring check that only looks at rings it finds cannot fail on a deleted ring.
     - medium
     - The check has a fixed list of the cells that must carry rings and fails on a ring that is missing, open or short of its enclosure. Generator records served at first and were replaced by the layout (finding 19).
     - ``goarom/checks/rings.py`` runs in CI (``make checks``) on every cell of its own list. The ``deleted_ring`` fault deletes the call that places the ring of the ringed primitive samples, and signoff requires the check to print "ring missing". The unit tests of finding 19 cover a missing, open, wrong-kind and short ring.
   * - 15
     - The read bench could pass while reading no word, and a mismatch row with no corner ran at tt −40 C.
     - medium
     - A bench counts every word of its list that it did not read as an error, and the mismatch row names ``tt_27``.
     - The locked limits name ``tt_27`` for ``bitline_margin_mc``. The ``pattern`` bench counts every word of its order that it did not read as an error: in ``tests/test_pattern.py``, ``test_a_run_without_its_last_read_counts_one_error`` simulates the 16x16 schematic with the run cut short before the last strobe and requires one error and 31 words, and ``test_a_cut_off_run_counts_the_unread_word`` does the same on cut waves. The ``read`` bench shares the pattern bench's post, and ``tests/test_read.py`` runs its short deck on the schematic with one read cut out of the stimulus and requires exactly the errors that the cut causes.

Second review
-------------

A second reading of the plan and the specification raised three more cases, none of them simulated. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 4 40 28 28

   * - #
     - failing case
     - change
     - covered by
   * - 1
     - ``EN`` had no hold time. Dropping it while ``CLK`` is high closes the wordline early, and raising it while ``CLK`` is high evaluates bitlines that were never precharged, because no cell stored ``EN`` at the rising edge.
     - ``rom_ctrl`` latches ``EN`` while ``CLK`` is low and holds it through the high phase. The block enables and the master latches of the sense cells use the latched enable, so ``EN`` needs setup and hold only about the rising edge. The views must state that window.
     - The signoff row ``enable_change_errors`` (bench ``enable``) drops ``EN`` during one high phase and raises it during another, at every corner, and counts the reads and wordline clocks that go wrong.
   * - 2
     - Every listed margin case is a read of 1, so the margin of a 0, limited by the minimum high time, is never held to the limit.
     - The margin bench must also read a 0 from a fully precharged column at the minimum high time on the fully loaded row, and print the least margin of all cases in the corner and mismatch runs.
     - The ``margin`` bench reads 255, the full row, from a column that the 1 before it left precharged, at the minimum high time of the datasheet, and prints the least margin of its four cases (``signoff sim signoff/rom256x8.toml margin`` on the RC path, ``.ci/run`` at 56d946d: least margin 394.3 mV at fs 85 C over the 15 corners at 1.2 V, 486.2 mV over the 40 samples at tt 27 C and 465.9 mV at ss 85 C, 1.14 V).
   * - 3
     - A stored 1 decays fastest with fast nfets and slow pfets, at fs 85 C, a corner the maximum high time did not include.
     - The maximum high time is measured on the worst column at fs, ff and sf, 85 C, and the shortest result sets the datasheet value and the keeper decision.
     - ``python3 -m goarom.rom.leak`` at fs, ff and sf 85 C: the 1 lasts longer than the 100 us run at each (finding 8). In the kit's combined models the fast-nfet, slow-pfet corner is ``sf``. The datasheet itself is still pending.

Review of the revised plan
--------------------------

The plan was reviewed again after the leaf cells were signed off, and four more faults were found. They continue the numbering of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 16
     - The margin was taken at the sense node, which the sense-node and mux precharge keep high whatever the bitline does, so a bitline left 185 mV under the trip point by one precharge finger in ten still gave a passing margin.
     - high
     - The margin is the worse of the selected bitline and the sense node against the trip point, and the selected bitline of ``rom256x8_path`` is labelled in its top cell.
     - The ``margin`` bench takes the lower of ``BL_TP`` and ``SENSE_TP`` for a 1 and the higher for a 0, both labelled in the top cell of ``rom256x8_path``. The one-finger precharge is not caught at the datasheet timing (finding 3), so ``precharge_tenth_margin`` is a listed miss.
   * - 17
     - The access time was the setup time plus the minimum high time plus clock-to-Q, all stimulus values, so no precharge strength could move it, and a wrong read only voided the run.
     - high
     - The access bench checks every word it reads and prints the end of its window on a missing or wrong ``Q``. The setup and minimum high times are characterised minima with a stated guard band.
     - The ``access`` bench runs at the searched setup and minimum high times with their guard band, and a wrong or unsettled ``Q`` is timed at the end of its window: 16.93 ns at ss 85 C, 1.14 V with every word right. The access row is not met (finding 38), and ``precharge_tenth_access`` is a listed miss (finding 3).
   * - 18
     - The budget counted 3,300 transistors for the macro, while the leaf schematics give about 4,270, and the 55 margin runs alone take 30 to 40 CPU minutes.
     - medium
     - The budget is recounted and measured per bench at real size, and benches set a coarse ``tran`` step and few cycles, never fewer corners or rows.
     - ``.ci/run`` prints the wall time of every step, and the README's sign-off section gives each bench's time on the extracted blocks and the levers tried. On two cores the short read deck took 340 s to 510 s a corner and the pattern deck 230 s to 350 s, and the energy deck 46 CPU minutes alone, because the supply nets of the extraction set the fill-in of every factorization and the circuit's own edges set the time points; a coarser step, looser tolerances and slower stimulus edges changed the time points by under 10%. ``.ci/run`` took 151 minutes on two cores (commit 92f4f6e), so the budget goes back to review with these figures. No corner, row or read was dropped.
   * - 19
     - The guard-ring check took what a ring must enclose from records that the generators wrote beside their rings. A generator that recorded a ring around too little, or a block with a second device outside its ring, passed.
     - medium
     - The check keeps its own list of ringed cells with the rings each must carry, and derives what must be enclosed from the built layout alone: all n diffusion of the cell for a p-tap ring, and the p diffusion of the ringed well for an n-tap ring. The generators no longer write ring records.
     - ``tests/test_rings.py`` checks drawn layouts with a ring with a gap one grid step wide, a diffusion one grid step outside its ring on each side and one at the inner edge (which passes), a second n diffusion outside an intact p-tap ring, a p diffusion outside the n-tap ring of its well, a ring of the wrong tap kind, a deleted ring, a block with both rings, a listed cell missing from the build, and a missing, an empty and a garbled GDS. ``tests/test_faults.py`` applies ``deleted_ring`` and ``device_outside_ring`` to a copy, builds the ringed samples and requires the check to fail on both. Signoff runs both patches as faults and requires "ring missing" and "outside the ring".

Found while building the optimiser
----------------------------------

The first screening runs of the optimiser on the full schematic macro gave read energies 1.7 to 3 times the hand calculation of switched capacitance. The fault behind it continues the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 20
     - The block enable drove the precharge clock ``PCB`` with eight fingers whatever the width of its block. In a block of 64 columns of ten fingers ``PCB`` rose about 1.5 ns after the wordline at tt 27 C, so at every rising edge each contacted cell of the selected row drew current against a precharge that was still on. A screening run of M = 8, B = 1 on four reads at tt 27 C gave 4.94 pJ a read with that block enable (its run folder was not kept).
     - high
     - The precharge clock is sized with its load. The leaf ``rom_blocken`` drives sixteen columns of ten fingers through inverters of four and sixteen fingers, and the netlister gives a block with more precharge fingers a sized copy, ``rom_blocken_pN``, with one driver finger for every ten precharge fingers in steps of four after a first inverter of the square root of that. An interlock that holds ``BCLK`` low until ``PCB`` is high was drawn with three-input gates of minimum size and was DRC and LVS clean in signoff, but on the extracted cell it delayed ``BCLK`` from 1.49 ns to 3.74 ns at ss, 1.14 V, 85 C, so it was not kept.
     - The ``blocken`` cell bench shows ``PCB`` rising before ``BCLK`` at tt 27 C and at ss, 1.14 V, 85 C (``reports/cell_benches.md``). With the sized copy the same point, M = 8, B = 1 with ten precharge fingers and a one-finger driver, reads 1.52 pJ in the optimiser's screening table (``reports/optimiser.md``). The layout of the sized copies comes with the decoder layout; the generator takes the finger count.

Found while laying out the 16x16 block
--------------------------------------

The first runs of the ``pattern`` bench on the extracted ``rom16x16`` read wrong words although the layout matched its schematic. The faults behind them continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 26
     - With ``MEN`` high the sense node of a 1 is held only by the pass nfet of its multiplexer, which clamps it at ``VDD`` minus a threshold, close to the 672 mV trip point of the sense inverter. In the first floorplan the eight sense cells stood in the periphery row and their sense-node lines ran side by side: 31 of the 32 words read wrong at tt 27 C, where ``CLKB`` also rose in about 2.5 ns on its 240 um line. With the sense cells stacked beside the array, 15 words still read wrong, each a 1 read as 0. The sense node of output bit 2 had 6.3 fF of its 9.1 fF of wiring to other sense nodes, and fell from 1.2 V to 0.60 V when its neighbours fell on a 0. The run folders of these three runs were not kept.
     - high
     - The sense cells are stacked beside the array, so that the control lines stay short. The sense-node lines never take neighbouring channel tracks and stand three tracks apart beside the stack. ``rom_sense`` holds its sense node with a weak keeper, a pfet of W = 0.48 um and L = 1 um gated by the sense output, so that a node left high is held at ``VDD``. The keeper's gate loads the sense inverter, so its length was chosen by the optimiser's re-simulation of the chosen point: the access time there rose by 5.43% with L = 2 um and by 9.41% with L = 4 um, over the 5% that the re-simulation allows, and by 4.27% with L = 1 um, with the energy 0.34% higher.
     - The ``pattern`` bench on the extracted ``rom16x16`` at all 15 corners (row ``pattern_errors``), and the ``margin`` bench of the critical path when it is built. The report "Pattern bench on the 16x16 layout" gives the coupling of each sense node.
   * - 27
     - On the extracted ``rom16x16`` at tt 27 C, in the first 12 ns of the pattern deck, wordline 0 crossed half the supply 1.27 ns after ``CLK`` and the precharge clock ``PCB`` only 1.71 ns after it, and ``PCB`` was at 0.32 V when the wordline reached 1.1 V. So the contacted cells of the selected row draw current against the precharge for about 0.4 ns at every rising edge. This is finding 20 again, with the wiring of ``PCB`` and ``CLKB`` added. The reads are right, but the energy and the access time pay for it.
     - medium
     - On the extracted ``rom256x8`` the precharge turned off 0.75 ns after the wordline at tt and 1.16 ns after it at ss, 1.14 V, 85 C. The late edge came from the inverted clock, which the one-finger inverter of ``rom_ctrl`` pulled down over about 300 um of channel in about 1 ns. ``rom_ctrl`` now drives ``CLKB`` with four fingers (finding 28).
     - ``python3 -m goarom.rom.delays`` on the extracted macro: the precharge now turns off 600 ps ahead of the wordline at tt and 910 ps ahead at ss, 1.14 V, 85 C (report "Critical path against the macro").

Found while laying out the macro
--------------------------------

The first runs of the ``read``, ``standby`` and delay benches on the extracted ``rom256x8`` gave the following. The numbering continues.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 28
     - On the extracted ``rom256x8`` the inverted clock ``CLKB`` runs from the one-finger inverter of ``rom_ctrl`` to four block enables and eight sense cells over about 300 um of channel. At ss 85 C, 1.2 V it had reached only 0.55 V 3.5 ns after the falling edge, so no slave latch opened and the precharge never turned on: the short read deck read all six words wrong at high times of 7.5, 8.5 and 9.5 ns, at −40 C and 85 C. At tt 27 C with the high and low times summed from the cell benches (4.5 ns each) it read two of six words wrong, because the precharge turned off 0.75 ns after the wordline rose (finding 27).
     - high
     - ``rom_ctrl`` drives ``CLKB`` with four fingers. The cell benches moved with it: clock-to-Q from 1761 ps to 1245 ps and the precharge-on delay of ``rom_blocken`` from 1637 ps to 1209 ps at ss, 1.14 V, 85 C. The optimiser's figures moved outside the 5% of its re-simulation, so ``python3 -m goarom.opt --finals`` ran the best point of each pair again on the present cells and rewrote the table, which keeps M = 2, B = 4. The read bench's high time is no longer a sum of cell figures, which miss the macro's wiring: it is the shortest of a sweep of 5.5, 6.5 and 7.5 ns that read every word on the extracted macro at ss −40 C and 85 C, 1.2 V (6.5 ns and 7.5 ns), plus 20%, so 9 ns, until the timing parameters are characterised.
     - The ``read`` bench on the extracted ``rom256x8`` at all 15 corners (row ``read_errors``). The same deck with the 9 ns high time read every word at ss −40 C and 85 C after the driver change of finding 29.
   * - 29
     - The ``standby`` bench on the extracted ``rom256x8`` with the four-finger ``CLKB`` printed 2.574 uA at tt 27 C (0.862 uA with the clock stopped low, 0.828 uA stopped high) and 101.7 uA at ff 85 C, over the 1.5 uA at tt and the 20 uA of the stretch row at ff that the plan set for a change. On the schematic the 128 one-finger wordline drivers took 0.269 uA at tt and 32.0 uA at ff, the row decoders 0.277 uA and 33.0 uA (report "Standby current").
     - medium
     - The wordline driver's output pfets take their source from the block clock, which is low in standby, with their body on ``VDD``, in ``rom_wldrv`` and its sized copies. The same bench then printed 2.306 uA at tt 27 C (0.593 uA stopped low) and 70.05 uA at ff 85 C. Both rows are still missed. At tt the running clock sets the figure: the inverted clock toggles in standby, about 1.7 uA at 10 MHz, and gating it needs an enable latched in the high phase. At ff the row decoders and the rest of the decode leak, which the block-gated supply of the next release removes. The wordline now rises 344 ps later at tt and 441 ps later at ss, 1.14 V, 85 C, because the block clock charges it.
     - The ``standby`` bench (rows ``standby_current`` and the stretch row ``standby_current_ff``). The tt figure of this finding is superseded by that of finding 30, which gates the inverted clock.

Found while gating the inverted clock
-------------------------------------

The change that holds ``CLKB`` low in standby was judged with the runs named below, on the extracted blocks unless a row says otherwise. The numbering continues.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 30
     - After finding 29 the ``standby`` bench on the extracted ``rom256x8`` printed 2.306 uA at tt 27 C with the clock running at 10 MHz, over the 2 uA of the row ``standby_current``, and 0.593 uA with the clock stopped low. ``rom_ctrl`` drove ``CLKB`` from ``CLK`` alone, so in standby it still charged about 0.14 pF of channel wire, slave latch gates and block enable inputs in every cycle.
     - high
     - ``rom_ctrl`` gates the inverted clock: CLKB = not CLK and (ENL or ENH). ENH is ENL latched again while ``CLK`` is high. MEN sets it and a high phase with ENL low clears it, so it holds the enable of the last read through the low phase after it. ENL alone would not do, because it falls at the falling edge after a read in which ``EN`` fell while ``CLK`` was high, and the slave latches must stay open for that whole low phase. The gate was one NOR stage from ``CLK``: eight clock fingers, whose pull-ups were fed through one shared node from ten header pfets on ENAB = not (ENL or ENH), and one ENAB nfet that holds ``CLKB`` low in standby (finding 39 gives the present sizes). The falling edge of ``CLKB`` at the rising clock edge still went through parallel nfets alone, then eight. The enable latch is clocked by a one-finger inverter of its own, and ENL leaves the cell through a four-finger inverter (finding 31). The new ``ctrl`` cell bench drives 140 fF with the extracted cell: ``CLKB`` rises in 788 ps at tt 27 C and 1141 ps at ss, 1.14 V, 85 C, and falls in 153 ps and 243 ps. The same deck on the extracted cell of commit e543a64 gave 848 ps and 1219 ps for the rise and 294 ps and 487 ps for the fall (runs ``ctrl_tt_27_1.2V`` and ``ctrl_ss_85_1.14V`` under ``build/benches/cells`` and ``build/benches/base``). ``rom_ctrl`` grew from 34 to 79 devices and from 20.725 um to 46.745 um in width. In ``rom256x8`` it stands after the block enables, beside the sense stack, so that the block enables keep their places next to the select buffers. The macro became 327.87 um by 70.43 um (23,092 um2, from 23,505 um2) with 40 channel tracks instead of 42, and ``rom16x16`` 142.215 um by 45.405 um (from 117.115 um in width).
     - ``signoff sim signoff/rom256x8.toml standby --corner tt_27,ff_85`` printed 0.804 uA at tt 27 C (0.589 uA stopped low, 0.572 uA stopped high) and 69.43 uA at ff 85 C, with all 5251 gate nets held (report "Standby current"), so ``standby_current`` is met and leaves ``signoff/pending``. The deck now also holds ENH and the slave latches at the operating point, because a first run at ff 85 C left a slave latch balanced at 0.593 V. ``signoff sim ... enable`` at tt_27, ss_85 and ff_m40 gave 0 errors of 7 checks. The bench now also requires ``CLKB`` to stay high through the low phase after the read in which ``EN`` falls. On the hand-written schematics, run in ngspice alone (not kept), a control gated by ENL alone passed the six older checks only through a short pulse on ``CLKB`` and failed the new one at all three corners. ``signoff sim ... read --corner ss_85,ff_m40,tt_27`` gave 0 errors and 6 words at each corner, and ``signoff sim ... pattern --corner tt_27`` 0 errors and 32 words on ``rom16x16``. ``python3 -m goarom.rom.delays`` found the precharge turning off 827 ps ahead of the wordline at tt and 1275 ps ahead at ss, 1.14 V, 85 C, against 600 ps and 910 ps, with the wordline 67 ps and 96 ps later than before (report "Critical path against the macro"). The cell benches moved a little, clock-to-Q from 1245 ps to 1225 ps and the precharge-on delay of ``rom_blocken`` from 1209 ps to 1191 ps at ss, 1.14 V, 85 C. ``python3 -m goarom.opt.resim`` gave 1.431 pJ a read on the schematic macro, 2.57% over the optimiser's table, and 8.631 ns, 0.06% under it, and ``python3 -m goarom.opt.hand`` 0.987 pJ, 29.2% under the table. The standby, enable and read benches were not run at the other corners.
   * - 31
     - With ``CLKB`` gated, a block entered as ``EN`` rises after standby can precharge only once ENL and then ``CLKB`` have risen. A copy of the run deck that signoff writes for the short read at ss_85 was changed to hold ``EN`` low through the read of 218 and to raise it with the address of 138, 4 ns before the rising edge, so that 138 reads 1 on the eight columns of block 2 that 154 left at 0 V. On the extracted macro at ss, 1.14 V, 85 C, with the ENL line driven by the latch itself, ENL reached half the supply 2.3 ns after ``EN`` and ``CLKB`` had not risen by the edge. Block 2 did not precharge in that cycle at all, and 138 read right only because the sense node's pull-up charged the selected bitlines through the multiplexers to 0.29 V. The same deck on the layout of commit e543a64, whose ``CLKB`` runs free, fared no better: ENL reached half the supply 2.85 ns after ``EN``, the select ``SEL`` of block 2 stood at 0.09 V at the edge, and the precharge never turned on. With ``EN`` high throughout, the unchanged deck at ss, 1.14 V, 85 C turned the precharge on only just before the edge on both layouts, with ``PCB`` of block 2 at 0.26 V (e543a64) and 0.37 V (this change) and the bitlines between 0.49 V and 0.88 V at the edge. The precharge then ran on until ``CLKB`` fell, and every read was right.
     - medium
     - The latch output ENLQ serves the control alone, and a four-finger inverter from ENLB drives the ENL line, so that ENAB and ``CLKB`` no longer wait for the line. ``CLKB`` then reached half the supply 2.50 ns after ``EN`` at 85 C and 2.74 ns at −40 C, at 1.14 V, and ENL 2.48 ns and 2.55 ns. ``rom_blocken`` raises the block select about 1 ns after ENL, so at the edge it stood at 1.05 V and 1.0 V, the precharge gate's input PC at 0.64 V and 0.65 V, and the precharge had still not turned on. At 1.2 V, 85 C the precharge turned on 0.54 ns after the edge (PCB of block 2 at half the supply 4.51 ns after ``EN``), while on e543a64 it did not turn on in that cycle. Every read of these runs was right. So the rule that the setup time holds a full precharge from 0 V is not met at ss for a block entered from standby, on either layout, and only just missed for one entered by its address. The setup time is still provisional, and its characterisation on the extracted macro must include the entry from standby. A shorter path from ``EN`` and the block address to ``PCB`` through ``rom_ctrl`` and ``rom_blocken`` is left to that work.
     - No signed-off bench. The decks and waveforms are in ``build/wake``, which is not kept: ``wake_ss_85_1.14V``, ``wake_ss_m40_1.14V``, ``wake_ss_85_1.2V`` and ``entry_ss_85_1.14V`` on this change, and ``wake_old_ss_85_1.14V``, ``wake_old_ss_85_1.2V`` and ``entry_old_ss_85_1.14V`` on e543a64, each about 13 CPU minutes of ngspice alone. The ``ctrl`` cell bench gives the delay from ``EN`` to ``CLKB`` into 140 fF as 1685 ps at tt 27 C and 2611 ps at ss, 1.14 V, 85 C. The datasheet setup covers the woken block: its search on the RC path gave 4.8125 ns at −40 C and 4.53 ns at 85 C, the largest of the setup searches, so the datasheet gives 5.3 ns. The short read form reads a block woken from standby at that edge at every corner, and the ``margin`` bench's woken case does so at all 15 corners and in the 40 samples (finding 37).

Review of the extraction plan and the two-core budget
-----------------------------------------------------

The fourth review measured the macro at 76d503e, where every block was extracted with resistance and ``.ci/run`` took 151 minutes on two cores, and changed the plan. Its five faults continue the numbering after finding 31.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 32
     - Every block was extracted with resistance, so ``.ci/run`` took 150 min 58 s on two cores at 92f4f6e, past CI's hard limit, and eight RC macro runs at once nearly filled the memory. The C-only macro moved ``Q`` 120 ps to 430 ps earlier than the RC one on the short read deck at tt 27 C.
     - high
     - ``rom256x8`` and ``rom16x16`` are extracted with capacitance only (``parasitics = "$extraction"``, ``extraction = "c"`` in ``[vars]``), and ``rom256x8_path`` keeps resistance. The path is trimmed to the farthest block and the loads of shared nets. ``.ci/run`` and ``make signoff`` give signoff ``-j`` no larger than the cores that the run may use and the available memory over 3 GiB (``python3 -m goarom.jobs``).
     - A study of the RC macro's nets, not kept: copies of the run folder that ``signoff sim ... read --corner tt_27 -D extraction=rc`` left, run in ngspice alone with a largest step of 25 ps (a 10 ps step moved the C-only edges by 2.5 ps at most), with every resistor between pieces of one class of nets set to 1 mOhm, and the 32 edges of ``Q`` after the falling edges compared. The deck's own 1 ns step leaves 180 ps to 460 ps between points across a ``Q`` edge, which is where the review's 120 ps to 430 ps came from. At 25 ps the RC edges came 230 ps to 287 ps after the C-only ones (261 ps on average, 15% of clock-to-Q), every run read the same words, and with every net joined the edges came within 4 ps of the C-only ones. Joining the supplies took 151 ps on average, 99 ps of it in the rail wiring: ``rom_ctrl`` is fed over about 105 ohm along the single 0.29 um metal 1 rail of the periphery row, and the sense stack over about 115 ohm through the rail at y = 31.5 um and sense rails fed from their left ends only (shortest resistive paths in Magic's extraction, not simulated drops). Joining the nets of the control took 86 ps, 81 ps of it the single node ``VCLKB`` between the header pfets and the pull-up fingers of ``CLKB``, which seven of the eight fingers reach only through two diffusion contacts, about 1.3 kohm. ``CLKB`` alone took 12 ps, the sense cells' inner nets 8 ps, and the block clocks, precharge gates, wordlines, outputs and mux outputs 1 ps or less. The cures are a metal 4 ``VDD`` and ``VSS`` pair along the periphery dropping onto every block's straps and both ends of the sense rails (dividing the rail resistance by four moved ``Q`` 71 ps earlier), and headers drawn in series with their clock fingers in shared diffusion in ``rom_ctrl``, worth up to 81 ps. Neither was drawn in this change, because a new layout would have voided the comparison, the path check and the two-core run made on this one; the timing rows are judged on the RC path, which carries the same resistance, and both cures are left to the timing work (issue 27). ``python3 -m goarom.rom.extraction`` on the layouts of 8346f91: the same words read and ``Q`` within 0.48 mV at every strobe of ``read`` at ss 85 C and 1.49 mV of ``pattern`` at tt 27 C, energy 1.26% and standby 0.0016% apart at tt 27 C (report "Extraction comparison"). The path check in ``make checks`` (finding 36). ``.ci/run`` on a clean clone of d78cfd5 held to two cores was green in 59 min 52 s, against 150 min 58 s at 92f4f6e, with each step's time in the README's budget table, so the pending row ``goarom:budget:two_cores`` was removed.
   * - 33
     - The margin run was priced at 45 s on the RC path, while the path costs about 6 s of ngspice per simulated ns and the margin cases need several periods, so 55 runs would take 110 to 180 CPU minutes.
     - high
     - The margin cases are packed into the fewest periods with ``.ic`` for the starting states, the run is priced on the trimmed path before the bench lands, and the next lever is chosen from its profile.
     - One run of the four cases, priced with a deck that is not kept: four periods in two transients, the second made by ``alter`` on ``EN`` for the woken block, with the column, mux outputs and latches set by ``.ic``, and the trip point found after the reads by a switch that ties ``SENSE_TP`` to a copy of the sense inverter's output. On the trimmed path it took 200 CPU seconds at tt 27 C against 224 on the untrimmed path, run side by side, and 169 at ss, 1.14 V, 85 C, so 55 runs come to about 180 CPU minutes, over the whole two-core budget. Three quarters of a run is the transient, 5.5 Newton iterations a point at about 80 ms each, two thirds of that factoring, and the rest the two operating points and parsing. The supply mesh sets the factoring: a copy of the untrimmed path with every ``VDD`` and ``VSS`` piece joined ran 2.4 times faster and read the bitline 24 mV higher at ss, so the next lever is an extraction of the path that keeps the signal nets' resistance and a coarser supply mesh, held to signoff's RC figures. At ss, 1.14 V, 85 C with the provisional 4 ns setup, the entered and the woken block's bitlines stood at 403 mV and 419 mV at the strobe, margins of −267 mV and −252 mV, while every word read right through the sense node. The bench as built runs four periods in two transients and 10 ns after the last strobe for the trip point; signoff sim ran its 56 runs (15 corners, 40 samples and the one-corner row) in 138 s to 208 s each, 170 minutes in all, with eight to nine single-threaded runs on the machine's eight cores, so the 55 runs of the locked rows cost about 168 minutes, near the price. ``.ci/run`` on a clean clone of c6d6730 held to two cores then took 148 min 29 s and 280 CPU minutes, so ``goarom:budget:two_cores`` stands in ``signoff/pending`` again with that figure.
   * - 34
     - ``precharge_tenth_margin`` was to fail ``spec:bitline_margin``, which runs at all 15 corners on the rebuilt and re-extracted path.
     - high
     - A project row of the margin at one corner is what the fault fails, and the locked 15-corner row stays.
     - The row ``bitline_margin_ss_85`` holds the margin at ss 85 C, 1.14 V, the corner and supply of the datasheet timing. The one-finger precharge does not fail it (414 mV, finding 3), so the patch is a listed miss in ``tests/test_precharge_tenth.py`` and not a ``[[fault]]``; ``goarom:fault:precharge_tenth`` stays in ``signoff/pending`` with the analysis.
   * - 35
     - The trimmed path cannot stand in for the macro in the Liberty: its contents are made up, three blocks have no cells and it has two test ports.
     - high
     - The Liberty is characterised on the full macro, on a netlist and at a cost per corner that are settled on measured runs first.
     - Not built yet. The Liberty issue is to be filed after this one, and ``goarom:views:liberty`` stays in ``signoff/pending``. The delays of the RC macro measured here (about 14.5 CPU seconds per simulated ns at tt 27 C and at ss, 1.14 V, 85 C, report "Critical path against the macro") are one input to that cost.
   * - 36
     - The path check timed only edges that ``CLK`` launches, while a trim must keep the loads on nets that the address drives, so a tiler that dropped most of the mux-select load passed it.
     - medium
     - The check also times a row bit to the farthest row's decode, a mux bit to the far block's mux selects and a block bit to the entered block's precharge turning on, at tt 27 C in CI and at ss, 1.14 V, 85 C in the report, and fails past 2%.
     - ``python3 -m goarom.rom.delays`` in ``make checks``. Its tests in ``tests/test_delays.py`` run small stand-in macro and path netlists in ngspice, each path with one load dropped on the inverted clock, a predecode line, each mux select and a block select, and each fails naming its edge; other tests take a delay just inside and just past 2% both ways and a missing or garbled netlist or figure. On the real path the check failed the first trim, which had left out the drivers of the other blocks, by 2.02% at tt 27 C and 2.05% at ss on the row bit, and passed the trim that keeps them with every edge within 1.82% (report "Critical path against the macro"). Only the lowest row bit and the lowest block bit are timed, so a trim that drops load on another predecode group or on the second block select alone is not caught.
   * - 37
     - A block woken from standby waits for ``EN`` to pass the latch and for ``CLKB`` to rise before it precharges, so it can get less precharge than any case of the margin list.
     - medium
     - The margin bench adds a 1 read in a block woken from standby at the setup edge with its column at 0 V, at all 15 corners and in the 40 samples, and the short read form adds the same read.
     - The ``margin`` bench's woken case starts in standby with the column at 0 V and raises ``EN`` with the address at the setup edge (``signoff sim signoff/rom256x8.toml margin`` on the RC path, ``.ci/run`` at 56d946d: least margin 394.3 mV at fs 85 C over the 15 corners at 1.2 V, 486.2 mV over the 40 samples at tt 27 C and 465.9 mV at ss 85 C, 1.14 V). The short read form reads 189 in block 2 woken at the setup edge after 166 left seven columns at 0 V and one period in standby, and prints 0 errors at ss 85 C and tt 27 C on the C-only macro.

Timing characterisation
-----------------------

The timing parameters were searched on the RC extraction of ``rom256x8_path`` at ss, 1.14 V (report "Timing parameters"). One fault of the design came out of it, and later ones of the read cycle and of the passives crossing.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 38
     - The access time at ss 85 C, 1.14 V is 16.93 ns against the 15 ns of the specification. The datasheet setup of 5.7 ns is set by a block woken from standby (5.094 ns searched at −40 C) and a block entered by its address (4.906 ns), which reached its precharge 4.66 ns after the block bit at 85 C before finding 39 (report "Critical path against the macro"). The minimum high time of 8.3 ns is set by the 0 read of the far word (7.50 ns searched at −40 C). Before finding 39, in a run of that read with a 12 ns high phase and a 50 ps step, the block clock crossed half the supply 1.58 ns after ``CLK``, the far wordline 3.08 ns, the far bitline 4.08 ns, the column multiplexer's output 4.93 ns, and the sense node reached the trip point at 6.63 ns and 150 mV under it at 6.93 ns. The sense output rose at 7.53 ns, and the master latch needs the rest before the falling edge. Clock-to-``Q`` now adds 2.93 ns. The optimiser's 8.6 ns was taken on the schematic with the wire of the bit tile alone and a 4 ns setup, so it missed the channel and sense lines.
     - high
     - Not fixed in this change. The cures, none of them tried yet: a wordline driver of more than one finger (the optimiser chose one for energy, and the energy row has more than 6 pJ of room), a block clock stage in ``rom_blocken`` sized for the driver's pull-up current, a shorter path from the block bits and ``EN`` to the precharge clock, and the supply and ``CLKB`` cures of finding 32 for clock-to-``Q``. Each changes the layout, so the timing must be searched again after it. The driver alone was tried: the geometry with a wordline driver of 2 and of 4 fingers, built, extracted with resistance and searched for the high time at ss 85 C, 1.14 V as above, needed 8.91 ns in both cases, 0.7 ns more than with one finger. In a run of the 4-finger path the block clock crossed half the supply 2.03 ns after ``CLK`` and the far wordline 3.83 ns, against 1.58 ns and 3.08 ns, because the driver's pull-ups take their current from the block clock, whose stage in ``rom_blocken`` has four fingers. So the block clock stage must grow with the driver.
     - The ``access`` bench at ss 85 C, 1.14 V on the RC path, 16.93 ns with every word right (``signoff sim signoff/rom256x8.toml access``); ``rom256x8:spec:access_time`` stays in ``signoff/pending`` with the figure.
   * - 39
     - Precharge reached the sense node on ``CLK`` falling, before MEN closed the master latches, so a 0 was recharged.
     - high
     - CLKP and PCS wait for MEN to fall.
     - ``margin`` reads where MEN falls; row ``bitline_margin_edge``.
   * - 40
     - On the hrhc path at ss, 1.14 V, 85 C the far 0 reaches the trip point 0.7 ns after MEN falls: 255 reads ``11111111``.
     - high
     - Not fixed yet.
     - Hand run at df86534; ``bitline_margin_hrhc`` pending, not met.
