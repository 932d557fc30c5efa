# Crossings of the specification's ranges

The signoff corners move process, supplies, temperature and passives together, so a slow corner always has a low column supply, a low logic rail and slow passives. Some blocks are weakest where these move apart. The NMOS reset switches, for example, get their gate drive from VDDL but pass VMID, which follows VDDC. We therefore run the shortest bench of each block once at the crossings of the ranges, outside CI, and keep the figures here.

The sweep lives in `sweeps/crossings.toml`. It takes the same cells, models and simulator options as `signoff/column.toml`, defines the crossings below as corners of its own, and is run by the target `crossings` of `mk/sweeps.mk`. Its one row, the compute-line step, is there because signoff wants a written reason for a deck that never uses `vdd`. It holds the step to the specification's 20 mV. The whole-column benches (`column_1v2`, `column_0v9`, `wake`, `sleep`, `column_energy`) take 5 to 30 minutes each and are not part of the sweep.

## Corners

| Corner | MOS | Temperature (C) | vdd (V) | vdd_low (V) | vdd_logic (V) | res, cap, hbt | Crossing |
|---|---|---|---|---|---|---|---|
| ss_cold_high_column | ss | 0 | 1.32 | 0.95 | 1.08 | wcs | slow and cold, column supply high, logic rail low |
| ff_hot_low_column | ff | 70 | 1.08 | 0.85 | 1.32 | bcs | fast and hot, column supply low, logic rail high |
| ss_cold_fast_passives | ss | 0 | 1.08 | 0.85 | 1.08 | bcs | slow MOS with fast passives, supplies of ss_cold |
| ff_hot_slow_passives | ff | 70 | 1.32 | 0.95 | 1.32 | wcs | fast MOS with slow passives, supplies of ff_hot |
| sf_cold_high_logic | sf | 0 | 1.08 | 0.85 | 1.32 | typical | comparator output on a high logic rail over a low VDDR (design review, finding 20) |

The first two corners are the ss_cold and ff_hot corners with the supplies moved, so `signoff sim signoff/column.toml BENCH --corner ss_cold --at vdd=1.32 --at vdd_logic=1.08` reaches the first one as well. We checked this once with `reset_settle` on the netlists of the first run, and both routes gave 0.45356 mV.

## Benches

| Block | Bench | What it shows |
|---|---|---|
| bitcell, write_driver, row_driver (static), power_header | write | a cell written 1, 0, 1 among fifteen that keep their weights, in both modes |
| line_switches | reset_settle | CL and REF pulled back to VMID from 0.5 V apart |
| bitcell, row_driver, cap_dac, line_switches, power_header | cl_step | CL − REF for counts 0 to 16 on `vdd_low`, with no logic |
| comparator | comp_delay | clock to `dout` at 5 mV input, on `vdd` and `vdd_low` |
| power_header | header_wake (new) | wake from a collapsed VDDR, and the header's leakage in sleep |
| level_shifter | level_shift (new) | the shared up-shifter from VDDL onto each column supply |

The power header had no short bench for its wake, and the level shifter had none of its own, so we added two.

`benches/header_wake.sp` starts with VDDR at 0 V and `pd` high, then releases `pd` at 20 ns through a kit buffer. VDDC comes through 0.5 ohm with 100 pF, as in the column rig. VDDR is loaded by sixteen row drivers, each driving a unit cap as its plate, the write driver with 20 fF bit lines, and the cap_dac in its reset state, so every DAC plate on CL and the 15.5 units on REF charge to VDDR during the wake. The comparator is left out of this load. `header_settle_ns` runs from `pd` crossing half the logic rail to VDDR entering 1 % of its final level for the last time. A second header with `pd` held high and VDDR held at 0 V, as after a long sleep, gives `header_sleep_na` (all current from its VDDC, shifter included) and `header_channel_na` (through the header device alone), averaged from 100 to 150 ns.

