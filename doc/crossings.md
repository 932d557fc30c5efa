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
| array, write_driver, row_driver (static), power_header | write | the far cell of the drawn array, row 15, written 1, 0, 1 while the other fifteen keep their weights, in both modes |
| line_switches | reset_settle | CL and REF pulled back to VMID from 0.5 V apart |
| the whole extracted column | cl_step | CL − REF for counts 0 to 16 on `vdd_low`, with no logic |
| comparator | comp_delay | clock to `dout` at 5 mV input, on `vdd` and `vdd_low` |
| power_header | header_wake (new) | wake from a collapsed VDDR, and the header's leakage in sleep |
| level_shifter | level_shift (new) | the shared up-shifter from VDDL onto each column supply |

The power header had no short bench for its wake, and the level shifter had none of its own, so we added two.

`benches/header_wake.sp` starts with VDDR at 0 V and `pd` high, then releases `pd` at 20 ns through a kit buffer. VDDC comes through 0.5 ohm with 100 pF, as in the column rig. VDDR is loaded by sixteen row drivers, each driving a unit cap as its plate, the write driver with 20 fF bit lines, and the cap_dac in its reset state, so every DAC plate on CL and the 15.5 units on REF charge to VDDR during the wake. The comparator is left out of this load. `header_settle_ns` runs from `pd` crossing half the logic rail to VDDR entering 1 % of its final level for the last time. A second header with `pd` held high and VDDR held at 0 V, as after a long sleep, gives `header_sleep_na` (all current from its VDDC, the shifter's included) and `header_channel_na` (through the header device alone), averaged from 100 to 150 ns.

`benches/level_shift.sp` drives one `level_shifter` onto `vdd` and one onto `vdd_low` from a kit buffer on `vdd_logic`. Each output drives the row line of a bitcell that holds 1, so the load is the transmission gate and plate, with CL on 700 fF to VMID through 1 kohm. The delays run from the input to the output at half of each rail, and `swing_high_pct` and `swing_low_pct` give the output level at the end of the high phase.

## Runs

The tables below hold the figures of the fifth run, made with `make crossings` on 2026-12-27 from 03:22:46 to 03:29:44 UTC on the working tree of commit 9254c55. The tree's uncommitted changes, and the two commits made while it ran, touched only the notes, the README and the layout pictures, so every netlist and deck that the sweep simulates is that of the commit. The GDS files were up to date, so the prerequisite `layout` rebuilt nothing, and the target ran these three commands in turn:

```
signoff sim sweeps/crossings.toml write reset_settle header_wake level_shift cl_step -j 2 --out build/crossings/blocks
git diff --stat cells/comparator.spice
signoff sim sweeps/crossings.toml comp_delay -j 2 --out build/crossings/comparator
```

The simulations ran two at a time, as the commands set. The run took 6 min 58 s of wall time and 13 min 46 s of CPU time (821.6 s user and 4.1 s system) on two cores, and make ended with exit status 0. `git diff --stat cells/comparator.spice` printed nothing, so the comparator was that of the commit, attempt 7 with its fourth layout cut, as in the second, third and fourth runs.

Every block of the column is drawn. `sweeps/crossings.toml` lists the layout of every drawn leaf and of the column's top cell, so every drawn block ran extracted. `cl_step` simulated the whole column as one extracted netlist. `write` ran the extracted header, row driver, write driver and array, and `header_wake` ran the extracted header, row drivers, write driver and DAC. `reset_settle` ran the extracted line switches, and `comp_delay` the extracted comparator. Only the kit's buffer and inverter were taken from their SPICE netlists, and so were the level shifter and the bitcell in `level_shift`, since the shared level shifter has no layout of its own. signoff gives the step row the status "met on the schematic" because the deck holds the kit's buffers, which have no layout. The column itself ran extracted. No mismatch samples were run.

One change since the fourth run reached what the sweep simulates. The header has a shifter of its own, whose input inverter sits on VDDL instead of VDDC, without the unused complementary output of the shared level shifter (array note, section power_header). It reaches `write`, `header_wake` and `cl_step`, and only `header_wake` moved.

Four runs came before this one, the first on 2026-12-25 at 17:48 UTC on commit 1d7fc79 with every block on its schematic, the second on 2026-12-25 from 23:02 to 23:07 UTC on commit b06b6e8 (section Second run, on the extracted blocks), the third on 2026-12-26 from 14:14:50 to 14:22:28 UTC on commit bf6df7f, and the fourth on 2026-12-26 from 17:19:50 to 17:26:45 UTC on commit 1e6144a, whose figures the results below are compared with. The fourth run differed from the third by the row driver's own shifter and by the `write` deck, which writes the far cell, row 15, of the drawn array. Reference figures at the signoff corners were taken only beside the first run, so the tables carry no reference rows.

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

The bench writes row 15 of the extracted array, the cell farthest from the write driver, and the figures are those of the fourth run to the digits shown. The margin still equals `vdd_low` at every corner, because the store has flipped long before the word line closes. The row driver sits in this bench with `act` held low, so only its clamp and its static state are exercised here. Its switching is exercised in `cl_step`. Each run took 19 to 25 s.

### reset_settle

The limit is 2 mV after 25 ns (the project's rows `reset_after_wake` and `reset_high_vddc_low_vddl`). It was met at every crossing, and the worst residual was 0.00011 mV at ss_cold_high_column. The residual at 8.5 ns has no limit and is given to show where the switches are slow.

| Corner | reset_residual_mv | residual at 8.5 ns (mV) | reset_offset_mv | Status |
|---|---|---|---|---|
| ss_cold_high_column | 0.00011 | 6.68 | -0.028 | met |
| ff_hot_low_column | below 0.001 | below 0.001 | below 0.001 | met |
| ss_cold_fast_passives | below 0.001 | 4.55 | 0.016 | met |
| ff_hot_slow_passives | below 0.001 | below 0.001 | below 0.001 | met |
| sf_cold_high_logic | below 0.001 | below 0.001 | below 0.001 | met |

The figures are those of the fourth run to the digits shown, since neither the line switches nor the deck changed. The slow, cold corner with VDDC high and VDDL low is still the worst, as the design review expected (finding R2), and it settles far inside the limit through the 12 um PMOS halves (column note, section Line switches). The sign-off's row `reset_high_vddc_low_vddl`, which reaches this crossing through `--at`, read the same 0.00011 mV in the CI run on commit 4bbcab3 (siamaccolumn, section Results). Each run took under 1 s.

### cl_step

The specification's limit is a step of at least 20 mV at 0.85 V. It applies as written at ff_hot_low_column, ss_cold_fast_passives and sf_cold_high_logic, which run `vdd_low` at 0.85 V. The two corners at 0.95 V are held to the same 20 mV. The limit was met at every crossing. The smallest step was 22.78 mV at ff_hot_low_column, 2.78 mV above the limit.

| Corner | vdd_low (V) | step_min_mv | step_max_mv | lowest VDDR (V) | Status |
|---|---|---|---|---|---|
| ss_cold_high_column | 0.95 | 26.26 | 26.36 | 0.809 | met |
| ff_hot_low_column | 0.85 | 22.78 | 22.89 | 0.688 | met |
| ss_cold_fast_passives | 0.85 | 22.86 | 22.92 | 0.713 | met |
| ff_hot_slow_passives | 0.95 | 26.18 | 26.30 | 0.771 | met |
| sf_cold_high_logic | 0.85 | 23.21 | 23.26 | 0.696 | met |

The step is that of the fourth run to the digits shown, so the header's new shifter leaves it where it was. The deck uses only `vdd_low` and `vdd_logic` of the supplies, so ff_hot_low_column is the sign-off's ff_hot at 0.85 V, and the CI run on commit 4bbcab3 read the same 22.78 mV there (siamaccolumn, section Results). At 0.85 V the three corners lie within 0.42 mV of each other and at 0.95 V the two within 0.07 mV, so the MOS and passive corners move the step by little. The steps of each corner stay within 0.12 mV of each other, so the thresholds stay evenly spaced.

VDDR droops by 0.137 to 0.179 V below `vdd_low` during the count of 16, as in the fourth run. That run found the lowest point 5 to 14 mV deeper at four crossings than the third, which came with the row drivers' own shifter, and no run has shown which of their devices draws the extra charge. The lowest point comes at 778 to 779 ns, after the last sample at 775 ns, when the DAC's plates are released and the reset starts again. Each run took 118 to 134 s.

### comp_delay

The specification's limits (1.5 ns at 1.08 V, 4 ns at 0.85 V) are set at the slow corner, 0 C, which in this set is ss_cold_fast_passives. Both were met there, with 1.387 ns at 1.08 V and 2.546 ns at 0.85 V. Elsewhere the figures are shown against the same limits for reference only.

| Corner | VDDR in `delay_high_ns` (V) | delay_high_ns | VDDR in `delay_low_ns` (V) | delay_low_ns | Status |
|---|---|---|---|---|---|
| ss_cold_high_column | 1.32 | 1.014 | 0.95 | 1.839 | below both limits |
| ff_hot_low_column | 1.08 | 1.203 | 0.85 | 1.736 | below both limits |
| ss_cold_fast_passives | 1.08 | 1.387 | 0.85 | 2.546 | met |
| ff_hot_slow_passives | 1.32 | 0.955 | 0.95 | 1.441 | below both limits |
| sf_cold_high_logic | 1.08 | 1.212 | 0.85 | 2.090 | below both limits |

The comparator, its layout and its deck are those of the fourth run, and every delay came out as in that run. At ss_cold_fast_passives the delay at 1.08 V is 0.113 ns inside the limit, close to the 1.38 ns of ss_cold in the CI run on commit 4bbcab3 (siamaccolumn, section Results). At sf_cold_high_logic, the crossing of design review finding 20, the output latch on VDDL flips normally, in 1.212 ns and 2.090 ns. Each run took 8 to 9 s.

### header_wake

The budgets are those of the architecture (section Budgets). VDDR must settle within 20 ns of the release, and the header with its shifter may leak at most 15 nA at ff, 70 C, 1.32 V. Both budgets were met. The slowest wake took 6.51 ns at ss_cold_fast_passives, and ff_hot_slow_passives, the crossing at ff, 70 C, 1.32 V, leaked 7.82 nA, 7.2 nA under the budget.

| Corner | header_settle_ns | header_sleep_na | header_channel_na |
|---|---|---|---|
| ss_cold_high_column | 5.31 | 0.024 | 0.014 |
| ff_hot_low_column | 5.32 | 7.32 | 5.40 |
| ss_cold_fast_passives | 6.51 | 0.012 | 0.0075 |
| ff_hot_slow_passives | 4.76 | 7.82 | 5.57 |
| sf_cold_high_logic | 5.71 | 0.11 | 0.084 |

Against the fourth run the wake is 0.15 ns slower at ss_cold_high_column, where the inverter of `pd` now sits on a VDDL of 1.08 V under a VDDC of 1.32 V, so the shifter's pull-down on `n2` gets 1.08 V of gate instead of 1.32 V, and 0.08 and 0.13 ns faster at ff_hot_low_column and sf_cold_high_logic, where VDDL is the higher rail. At the other two crossings it moved by 0.02 ns or less. The header's sign-off runs this deck at ss_cold and read 7.25 ns in the CI run on commit 4bbcab3 (layout note, section Power header). It is slower than any crossing, since the larger caps of the wcs corner add to the charge.

The channel leaks as in the fourth run, 5.40 and 5.57 nA at the two ff crossings. The header with its shifter draws 7.32 and 7.82 nA from VDDC there, against 9.79 and 11.87 nA in the fourth run, since the shifter lost its unused output buffer and its input inverter moved onto VDDL, whose current `header_sleep_na` leaves out. The channel leaks about ten times what the header's schematic did, 0.43 and 0.57 nA. The layout note traces this to the kit's model, which gives one device of 30 / 0.35 um far less subthreshold current per width than the five drawn fingers of 6 / 0.35 um (section Power header). In the first run the passives changed nothing in the leakage, so ff_hot_slow_passives stands for ff_hot. Each run took 5 to 6 s.

### level_shift

No row or budget bounds the shifter alone. Its delays belong to the blocks that use it, and those are judged by their own benches.

| Corner | onto vdd, rise (ns) | onto vdd, fall (ns) | onto vdd_low, rise (ns) | onto vdd_low, fall (ns) |
|---|---|---|---|---|
| ss_cold_high_column | 0.086 | 0.299 | 0.107 | 0.707 |
| ff_hot_low_column | 0.045 | 0.333 | 0.058 | 0.556 |
| ss_cold_fast_passives | 0.093 | 0.479 | 0.129 | 1.053 |
| ff_hot_slow_passives | 0.041 | 0.237 | 0.051 | 0.434 |
| sf_cold_high_logic | 0.051 | 0.386 | 0.067 | 0.751 |

The output reached 100 % of its rail at every corner. The falling output is always the slow edge, because it waits for the weak 0.3 / 0.25 um load PMOS to pull the internal node up. Every delay is that of the fourth run to the digits shown, since neither the level shifter nor the bitcell that loads it changed. The row driver and the header have shifters of their own, so the shifter's delays belong to the write driver and the line switches. The worst case is slow MOS, 0 C, onto a 0.85 V rail, at ss_cold_fast_passives, whose MOS, temperature and supplies are those of ss_cold. In the first run ss_cold itself came within 3 ps of it, so the crossings add nothing. Each run took about 1 s.

## Second run, on the extracted blocks

Once the comparator and the line switches were drawn, `sweeps/crossings.toml` gained their layout keys and `make crossings` ran again on 2026-12-25 from 23:02 to 23:07 UTC, on commit b06b6e8 (comparator attempt 7, fourth layout cut), with `git diff --stat cells/comparator.spice` printing nothing. It simulated the drawn comparator and line switches extracted and every other block on its schematic, and it took about 9 CPU-minutes on two cores. `write`, `header_wake` and `level_shift` held no drawn block then and gave the first run's figures again to the digits shown. Between the second and the third run these changes reached the netlists and decks that the sweep simulates.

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
- The shared level shifter from a layout, and the bitcell on its own from one. `level_shift` uses both from their schematics, since the level shifter has no layout of its own.
- The reference figures at the signoff corners, on the netlists of this run.

## Problems met

| Problem | Cause | Fix |
|---|---|---|
| signoff refused `cl_step` at the crossing corners | the deck never uses `{vdd}`, and signoff takes that as a missing supply unless a row gives the reason | the sweep carries the step row with the same reason as the sign-off configuration |
| `--at vdd_low=0.95` on `reset_settle` was refused | that deck never uses `{vdd_low}` | the `--at` route sets only `vdd` and `vdd_logic` for that bench |
