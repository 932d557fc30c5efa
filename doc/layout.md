# Layout

## Line switches

The line switches are drawn by `layout/line_switches.py`, a klayout.db script that places the kit's `nmos` and `pmos` PCells and wires them by hand on fixed tracks. `make layout` runs it and writes `build/gds/line_switches.gds`. The block holds the four switches of the column note (section Line switches) and the ten devices of its level shifter.

![Line switches](line_switches.png)

The picture is written by `layout/plot.py` (`make layout-plot`). The long horizontal tracks are Metal3, the vertical stubs Metal2, and the large hatched areas the N-wells.

### Arrangement

The switch row sits on top. The CL half is drawn left of the block's axis and mirrored to the right for REF, so both lines see the same devices, the same wiring and the same neighbours. The two NMOS switches (4 / 0.5 um) sit next to the axis around one shared substrate tie. The PMOS halves (12 / 0.13 um) sit outside them, each in its own N-well with a well tie at the outer edge, and both wells are strapped to `vddc`. These wells stay apart from the shifter's `vddr` well, so in sleep no p+ at VMID, CL or REF sits in a well that follows a collapsing VDDR.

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

All figures come from one run of `signoff run signoff/line_switches.toml` on 2026-12-26 at about 08:35 UTC, on the layout with 12 um PMOS switches that `make layout` writes now (section Problems met, last row, for why they grew).

| Check | Result |
|---|---|
| Size | 611.55 um² (LVS figure `line_switches.area_um2`) |
| KLayout DRC, kit deck | no violation (density and antenna rules not run by signoff) |
| Magic and netgen LVS | 14 devices and 7 ports match |
| Extracted wiring capacitance | 46.31 fF in all (`line_switches.wiring_fF`) |
| Own rules, `layout/rules.py` | 0 LU.b errors over 7 N+ areas and 2 ties, 0 wide-metal spacing errors |

Of the wiring capacitance, CL and REF carry 4.296 fF and 4.298 fF, and each couples 2.93 fF to VMID.

The reset bench on the extracted block, in the same run:

| Corner | CL - REF 25 ns into reset | 7.5 ns into reset (`reset_residual_short_mv`) |
|---|---|---|
| tt | 2.2e-9 mV | 0.0018 mV |
| ss_cold | 0.00082 mV | 9.7 mV |
| ff_hot | 4.6e-10 mV | 2.7e-8 mV |

With the 4 um PMOS of the earlier cut the lines were still 18.7 mV apart 7.5 ns into reset at ss_cold on this bench, which starts them 0.5 V apart.

## Comparator

The comparator is drawn by `layout/comparator.py` in the same way as the line switches, and `make layout` writes `build/gds/comparator.gds`. It holds the 46 devices of the comparator note (section Circuit), with its clock shifter, and two dummies. The device sizes sit in a table at the top of the script, and each row lists how many parts a device is drawn in. This is the fourth cut. It has the floorplan of the third, which kept the rows and channels of the compact second cut and joined the pins of one net within a row on Metal1 lanes beside the row, so that fewer stubs cross the latch channel. The fourth cut draws the sizes of attempt 7 in the comparator note, which were chosen on the third cut's extracted netlist. The first cut stood in two long rows around one channel across the whole block, 102 x 22 um, and gave Vi, Vout and Vaux 20 to 33 fF of wiring each.

![Comparator](comparator_layout.png)

The picture is written by `layout/plot.py` (`make layout-plot`), with the same layers as the one above and Via3 and Metal4 as well. The long horizontal tracks are Metal3, the vertical stubs Metal2, the Metal4 risers green, and the lanes are the short Metal1 lines just outside the rows.

### Arrangement

The core stands in three rows around the block's axis, each facing a short channel of Metal3 tracks:

| From the bottom | What |
|---|---|
| C0 | inp and inn, with the dummies' gates on `vss` |
| Row P | the input pair, 20 / 0.8 um a device in four quarters of 5 um, gates down into C0 |
| C1 | tail, Vi from the pair's drains |
| C1A | Vi for the gates of M12 and M13 |
| Row A | NMOS of the latch (M2, M12, M13, MI, S3, S0), pins up into C2 |
| C2 | the latch: Vout, Vaux, the tail, the clocks and the decisions |
| Row B | PMOS of the latch (M23, M32, M3, S2, S1, MP, S4), pins down into C2 |

The quarters of the pair stand in the order B A A B A B B A (A is M1p) with a dummy at each end, as in the first cut, so both devices have their centroid on the axis and the mirror maps M1p onto M1n. M12 and M13 take their gates down to C1A, just below row A, which keeps Vi off C2. M13 is folded in two 2.5 um halves and S0, S3 and S4 are split into mirrored halves, and LVS merges all of them back.

The latch is drawn for the p side left of the axis and mirrored for the n side with the p and n nets exchanged. The devices on Vout, Vaux and Vi stand next to the axis, so the tracks of each pair reach across it by one or two devices only. Each pair of p and n nets lies between two grounded tracks, and the stubs of both nets run to the far track of the pair, so both see the same metal. C0 also has a grounded track between `inp` and `inn`. The second cut had one between Vi, Vout and Vaux as well. Without it the two nets of a pair couple more to each other, but each of them less to ground.

