# Array side of the column

The array holds the sixteen weights and drives their plates. Each row has one `bitcell` and one `row_driver`. The sixteen cells form one block, `array` (`cells/array.spice`), and share one pair of bit lines, driven by the `write_driver`, and the compute line (CL) with REF beside it. The stores sit on VDDC, which stays on in sleep. Everything that drives a line (row drivers, write driver) sits on VDDR, which the `power_header` switches off in sleep. Every block is drawn, and every whole-column bench simulates the extracted column (layout note, sections Array to Column).

## Blocks

### bitcell

| Port | Use |
|---|---|
| wl | word line, opens the store onto the bit lines |
| bl, blb | bit lines, driven only by the write driver |
| a | row line, the activation of the row at VDDR level |
| cl | compute line, top plate of the unit cap |
| ref | REF, top plate of its stand-in |
| vddc, vss | store supply and ground |

The cell is a 6T store (q, qb) plus a plate driver of three devices and one unit cap. A transmission gate (NMOS gate on q, PMOS gate on qb) passes `a` to the plate while the weight is 1, and N2 (gate on qb) holds the plate at vss while the weight is 0. The plate is therefore always driven and equals `a` AND weight. The unit cap is one cap_cmim of 3.6 x 3.6 um (about 20 fF) with the plate on MINUS and CL on PLUS. Beside it sits one of REF's sixteen stand-ins, the same cap_cmim with its plate on vss.

| Device | W / L (um) | Why |
|---|---|---|
| pull-ups | 0.15 / 0.35 | weak and long, so the access device wins a write at sf, 0 C, 0.85 V |
| pull-downs | 0.3 / 0.13 | minimum-length NMOS leaks less than a long one in this kit |
| access | 0.3 / 0.13 | stronger than the pull-up |
| gate NMOS, N2 | 0.3 / 0.13 | plate settles well inside one SAR cycle (see below) |
| gate PMOS | 0.5 / 0.13 | body on vddc because `a` swings to VDDR at most |

The store is never read through its bit lines, so it needs no read margin and the usual pull-down to access ratio does not apply. The cell has no wire estimates, since the drawn array carries its wiring. Benches that use the bitcell on its own (write, level_shift) give the bit lines their 20 fF of wiring themselves.

### Junctions in the schematics

Every device of the schematics carries its drain and source areas and perimeters as a drawn device would have them, as the blocks were netlisted before they were drawn. The benches that use a schematic on its own (level_shift, and any run with `--schematic`) see these, and the extracted netlists carry the drawn areas in their place. Each end of a device is a contacted diffusion 0.34 um long, which gives ad = W x 0.34 um and pd = 2 (W + 0.34 um). Where two devices in series share a diffusion, each takes half of it: 0.38 um with a contact between the access device and the pull-down at q and qb and between the gate's NMOS and N2 at the plate, and 0.18 um (Gat.b) with no contact inside the write driver's stacks. The header is taken as one 30 um finger, and the layout draws five of 6 um.

The kit's MOS subcircuits already compute the single-device areas when ad and as are left at zero (0.34 um ends, their parameter z1), so the change moved only the shared nodes. A one-device check at tt gave the same 0.34 fF drain junction with the areas left out and with ad = W x 0.34 um written in. In the whole column this left the figures where they were: 2.78 pJ per all-ones conversion at tt against 2.78 pJ in the review's run with the same blocks extracted, and a smallest margin of 14.21 mV at ss_cold in the 1.2 V mode against 14.18 mV (`signoff sim` runs of `column_energy` at tt and `column_1v2` at ss_cold on the tree of commit e7e564e, 2026-12-26 at about 04:10 UTC).

A scratch deck (power_header, row_driver and one bitcell holding 1, CL at VMID through 1 kohm with 700 fF) pulsed `act` and timed the plate from `a` crossing mid-supply to within 1 % of its final level. At ss_cold this took 1.3 ns rising and 0.9 ns falling on `vdd`, and 2.5 ns and 2.1 ns on `vdd_low` (0.85 V), against SAR cycles of 5 ns and 20 ns.

### row_driver

Ports `act sleep a vddr vss`. A cross-coupled shifter moves `act` from VDDL onto VDDR and one inverter drives `a` (one plate of 20 fF plus wire). It is the level shifter's circuit without the complementary output, with 1.2 um input PMOS, 0.6 / 0.25 um loads and a 1.2 um pull-down on `a`. The level shifter's sizes were kept until the row driver was drawn, whose latch nodes carry about 6 fF of wiring each. With them `a` fell to within 1 % of vss 2.18 ns after `act` at ss_cold on the extracted driver, against 1.17 ns on the schematic, and in the extracted column the lines' reset at the start of each conversion started from a larger bump of CL (layout note, section Problems met). The resized driver falls in 1.38 ns and rises in 1.22 ns. An NMOS clamp (0.3 / 0.13 um) pulls `a` to vss while `sleep` is high, because VDDR is off in sleep and the shifter stops driving.

