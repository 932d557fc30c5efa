# Layout

## Line switches

The line switches are drawn by `layout/line_switches.py`, a klayout.db script that places the kit's `nmos` and `pmos` PCells and wires them by hand on fixed tracks. `make layout` runs it and writes `build/gds/line_switches.gds`. The block holds the four switches of the column note (section Line switches) and the ten devices of its level shifter.

![Line switches](line_switches.png)

The picture is written by `layout/plot.py` (`make layout-plot`). The long horizontal tracks are Metal3, the vertical stubs Metal2, and the large hatched areas the N-wells.

### Arrangement

The switch row sits on top. The CL half is drawn left of the block's axis and mirrored to the right for REF, so both lines see the same devices, the same wiring and the same neighbours. The two NMOS switches (4 / 0.5 um) sit next to the axis around one shared substrate tie. The PMOS halves (4 / 0.13 um) sit outside them, each in its own N-well with a well tie at the outer edge, and both wells are strapped to `vddc`. These wells stay apart from the shifter's `vddr` well, so in sleep no p+ at VMID, CL or REF sits in a well that follows a collapsing VDDR.

Every device has its gate pad at one end and its source and drain pins at the other. Channel nets therefore leave on one side and gate nets on the other, and each pin reaches its Metal3 track through a single Metal2 stub. Above the switch row run three tracks: CL and REF share the first one, split at the axis, then `vmid` and `vddc`. Below it runs the gate channel with `rst_rb`, `rst`, `vss` and the shifter's internal gate nets.

The level shifter hangs below the gate channel as one row, with gate pads up and channel pins down, and its own channel of seven tracks below it. Its NMOS devices lie left of the axis beside a substrate tie, and its PMOS devices right of the axis in a `vddr` well with its tie. Each device has a 2 um slot, and the free part of a slot carries the risers from the lower channel back to the gate channel (`inb`, `n1`, `n2`, `rst_rb`, `vss`). The track order keeps every riser clear of the switch row's gate stubs, since only nets with a pin in the switch row run in the upper part of the gate channel.

| Port | Layer | Where |
|---|---|---|
| cl, ref | Metal3 | first track above the switches, left and right of the axis |
| vmid | Metal3 | second track above the switches |
| vddc | Metal3 | third track above the switches |
| rst | Metal3 | second track of the gate channel |
| vss | Metal3 | third track of the gate channel |
| vddr | Metal3 | lowest track |

### Results

All figures come from one run of `signoff run signoff/line_switches.toml -j 2` on the layout that `make layout` writes now.

| Check | Result |
|---|---|
| Size | 412.59 um² (LVS figure `line_switches.area_um2`) |
| KLayout DRC, kit deck | no violation (density and antenna rules not run by signoff) |
| Magic and netgen LVS | 14 devices and 7 ports match |
| Extracted wiring capacitance | 39.88 fF in all (`line_switches.wiring_fF`) |
| Own rules, `layout/rules.py` | 0 LU.b errors over 7 N+ areas and 2 ties, 0 wide-metal spacing errors |

Of the wiring capacitance, CL and REF carry 2.092 fF and 2.095 fF, and each couples 1.493 fF to VMID. The difference comes from the shifter, whose PMOS side lies right of the axis. REF sees 1.8 aF to `vddr` and 1.9 aF to the shifter's `n1` that CL does not, and the two lines differ by 1.1 aF to `rst` and 2.2 aF to `vss`. Against the 705 fF on each line this is far below anything the comparator can resolve.

The reset bench on the extracted block, in the same run, stays far inside its 2 mV limit.

| Corner | CL - REF 25 ns into reset, extracted | The same, schematic |
|---|---|---|
| tt | 1.7e-8 mV | 6.4e-13 mV |
| ss_cold | 0.0039 mV | 0.0033 mV |
| ff_hot | 4.5e-9 mV | 2.1e-13 mV |

The schematic column comes from `signoff sim signoff/line_switches.toml reset_settle --corner CORNER --schematic -j 2`, with the schematic's wire estimate already removed. At ss_cold the lines are still 18.7 mV apart 7.5 ns after the reset pulse starts (`reset_residual_short_mv`, extracted, against 16.5 mV on the schematic).

The run of `signoff run signoff/line_switches.toml -j 2` at 18:35 UTC, after the rule bench had moved to the column's configuration and the planted layout fault had been added, ended in SIGNOFF PASS, with the fault caught by LVS.

