Design review
=============

The plan was reviewed before any design work by reading and hand calculation, with no simulation. A second reading of the plan against the specification added two cases (R1, R2). Every case that held is listed here with the change it caused and the test or run that covers it. Every result below is from the schematic (transistors with estimated wire loads), from the full sign-off run ``signoff run signoff/column.toml -j 8`` of 2026-12-25, except where an entry names a ``signoff sim`` run of one bench at one corner. Cases 21 to 24 come from a review of the second landing, 25 to 28 from a review of the plan for the drawn compute line, and 29, 30, 33, 34 and 36 from the review of the third landing and of the plan for the column drawn whole; their entries name their own runs. Findings 31, 32, 35 and 37 of that review belong to the read-out at the line's pitch and to the tile, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result so far
   * - 1
     - An 8T1C cell leaves the plate floating when the weight is 0 and the activation 1. The floating unit drops out of the line, so each such row moves every threshold by about 0.4 count, and all weights 0 with all activations 1 reads 6 or 7.
     - fatal
     - 9T1C cell: a transmission gate from the row line to the plate and N2 to VSS, so the plate is driven in every state.
     - ``column_1v2`` and ``column_0v9`` reach every count by weights and by activations, including all weights 0 with all activations 1, and the masking cases. ``cl_step`` steps by activations with every weight 1. Both whole-column benches read all 40 counts right at all five corners, and ``cl_step`` gives 24.76 to 25.24 mV per count at 0.85 V.
   * - 2
     - VDDR, behind the header, droops between reset and a decision while REF sits at VMID, so CL moves against REF (11 mV at ss_cold, 1.08 V, against a 15 mV half step).
     - fatal
     - REF carries 15.5 units held at VDDR by copies of the DAC plate drivers, and C_REF equals C_CL, so a droop only scales CL - REF.
     - ``column_1v2`` and ``column_0v9`` print the smallest decision margin and VDDR at the decisions. The smallest margin is 15.16 mV in the 1.2 V mode (ss_cold, VDDR down to 1.068 V at a decision) and 12.50 mV in the 0.9 V mode (sf_cold).
   * - 3
     - Transmission-gate reset switches at VMID have only VDDC/2 of gate drive and do not settle the lines in the wake budget at ss, 0 C, 0.85 V.
     - fatal
     - NMOS reset switches gated from VDDL (L = 0.5 um, where this kit's on-resistance is lowest), identical for CL and REF.
     - ``reset_settle`` at every corner (row ``reset_after_wake``), ``wake`` at every corner. The residual after 25 ns is below 0.004 mV at every corner, and the wake takes 55 ns at every corner with the first count right.
   * - 4
     - A 6T store of minimum devices does not write at sf, 0 C, 0.85 V.
     - fatal
     - Pull-ups of 0.15/0.35 um against 0.3/0.13 um access devices. The store is never read through its bit lines.
     - ``write`` at every corner, on both supplies, with 10 mismatch samples at sf_cold (row ``write_every_corner``). No write error at any of the five corners or at sf_cold with VDDC 1.32 V and VDDL 1.08 V. The ten mismatch samples, also without error, were run with the first cut of the row driver.
   * - 5
     - Nothing gated the activations. Two all-ones conversions in a row read 16 then 0, and a start during power-down returns 0.
     - fatal
     - The logic registers the activations at the start, drives the rows only inside a conversion, and refuses and flags a start during power-down, the wake wait or a write.
     - ``column_1v2`` and ``column_0v9`` run two all-ones conversions in a row, an activation change mid-conversion, a start during sleep and one during a write. The Icarus testbench of the logic covers the same cases. Both refusals and every count were right at every corner in both modes, and the logic testbench reports 0 failures.
   * - 6
     - The sleep budget assumed 5 nA/um of off current and left out the VDDL side of about 42 level shifters, giving 160 to 225 nA.
     - serious
     - No shifter keeps an inverter powered on VDDL in sleep (the input complement sits on the output rail), bit lines float, and the header has L = 0.35 um.
     - ``sleep`` at ff_hot prints the current per pin: 69.8 nA in all, of which 37.8 nA at VMID is charge that follows the decaying VDDR through the DAC units, 17.5 nA at VDDC and 14.5 nA at VDDL.
   * - 7
     - About 23 whole-column transients were needed, at 80 CPU-minutes for a deck whose tmax followed a 10 ps print step.
     - serious
     - Explicit tmax in every deck, ``cl_step`` without the logic, and the CPU time of each bench kept in the testbench note.
     - Recorded in the testbench note, section Simulation time. The first cut missed the budget at 22 to 31 minutes a whole-column run. In the CI run on commit 27ee42d every whole-column run took 370 to 395 s (finding 10).
   * - 8
     - One SAR cycle per decision is too short at 0.85 V, ss, 0 C.
     - serious
     - dout is captured on the falling edge and the DAC moves in the low half. The 0.9 V mode runs the SAR clock at 40 MHz, eight cycles a conversion with a 12.5 ns high half (50 MHz with two idle cycles in the first cut).
     - ``comp_delay`` at every corner, and a design run at 0.5 mV input. At ss_cold the delay is 1.46 ns at 1.08 V and 2.48 ns at 0.85 V, and 1.58 ns and 2.65 ns at 0.5 mV (a copy of the deck, comparator note, section Results).
   * - 9
     - A true offset sigma of 2.46 mV gives a 30-sample estimate above 3 mV about 5 % of the time, and a minimum latch pair adds about 1.5 mV.
     - minor
     - Input pair of about 8 um² a device, latch pairs at least 0.3 um², Cu of 20 fF to keep the step near 24 mV.
     - ``comp_offset`` with 30 samples (the sign-off run judges it at tt). Unmet after three design attempts: 8.35 mV at tt, and 7.48 mV at ss_cold and 9.91 mV at ff_hot in ``signoff sim`` runs of the comparator note. The latch, not the input pair, sets the offset (comparator note, section Offset).
   * - R1
     - No row checks the half-cycle loop between the routed logic and the column. At 200 MHz the comparator, the routed logic's clock gate and output buffer and the dout input path share 2.5 ns, and the DAC's return path shares the other half.
     - serious
     - Not built yet. The flow must constrain comp_clk to dout and the DAC outputs to the next comp_clk as half-cycle paths, with the comparator's limit and the simulated DAC settling as external delays.
     - Listed in ``signoff/pending`` until the flow exists.
   * - R2
     - With VDDC at 1.32 V and VDDL at 1.08 V, the NMOS reset switches get only 0.42 V of gate drive at VMID and barely conduct at ss, 0 C. No signoff corner reaches that crossing.
     - serious
     - A PMOS in parallel with each NMOS switch, gated by the inverse of rst shifted onto VDDR.
     - ``reset_settle`` at ss_cold with vdd 1.32 V and vdd_logic 1.08 V (row ``reset_high_vddc_low_vddl``): 0.45 mV left after 25 ns.

Review of the first cut
-----------------------

The landed first cut was read again block by block with some of its benches rerun, and the revised plan was read against the netlists by a reviewer who had no part in them. The cases below held. Their results come from ``signoff sim`` runs of one bench at one corner on the schematic with the line switches extracted, unless an entry says otherwise; the comparator note and the testbench note give each run.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, result so far
   * - 10
     - A sign-off took 334 CPU-minutes, each whole-column run 22 to 31. On a 2-core CI machine that is about 170 minutes against CI's 120.
     - fatal
     - Each whole-column program reaches every count once with 18 conversions, the logic-side cases run at tt alone in ``column_cases``, the sleep stops the SAR clock source, the 0.9 V mode runs eight cycles of 25 ns a conversion, and the step limit follows the clock.
     - CI run on commit 27ee42d (testbench note): whole-column runs 370.4 to 395.3 s against 480, about 116.7 CPU-minutes in all against 150.
   * - 11
     - Comparator offset 8.35 mV against 3 mV, with half of the 1.46 ns delay at ss_cold spent after the decision in stages with no gain.
     - fatal
     - One set-reset latch on VDDL driven through NMOS by the decision inverters, M23 as a pMOS from the auxiliary head, a 16 um² input pair of 20 / 0.8 um, M13 of 5 / 0.4 um and a weaker input tail (attempts 5 and 6 of the comparator note).
     - ``comp_offset`` with 30 samples at every corner: 1.67 to 2.28 mV at VDDR 0.85 V and 1.68 to 2.22 mV with VDDR on ``vdd``. ``comp_delay`` at ss_cold: 1.19 ns at 1.08 V and 2.03 ns at 0.85 V.
   * - 12
     - The sleep current was read 1 to 2 us into sleep while VDDR was still falling, so most of the VMID current was charge following VDDR.
     - serious
     - The sleep lasts 150 us with the clock stopped, and the current is read once VDDR has moved less than 1 mV in 1 us.
     - ``sleep`` at ff_hot: VDDR settled at 6 mV after 45.5 us, 29.3 nA in all (VDDC 18.4, VDDL 7.9, VMID 2.9 nA), so the 50 nA stretch row is met as well.
   * - 13
     - The wake bench slept 300 ns, so VDDR and the lines had barely moved.
     - serious
     - A second wake that starts from VDDR, CL, REF and the DAC plates at 0 V with every store holding its weight.
     - ``wake`` at every corner, the worse of the two wakes: 55 ns at tt and ss_cold, first counts right.
   * - 14
     - Each device of the input pair draws its own threshold, so the 8 um² pair gave 2.7 mV alone, and the first cut read 19 % more at ff_hot than at tt.
     - fatal
     - Input pair of 16 um² a device, 30 samples at every corner in an own row, the pair's gate capacitance checked on the step.
     - Row ``comp_offset_0v85_every_corner``: 2.06 to 2.69 mV on the extracted comparator of attempt 7 in the CI run on commit 8d93cbf. ``cl_step`` at 0.85 V in the same run: 23.78 mV at worst (ff_hot).
   * - 15
     - Growing the devices whose gates sit on Vi slows Vi and breaks the 1.5 ns delay at ss_cold.
     - fatal
     - M13 grew to 5 / 0.4 um only once a wider, shorter input pair had made Vi fall faster. M12 grew to 1.5 / 0.4 um in attempt 7, where it outweighs the mismatch of the wider main latch. The stages after the decision and the clock driver are sized for the wiring of the drawn block.
     - ``comp_delay`` at ss_cold, 1.08 V: 1.06 ns on the schematic and 1.38 ns extracted on the fourth layout cut (rows ``delay_1v08`` of ``signoff/comparator.toml`` and ``comp_delay_1v08`` of the column, extracted). The third cut read 1.73 ns.
   * - 16
     - The half-cycle loop from the comparator through the routed logic to the DAC does not close at the slow Liberty corner.
     - serious
     - Both next states of every register that takes a decision are computed from registers a cycle ahead, and ``dout`` selects between them through one kit mux a bit. The SDC gives ``dout`` 1.65 ns after the comparator clock and the column 1.8 ns to settle, and the whole-column benches delay the DAC and row lines by the same 0.7 ns (logic note, section Place and route).
     - Rows ``logic_setup_slack``, ``logic_hold_slack`` and ``logic_route`` of the bench ``sar_flow``: 0.124 ns setup and 0.155 ns hold slack over the slow and fast Liberty corners with a 5 % derate, 0 violations. The whole-column benches run with the delayed lines.
   * - 17
     - A drawn comparator adds a systematic offset that the sigma row does not see.
     - serious
     - Common-centroid input pair and mirrored latch pairs, and an own row on the offset of the extracted comparator without mismatch.
     - Rows ``systematic_offset_0v85`` and ``systematic_offset_vdd`` of ``signoff/comparator.toml``: -0.10 to -0.12 mV at tt, ss_cold and ff_hot in both modes on the extracted fourth layout cut. The second cut, with one channel of tracks across the latch, read -16.1 mV at ss_cold, 0.85 V (layout note).
   * - 18
     - The offset was measured only with VDDR at 0.85 V, never in the 1.2 V mode.
     - serious
     - ``comp_offset`` runs a second comparator on ``vdd``, with an own row at every corner.
     - Row ``comp_offset_1v2_every_corner``: 1.82 to 2.53 mV at the five corners on the schematic of attempt 7 and 1.64 to 2.27 mV extracted in the CI run on commit 8d93cbf, which also removed 2 to 4 mV of hysteresis that had lowered the readings of attempt 6 (comparator note). The model's count-error record (``make model-records``) runs its own 30-sample ``comp_offset`` at the same corner and takes the sigma at both supplies, and ``model_step`` carries no offset (model note).
   * - 19
     - The PMOS halves of the line switches had p+ at VMID, CL and REF in a VDDR well, which forward-biases once VDDR collapses in sleep.
     - serious
     - Their bodies sit on VDDC.
     - ``sleep`` at ff_hot with VDDR settled at 6 mV: 2.9 nA from VMID.
   * - 20
     - The output latch on VDDL must still flip with VDDR at 0.85 V and VDDL at 1.32 V, slow NMOS and fast PMOS, cold.
     - serious
     - Set and reset devices of 6 and 4 um against pull-ups of 1 and 2 um.
     - ``comp_delay`` at sf_cold with vdd_low 0.85 V and vdd_logic 1.32 V: 0.94 ns at ``vdd`` and 1.56 ns at 0.85 V on the schematic of attempt 7, so no row was needed.
   * - 21
     - The model bench listed the whole column as a cell, which hid the layouts under it, so every deck that includes the column simulated the comparator and the line switches on their schematics while the documents called those figures extracted.
     - serious
     - The model bench lists the column's leaf blocks and adds the column's own netlist itself. ``tests/test_signoff_cells.py`` fails where a listed cell without a layout contains a drawn one, with the configuration of commit f768ff2 as its known-bad case. Own row ``dout_at_logic_1v2`` on the latest ``dout`` in the 1.2 V mode at every corner. Every target that simulates the column builds the layouts first.
     - CI run on commit aa2c3ad: the notes of every whole-column bench name only the undrawn blocks as simulated from the SPICE netlist. ``dout_at_logic_1v2``: 1.48 ns at ss_cold and 0.93 to 1.28 ns at the other corners, within the 1.5 ns that the logic's constraints leave at the column. The configuration test and its known-bad case pass.
   * - 22
     - No device of an undrawn block had junction areas, so they would switch and leak without junctions while the extracted blocks carry theirs.
     - serious
     - Every device of an undrawn block has ad, as, pd and ps from its width and a 0.34 um contacted end, shared where two devices in series share a diffusion (0.38 um with a contact, 0.18 um without). The kit's MOS subcircuits already fill in the unshared areas when they are left at zero, so only the shared nodes moved (array note).
     - ``column_energy`` at tt (2.78 pJ before and after) and ``column_1v2`` at ss_cold (14.18 against 14.21 mV) on the tree of commit e7e564e. ``cl_step`` at ff_hot stopped on a time step after the change and runs with a 200 ps step limit (testbench note).
   * - 23
     - The offset rows rest on 30 samples, whose sigma lies within about ±25 % of the true one.
     - minor
     - ``make offset-samples`` runs the extracted comparator with 200 fixed-seed samples at every corner, outside CI.
     - Run of 2026-12-26 from about 04:07 to 04:42 UTC: 2.18 mV at fs_hot with VDDR at 0.85 V and 2.23 mV at fs_hot on ``vdd``, the worst corners, against 2.69 and 2.27 mV from the 30 samples of the CI runs on commits 8d93cbf and aa2c3ad. One sample of 1000 stopped at ss_cold (comparator note).
   * - 24
     - Nothing said where the energy per conversion goes.
     - minor
     - ``column_energy`` meters each block's supply in its own copy of the column, which ``tests/test_energy_deck.py`` keeps equal to ``cells/column.spice``.
     - CI run on commit aa2c3ad: 3.42 pJ, of which 1.32 pJ in the row drivers with the plates, 1.01 pJ in the drawn DAC, 0.97 pJ in the comparator and 0.12 pJ in the switches' shifter; the VDDL and VMID pins draw under 0.001 pJ (datasheet, section Energy). The CI run on commit 37b9179, with the DAC on its schematic, gave 2.92 pJ with 0.50 pJ in the DAC.
   * - 25
     - The error budget of the drawn line let each error take its whole share and left the CL–REF coupling out, which leaves under 10 mV of margin at sf_cold in the 0.9 V mode.
     - serious
     - Own rows on the smallest margin at every corner, at least 10 mV in the 0.9 V mode and 11 mV in the 1.2 V mode, and a feedthrough bench held to 0.5 mV. The drawn array showed a cell's unit 1.5 % above the DAC's, from TopMetal1 over each unit's plate border, which took the 0.9 V margin to 6.78 mV. The drawn DAC's units carry the same border, and the row ``unit_ratio`` holds a cell's unit within 0.15 % of the mean DAC unit.
     - CI run on commit aa2c3ad, with the array and the DAC drawn and extracted: smallest margins 11.80 mV at ss_cold in the 1.2 V mode and 11.68 mV at sf_cold in the 0.9 V mode; ``feedthrough_0v85`` 0.024 mV at worst; ``unit_ratio`` 0.14 % at ff_hot.
   * - 26
     - In a tiled macro REF of one column runs beside CL of the next, which moves this column's REF by 3.7 to 5.2 mV at count 0.
     - serious (for the macro)
     - A ``vss`` shield of 1.64 um on TopMetal1 along each long edge of the array, one TopMetal1 space outside the lines.
     - Layout note, section Array: 14.12 um with the shields against 9.84 um without. A two-column extraction belongs to the macro and was not run.
   * - 27
     - With REF's stand-ins in the cells, the model bench would have missed half of REF and counted the CL–REF coupling once.
     - serious
     - The model bench measures the array's share of both lines, the coupling in each block deck, solves the two coupled lines and prints ``line_cap_mismatch_pct``.
     - Row ``model_step`` in the CI run on commit aa2c3ad: 0.66 to 0.75 %, C_CL − C_REF within 0.023 % (row ``line_balance``), coupling 11.9 to 12.1 fF with the DAC drawn.
   * - 28
     - The rule script measured only the first two drawn blocks; a plate gap at the 0.21 um minimum passes the kit's deck but breaks the wide-metal space.
     - serious
     - ``layout/rules.py --blocks`` measures the array, the DAC, the comparator and the line switches in the sign-off, every cell of the array carries its own ties, and the pitch is 5.04 um. The planted fault ``array_plate_gap`` sets the gap to 0.21 um in the cross-section that the array and the DAC share.
     - The kit's DRC passed the patched array (``signoff run signoff/array.toml --only drc`` on a patched copy) and the script found 46 places on Metal5. CI run on commit aa2c3ad: no LU.b or wide-metal error on the array, the DAC, the comparator and the switches. The fault on the shared cross-section was caught with 95 places, 46 in the array and 49 in the DAC.
   * - 29
     - ``make crossings``, ``make column-mismatch`` and ``make model-records`` had not run since the array and the DAC were drawn.
     - minor
     - All three rerun on the drawn column, the whole-column mismatch with ten samples.
     - On commit 1e6144a, 2026-12-26 from 17:20 UTC, every block and the column's top cell extracted. ``make crossings``: every limit of the sweep met, smallest step 22.78 mV at ff_hot_low_column (crossings note). ``make model-records``: 0 count errors in 10200 conversions in each mode (model note). ``make column-mismatch``, ten samples at tt: every count right in all ten samples, smallest margin 14.90 to 15.93 mV, latest ``dout`` 1.01 to 1.05 ns (column note, section Mismatch in the whole column). The three had also run at 14:15 UTC on the first drawn row driver.
   * - 30
     - d_cosim stopped ``make column-0v8`` at sf_cold with "time reversal in Icarus Shim VPI", untraced, which also barred ngspice's larger steps.
     - serious
     - Traced on the recorded design (commit aa735c8, ``column_0v9`` at sf_cold, 0.8 V). At 11438.654 ns the analog step across the SAR clock buffer's edge was 102 ps long. d_cosim, which runs the logic only on accepted steps, took the logic to the clock event at 11438.664 ns and asked for a breakpoint 3.3 ps later. ngspice rejected that step and retried 6.8 ps after its last good point, 3.2 ps behind the logic, which the Icarus shim reports as a time reversal. The run went on to the end with every count right, but signoff rightly refuses a log with the error. The rig now puts a breakpoint 5 ps after every clock event that reaches the logic (``benches/cosim/logic_io.inc``), so no accepted step can pass a clock-driven output by more than the d_cosim delay.
     - The failing run with the marker: no error, every count right, smallest margin 10.688 mV against 10.698 mV read by hand from the refused run. With the marker, ``xtrtol=7`` was run against the cut trtol on the drawn column at every corner of ``column_1v2``, ``column_0v9`` (and the 0.8 V run), ``column_cases``, ``wake``, ``sleep`` and ``column_energy`` (``signoff sim``, 2026-12-26, 15:25 to 16:05 UTC): every count equal, every smallest margin within 0.06 mV, the latest ``dout`` within 0.04 ns and the sleep current within 0.01 %. The energy moved by 1.4 %, so ``column_energy`` keeps the cut and the other five take ``xtrtol=7`` (testbench note, section Simulation time).
   * - 33
     - CPU: the sign-off took 141 of 150 CPU-minutes and the longest whole-column run 464.8 of 480 s, and drawing the rest would cost more.
     - serious
     - The extracted column measured at one corner first; ``xtrtol=7`` where it agrees with the cut; the CPU table from the final CI run.
     - ``column_1v2`` at tt, run side by side on the same machine (2026-12-26, 14:02 to 14:11 UTC): 481 CPU-s with the row drivers, the write driver and the header on their schematics, 534 CPU-s with the whole column extracted, 11 % more. ``xtrtol=7`` took ``column_1v2`` at ss_cold from 518 to 305 CPU-s. The CPU table of the final CI run is in the testbench note.
   * - 34
     - ``row_clamp_gate`` and ``write_driver_polarity`` patched only the schematics, so on drawn blocks the fault copies would have simulated the unchanged layout.
     - serious
     - Each fault patches the netlist and the layout script together, rebuilds with ``make layout`` and is listed in the drawn block's own configuration, against that block's short row. The header gains a fault of its own, drawn and netlisted with two fingers.
     - ``signoff run`` of ``signoff/row_driver.toml``, ``signoff/write_driver.toml`` and ``signoff/power_header.toml`` on 2026-12-26, 14:00 to 14:20 UTC: ``row_clamp_gate`` caught by ``row_settle`` (6.83 ns against 2 ns), ``write_driver_polarity`` by ``far_write`` (2 writes wrong), ``header_fingers`` by ``header_settle`` (14.05 ns against 10 ns). In the CI run on commit 1e6144a, with the resized row driver, the same three faults read 9.83 ns, 2 writes and 13.91 ns. LVS matched each patched copy, since both views agree.
   * - 36
     - ``line_balance`` was measured on the leaf blocks only, so the links between them were not in C_CL − C_REF.
     - minor
     - ``benches/line_balance.sp`` steps CL and REF of the whole extracted column, each with the other held, through sources on the column's inner nets.
     - CI run on commit 1e6144a: 0.126 % at ss_cold, 0.068 % at sf_cold and 0.014 to 0.051 % at the other corners, against 0.5 % (C_CL 726.12 fF and C_REF 726.47 fF at tt). The first version of the deck set no weights and read 17.83 % at ss_cold and 2.86 % at sf_cold, because the operating point left the stores at their balance points and at the cold corners they moved the plates under CL as they resolved (testbench note, section Design failures). The blocks' own decks give 0.001 to 0.023 % at every corner (model bench).
   * - 38
     - Sleep at ff_hot with VDDL 1.08 V under VDDC 1.32 V: the header's inverter of ``pd`` on VDDC half on, 169 nA.
     - serious
     - That inverter moved onto VDDL.
     - Row ``sleep_current_low_logic``: 36.4 nA in the CI run on commit 4bbcab3.
   * - 39
     - The documents gave ``dout`` no load, and the LEF declares no pin's use or direction.
     - minor
     - The datasheet names both loads of ``dout``; the README says to declare vddc, vddl and vss in the integrator's flow.
     - Documents only.