The word lines do not pass through the row driver. They gate only the NMOS access devices of stores on VDDC, which stays on, so the column takes `wl0` to `wl15` straight from the logic rail, and the logic holds them low through sleep. The first cut had a second shifter and clamp per row for the word line. It was removed to save 176 devices in every whole-column simulation (see the note on simulation time), and the write bench was rerun at every corner and at the crossing of VDDC 1.32 V with VDDL 1.08 V, where the word line is weakest against the store (results below).

### write_driver

Ports `wdata wen bl blb vddr vss`. `wdata` and `wen` are level-shifted onto VDDR and drive two stacked tri-state inverters, one per bit line (PMOS 2 / 0.13 um, NMOS 1 / 0.13 um in each stack). With `wen` low both lines float, and in sleep every gate and the rail sit at 0 V, so the lines float there too.

### power_header

Ports `pd sleep vddc vddr vddl vss`. An always-on shifter on vddc turns `pd` (VDDL level) into `sleep` (VDDC level), which is the header gate and also goes to the row-driver clamps. The complement of `pd` that the shifter needs comes from an inverter on VDDL, so the only devices on VDDC whose gates see a logic level are NMOS pull-downs. In sleep `pd` sits at VDDL, which may be 0.24 V below VDDC, and that would leave a PMOS on VDDC partly on (see Design failures below). The header is one PMOS of 30 / 0.35 um. The longer channel leaks 0.57 nA at ff, 70 C, 1.32 V, against 3.1 nA for the same width at 0.13 um, and its on resistance is about 200 ohm at ss, 0 C, 1.08 V. Four cap_cmim of 18 x 18 um (about 1.96 pF in all) decouple VDDR inside the block.

## Write

A write opens one word line for one SAR cycle while the write driver holds `bl` at `wdata` and `blb` at its complement. The access device pulls the high side of the store down against the weak pull-up, and the store flips in well under a nanosecond. The other rows' word lines stay low, driven by the logic.

The testbench `benches/write.sp` holds two copies of the path, each with a power_header (pd low), a row_driver, a write_driver and the drawn array of sixteen cells, all extracted. The cell under test is row 15, the farthest from the write driver. The 1v2 copy runs VDDC from `vdd` with 5 ns word-line pulses (the 200 MHz cycle), and the 0v9 copy runs VDDC from `vdd_low` with 20 ns pulses. Every input comes through an sg13g2_buf_2 on `vdd_logic`. The cell under test starts at 0 and is written 1, 0, 1 while the other fifteen start with alternating weights and keep their word lines low. Word lines come from kit buffers on `vdd_logic`, as in the column. The bench prints:

| Figure | Meaning |
|---|---|
| write_errors | writes that did not hold 3 ns after the word line closed, plus other rows that ended in the wrong state |
| write_margin_v | smallest q − qb, signed by the written value, at the end of each word-line pulse |

### Results

Every run below was `cd /work/main && signoff sim signoff/column.toml write --corner CORNER -j 2 --out build/signoff/array`, on the schematic.

| Corner | write_errors | write_margin_v (V) | ngspice analysis time (s) |
|---|---|---|---|
| tt | 0 | 0.900 | 21.6 |
| ss_cold | 0 | 0.850 | 25.1 |
| ff_hot | 0 | 0.950 | 21.9 |
| sf_cold | 0 | 0.850 | 21.1 |
| fs_hot | 0 | 0.950 | 19.0 |

The smallest margin always comes from the 0v9 copy and equals `vdd_low`, because the store has fully flipped long before the pulse ends. With mismatch, `--corner sf_cold --samples 10 -j 1` gave 0 errors and 0.850 V in all ten samples (3 min 44 s in all). The crossings `--corner ff_hot --at vdd_logic=1.08` and `--corner sf_cold --at vdd_logic=1.32` also gave 0 errors.

The table above was taken with the first cut of the row driver, which shifted the word line onto VDDR. With the word line on `vdd_logic`, `signoff sim signoff/column.toml write --corner CORNER -j 1` gave 0 write errors at tt, sf_cold, ss_cold, ff_hot and fs_hot, and `--corner sf_cold --at vdd=1.32 --at vdd_logic=1.08` gave 0 as well.

Two scratch decks, run with plain ngspice and the kit's corner models and not kept in the project, give the margin in more telling units. The first adds crossing measures to the write bench, and the second ramps `bl` slowly down from VDDC under an open word line (at VDDC) and records where the store flips.

| Corner | flip time, 1.2 V mode (ps) | flip time, 0.9 V mode (ps) | trip level of bl, 1.2 V mode (V) | trip level of bl, 0.9 V mode (V) |
|---|---|---|---|---|
| tt | 49 to 52 | 101 to 108 | 0.518 | 0.319 |
| ss_cold | 79 to 85 | 189 to 205 | 0.383 | 0.235 |
| ff_hot | | | 0.683 | 0.413 |
| sf_cold | 65 to 72 | 145 to 159 | 0.384 | 0.232 |
| fs_hot | | | 0.673 | 0.417 |

Flip time is from the word line at the cell crossing half its supply to q crossing qb. The trip level is the bit-line voltage below which the store flips, so a write fails only if the driver leaves the line above it. At sf_cold with ten mismatch seeds the trip level ranged from 0.185 to 0.245 V at 0.85 V and from 0.346 to 0.398 V at 1.08 V.