`benches/level_shift.sp` drives one `level_shifter` onto `vdd` and one onto `vdd_low` from a kit buffer on `vdd_logic`. Each output drives the row line of a bitcell that holds 1, so the load is the transmission gate and plate, with CL on 700 fF to VMID through 1 kohm. The delays run from the input to the output at half of each rail, and `swing_high_pct` and `swing_low_pct` give the output level at the end of the high phase.

## Runs

The tables below hold the figures of the third run, made with `make crossings` on 2026-12-26 from 14:14:50 to 14:22:28 UTC on the working tree of commit bf6df7f. The tree's uncommitted changes touched only the decks and configurations of other benches, the CI script, other targets of the makefile and the notes, so every netlist that the sweep simulates is that of the commit. The GDS files were up to date, so the prerequisite `layout` rebuilt nothing, and the target ran these three commands in turn:

```
signoff sim sweeps/crossings.toml write reset_settle header_wake level_shift cl_step -j 2 --out build/crossings/blocks
git diff --stat cells/comparator.spice
signoff sim sweeps/crossings.toml comp_delay -j 2 --out build/crossings/comparator
```

The run took 7 min 38 s of wall time and 15 min 6 s of CPU time (900.9 s user and 5.1 s system) on two cores, and make ended with exit status 0. `git diff --stat cells/comparator.spice` printed nothing, so the comparator was that of the commit, attempt 7 with its fourth layout cut, as in the second run.

Every block of the column is now drawn. `sweeps/crossings.toml` lists the layout of every drawn leaf and of the column's top cell, so every drawn block ran extracted. `cl_step` simulated the whole column as one extracted netlist, in which the links from the DAC to the line switches and the comparator are drawn. `write` ran the extracted header, row driver and write driver, and `header_wake` ran the same three with the extracted DAC. `reset_settle` ran the extracted line switches, and `comp_delay` the extracted comparator. Only the kit's buffer and inverter were taken from their SPICE netlists, and so were the bitcell and the level shifter where a bench uses one on its own (`write` and `level_shift`), since the shared level shifter has no layout of its own and `write` does not use the drawn array. signoff gives the step row the status "met on the schematic" because the deck holds the kit's buffers, which have no layout. The column itself ran extracted. No mismatch samples were run.

The first run was made with `make -f mk/crossings.mk crossings` (the file has since been renamed `mk/sweeps.mk`) on 2026-12-25 at 17:48 UTC, from commit 1d7fc79 with every block on its schematic and the first-cut comparator. Reference figures at the signoff corners were taken beside it, from `signoff/column.toml` and from a scratch copy of the sweep with the five signoff corners. Those netlists have since changed in every block, and the references were not run again, so the tables no longer carry reference rows. The second run is described in its own section below, and the results compare this run against its figures.

## Results

Every run met the specification's limits and the project's own rows where they apply. No block stopped working at any crossing, so no case was added as a row.

### write

The limit is the project's row `write_every_corner` (0 errors). It was met at every crossing, with 0 errors.

| Corner | write_errors | write_margin_v (V) | Status |
|---|---|---|---|
| ss_cold_high_column | 0 | 0.950 | met |
| ff_hot_low_column | 0 | 0.850 | met |
| ss_cold_fast_passives | 0 | 0.850 | met |
| ff_hot_slow_passives | 0 | 0.950 | met |
| sf_cold_high_logic | 0 | 0.850 | met |

The margin equals `vdd_low` at every corner, because the store has flipped long before the word line closes. The figures are those of the second run to the digits shown, although the header, the row driver and the write driver now run extracted. The row driver sits in this bench with `act` held low, so only its clamp and its static state are exercised here. Its shifting is exercised in `cl_step` and `level_shift`. Each run took 17 to 33 s, against 14 to 19 s in the first run.

### reset_settle