## Comparator

The comparator is drawn by `layout/comparator.py` in the same way as the line switches, and `make layout` writes `build/gds/comparator.gds`. It holds the 37 devices of the comparator note (section Circuit), two dummies and the ten devices of its clock shifter. The device sizes sit in a table at the top of the script, and each row lists how many parts a device is drawn in. This is the compact cut. The first cut stood in two long rows around one channel across the whole block, 102 x 22 um, and gave Vi, Vout and Vaux 20 to 33 fF of wiring each.

![Comparator](comparator_layout.png)

The picture is written by `layout/plot.py` (`make layout-plot`), with the same layers as the one above. It does not show Metal4, so the risers between the channels are missing from it.

### Arrangement

The core stands in three rows around the block's axis, each facing a short channel of Metal3 tracks:

| From the bottom | What |
|---|---|
| C0 | inp and inn, with the dummies' gates on `vss` |
| Row P | the input pair, 20 / 0.8 um a device in four quarters of 5 um, gates down into C0 |
| C1 | tail, Vi from the pair's drains |
| C1A | Vi for the gates of M12 and M13 |
| Row A | NMOS of the latch (M2, M12, M13, MI, S3, S0), pins up into C2 |
| C2 | the latch: Vout, Vaux, the tails, the clocks and the decisions |
| Row B | PMOS of the latch (M23, M32, M3, S2, S1, MP, S4), pins down into C2 |

The quarters of the pair stand in the order B A A B A B B A (A is M1p) with a dummy at each end, as in the first cut, so both devices have their centroid on the axis and the mirror maps M1p onto M1n. M12 and M13 take their gates down to C1A, just below row A, which keeps Vi off C2. M13 is folded in two 2.5 um halves and S0, S3 and S4 are split into mirrored halves, and LVS merges all of them back.

The latch is drawn for the p side left of the axis and mirrored for the n side with the p and n nets exchanged. The devices on Vout, Vaux and Vi stand next to the axis, so the tracks of each pair reach across it by one or two devices only. In every channel each pair of p and n nets has a grounded track on both sides and one between them, and the stubs of both nets run to the far track of the pair, so both see the same metal.

Nets that reach more than one channel rise on Metal4, which nothing else uses: the tail and Vi from C1 through C1A into C2. S1 and the decision inverter MP meet their Metal4 risers on short Metal3 pieces just below row B. The clock `clkr` has a second track near row B for the gates of S1 and S2, joined to the first by Metal4, so that no stub of row A has to pass one of row B. The shields of C2 end beside the core and reach `vss` through a Metal4 tie on each side. The grounded tracks of C0, C1 and C1A meet a Metal2 strap beyond the left end.

The output latch and NOR on VDDL lie left of the core, and the clock shifter and clock inverter right of it. Each group has its NMOS in row A and its PMOS above them at a lower height than row B, so that they use only the first nine tracks of C2. Stubs, tracks and risers are drawn 0.2 um wide between their vias. Against 0.29 um this took Vout from 19.5 fF to 15.6 fF and `clkr` from 30.9 fF to 24.2 fF on an earlier cut (`signoff extract`). The script stops with the nets' names when two stubs would meet, and the start of row B and a gap before M13 are chosen so that none do.

| Port | Layer | Where |
|---|---|---|
| vss | Metal3 | first track of C2, full width |
| inp, inn | Metal3 | second and fourth track of C0, below the pair |
| dout, pd | Metal3 | sixth and seventh track of C2, left of the core |
| vddl | Metal3 | ninth track of C2, left of the core |
| clk | Metal3 | third track of C2, right of the core |
| vddr | Metal3 | fifteenth track of C2, over the core |

### Results

All figures come from one run of `signoff run signoff/comparator.toml -j 2` at 19:45 UTC on the layout that `make layout` writes now, with the sizes of `cells/comparator.spice` as of 19:27 UTC (pair 20 / 0.8 um, S0 1.5 um, M13 5 um). The offsets are those of the extracted comparator without mismatch, so they are its systematic offset.

| Check | Result |
|---|---|
| Size | 1909.0 um² (LVS figure `comparator.area_um2`), 51.9 x 36.8 um |
| KLayout DRC, kit deck | no violation (density and antenna rules not run by signoff) |
| Magic and netgen LVS | match |
| Extracted wiring capacitance | 162.7 fF in all (`comparator.wiring_fF`), 307.6 fF in the first cut |
| Own rules, `layout/rules.py` | 0 LU.b errors over 36 N+ areas and 7 ties, 0 wide-metal spacing errors |