## Sleep

In sleep the header is off, the sleep clamps hold every row line at vss, the logic holds every word line low from its own rail, and the bit lines float. VDDR then decays on its decap until the header leakage equals the leakage of what VDDR feeds. The figures below come from a scratch transient with the first cut of the row driver, at ff, 70 C, 1.32 V, 2 us long, averaged over its last 0.5 us. The inputs were low, `pd` high, the bit lines floating on 20 fF each.

| Block | Condition | Current (nA) | Drawn from |
|---|---|---|---|
| bitcell holding 1 | wl and a at vss | 0.53 | vddc |
| bitcell holding 0 | wl and a at vss | 0.53 | vddc |
| power_header | vddr held at 0 V | 6.9 | vddc (0.57 through the header, the rest in the shifter); 7.8 when drawn with today's shifter, 5.6 through its five fingers (crossings note) |
| row_driver | vddr at 1.32 V | 12.4 | vddr |
| row_driver | vddr at 0 V | below 0.01 | vddr |
| write_driver | vddr at 1.32 V | 14.0 | vddr |
| two row-driver clamp gates (first cut) | sleep at 1.32 V | 0.1 | sleep |

For the column this gave about 8.5 nA for the sixteen stores, 6.9 nA for the header with its shifter (7.8 nA for the drawn header with today's shifter, whose fingers leak more than one wide device in the kit's model, layout note, section Power header) and about 1.5 nA of gate current in the 32 clamps of the first cut (16 now), against budgets of 70, 15 and 15 nA. Note that the row and write drivers leak about 210 nA while VDDR is still up. That current comes from the decap, not from VDDC, and VDDR falls by about 0.1 V per microsecond until it balances the header leakage. The first cut's sleep bench read the current 1 to 2 us into sleep, while VDDR was still falling. The sleep bench now lasts 150 us and reads the current once VDDR has settled. In the CI run on commit 27ee42d VDDR settled at 6.4 mV after 46 us at ff_hot, and the column drew 29.4 nA (VDDC 18.4, VDDL 8.0 and VMID 3.0 nA).

The logic rail may sit anywhere from 1.08 to 1.32 V while VDDC is at 1.32 V, and `pd` reaches the header at VDDL through sleep. With the header's inverter of `pd` on VDDL, the VDDC pin draws 19.1 nA at every VDDL from 1.08 to 1.32 V, and only the VDDL pin follows its rail, from 13.8 to 16.3 nA. The column draws 36.4 nA with VDDL at 1.08 V and 38.5 nA at 1.32 V, the worst of the range (`signoff sim signoff/column.toml sleep --corner ff_hot --at vdd_logic=1.08,1.14,1.2,1.32` on commit 9254c55, 2026-12-27 from 03:21 to 03:24 UTC, column extracted). The sign-off runs both ends of the range, in the rows `sleep_current` and `sleep_current_low_logic`.

## Wake and charge steps

A scratch deck with the power_header, a write_driver and sixteen rows (row driver and bitcell) started with VDDR at 0 V, every store at 1, `bl` at 0 V and `blb` at VDDC (the worst floating levels for those stores), then released `pd` and drew a 0.4 pC pulse from VDDR every 40 ns.

| Corner | pd to VDDR within 1 % (ns) | wl peak while waking (V) | VDDR after a 0.4 pC step (V) | back within 1 % (ns) |
|---|---|---|---|---|
| tt | 4.8 | 0.20 | 1.088 | 1.9 |
| ss_cold | 7.1 | 0.16 | 0.966 | 2.5 |
| ff_hot | 3.7 | 0.23 | 1.209 | 1.6 |
| sf_cold | 5.5 | 0.20 | 0.965 | 2.1 |
| fs_hot | 4.5 | 0.19 | 1.210 | 1.8 |

These runs used the first cut of the row driver, whose word lines sat on VDDR. No store moved by more than 11 mV during wake. A 0.8 pC step at ss_cold took VDDR down to 0.833 V and back within 1 % in 3.1 ns, so the droop matters more than the recovery. The column tolerates it because REF carries the same VDDR-referred charge.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The column drew 169.24 nA in sleep at ff, 70 C with VDDC at 1.32 V and VDDL at 1.08 V, against 150 nA, of which 152.73 nA at the VDDC pin (`signoff sim` of `sleep` on commit 456df30, column extracted). With VDDL at 1.32 V it drew 41.6 nA | the header's shifter took the complement of `pd` with an inverter on VDDC. In sleep its 0.3 / 0.13 um PMOS had VDDL − VDDC = −0.24 V on its gate and conducted about 130 nA, the rise of the VDDC pin's current. The sleep bench ran only with VDDL equal to VDDC | the inverter moved onto VDDL, in a well of its own, and the shifter's unused complementary output was removed. The VDDC pin then draws 19.1 nA at every VDDL (section Sleep), and the row `sleep_current_low_logic` holds the sleep current at VDDL 1.08 V |
