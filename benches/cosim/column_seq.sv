// Bench-side sequencer of the whole-column runs, one program per build
`timescale 1ns/1ps

module column_seq (
    input  wire        clk,
    input  wire        dout,
    output wire [15:0] act,
    output wire [15:0] wl,
    output wire        wdata,
    output wire        wen,
    output wire [3:0]  dac,
    output wire        dac_half,
    output wire        rst_cl,
    output wire        comp_clk,
    output wire        pd,
    output logic       mark
);

`ifdef PROGRAM_column_0v9
    localparam int GAP = 2;
`else
    localparam int GAP = 0;
`endif

    localparam int WAKE_CYCLES = 4;

    // The input bridges report X between their thresholds, and a 0-to-X step would be
    // a second rising edge, so each input holds its last level until it is 0 or 1 again.
    logic clk_level  = 1'b0;
    logic dout_level = 1'b0;

    // dout is also read again at every clock event, because a level that the bridge
    // already held at time zero reaches Icarus with no event and would be missed.
    always @(clk) begin
        if (dout === 1'b1)
            dout_level = 1'b1;
        else if (dout === 1'b0)
            dout_level = 1'b0;
        if (clk === 1'b1)
            clk_level = 1'b1;
        else if (clk === 1'b0)
            clk_level = 1'b0;
    end

    always @(dout) begin
        if (dout === 1'b1)
            dout_level = 1'b1;
        else if (dout === 1'b0)
            dout_level = 1'b0;
    end

    logic        rst_n;
    logic        start   = 1'b0;
    logic [15:0] act_in  = '0;
    logic        pd_req  = 1'b0;
    logic        wr      = 1'b0;
    logic [3:0]  wr_row  = '0;
    logic        wr_data = 1'b0;

    wire  [4:0]  count;
    wire         valid, busy, ready, refused;

    sar_logic #(.WAKE_CYCLES(WAKE_CYCLES)) logic_core (
        .clk(clk_level), .rst_n, .start, .act_in, .pd_req, .wr, .wr_row, .wr_data,
        .dout(dout_level), .act, .wl, .wdata, .wen, .dac, .dac_half, .rst_cl, .comp_clk,
        .pd, .count, .valid, .busy, .ready, .refused
    );

    initial mark = 1'b0;

    // Bookkeeping
    logic [15:0] weights = '0;
    integer      expected [$];
    integer      conversions  = 0;
    integer      count_errors = 0;
    integer      flag_errors  = 0;

    function automatic integer popcount(input logic [15:0] bits);
        integer n;
        n = 0;
        for (int i = 0; i < 16; i++)
            n += bits[i];
        return n;
    endfunction

    // Count check at the rising edge after each valid. Simulator progress text can share
    // a line with these messages, so the figures at the end follow an empty line.
    always @(posedge clk_level) begin
        if (valid) begin
            if (expected.size() == 0) begin
                count_errors++;
                $display("unexpected count %0d at %0.3f ns", count, $realtime);
            end else begin
                integer want;
                want = expected.pop_front();
                conversions++;
                if (count !== want[4:0])
                    count_errors++;
                $display("conv %0d expected %0d got %0d%s", conversions, want, count,
                         count === want[4:0] ? "" : " WRONG");
            end
        end
    end

    // Requests change on the falling edge and are taken on the next rising edge.
    task automatic convert(input logic [15:0] acts);
        if (!ready) begin
            flag_errors++;
            $display("not ready for a conversion at %0.3f ns", $realtime);
        end
        start  = 1'b1;
        act_in = acts;
        expected.push_back(popcount(weights & acts));
        @(negedge clk_level) start = 1'b0;
        repeat (7 + GAP) @(negedge clk_level);
    endtask

    // The activations change twice after the start is taken, so act must ignore them.
    task automatic convert_changing(input logic [15:0] acts);
        start  = 1'b1;
        act_in = acts;
        expected.push_back(popcount(weights & acts));
        @(negedge clk_level);
        start  = 1'b0;
        act_in = ~acts;
        @(negedge clk_level) act_in = 16'hFFFF;
        repeat (6 + GAP) @(negedge clk_level);
    endtask

    task automatic write(input integer row, input logic value);
        if (!ready) begin
            flag_errors++;
            $display("not ready for a write at %0.3f ns", $realtime);
        end
        wr      = 1'b1;
        wr_row  = row[3:0];
        wr_data = value;
        weights[row] = value;
        @(negedge clk_level) wr = 1'b0;
        repeat (3) @(negedge clk_level);
    endtask

    task automatic write_all(input logic [15:0] pattern);
        for (int i = 0; i < 16; i++)
            write(i, pattern[i]);
    endtask

    task automatic expect_refused(input string what);
        if (refused === 1'b1) begin
            $display("refused %s", what);
        end else begin
            flag_errors++;
            $display("not refused %s", what);
        end
    endtask

    // The reset is asserted just after time zero, since a variable that starts at 0
    // gives the flops no edge to see.
    task automatic power_on();
        #0.001 rst_n = 1'b0;
        repeat (3) @(negedge clk_level);
        rst_n = 1'b1;
        for (int i = 0; i < WAKE_CYCLES + 2 && !ready; i++)
            @(negedge clk_level);
    endtask

    // Waits for the count that is due, bounded in cycles
    task automatic drain();
        for (int i = 0; i < 12 && expected.size() != 0; i++)
            @(negedge clk_level);
        while (expected.size() != 0) begin
            count_errors++;
            $display("missing count, expected %0d", expected.pop_front());
        end
    endtask

    // Rows in a scattered order
    localparam logic [63:0] ORDER = 64'h4D82_B6F1_A73E_90C5;

    function automatic logic [3:0] row_at(input integer i);
        return ORDER[4 * i +: 4];
    endfunction

    function automatic logic [15:0] scattered(input integer ones);
        logic [15:0] bits;
        bits = '0;
        for (int i = 0; i < ones; i++)
            bits[row_at(i)] = 1'b1;
        return bits;
    endfunction

`ifdef PROGRAM_column_energy

    initial begin : program_energy
        power_on();
        write_all(16'hFFFF);
        convert(16'hFFFF);

        // The window opens at the edge that takes the first start.
        start  = 1'b1;
        act_in = 16'hFFFF;
        expected.push_back(16);
        @(posedge clk_level) mark <= 1'b1;
        @(negedge clk_level) start = 1'b0;
        repeat (7) @(negedge clk_level);
        repeat (9) convert(16'hFFFF);
        @(posedge clk_level) mark <= 1'b0;
        drain();
        $display("");
        $display("count_errors = %0d", count_errors);
        $display("flag_errors = %0d", flag_errors);
    end

`elsif PROGRAM_sleep

    initial begin : program_sleep
        realtime asleep;

        power_on();
        write_all(16'hA5C3);
        pd_req = 1'b1;
        @(posedge pd);
        asleep = $realtime;
        #1000 mark = 1'b1;
        #1000 mark = 1'b0;

        // Start held through the wake wait
        @(negedge clk_level);
        pd_req = 1'b0;
        start  = 1'b1;
        act_in = 16'hFFFF;
        expected.push_back(popcount(weights));
        for (int i = 0; i < WAKE_CYCLES + 4 && !busy; i++)
            @(negedge clk_level);
        start = 1'b0;
        drain();
        $display("");
        $display("slept %0.1f ns from pd", $realtime - asleep);
        $display("sleep_count_errors = %0d", count_errors);
    end

`elsif PROGRAM_wake

    realtime wake_worst = 0.0;
    integer  first_count_errors = 0;
    logic    first_seen;

    // One sleep of about 300 ns, then the first conversion with start held from the release
    task automatic wake_once(input string after, input logic [15:0] acts);
        realtime released, counted;
        integer  want;

        pd_req = 1'b1;
        @(posedge pd);
        #300;
        @(negedge clk_level);
        pd_req = 1'b0;
        start  = 1'b1;
        act_in = acts;
        want   = popcount(weights & acts);
        expected.push_back(want);
        @(negedge pd);
        released = $realtime;
        for (int i = 0; i < WAKE_CYCLES + 4 && !busy; i++)
            @(negedge clk_level);
        start = 1'b0;

        first_seen = 1'b0;
        for (int i = 0; i < 12 && !first_seen; i++) begin
            @(negedge clk_level);
            #0.001;
            if (valid) begin
                first_seen = 1'b1;
                counted    = $realtime - 0.001;
            end
        end
        if (!first_seen || count !== want[4:0]) begin
            first_count_errors++;
            $display("wake after %s: first count %0d expected %0d WRONG", after, count, want);
        end else begin
            $display("wake after %s: pd fell at %0.3f ns, first count %0d expected %0d after %0.3f ns",
                     after, released, count, want, counted - released);
            if (counted - released > wake_worst)
                wake_worst = counted - released;
        end
        @(negedge clk_level);
    endtask

    initial begin : program_wake
        power_on();
        write_all(16'hFFFF);
        convert(16'hFFFF);
        drain();

        // The first count after wake is checked here, not by the queue.
        mark = 1'b1;
        wake_once("a count of 16", 16'hFFFF);
        convert(16'h0000);
        drain();
        wake_once("a count of 0", 16'hF7FF);
        mark = 1'b0;

        $display("");
        if (first_count_errors == 0)
            $display("wake_ns = %0.3f", wake_worst);
        $display("first_count_errors = %0d", first_count_errors);
        $display("count_errors = %0d", count_errors);
    end

`else

    // column_1v2 and column_0v9
    initial begin : program_counts
        power_on();
        write_all(16'h0000);

        // Counts by weights, ending with two all-ones conversions in a row
        mark = 1'b1;
        convert(16'hFFFF);
        for (int i = 0; i < 16; i++) begin
            write(row_at(i), 1'b1);
            convert(16'hFFFF);
        end
        convert(16'hFFFF);

        // Counts by activations, one of them with act_in moving mid-conversion
        for (int k = 0; k < 16; k++) begin
            if (k == 9)
                convert_changing(scattered(k));
            else
                convert(scattered(k));
        end

        // Masking, with a start during the first write
        wr = 1'b1; wr_row = 4'd0; wr_data = 1'b0;
        weights[0] = 1'b0;
        @(negedge clk_level);
        wr    = 1'b0;
        start = 1'b1;
        @(negedge clk_level) start = 1'b0;
        expect_refused("start during a weight write");
        repeat (2) @(negedge clk_level);
        for (int i = 2; i < 16; i += 2)
            write(i, 1'b0);
        convert(16'hFFFF);
        convert(16'h5555);
        convert(16'hAAAA);
        for (int i = 0; i < 8; i += 2)
            write(i, 1'b1);
        for (int i = 9; i < 16; i += 2)
            write(i, 1'b0);
        convert(16'hFF00);
        convert(16'h0FF0);

        // A start during sleep, then one conversion after the wake wait
        pd_req = 1'b1;
        repeat (3) @(negedge clk_level);
        start = 1'b1;
        @(negedge clk_level) start = 1'b0;
        expect_refused("start during sleep");
        repeat (3) @(negedge clk_level);
        pd_req = 1'b0;
        for (int i = 0; i < WAKE_CYCLES + 2 && !ready; i++)
            @(negedge clk_level);
        convert(16'h00FF);

        drain();
        mark = 1'b0;
        $display("");
        $display("conversions %0d, program ended at %0.1f ns", conversions, $realtime);
        $display("count_errors = %0d", count_errors);
        $display("flag_errors = %0d", flag_errors);
    end

`endif

endmodule
