# SAR logic

The SAR logic (`rtl/sar_logic.sv`) runs the column from the 1.2 V logic rail. It registers the activations at the start of a conversion, releases the line reset, drives the rows, steps the DAC to full scale and takes five comparator decisions. The first decision separates a count of 16, and the other four are a binary search whose DAC code is the trial count minus one, because the half unit is always engaged. Between conversions it writes weights one row at a time and puts the read-out rail to sleep. It is placed and routed on sg13g2_stdcell by the stock OpenROAD flow (section Place and route).

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk, rst_n | in | SAR clock (200 MHz in the 1.2 V mode, 40 MHz in the 0.9 V mode), asynchronous reset |
| start, act_in[15:0] | in | start of a conversion, activations taken with it |
| wr, wr_row[3:0], wr_data | in | weight write request |
| pd_req | in | power-down request, held for as long as the column sleeps |
| dout | in | comparator decision, 1 when CL is above REF |
| act[15:0], wl[15:0], wdata, wen | out | row lines and word lines, bit-line data and enable |
| dac[3:0], dac_half, rst_cl, comp_clk, pd | out | column controls |
| count[4:0], valid | out | result, valid for one cycle |
| busy, ready, refused | out | status; `refused` is set by a request that was not taken and cleared by the next one taken |

## Timing

A conversion takes eight cycles. The line reset falls on the rising edge that starts the second cycle. Everything else that reaches the column changes on falling edges, so the column has half a cycle to settle before each comparator clock, and the decision is captured on the falling edge after it.

| Cycle | Falling edge |
|---|---|
| 1 | rows driven with the registered activations |
| 2 | DAC to 15 with the half unit, comparator clock enabled |
| 3 | decision 1: 16 or DAC to 7 |
| 4 to 6 | decisions 2 to 4, DAC to the next trial minus one |
| 7 | decision 5, count and valid, DAC and rows released, line reset |

In the 0.9 V mode the SAR clock runs at 40 MHz, so the eight cycles make the 200 ns conversion with no idle cycle, and the comparator has a 12.5 ns high half. An earlier plan ran 50 MHz with two idle cycles in reset, which cost the simulations two clocked cycles a conversion for nothing.

A write takes three cycles. The bit lines are driven from the first falling edge, the word line is high from the second to the third, and the bit lines are held until the next falling edge, which already belongs to the next request. The first cut took four cycles a write, with a spare cycle after the bit lines were released.

The decision has half a cycle from the comparator clock to the falling edge that captures it, and the comparator takes up to 1.5 ns of it at 200 MHz. So the logic never computes with `dout`. The next state of every register that takes a decision (`dac`, `result`, `count`, `sixteen`, `compare`) is worked out for both values of `dout` from registers alone, which have a whole cycle, and `dout` only selects between the two. In synthesis the select is one sg13g2_mux2_1 a bit, instantiated by name, because a plain conditional let synthesis fold `dout` back into the search arithmetic and the register enables. For example, in cycle 4 with a result of 1000 and a trial of 0100, the two candidate codes are 1101 (dout high, the next trial 1110 minus one) and 1001 (dout low, 1010 minus one), ready long before the decision arrives.

A count of 16 stops the comparator clock for the rest of the conversion. The comparator clock is `clk` gated by an enable that changes only while `clk` is low, so it carries no glitch. In synthesis the gate is a named sg13g2_and2_2 (`comp_clk_gate`), where the constraints start the comparator clock. After `pd_req` falls, the logic waits `WAKE_CYCLES` (4) cycles before it takes a start. A start or write during sleep, the wake wait, or a write is refused.

## Tests

`make test` runs the Icarus testbench `tests/logic/sar_logic_tb.sv`, which drives the logic around the real-number model of the column (`model/column_model.sv`, model note) with the protocol checks of `tests/logic/column_protocol.sv`, through every count, the masking cases, refusals, writes and sleep, and the reset test `tests/logic/sar_reset_tb.sv`, which checks that no output is unknown after reset. In the SPICE benches the same module runs in Icarus through d_cosim. The bench-side sequencer `benches/cosim/column_seq.sv` plays each testbench's program and counts the errors, and `benches/cosim/logic_io.inc` holds the bridges and the sg13g2_buf_2 in front of every column input.

## Place and route