The limit is 2 mV after 25 ns (the project's rows `reset_after_wake` and `reset_high_vddc_low_vddl`). It was met at every crossing, and the worst residual was 0.00011 mV at ss_cold_high_column. The residual at 8.5 ns has no limit and is given to show where the switches are slow.

| Corner | reset_residual_mv | residual at 8.5 ns (mV) | reset_offset_mv | Status |
|---|---|---|---|---|
| ss_cold_high_column | 0.00011 | 6.68 | -0.028 | met |
| ff_hot_low_column | below 0.001 | below 0.001 | below 0.001 | met |
| ss_cold_fast_passives | below 0.001 | 4.55 | 0.016 | met |
| ff_hot_slow_passives | below 0.001 | below 0.001 | below 0.001 | met |
| sf_cold_high_logic | below 0.001 | below 0.001 | below 0.001 | met |

The slow, cold corner with VDDC high and VDDL low is still the worst, as the design review expected (finding R2), but by far less than before. Its residual after 25 ns fell from 0.474 mV in the second run to 0.00011 mV, and at 8.5 ns from 50.4 to 6.68 mV. At ss_cold_fast_passives the residual at 8.5 ns fell from 9.44 to 4.55 mV. The PMOS halves, which carry the reset where VDDC is high and VDDL low, were widened from 4 to 12 um after the DAC was drawn (column note, section Line switches), and the deck is unchanged. The sign-off's row `reset_high_vddc_low_vddl`, which reaches this crossing through `--at`, read 0.00011 mV in the CI run on commit aa2c3ad with the same switches (siamaccolumn, section Results), as here. Each run took under 1 s.

### cl_step

The specification's limit is a step of at least 20 mV at 0.85 V. It applies as written at ff_hot_low_column, ss_cold_fast_passives and sf_cold_high_logic, which run `vdd_low` at 0.85 V. The two corners at 0.95 V are held to the same 20 mV. The limit was met at every crossing. The smallest step was 22.78 mV at ff_hot_low_column, 2.78 mV above the limit.

| Corner | vdd_low (V) | step_min_mv | step_max_mv | lowest VDDR (V) | Status |
|---|---|---|---|---|---|
| ss_cold_high_column | 0.95 | 26.24 | 26.37 | 0.808 | met |
| ff_hot_low_column | 0.85 | 22.78 | 22.89 | 0.693 | met |
| ss_cold_fast_passives | 0.85 | 22.86 | 22.91 | 0.725 | met |
| ff_hot_slow_passives | 0.95 | 26.19 | 26.30 | 0.783 | met |
| sf_cold_high_logic | 0.85 | 23.20 | 23.26 | 0.710 | met |

The step fell by 0.78 to 0.85 mV at every corner against the second run, about 3 %, and at ff_hot_low_column from 23.60 to 22.78 mV. The deck uses only `vdd_low` and `vdd_logic` of the supplies, so ff_hot_low_column is the sign-off's ff_hot at 0.85 V. There the CI run on commit aa2c3ad read 22.99 mV (siamaccolumn, section Results), with the array, the DAC, the comparator and the 12 um switches extracted, but with the drivers and the header on their schematics and 2 fF estimates for the links from the DAC to the switches and the comparator. About 0.6 mV of the fall thus came with the changes up to that commit, chiefly the drawn array and DAC and the wider switches, which add wiring and junctions to CL and REF (column note, section Results). The remaining 0.2 mV came with the drawn drivers, header and links, and this run does not separate them. At 0.85 V the three corners lie within 0.42 mV of each other and at 0.95 V the two within 0.06 mV, so the MOS and passive corners move the step by little.

VDDR droops by 0.125 to 0.167 V below `vdd_low` during the count of 16, 0.03 to 0.04 V more than in the first run (0.092 to 0.129 V). The second run did not record it, and this run does not show which of the changes since the first run deepened the droop. The lowest point comes at about 778 ns, after the last sample at 775 ns, when the DAC's plates are released and the reset starts again. The steps of each corner stay within 0.13 mV of each other, so the thresholds stay evenly spaced. Each run took 132 to 152 s, against 77 to 85 s in the first run, since the deck now simulates the whole extracted column and its step limit is 200 ps instead of 500 ps (testbench note, section Design failures).

### comp_delay

The specification's limits (1.5 ns at 1.08 V, 4 ns at 0.85 V) are set at the slow corner, 0 C, which in this set is ss_cold_fast_passives. Both were met there, with 1.387 ns at 1.08 V and 2.546 ns at 0.85 V. Elsewhere the figures are shown against the same limits for reference only.

| Corner | VDDR in `delay_high_ns` (V) | delay_high_ns | VDDR in `delay_low_ns` (V) | delay_low_ns | Status |
|---|---|---|---|---|---|
| ss_cold_high_column | 1.32 | 1.014 | 0.95 | 1.839 | below both limits |
| ff_hot_low_column | 1.08 | 1.203 | 0.85 | 1.737 | below both limits |
| ss_cold_fast_passives | 1.08 | 1.387 | 0.85 | 2.546 | met |
| ff_hot_slow_passives | 1.32 | 0.955 | 0.95 | 1.441 | below both limits |
| sf_cold_high_logic | 1.08 | 1.212 | 0.85 | 2.090 | below both limits |

The comparator, its layout and its deck are those of the second run, and every delay came out the same to the digits shown. At ss_cold_fast_passives the delay at 1.08 V is 0.113 ns inside the limit, close to the 1.38 ns of ss_cold in the sign-off's CI run on commit aa2c3ad (siamaccolumn, section Results). At sf_cold_high_logic, the crossing of design review finding 20, the output latch on VDDL flips normally, in 1.212 ns and 2.090 ns. Each run took 7 to 8 s.

### header_wake

The budgets are those of the architecture (section Budgets). VDDR must settle within 20 ns of the release, and the header with its shifter may leak at most 15 nA at ff, 70 C, 1.32 V. Both budgets were met. The slowest wake took 6.62 ns at ss_cold_fast_passives, and ff_hot_slow_passives, the crossing at ff, 70 C, 1.32 V, leaked 11.87 nA.

| Corner | header_settle_ns | header_sleep_na | header_channel_na |
|---|---|---|---|
| ss_cold_high_column | 5.21 | 0.17 | 0.014 |
| ff_hot_low_column | 5.47 | 9.79 | 5.40 |
| ss_cold_fast_passives | 6.62 | 0.015 | 0.0075 |
| ff_hot_slow_passives | 4.82 | 11.87 | 5.57 |
| sf_cold_high_logic | 5.90 | 0.16 | 0.084 |

The wake is 0.56 to 1.04 ns faster than in the second run at every crossing. The header's own sign-off found the drawn header 0.7 ns slower than its schematic at ss_cold (7.35 ns against 6.64 ns, layout note, section Power header), so the gain comes from the rest of the deck, the load that the wake charges. Between the runs the DAC was drawn with its own shifters and plate drivers sized for their drawn load, and the row drivers lost their wire estimates. This run does not separate the two. The header's sign-off runs this deck at ss_cold, and its 7.35 ns is slower than any crossing, since the larger caps of the wcs corner add to the charge.

The drawn header leaks more than its schematic did. At the two ff crossings `header_channel_na` rose from 0.43 and 0.57 nA to 5.40 and 5.57 nA, while the rest of `header_sleep_na` stayed at 4.4 and 6.3 nA. At sf_cold_high_logic it rose from 0.035 to 0.084 nA, and at the ss crossings it barely moved. The drawn header is five fingers of 6 / 0.35 um where the schematic has one device of 30 / 0.35 um with the same drain area, and this run does not show where the extra 5 nA flows. The 11.87 nA at ff_hot_slow_passives still meets the 15 nA budget, with 3.1 nA to spare. In the first run the passives changed nothing in the leakage, so this crossing stands for ff_hot, and the 6.9 nA that the array note gives for the header is the schematic's figure. Each run took 6 to 8 s.

### level_shift

No row or budget bounds the shifter alone. Its delays belong to the blocks that use it, and those are judged by their own benches.

| Corner | onto vdd, rise (ns) | onto vdd, fall (ns) | onto vdd_low, rise (ns) | onto vdd_low, fall (ns) |
|---|---|---|---|---|
| ss_cold_high_column | 0.086 | 0.299 | 0.107 | 0.707 |
| ff_hot_low_column | 0.045 | 0.333 | 0.058 | 0.556 |
| ss_cold_fast_passives | 0.093 | 0.479 | 0.129 | 1.053 |
| ff_hot_slow_passives | 0.041 | 0.237 | 0.051 | 0.434 |
| sf_cold_high_logic | 0.051 | 0.386 | 0.067 | 0.751 |

The output reached 100 % of its rail at every corner. The falling output is always the slow edge, because it waits for the weak 0.3 / 0.25 um load PMOS to pull the internal node up. The rising edges are those of the second run to the digits shown, and the falling edges are the same or up to 1 ps faster. Since then the bitcell that loads the output has lost its wire estimates and gained REF's stand-in and the junction areas of its drawn devices. The worst case is slow MOS, 0 C, onto a 0.85 V rail, at ss_cold_fast_passives, whose MOS, temperature and supplies are those of ss_cold. In the first run ss_cold itself came within 3 ps of it, so the crossings add nothing. Each run took 1 to 2 s.

## Second run, on the extracted blocks

Once the comparator and the line switches were drawn, `sweeps/crossings.toml` gained their layout keys and `make crossings` ran again on 2026-12-25 from 23:02 to 23:07 UTC, on commit b06b6e8 (comparator attempt 7, fourth layout cut), with `git diff --stat cells/comparator.spice` printing nothing. It simulated the drawn comparator and line switches extracted and every other block on its schematic, and it took about 9 CPU-minutes on two cores. `write`, `header_wake` and `level_shift` held no drawn block then and gave the first run's figures again to the digits shown. The results above compare this run against the second run's figures. Between the two runs these changes reached the netlists and decks that the sweep simulates.

| Change since the second run | Benches it reaches |
|---|---|
| The array is drawn and extracted, with REF's stand-ins in its cells. | cl_step |
| The bitcell's schematic has no wire estimates and carries REF's stand-in and the junction areas of its drawn devices. | write, level_shift |
| The DAC is drawn and extracted, with its own shifters and plate drivers sized for their drawn load. | cl_step, header_wake |
| The PMOS halves of the line switches are 12 um wide instead of 4 um. | reset_settle, cl_step |
| The row drivers, the write driver and the header are drawn and extracted. | write, header_wake, cl_step |
| The column's top cell is drawn, with the links from the DAC to the line switches and the comparator. | cl_step |
| The `cl_step` deck has a step limit of 200 ps instead of 500 ps. | cl_step |
| The `write` deck carries REF beside CL and the bit lines' 20 fF of wiring, which the bitcell held before. | write |

The comparator and the `comp_delay` deck did not change.

## Not run

- The whole-column benches, at any crossing.
- `comp_offset`, and mismatch samples of any bench at the crossings.
- The bitcell and the shared level shifter on their own from a layout. `write` and `level_shift` use them from their schematics, since the level shifter has no layout of its own and `write` does not use the drawn array.
- The reference figures at the signoff corners, on the netlists of this run.

## Problems met

| Problem | Cause | Fix |
|---|---|---|
| signoff refused `cl_step` at the crossing corners | the deck never uses `{vdd}`, and signoff takes that as a missing supply unless a row gives the reason | the sweep carries the step row with the same reason as the sign-off configuration |
| `--at vdd_low=0.95` on `reset_settle` was refused | that deck never uses `{vdd_low}` | the `--at` route sets only `vdd` and `vdd_logic` for that bench |