The wiring capacitance per node is summed from `build/extracted/comparator.spice`, written by `signoff extract signoff/comparator.toml comparator` on the same layout.

| Node pair | p side | n side | between them | First cut, p side |
|---|---|---|---|---|
| inp, inn | 6.40 fF | 6.40 fF | 0.59 fF | 14.58 fF |
| Vi | 11.25 fF | 11.25 fF | 0.78 fF | 22.61 fF |
| Vout | 16.21 fF | 16.26 fF | 2.30 fF | 32.94 fF |
| Vaux | 12.35 fF | 12.35 fF | 1.86 fF | 19.45 fF |

The clock `clkr` carries 21.0 fF and the tail 16.9 fF.

| Row | Corner | Extracted | Limit |
|---|---|---|---|
| delay, VDDR = vdd (1.08 V) | ss_cold | 1.84 ns | 1.5 ns, missed |
| delay, VDDR = vdd_low (0.85 V) | ss_cold | 3.22 ns | 4 ns |
| offset, VDDR = vdd | tt | -0.12 mV | ±1 mV |
| offset, VDDR = vdd | ss_cold | -0.10 mV | ±1 mV |
| offset, VDDR = vdd | ff_hot | -0.12 mV | ±1 mV |
| offset, VDDR 0.85 V | tt | -0.12 mV | ±1 mV |
| offset, VDDR 0.85 V | ss_cold | -16.10 mV | ±1 mV, missed |
| offset, VDDR 0.85 V | ff_hot | -0.12 mV | ±1 mV |

On the schematic with the same sizes and no wiring, the delays at ss_cold are 1.19 ns and 2.03 ns and the offset at VDDR 0.85 V is 0.12 mV (`signoff sim signoff/comparator.toml comp_delay --corner ss_cold --schematic -j 1` and the same for `comp_offset`, 19:38 UTC).

The compact cut halves the wiring and takes 0.9 ns off the delay at 1.08 V, but it still misses 1.5 ns by 0.34 ns. We looked for where the delay goes by removing the wiring capacitors of one group of nets at a time from a copy of signoff's extracted deck and running ngspice on it by hand (ss_cold, on the cut of 19:35 UTC, 1.90 ns with all wiring). Without the wiring of Vi, Vout and Vaux it came to 1.55 ns, without that of the clock nets 1.58 ns, without the decisions, the output latch and `dout` 1.64 ns, and without the three tails 1.79 ns. No single group closes the gap, so the next cut has to shrink all of them, in particular `clkr` and the stubs that cross C2.

As far as we can tell, the offset at ss_cold, VDDR 0.85 V, does not come from a drawn asymmetry. The search ends at -16.1 mV because the comparator decides a -16 mV input the wrong way. In copies of the same run at 19:41 UTC, whose layout differed only by 0.1 um of N-well, the offset comes back to 0.11 to 0.12 mV when the wiring of either the clock nets or of Vi, Vout and Vaux is removed, while removing the couplings that differ between the p and n sides (the decisions to Vout and Vaux, Vaux to `vddr` against `vss`) leaves it at -16.1 mV. We take it for the race that M32 is meant to prevent, in which the main latch regenerates before the input pair has built its difference on Vi, and which the slower wiring lets through at this corner. It should go with the delay.

## Rule script

The kit's DRC deck as signoff runs it leaves out LU.b and the wide-metal spacing rules, so `layout/rules.py` measures both on a GDS:

    python3 layout/rules.py build/gds/line_switches.gds [TOP]

It prints its figures as `name = number` and exits non-zero when the file is missing or unreadable, or when the top cell is absent or not unique. `make layout-rules` runs it on every drawn block and fails on any non-zero error count.

| Figure | Meaning |
|---|---|
| `lu_b_nplus_areas` | N+ areas (Activ without pSD) outside any N-well |
| `lu_b_ties` | substrate ties: P+ outside any N-well with a contact |
| `lu_b_errors` | N+ areas with any part more than 20 um from every tie |
| `METAL_wide_space_errors` | places on Metal1 to Metal5 or TopMetal2 where a space beside a wide line is too small |
| `wide_lines` | wide parts found over all rules |
| `wide_space_errors` | the sum of the spacing errors |