Pins of one net in one row meet on Metal1 lanes in the first 2 um outside the row, up to four lanes a row, reached from each pin by Metal2. Only the pin nearest the axis goes on to the net's track. The script hands the lanes out longest group first, and a p net's group and its mirror together, so both sides get the same lane. The tails of the main and the auxiliary latch (`mtail`, `atail`) have all their pins in one row, so they run on a lane across the axis and need no track. That and dropping the grounded tracks between the pairs took C2 from 18 tracks to 14. We then spent three of them on distance for the clock. In the core the tracks on both sides of `clkr` carry no net, and neither does the one between `clkrb` and the clock's second track near row B, so C2 has 17 tracks. The tail and `clkrb` move against the clock at its edge, which weighs their coupling to it up to twice. The table lists the steps, each from `signoff extract` and `signoff sim signoff/comparator.toml comp_delay --corner ss_cold -j 1`, extracted, between 19:51 and 20:13 UTC.

| Step | Delay at ss_cold, 1.08 V | clkr |
|---|---|---|
| second cut | 1.84 ns | 21.0 fF |
| no grounded track between the nets of Vout and of Vaux | 1.81 ns | 21.0 fF |
| lanes, no tracks for `mtail` and `atail` | 1.80 ns | 20.3 fF |
| lanes in the outer groups | 1.77 ns | 20.5 fF |
| a grounded track between the clock and the tail, four lanes a row | 1.75 ns | 20.1 fF |
| that track left empty | 1.75 ns | 19.3 fF |
| no grounded track between `vip` and `vin` in C1 and C1A | 1.74 ns | 19.3 fF |
| empty tracks on both sides of the clock | 1.73 ns | 17.9 fF |
| an empty track between `clkrb` and the clock's second track | 1.73 ns | 17.0 fF |

Nets that reach more than one channel rise on Metal4, which nothing else uses: the tail and Vi from C1 through C1A into C2. S1 and the decision inverter MP meet their Metal4 risers on short Metal3 pieces just below row B. The clock `clkr` has a second track near row B for the gates of S1 and S2, joined to the first by Metal4, so that no stub of row A has to pass one of row B. The shields of C2 end beside the core and reach `vss` through a Metal4 tie on each side. The grounded tracks of C0, C1 and C1A meet a Metal2 strap beyond the left end.

The output latch and NOR on VDDL lie left of the core, and the clock shifter and clock inverter right of it. Each group has its NMOS in row A and its PMOS above them at a lower height than row B, so that they use only the first nine tracks of C2, and they have lanes of their own. Stubs, tracks and risers are drawn 0.2 um wide between their vias. The script stops with the nets' names when two stubs would meet, lane connections included.

| Port | Layer | Where |
|---|---|---|
| vss | Metal3 | first track of C2, full width |
| inp, inn | Metal3 | second and fourth track of C0, below the pair |
| dout, pd | Metal3 | sixth and seventh track of C2, left of the core |
| vddl | Metal3 | ninth track of C2, left of the core |
| clk | Metal3 | third track of C2, right of the core |
| vddr | Metal3 | fourteenth track of C2, over the core |

### Results

All figures of the fourth cut come from one run of `signoff run signoff/comparator.toml -j 1` at 22:50 UTC on the layout that `make layout` writes now. The offsets are those of the extracted comparator without mismatch, so they are its systematic offset. The third cut's figures come from its run of 20:14 UTC.

| Check | Fourth cut | Third cut |
|---|---|---|
| Size | 1981.1 um² (LVS figure `comparator.area_um2`), 56.9 x 34.8 um | 1805.3 um², 51.9 x 34.8 um |
| KLayout DRC, kit deck | no violation (density and antenna rules not run by signoff) | no violation |
| Magic and netgen LVS | match | match |
| Extracted wiring capacitance | 153.0 fF in all (`comparator.wiring_fF`) | 142.7 fF |
| Own rules, `layout/rules.py` | 0 LU.b errors over 38 N+ areas and 7 ties, 0 wide-metal spacing errors | 0 and 0 |

The wiring capacitance per node is summed from `build/extracted/comparator.spice`, written by `signoff extract signoff/comparator.toml comparator` on the same layout.

| Node pair | p side | n side | between them | Third cut, p side |
|---|---|---|---|---|
| inp, inn | 6.39 fF | 6.40 fF | 0.59 fF | 6.39 fF |
| Vi | 10.78 fF | 10.79 fF | 1.49 fF | 10.66 fF |
| Vout | 14.66 fF | 14.64 fF | 2.78 fF | 14.05 fF |
| Vaux | 10.85 fF | 10.85 fF | 2.24 fF | 10.82 fF |

| Node | Fourth cut | Third cut |
|---|---|---|
| clkr | 18.59 fF | 17.02 fF |
| clkrb | 9.59 fF | 9.34 fF |
| tail | 14.72 fF | 14.67 fF |
| mtail | 6.49 fF | 6.09 fF |
| atail | 8.28 fF | 8.28 fF |
| decp, decn | 9.61 fF, 7.64 fF | 4.94 fF, 6.03 fF |
| q, qb | 7.13 fF, 9.79 fF | 5.27 fF, 7.33 fF |
| dout | 4.51 fF | 2.90 fF |