`make sar-flow` runs `flow/sar_flow.py`, which takes the RTL through the stock OpenROAD-flow-scripts flow on the ihp-sg13g2 platform (`flow/config.mk`) from synthesis to the final report, in `build/flow`. It then times the routed layout (`6_final.odb` with the flow's OpenRCX parasitics) in one OpenROAD session per Liberty corner (`flow/sta.tcl`), and prints the worst setup and hold slack over both corners and the violations left after detailed routing. It exits non-zero when a flow step or a timing session fails, and a figure it cannot read fails the script instead of printing a number. The run folder is emptied first, so no stage comes from an older run. The flow runs on two cores.

The block is 150 by 150 um with a 110 by 110 um core. In the run below it held 90 registers, 252 multi-input logic cells, 22 inverters, 29 clock buffers, 62 clock inverters (one for each falling-edge register) and 122 port and repair buffers.

| Setting | Value | Why |
|---|---|---|
| CORNERS | slow (1.08 V, 125 C), fast (1.32 V, -40 C) | the flow repairs both corners, not only one |
| derate | 5 % early and late, cells and nets | in the SDC |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, `flow/post_cts.tcl` | the SDC is read again once the tree is built, so the port budgets follow the tree, and repair runs after that |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 50 um | the Liberty fanout limit of 8 holds on the tree too |
| MAKE_TRACKS, FASTROUTE_TCL | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3 | the platform's tracks miss the cell grid |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns | |
| OR_SEED | 1 | |

### Constraints

`flow/sar_logic.sdc` times the 1.2 V mode, with a 5 ns SAR clock. The 0.9 V mode runs the same logic rail at 40 MHz, where the comparator's 4 ns limit leaves far more of the 12.5 ns half cycle, so it is not timed on its own. The comparator clock is a generated clock on the gate's output (`-combinational`, so its latency is never traced through the enable register) and is forwarded to the `comp_clk` port. The column's ports are timed against it, the system's ports against the registers' mean clock arrival (`at_mean_arrival` of the signoff SDC helpers).

| Ports | Clock | Max (ns) | Min (ns) | Where the number comes from |
|---|---|---|---|---|
| dout (input) | comp_clk | 1.65 | 0 | the comparator's 1.5 ns at the slow corner (row `comp_delay_1v08`), plus 0.15 ns for the sg13g2_buf_2 between the `comp_clk` port and the comparator (slow Liberty, 20 fF) |
| act, wl, wdata, wen, dac, dac_half, rst_cl, pd (outputs) | comp_clk | 1.8 | -1.5 | settled 1.8 ns before the next comparator clock, half a period after the falling edge that launched them, and held until the comparator has decided |
| start, act_in, pd_req, wr, wr_row, wr_data, rst_n (inputs) | clk | 2.5 | 2.5 | driven on the falling edge, as in the testbench and `benches/cosim/column_seq.sv` |
| count, valid (outputs) | clk | 0 | 0 | read on the next rising edge |
| busy, ready, refused (outputs) | clk | 2.5 | 0 | read on the next falling edge |

Every input but `dout` is driven by a sg13g2_buf_2 and every output loads one (2.5 fF), as in `benches/cosim/logic_io.inc`. `dout` has a 0.1 ns edge, about that of a sg13g2_nor2_1 into one gate at the slow corner, which is what the comparator's output NOR is. The exceptions are commented in the SDC: `rst_cl` is checked at the second comparator clock and not for hold, because it moves two cycles before the first comparator clock of a conversion and three and a half after the last. Recovery of `rst_n` at the falling-edge registers is checked at the next falling edge, and removal is not checked, because each of them has its reset value as its next state at the edge where reset is released.

The whole-column benches use the same budget. The routed logic launches the column lines through a register and an output buffer, 0.4 to 0.5 ns at the slow corner, while the comparator clock passes only the gate and its buffer. So the harness of the benches (`benches/cosim/logic_io.inc`) passes `act`, `wl`, `wdata`, `wen`, `dac`, `dac_half` and `rst_cl` through XSPICE digital buffers of 0.7 ns on their way to the bridges, and `cclk` straight through, which leaves the column the 1.8 ns of the SDC to settle. `pd` is not delayed in the benches, because it bears on no decision. On the input side the benches are the stricter of the two, because their bridge reads `dout` at 70 % of the rail where the timing reads 50 %, and `benches/margin.py` prints the latest `dout` edge after the comparator clock (`dout_delay_max_ns`), to be read against the 1.65 ns of the SDC.

### Results

From `signoff sim build/flow/column.toml sar_flow -j 1 --out build/flow/signoff`, started 2026-12-25 23:18 UTC, on the working tree of that time. The run took 1 min 21 s of wall time and 101 s of CPU time (92.7 s user, 8.7 s system).

| Figure | Slow corner | Fast corner | Printed |
|---|---|---|---|
| setup slack (ns) | 0.124 | 0.451 | setup_slack_ns = 0.1237 |
| hold slack (ns) | 0.373 | 0.155 | hold_slack_ns = 0.1546 |
| violations after detailed routing | | | route_violations = 0 |

At the slow corner the worst setup path is the decision itself: 0.575 ns from `clk` through the tree, the gate and its buffer to the `comp_clk` port, 1.65 ns outside, 0.28 ns through the input buffer and one repeater, 0.25 ns through the select mux and 0.19 ns of setup, against a falling edge that reaches the register 0.57 ns late. The DAC outputs come next at 0.125 ns, with the column's lines settled 1.93 ns before the comparator clock.

The flow's own final report (`6_finish.rpt`) reads a setup slack of -0.18 ns on the `dac` outputs. It times both corners in one session, where the comparator clock's latency is taken from the fast corner against data from the slow one. The per-corner sessions are the figures. This also misled repair after the tree, which reports setup violations it could not repair.

After the flow, `flow/sar_flow.py` runs both logic benches on the routed netlist (`6_final.v`) with the kit's cell models in Icarus, without delays, through `make sar-flow-gls`, and prints their summed failures and unknown outputs as `routed_failures` and `routed_unknown_outputs`. The rows `logic_routed_bench` and `logic_routed_reset` hold both at 0, so the two forms of the RTL under `ifdef SYNTHESIS` (kit muxes and the clock gate for synthesis, plain expressions for simulation) are checked against each other on every landing. A run of the script on 2026-12-26 at about 06:08 UTC gave 0 and 0, with the slacks above unchanged, in 1 min 28 s of wall time.

### What the flow does not check

- LVS of the routed logic: `make lvs` of the flow fails as installed, so it is not run.
- DRC: the script does not run the flow's KLayout DRC. Only the router's own violations are counted.
- Antennas: the router's `check_antennas` found no violation, which is the flow's estimate, not a rule deck.
- IR drop: the flow's estimate at the slow corner is 1.9 mV on VDD and 2.7 mV on VSS with its own activity guess. It is not judged.
- The parasitics are one OpenRCX set for both Liberty corners, with no coupling. The slow Liberty corner is 125 C, and no 0 C view exists. The typical corner is not timed.
- Power and signal integrity of the column's ports beyond the budgets above.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Double clock edges into the logic in the first co-simulation | the analog-to-digital bridge passes X for inputs between its thresholds, and the slow comparator and clock edges crossed that band more than once | the sequencer holds its last value while the input is between the thresholds, as a Schmitt trigger would |
| Every column input about 1 ns late | d_cosim puts a default output delay of 1 ns on every output | `delay=10p` on every d_cosim model line |
| A slow comparator went unnoticed in the first runs | the SR latch held the previous decision, so a decision that came too late still read as a valid level | the decisions and `dout` are saved in the whole-column benches, and `benches/margin.py` reports the latest `dout` edge against the capture edge |
| Unknown outputs at the start of a co-simulation | reset was asserted at time zero, and a variable that starts at 0 gives the flops no edge to see | reset is asserted 1 ps after time zero |
| The reset test misread unknown outputs | `$isunknown` on a concatenation of outputs misreads in Icarus 13 | the outputs are reduced with `^` and compared with `1'bx` |
| The decision loop missed the half cycle at the slow Liberty corner | `dout` passed the 3 to 5 gate levels of the search step (`decided`, then the next trial minus one) after the comparator's 1.5 ns | both outcomes are computed from registers and `dout` selects through one kit mux. A first run with the select written as a plain conditional read -0.28 ns on `dout`, because synthesis folded it into the register enables, and the kit muxes give 0.124 ns |
| ngspice read two nets as one | SPICE node names of the harness clashed with internal names of the sequencer | the sequencer's nets are prefixed `seqd_` and `seqa_` |