The tie reach is the Minkowski sum of the ties with a 64-sided polygon inscribed in a 20 um circle, so it can come out up to 24 nm short and never long. A wide line is the part of a line that survives shrinking by half the threshold and growing back. The spacing rules are 0.22 um on Metal1 beside lines wider than 0.3 um, 0.24 um on Metal2 to Metal5 beside lines wider than 0.39 um, both over a parallel run above 1 um, 0.6 um where width and run pass 10 um, and 5 um on TopMetal2 beside lines wider than 5 um over a run above 50 um. The check works on edges, and a place seen from both of two wide lines counts once.

The tests in `tests/test_rules.py` build their layouts in code (`tests/cases/rule_layouts.py`). They cover a clean layout, N+ at 15, 19.9, 20.2 and 25 um from the tie, an uncontacted tie, N+ inside a well, a 0.5 um Metal1 line at 0.20, 0.21, 0.22 and 0.25 um beside another over 2 um with the wide line on either side, narrow lines and short runs that keep the plain space, the Metal2, 10 um and TopMetal2 rules at both sides of their limits, and a missing, garbled, empty or ambiguous file.

The rows `latchup_ties` and `wide_metal_space` sit in `signoff/column.toml`, whose command bench `layout_rules` runs the script on the drawn blocks with no corners. In `signoff/line_switches.toml` signoff refused it, because a command bench of an analog configuration must name a cell and read `$SIGNOFF_NETLIST`, which a geometric check has no use for.

## Planted fault

`tests/faults/riser_via.patch` leaves out the lower Via2 of every riser between the shifter's two wiring channels, the slip of a designer who draws a via at one end of a jumper only. `signoff/line_switches.toml` lists it, and LVS must fail on the copy that it builds.

## Problems met

| Problem | Cause | Fix |
|---|---|---|
| DRC M1.d on six source and drain pads of the shifter | a 0.29 um pad on a 0.3 um device has 0.087 um² of Metal1 | the pads reach 40 nm past the strip end |
| DRC V2.a on the `rst` track | the gate stubs of the input PMOS and of the REF NMOS land 175 nm apart, so their vias merged | a stub that close shares its neighbour's via through a Metal2 bridge |
| LVS refused the schematic | the wire estimate `cvmid` is an ideal capacitor | removed from `cells/line_switches.spice`, since extraction now gives the wiring |
| The rule script missed two wide lines side by side | a region separation check between the metal and its own wide part skips overlapping polygons | the check runs on edges, and a test keeps that case |
| The layout script reported no error and wrote no GDS | `klayout -zz` ends with exit code 0 and no message on `SystemExit` | the script raises `RuntimeError` |
| The first comparator cut decided a 5 mV input the wrong way at ss_cold, and two of three offset searches found no value | each member of a pair had a different neighbour track, so Vout saw 6.5 fF to `mtail` on one side and 2.4 fF on the other | every pair between two grounded tracks, stubs of both nets to the far track |
| Offset of -0.6 to -1.7 mV at VDDR = vdd on the second cut | in the order A B B A the mirror maps M1p onto itself, so `vip` and `vin` had different pins, and their capacitance to the inputs differed by 0.28 fF and to the tail by 0.44 fF | the pair in quarters, B A A B A B B A, which the mirror maps onto each other |
| Delay 2.73 ns at ss_cold, 1.08 V against 1.5 ns | 20 to 33 fF of wiring on Vi, Vout and Vaux in a 60 um wide core | the compact cut, with short channels around the input pair and 0.2 um wires: 1.84 ns, still open |
| DRC M2.b in the compact cut, twice | two stubs of one net 400 to 470 nm apart (`voutn` to the gates of M2p and M23p) leave a notch or a gap below 0.21 um | the script fills Metal2 between close stubs of one net |
| DRC M3.d in the compact cut | a Metal3 piece of `clkshb` between two stacked devices was 0.53 um long, 0.106 um² | short pieces grow to 0.8 um |
| LVS mismatch of M1, S0 and M13 in the middle of the work | `cells/comparator.spice` moved to a 20 / 0.8 um pair, a 1.5 um S0 and a 5 um M13 | the sizes table at the top of the script follows the netlist |
| Offset -16.1 mV at ss_cold, VDDR 0.85 V, in the compact cut | a -16 mV input is decided the wrong way; 0.11 mV without the wiring of either the clock nets or the pair nets, unchanged without the couplings that differ between p and n | open: a race made visible by the wiring delay, to go with the delay |