| Row | Corner | Fourth cut | Third cut | Limit |
|---|---|---|---|---|
| delay, VDDR = vdd (1.08 V) | ss_cold | 1.38 ns | 1.73 ns | 1.5 ns |
| delay, VDDR = vdd_low (0.85 V) | ss_cold | 2.54 ns | 3.04 ns | 4 ns |
| offset, VDDR = vdd | tt, ss_cold, ff_hot | -0.12 to -0.10 mV | -0.12 to -0.11 mV | ±1 mV |
| offset, VDDR 0.85 V | tt, ss_cold, ff_hot | -0.12 to -0.10 mV | -0.12 to -0.11 mV | ±1 mV |

On the schematic with the same sizes and no wiring, the delays at ss_cold are 1.06 ns and 1.84 ns (comparator note, section Results). The wiring still adds about 0.32 ns at 1.08 V, but the stages that drive it are now sized for it.

The third cut missed 1.5 ns by 0.23 ns. We looked for where the delay went on an intermediate state of that cut, with the lanes but before the track above the clock was emptied and the shields between Vi were removed (1.75 ns, `signoff sim signoff/comparator.toml comp_delay --corner ss_cold -j 1` at about 20:01 UTC). We removed the wiring capacitors of one net at a time from a copy of that deck and ran ngspice on it by hand, all extracted, at ss_cold and 1.08 V:

| Wiring removed | Delay | Wiring of that net |
|---|---|---|
| none | 1.75 ns | |
| `clkr` | 1.52 ns | 20.1 fF |
| `voutp` alone | 1.61 ns | 13.5 fF |
| `qb` | 1.65 ns | 7.3 fF |
| `decp` | 1.68 ns | 4.9 fF |
| `q` | 1.68 ns | 5.3 fF |
| `tail` | 1.71 ns | 15.5 fF |
| `clkrb` | 1.72 ns | 10.1 fF |
| `decn` | 1.72 ns | 7.3 fF |
| `dout` | 1.73 ns | 2.9 fF |

On a deck of 19:57 UTC (1.80 ns) the delay was 1.04 ns with all wiring capacitors removed, and unchanged with the drain and source areas (ad, as, pd, ps) removed. So the whole gap was wiring, against stages sized for device loads only. The clock was the largest single part, as it was driven by the shared shifter's 0.6 / 1.2 um output inverter. Its 17 fF come from two Metal3 tracks of about 27 and 15 um, the Metal4 riser between them and the gate risers of S0, S1, S2 and S3, which the lanes do not shorten. Layout changes alone did not close the gap. A separate Metal4 riser for the clock on each side gave 1.76 ns against 1.75 ns, lanes for `vddr` and an empty track between `voutp` and `voutn` gave under 0.01 ns, and S1 and S2 next to the axis in row B took the clock to 17.5 fF but Vout to 14.6 fF, with 1.77 ns. Closer or wider tracks did not help either (1.85 ns with a pitch of 0.5 um or 0.7 um in the second cut, against 1.84 ns). On the third cut's extracted netlist, a clock driver three times as wide gave 1.59 ns, and with the wider decision inverters, output latch and main latch 1.36 ns. The fourth cut draws those sizes, with the offset fixes of attempt 7, and the layout script needed only its device table and rows changed.

## Array

The sixteen cells are drawn as one block, `array`, by `layout/array.py`. The script draws one `bitcell` and stacks sixteen copies on a pitch of 5.04 um, and `make layout` writes `build/gds/array.gds`. The pitch is one unit: the 3.6 um MIM, 0.6 um of Metal5 around it on each side (MIM.c) and the 0.24 um that a wide plate needs beside another over a run above 1 um. The column is 80.64 um tall.

![One cell of the array](array_cell.png)

![Array](array_layout.png)

The pictures are written by `layout/plot.py`, with Metal4, Metal5, the MIM and TopMetal1 shown as well. The second picture shows the whole column of sixteen cells.

### Arrangement

Each cell holds its unit on CL and REF's stand-in side by side, CL's on the right of the column's axis and REF's mirrored on the left. The nine devices sit under the two units. The NMOS row (access devices, pull-downs, the gate's NMOS and N2) hangs up from the word line, and the three PMOS hang down from the `vddc` track in one N-well, with one substrate tie and one well tie in every cell, so every cell meets LU.b on its own. Between the two rows run Metal3 tracks for `vss`, the plate, `a`, `q`, `qb` and `vddc`. The word line and the row line `a` are Metal3 and enter from the left edge. The bit lines, `vddc` and two `vss` spines run the whole column on Metal4.

The kit's cap_cmim PCell draws each unit with its own TopMetal1 and Vmim. CL and REF run vertically on TopMetal1 over their column of units, 2.52 um wide, and the PCell's Vmim joins each unit's top plate to them. The bottom plate of CL's unit reaches the plate track through a stack of Via4 and Metal4, and that of REF's stand-in reaches `vss` the same way. The Metal5 plates lie between the lines and every lower wire, so `a`, `wl` and the bit lines see the plates and not the lines. A `vss` shield of 1.64 um on TopMetal1 runs along each long edge, one TopMetal1 space (1.64 um) outside the lines, and drops to the `vss` spines through TopVia1 in every cell. It keeps a neighbouring column's CL or REF off this column's lines when the macro tiles it.

| Port | Layer | Where |
|---|---|---|
| wl0 to wl15, a0 to a15 | Metal3 | left edge, one pair a row |
| bl, blb, vddc, vss | Metal4 | bottom edge, whole height |
| cl, ref | TopMetal1 | bottom edge, right and left of the axis |

The column is 9.84 um wide from plate edge to plate edge and 14.12 um with the shields, so the shields cost 4.28 um of width, 43 % of the bare column. The area is 1138.6 um² (LVS figure `array.area_um2`).

### Results

`signoff run signoff/array.toml -j 2` on the first cut ended in SIGNOFF PASS: no error in the kit's DRC deck, LVS matches uniquely, and `layout/rules.py` finds no LU.b or wide-metal error. The extracted wiring gives CL 17.98 fF and REF 18.05 fF, of which 4.57 fF lie between the two lines. CL has 7.94 fF to `vss` and 0.334 fF to each of its sixteen plates, which is TopMetal1 over the Metal5 border around each unit. REF has 12.58 fF to `vss`, because the border of each stand-in is on `vss`. The row lines `a` couple 0.024 fF to REF in all and nothing to CL.

The plate's own wiring is about 6.7 fF, mostly to `vss`, `q`, `a` and the next cell's plate. When row 0 rises, row 1's plate moves 5.9 mV at ss_cold in the 1.2 V mode.

The 0.334 fF from CL to each plate belongs to the unit, since it moves with the plate, so a cell's unit is 1.5 % larger than a MIM alone. Before the DAC was drawn its units were short by that amount, which took about a quarter of a step off the margin near count 15, so it carried the same 0.334 fF a unit as a wire estimate. The drawn DAC's units have the same border under the line (section DAC).

## DAC

The DAC is drawn by `layout/cap_dac.py` as a column that continues the array, on the same 5.04 um pitch and 14.12 um width, and its bottom edge abuts the array's top edge. Both scripts take the pitch, the lines and the shields from `layout/line_section.py`. CL, REF, the shields and the `vss` spines run on at the same x, so a DAC unit sees the same plate and top-plate wiring as a cell's unit. `make layout` writes `build/gds/cap_dac.gds`.

![DAC](cap_dac_layout.png)

![The drawn compute line, array below and DAC above](compute_line.png)

### Arrangement

Each unit row holds a CL unit right of the axis and its REF replica mirrored on the left, as a cell of the array does. From the edge at the array the rows carry bits 3, 3, 3, 3, 2, 2, 1, 0, the half unit, 1, 2, 2, 3, 3, 3, 3 and a dummy. Bit 3 takes both ends and bits 2 and 1 split about the middle, so the centroids of bits 3, 2 and 1 fall on the middle of the unit rows, with bit 0 and the half unit either side. The half unit is 3.6 x 1.765 um and its row is shorter by what it lacks, so that every plate faces its neighbours across the same 0.24 um. The dummy row at the far end holds one unit on each side with both plates on `vss`, and a TopMetal1 bar joins their top plates to the shields. At the array's end no dummy can be drawn, since CL and REF must cross that row, and the array's last cell is the neighbour there.

The plate drivers, their REF copies and the five shifters (`cells/dac_shifter.spice`) sit under the units in one slice a bit, from 7.0 to 77.0 um, each with an NMOS row, eleven Metal3 tracks, a PMOS row and its own substrate and well ties. Metal4 lines take each driver's output to its plates. Only bit 3's line lies under CL, and the others run under the plates outside the line or near the axis, so CL sees no plate line but through the gaps between plates.

| Port | Layer | Where |
|---|---|---|
| dac3 to dac0, dach | Metal3 | left edge |
| cl, ref | TopMetal1 | bottom edge, at the array's lines |
| vss | Metal4 | bottom edge, at the array's spines |
| vddr | Metal4 | its own line at x = 5.65 um |

The block is 14.12 x 83.845 um (15 rows of 5.04 um, the 3.205 um row of the half unit and the dummy row), 1183.9 um² by LVS. The array and the DAC together make the drawn compute line, 14.12 um wide and 164.5 um long, 2322.5 um².

### Results

`signoff run signoff/cap_dac.toml` on 2026-12-26 at about 07:45 UTC ended in SIGNOFF PASS: no error in the kit's DRC deck, LVS matches, and `layout/rules.py` finds no LU.b error over 30 N+ areas and 5 ties and no wide-metal error over 68 wide lines. Its row `bit_weights` holds the worst of |Q − w·Q0| over bits 3, 2, 1 and the half unit, in percent of bit 0's charge Q0, to 2 % (0.7 mV of the 1.2 V mode's 34 mV step) at ss_cold. It read 0.30 %. With a 3.6 x 1.8 um half unit it read 1.18 %, almost all of it the half unit, 2.35 % above half a unit, because the kit's MIM model adds a perimeter term that a half-area unit does not halve, and its plate border under the line adds the rest.

The extracted wiring couples CL to each bit's plate by 0.336 fF a unit (0.350 fF for bit 0, 0.290 fF for the half unit), against 0.334 fF for a cell's unit in the array. CL carries 17.78 fF of wiring in the DAC and REF 17.77 fF, with 4.45 fF between them. The model bench (model note) puts a cell's unit 0.085 % above the mean DAC unit at ss_cold. The DAC carries no wire estimate. The links from the DAC to the line switches and the comparator are drawn in the column's top cell (section Column), which DRC and LVS check with the array and the DAC joined.

### Gradient along the column

Extraction cannot show a process gradient, so it is estimated here. The centroid of the sixteen cell units sits 40.3 um above the array's bottom edge, and that of the DAC's units near 120 um, about 80 um apart. A linear gradient of 1 %/mm in the MIM's capacitance per area makes a cell's unit 0.08 % smaller than a DAC unit, which moves the threshold next to count k by k times that, 0.012 of a step at count 15, or 0.29 mV at 0.85 V. REF's stand-ins and replicas sit beside CL's units in every row, so a gradient moves both lines alike and leaves C_CL and C_REF balanced. Within the DAC the centroids of bits 3, 2 and 1 coincide, and bit 0 and the half unit sit half a row either side of them, which a 1 %/mm gradient turns into 0.0025 % of a unit.

## Row driver

The row driver of one row is drawn by `layout/row_driver.py`, 15.82 x 5.04 um, and the column steps it sixteen times at the cells' pitch, abutting the array's left edge. Its nine devices hang up from one row with seven Metal3 tracks above them. The column's word line crosses the cell on Metal3 at y = 0.27 um, so nothing on Metal3 or its vias lies below 0.625 um. The well spans the full height, so stepped rows continue it, and each row has its own substrate and well tie.

![Row driver](row_driver_layout.png)

| Port | Layer | Where |
|---|---|---|
| act | Metal3 | left edge, y = 1.805 um |
| a | Metal3 | right edge, y = 2.305 um, on the array's row line |
| vddr, vss, sleep | Metal4 | lines over the full height at x = -11.47, -3.19 and -1.39 um |

The wire estimate of 3 fF on `a` is gone from `cells/row_driver.spice`. `signoff/row_driver.toml` runs `benches/row_plate.sp`, in which the drawn driver lifts one cell's plate of the drawn array onto CL. The row `row_settle` (act at the driver's input to `a` within 1 % of VDDR, at most 2 ns at ss_cold) read 1.219 ns, and the driver is 79.73 um² by LVS (`signoff run signoff/row_driver.toml --only drc,lvs,spec`, 2026-12-26, about 15:12 UTC). The row `row_release` judges the fall to within 1 % of vss the same way, also at most 2 ns, and read 1.380 ns (`signoff sim signoff/row_driver.toml row_plate --corner ss_cold`, 2026-12-26, about 15:30 UTC). The fall was added as a row once the first drawn driver was found too slow there (section Problems met).

## Write driver

The write driver is drawn by `layout/write_driver.py` under the array, 14.12 x 15.58 um, 220.0 um² by LVS. Three rows hang below the array's bottom edge: the tri-state drivers, then the shifter of `wdata`, then that of `wen`. Each shifter repeats the row driver's shifter. Each stacked pair is two PCells, the inner one mirrored, sharing one drain contact. The kit's PCell contacts both ends of a device, so the shared diffusion is 0.38 um long and contacted, where the schematic assumes 0.18 um without a contact, and the extracted netlist carries the drawn junctions.

![Write driver](write_driver_layout.png)

| Port | Layer | Where |
|---|---|---|
| bl, blb | Metal4 | top edge, at the array's bit lines (x = -4.55 and 1.23 um) |
| vss | Metal4 | x = ±6.24 um, full height, under the array's spines |
| vddr | Metal3 | right edge, y = -1.495 um |
| wdata, wen | Metal3 | left edge, y = -8.735 and -13.775 um |

No Metal4 or Via3 comes within 0.6 um of x = -1.4 um, where the column's `vddc` line passes down through the block. `signoff/write_driver.toml` runs `benches/write_far.sp`, which writes a 1 and then a 0 into row 15 of the drawn array, the cell farthest from the driver, through 20 ns word-line pulses with VDDR and VDDC at 0.85 V. The row `far_write` read 0 errors at sf_cold, with the far cell's q − qb at 0.85 V, the full supply, as its word line starts to close (`signoff run signoff/write_driver.toml`, 2026-12-26, about 14:20 UTC). The bit lines run on neighbouring Metal3 tracks in the driver row and couple by 1.27 fF.

## Power header

The header is drawn by `layout/power_header.py` right of the DAC, mirrored so that its rails face the strip across a 2 um channel, 22.3 x 79.2 um, 1766 um² by LVS. The header PMOS is five 6 x 0.35 um fingers beside its level shifter in one row of slots at the bottom, and the four 18 x 18 um decoupling units stand above them. Their bottom plates take `vss` from its line through Via4. Their top plates meet on a TopMetal1 strap, which drops to a second `vddr` line on the far side. The shifter's input inverter sits on VDDL, so its PMOS has a well of its own at the far end with its tie, and the slot next to it stays empty to keep the two wells 2.1 um apart (NW.b1 asks for 1.8 um between wells on different nets). The VDDC well's tie moved to the other end, next to the strip.

![Power header](power_header_layout.png)

| Port | Layer | Where, from the header's right edge |
|---|---|---|
| vddr | Metal4 | line 1 um wide at 0.5 um, full height |
| vddc | Metal4 | line 1 um wide at 8 um, full height |
| vddl | Metal4 | line 1 um wide at 11 um, full height |
| vss | Metal4 | line 1 um wide at 14 um, full height |
| sleep, pd | Metal4 | legs 0.4 um wide at 2 and 17 um, from the bottom edge |

`signoff/power_header.toml` runs `benches/header_wake.sp` with the drawn row drivers, write driver and DAC as the VDDR load. The row `header_settle` (VDDR within 1 % after `pd` falls, at most 10 ns at ss_cold) read 7.25 ns in the CI run on commit 4bbcab3, against 7.27 ns before the shifter took the complement of `pd` on VDDL. In sleep the drawn header leaks about ten times what its schematic did, 5.4 to 5.6 nA through the channel at ff, 70 C, 1.32 V against 0.43 to 0.57 nA (crossings note). The kit's model gives a single 30 um device far less subthreshold current per width than any narrower one. At ff, 70 C, 1.32 V a plain ngspice deck on the kit's models read 0.57 nA for one 30 / 0.35 um device, 1.61 nA at 20 um, 2.17 nA at 18 um, and 5.08 to 6.06 nA for 30 um split into two to ten fingers, so the schematic's figure rested on that one width. The drawn fingers keep their 6 um, since any split gives about the same leakage.

## Column

The column's top cell is `layout/column.py`. It places the drawn leaves from one table, abutted where their edges were made to meet, and draws a list of straight wires for the rest. `make layout` writes `build/gds/column.gds`, and Magic's `lef write` (`layout/column_lef.tcl`) writes `build/lef/column.lef` from it, with every top-level label a pin and the rest obstruction.

![The column](column_layout.png)

The strip is, from the bottom, the write driver, the array, the DAC, a band of Metal5 buses 8 um tall, the line switches (mirrored, so that their CL half lies under CL) and the comparator. The row drivers stand at the array's left edge, one a row, and the header right of the DAC. CL and REF leave the DAC on TopMetal2 over its dummy row, drop onto the switches' tracks and go on up on Metal4 to the comparator's inputs, as one pair mirrored about the strip's axis. The buses carry `vss`, `vddr`, `vddc`, `vmid`, `pd` and `vddl` across the strip, and Metal4 drops join them to the tracks of the switches and the comparator and to the lines of the row drivers and the header. `vddr` reaches the write driver down the header's line, and the DAC's `vddr` bar on two Metal3 tracks. Three Metal3 rails under the write driver join `vddc`, `sleep` and `vss` of the periphery to the strip.

| Port | Layer | Edge |
|---|---|---|
| act0 to act15, wl0 to wl15, dac3 to dac0, dach | Metal3 | left |
| wdata, wen, vddc, vss | Metal4 | bottom |
| rst, cclk, pd, dout, vmid, vddl | Metal4 | top |

The column is 64.3 x 252.97 um in its LEF, 16266 um² by LVS. `signoff/column_layout.toml` runs DRC, LVS, extraction and the `lef` check on it, and one short bench, `benches/column_power_up.sp`, which wakes the column from sleep with the reset closed: VDDR within 1 % 7.40 ns after `pd` falls at ss_cold (row `vddr_settle_drawn`, at most 10 ns), and CL − REF under 0.001 mV at the end of the reset at every corner (CI run on commit 4bbcab3). DRC, LVS and the `lef` check pass there. `signoff/column.toml` lists the column with its layout, so every whole-column bench simulates the one extracted netlist of the whole column.

## Rule script

The kit's DRC deck as signoff runs it leaves out LU.b and the wide-metal spacing rules, so `layout/rules.py` measures both on a GDS:

    python3 layout/rules.py build/gds/line_switches.gds [TOP]
    python3 layout/rules.py --blocks build/gds/array.gds:array build/gds/cap_dac.gds:cap_dac ...

It prints its figures as `name = number` and exits non-zero when a file is missing or unreadable, or when a top cell is absent or not unique. With `--blocks` it prints every block's figures under its top cell's name and the sums `lu_b_errors` and `wide_space_errors`. `make layout-rules` runs it on every drawn block and fails on any non-zero error count.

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

The rows `latchup_ties` and `wide_metal_space` sit in `signoff/column.toml`, whose command bench `layout_rules` runs the script with `--blocks` on the array, the DAC, the line switches and the comparator, with no corners. In `signoff/line_switches.toml` signoff refused it, because a command bench of an analog configuration must name a cell and read `$SIGNOFF_NETLIST`, which a geometric check has no use for.

## Planted faults

`tests/faults/riser_via.patch` leaves out the lower Via2 of every riser between the shifter's two wiring channels, the slip of a designer who draws a via at one end of a jumper only. `signoff/line_switches.toml` lists it, and LVS must fail on the copy that it builds.

`tests/faults/array_plate_gap.patch` sets the space between the Metal5 plates to the plain 0.21 um minimum instead of 0.24 um in `layout/line_section.py`, the cross-section that the array and the DAC share. The kit's deck as signoff runs it does not see this, but the plates are wider than 0.39 um over a run of several microns. `signoff/column.toml` lists it against the row `wide_metal_space`. On a patched copy the script found 46 places on the array's Metal5 and 49 on the DAC's (2026-12-26, about 09:40 UTC); before the cross-section was shared, the array alone gave the same 46.

`tests/faults/dac_half_full.patch` draws and netlists the DAC's half unit at a full unit, on CL and on REF. LVS matches, since both views agree, and `signoff/cap_dac.toml` lists it against its row `bit_weights`, which read 49.9 % of a step on a patched copy (2026-12-26, about 09:40 UTC). It replaced a plate-gap fault of the DAC's own, which became the array's fault once both blocks took their plate space from `layout/line_section.py`.

`tests/faults/row_clamp_gate.patch` gates the row driver's sleep clamp by the activation instead of by `sleep`, in the netlist and in the layout script together, so LVS still matches. `signoff/row_driver.toml` lists it against `row_settle`, which read 9.83 ns against 2 ns on the patched copy in the CI run on commit 4bbcab3, since the clamp fights the output whenever the row is active. `tests/faults/write_driver_polarity.patch` gates both stacks of the write driver by the true data in both views, and `signoff/write_driver.toml` catches it by `far_write` with both writes wrong. `tests/faults/header_fingers.patch` draws and netlists the header with two 6 um fingers instead of five, as if it were sized at the typical corner, and `signoff/power_header.toml` catches it by `header_settle`, 13.89 ns against 10 ns (both in that CI run). The first two faults patched only the schematics while the drivers were undrawn.

## Problems met

| Problem | Cause | Fix |
|---|---|---|
| DRC M1.d on six source and drain pads of the shifter | a 0.29 um pad on a 0.3 um device has 0.087 um² of Metal1 | the pads reach 40 nm past the strip end |
| DRC V2.a on the `rst` track | the gate stubs of the input PMOS and of the REF NMOS land 175 nm apart, so their vias merged | a stub that close shares its neighbour's via through a Metal2 bridge |
| LVS refused the schematic | the wire estimate `cvmid` is an ideal capacitor | removed from `cells/line_switches.spice`, since extraction now gives the wiring |
| The rule script missed two wide lines side by side | a region separation check between the metal and its own wide part skips overlapping polygons | the check runs on edges, and a test keeps that case |
| Write driver: LVS left the driver's gates and the PMOS sources open, and DRC found small Metal2 areas and short Via2 endcaps | each Metal2 stub was drawn upwards only, so a stub to a track below its pin stopped short | each stub spans from the lower to the higher of pin and track |
| Write driver: M2.d on the shared pins of the stacked pairs and on the driver's substrate tie | a shared pin takes no stub, and its pad alone is under the least Metal2 area; the tie's stub to its track was 105 nm long | 230 nm more Metal2 on the shared pads, and the tie 500 nm lower |
| Write driver: the block reached 240 nm past its right edge | the last shifter riser reaches 525 nm past its device's active area, which the first placement did not count | the shifters moved 240 nm to the left |
| Row driver: in the extracted column at ss_cold the smallest margin of the 1.2 V mode fell from 13.96 mV, with the row drivers and every other block extracted under the schematic top cell, to 6.45 mV with the whole column extracted, and CL − REF stood 5 to 9 mV low in every decision of a conversion | the reset at the start of each conversion began from a bump of CL 0.3 V high that lasted about 1 ns, since the DAC's plates rose before the rows' plates fell. The drawn driver's fall took 2.18 ns against 1.17 ns on its schematic, from about 6 fF of wiring on each latch node and the gates of an output nothing used, and the column's word lines, which cross each driver on Metal3, added about 1.5 fF more | the driver's own shifter without the unused output, 1.2 um input PMOS, 0.6 um loads and a 1.2 um pull-down on `a`: the fall takes 1.38 ns, and the smallest margin at ss_cold came back to 11.42 mV (`signoff sim signoff/column.toml column_1v2 --corner ss_cold`, 2026-12-26, 15:15 to 15:24 UTC) |
| Row driver: DRC M2.d and LVS open on the input PMOS once it was 1.2 um wide | its pins then lay above the `inb` track, and the script drew every Metal2 stub from the pin upwards | each stub spans from the lower to the higher of pin and track |
| Column: Metal4 space of 155 nm between the `wen` drop and the row drivers' `sleep` line under the write driver | the drop was placed for a 290 nm line beside it, and the `sleep` line is 500 nm wide | the drops of `wdata` and `wen` moved to x = -7.27 and -7.80 um |
| The layout script reported no error and wrote no GDS | `klayout -zz` ends with exit code 0 and no message on `SystemExit` | the script raises `RuntimeError` |
| The first comparator cut decided a 5 mV input the wrong way at ss_cold, and two of three offset searches found no value | each member of a pair had a different neighbour track, so Vout saw 6.5 fF to `mtail` on one side and 2.4 fF on the other | every pair between two grounded tracks, stubs of both nets to the far track |
| Offset of -0.6 to -1.7 mV at VDDR = vdd on the second cut | in the order A B B A the mirror maps M1p onto itself, so `vip` and `vin` had different pins, and their capacitance to the inputs differed by 0.28 fF and to the tail by 0.44 fF | the pair in quarters, B A A B A B B A, which the mirror maps onto each other |
| Delay 2.73 ns at ss_cold, 1.08 V against 1.5 ns | 20 to 33 fF of wiring on Vi, Vout and Vaux in a 60 um wide core | the compact cut, with short channels around the input pair and 0.2 um wires: 1.84 ns. The third cut, with Metal1 lanes and room around the clock: 1.73 ns. The fourth cut, with a clock driver and output stages sized for the wiring: 1.38 ns |
| DRC M2.b in the compact cut, twice | two stubs of one net 400 to 470 nm apart (`voutn` to the gates of M2p and M23p) leave a notch or a gap below 0.21 um | the script fills Metal2 between close stubs of one net |
| DRC M3.d in the compact cut | a Metal3 piece of `clkshb` between two stacked devices was 0.53 um long, 0.106 um² | short pieces grow to 0.8 um |
| LVS mismatch of M1, S0 and M13 in the middle of the work | `cells/comparator.spice` moved to a 20 / 0.8 um pair, a 1.5 um S0 and a 5 um M13 | the sizes table at the top of the script follows the netlist |
| Offset -16.1 mV at ss_cold, VDDR 0.85 V, in the compact cut | a -16 mV input is decided the wrong way. It was 0.11 mV without the wiring of either the clock nets or the pair nets, and unchanged without the couplings that differ between p and n | a race made visible by the wiring delay. It is -0.11 mV in the third cut, with less wiring |
| LVS found `tail` and `clkrb` open in the third cut | the lanes took every pin of a net in one row for a whole-row lane with no stub, counting only the pins in C2, while the tail also reaches C1 and `clkrb` a track of the outer groups | a net goes without a track only when all its pins anywhere lie in the row |
| LVS found the gates of S1 open while lanes were tried for the clock near row B | the lane lay further from the row than the track the kept stub ends on | the kept pin also runs on Metal2 down to its lane |
| Smallest margin 6.78 mV at sf_cold in the 0.9 V mode with the array extracted, against the own row's 10 mV | TopMetal1 over each unit's Metal5 border adds 0.334 fF from CL to the cell's own plate, so a cell's unit was 1.5 % larger than the DAC's undrawn one, and count 15 sat a quarter step nearer its threshold | the DAC carries the same 0.334 fF a unit as a wire estimate until it is drawn: 11.17 mV (`signoff sim ... column_0v9 --corner sf_cold`, finished 2026-12-26 at about 05:10 UTC) |
| The wake bench stopped with an `.ic` syntax error on the extracted array | signoff renames a drawn block's inner nets (`xcell0.q` to `xcell0_q`) one level deep only, and ngspice refuses an `.ic` on a node that does not exist below `xcol.xarray` | the wake bench names the stores as the extracted array does, and the model bench renames them itself when the netlist holds the drawn array |
| A first cut of the DAC drawn on the array's pitch, with its units, drivers and shifters in one column that abutted the array, gave 3 to 4 count errors at ss_cold in the 1.2 V mode once extracted into the column (smallest margin 0.64 mV), though it passed DRC and LVS on its own and its bit weights were within 0.02 % | each bit's release is the shared level shifter's slow edge, a weak 0.3 / 0.25 um load pulling up a latch node that carried 7.8 fF of channel wiring, and the plate drivers had been sized for unit caps without wiring (a plate carries 15 to 41 fF of its own). In the column the plates were still 30 to 90 mV short of VDDR 1.8 ns after their bit. Twice the VDDR decoupling still left 3 errors | the DAC's own `dac_shifter`, whose cross-coupled loads sit under series PMOS gated by the input, so no pull-down fights them and they are as strong as the pull-downs, and plate drivers sized for the drawn load: each bit settles within 0.2 % 0.9 to 1.0 ns after its edge at ss_cold on the extracted DAC, against 1.8 to 2.0 ns (`signoff sim` of a scratch deck, 2026-12-26, about 07:25 UTC) |
| DRC offgrid on Metal3 in the redrawn DAC, four places | a short track grows to 0.6 um about its middle, and the middle of an odd sum of edges fell between two 5 nm grid points | the middle is rounded down to the grid |
| DRC offgrid on Metal4 and Via4 once the half unit was 1.765 um long | each plate's via sat at half the unit's height, 882.5 nm | the via's offset is rounded down to the grid |
| With the DAC drawn and its plates settling in time, the smallest margin at ss_cold in the 1.2 V mode was 10.76 mV, against the own row's 11 mV | the 3.6 x 1.8 um half unit held 0.509 of a unit, and the lines were still 2 to 3.6 mV apart when the reset opened: the reset's 7.5 ns at ss_cold is about four time constants of the switches on the 776 fF line, and the drawn DAC's fast release at the start of the reset leaves a larger tail than the undrawn one did. The runs with the schematic DAC had the same residual, 1.7 to 3.0 mV | a 1.765 um half unit: 11.04 mV. Switches of 8 um (NMOS and PMOS) then gave 13.16 mV, but the NMOS's channel charge left CL 1 to 2.5 mV above REF at 0.8 V, ff_hot, where the smallest margin fell from 10.07 to 7.55 mV. Trials with one device at a time showed that the NMOS does both (8 um NMOS: 13.18 and 7.41 mV; 8 um PMOS: 11.50 and 10.02 mV). Kept: the NMOS at 4 um and the PMOS at 12 um, 11.80 and 9.97 mV; 16 um gave no more (`signoff sim ... column_1v2 --corner ss_cold` and `column_0v9 --corner ff_hot --at vdd_low=0.8 --at conv_period=5e-7`, 2026-12-26, 07:45 to 08:30 UTC) |
