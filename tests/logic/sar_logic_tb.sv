// Self-checking testbench of sar_logic around the real-number column model
`timescale 1ns/1ps

module sar_logic_tb;

    localparam real PERIOD      = 5.0;
    localparam int  WAKE_CYCLES = 4;

    logic        clk     = 1'b0;
    logic        rst_n;
    logic        start   = 1'b0;
    logic [15:0] act_in  = '0;
    logic        pd_req  = 1'b0;
    logic        wr      = 1'b0;
    logic [3:0]  wr_row  = '0;
    logic        wr_data = 1'b0;

    wire         dout;
    wire  [15:0] act, wl;
    wire         wdata, wen, dac_half, rst_cl, comp_clk, pd;
    wire  [3:0]  dac;
    wire  [4:0]  count;
    wire         valid, busy, ready, refused;

    sar_logic #(.WAKE_CYCLES(WAKE_CYCLES)) dut (.*);

    column_model column (
        .clk, .act, .wl, .wdata, .wen, .dac, .dac_half, .rst_cl, .comp_clk, .pd, .dout
    );

    column_protocol protocol (
        .clk, .act, .wl, .wdata, .wen, .dac, .dac_half, .rst_cl, .comp_clk, .pd
    );

    always #(PERIOD / 2) clk = !clk;

    // Watchdog, so that a hung bench ends without its summary
    initial begin
        #50000;
        $display("watchdog expired at %0.1f ns", $realtime);
        $finish;
    end

    integer failures        = 0;
    integer unknown_outputs = 0;
    integer issued          = 0;
    integer accepted        = 0;
    integer counts_seen     = 0;
    integer pulses          = 0;
    integer seed            = 7;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    function automatic integer popcount(input logic [15:0] bits);
        integer n;
        n = 0;
        for (int i = 0; i < 16; i++)
            n += bits[i];
        return n;
    endfunction

    // Unknown outputs, found by reduction because $isunknown of a concatenation misreads in Icarus
    wire [53:0] outputs = {act, wl, wdata, wen, dac, dac_half, rst_cl, comp_clk, pd,
                           count, valid, busy, ready, refused};

    always @(posedge clk or negedge clk) begin
        if (rst_n && (^outputs) === 1'bx) begin
            unknown_outputs++;
            $display("FAIL at %0.3f ns: unknown output in %b", $realtime, outputs);
        end
    end

    always @(posedge comp_clk) pulses++;

    always @(posedge clk) begin
        if (valid)
            counts_seen++;
    end

    // Conversion checks, timed from the edge that takes the start
    always @(posedge clk) begin
        if (rst_n && start && ready && !pd_req) begin : conversion
            logic [15:0] acts;
            integer      expected;

            acts     = act_in;
            expected = popcount(column.weight & acts);
            accepted++;
            pulses = 0;

            #(0.25 * PERIOD);
            if (!rst_cl || act != '0 || dac != '0 || dac_half || wl != '0 || !busy)
                fail("cycle 0 is not a line reset");

            #(1.0 * PERIOD);
            if (rst_cl || act != '0)
                fail("line reset not released at the start of cycle 1");

            #(0.5 * PERIOD);
            if (act !== acts || dac != '0)
                fail($sformatf("activations %h in cycle 1, expected %h", act, acts));

            #(1.0 * PERIOD);
            if (dac !== 4'd15 || dac_half !== 1'b1)
                fail("DAC not at full scale before the first decision");

            #(4.0 * PERIOD);
            if (act !== acts)
                fail($sformatf("activations %h in cycle 6, expected %h", act, acts));

            #(1.0 * PERIOD);
            if (valid !== 1'b1 || count !== expected[4:0])
                fail($sformatf("count %0d valid %b, expected %0d", count, valid, expected));
            if (!rst_cl || act != '0 || dac != '0 || dac_half)
                fail("column not back in reset after the last decision");
            if (pulses != (expected == 16 ? 1 : 5))
                fail($sformatf("%0d comparator clocks for a count of %0d", pulses, expected));
        end
    end

    // Write checks
    always @(posedge clk) begin
        if (rst_n && wr && !start && ready && !pd_req) begin : weight_write
            logic [3:0] row;
            logic       value;

            row   = wr_row;
            value = wr_data;

            #(0.75 * PERIOD);
            if (!wen || wdata !== value || wl != '0)
                fail("write driver not on before the word line");

            #(1.0 * PERIOD);
            if (wl !== 16'd1 << row || !wen)
                fail($sformatf("word lines %h while writing row %0d", wl, row));

            #(1.0 * PERIOD);
            if (wl != '0 || !wen)
                fail("word line still high in write cycle 2");

            #(1.0 * PERIOD);
            if (wen || wl != '0)
                fail("write driver still on after the write");
            if (column.weight[row] !== value)
                fail($sformatf("weight %0d reads %b after writing %b", row, column.weight[row], value));
        end
    end

    // Requests are driven on the falling edge and taken on the next rising edge.
    task automatic convert(input logic [15:0] acts);
        if (!ready)
            fail("conversion requested while not ready");
        start  = 1'b1;
        act_in = acts;
        issued++;
        @(negedge clk) start = 1'b0;
        repeat (7) @(negedge clk);
    endtask

    task automatic convert_changing(input logic [15:0] acts, input logic [15:0] later);
        if (!ready)
            fail("conversion requested while not ready");
        start  = 1'b1;
        act_in = acts;
        issued++;
        @(negedge clk);
        start  = 1'b0;
        act_in = later;
        @(negedge clk) act_in = ~acts;
        @(negedge clk) act_in = later ^ acts;
        repeat (5) @(negedge clk);
    endtask

    task automatic write(input integer row, input logic value);
        if (!ready)
            fail("write requested while not ready");
        wr      = 1'b1;
        wr_row  = row[3:0];
        wr_data = value;
        @(negedge clk) wr = 1'b0;
        repeat (3) @(negedge clk);
    endtask

    task automatic write_all(input logic [15:0] weights);
        for (int i = 0; i < 16; i++)
            write(i, weights[i]);
        if (column.weight !== weights)
            fail($sformatf("weights %h, expected %h", column.weight, weights));
    endtask

    task automatic idle(input integer cycles);
        repeat (cycles) @(negedge clk);
    endtask

    task automatic expect_refused(input string what);
        if (refused !== 1'b1)
            fail($sformatf("%s not flagged", what));
    endtask

    task automatic expect_ready(input integer cycles);
        for (int i = 0; i < cycles && !ready; i++)
            @(negedge clk);
        if (!ready)
            fail("not ready in time");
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

    initial begin : stimulus
        logic [15:0] weights;
        integer      counts_before;
        integer      wait_cycles;

        // Reset, asserted just after time zero so that the flops see an edge
        #(0.02 * PERIOD) rst_n = 1'b0;
        #(1.3 * PERIOD);
        if (!rst_cl || act != '0 || wl != '0 || wen || dac != '0 || dac_half || pd || comp_clk
            || valid || busy || refused)
            fail("outputs not at their reset values");
        @(negedge clk) rst_n = 1'b1;
        if (ready)
            fail("ready without a wake wait after reset");
        expect_ready(WAKE_CYCLES);
        protocol.checking = 1'b1;

        // Counts by weights
        write_all(16'h0000);
        convert(16'hFFFF);
        for (int i = 0; i < 16; i++) begin
            write(row_at(i), 1'b1);
            convert(16'hFFFF);
        end

        // Counts by activations, starting with a second all-ones conversion
        for (int k = 16; k >= 0; k--)
            convert(scattered(k));
        for (int k = 0; k <= 16; k++)
            convert(~scattered(k));

        // Masking
        write_all(16'hAAAA);
        convert(16'hFFFF);
        convert(16'h5555);
        convert(16'hAAAA);
        write_all(16'h00FF);
        convert(16'hFF00);
        convert(16'h0FF0);
        convert(16'h00FF);

        // Two all-ones conversions in a row
        write_all(16'hFFFF);
        convert(16'hFFFF);
        convert(16'hFFFF);
        convert(16'h0000);
        convert(16'hFFFF);

        // Random weights and activations
        for (int pattern = 0; pattern < 12; pattern++) begin
            weights = $random(seed);
            write_all(weights);
            for (int j = 0; j < 8; j++)
                convert($random(seed));
        end

        // Activations changing in the middle of a conversion
        write_all(16'hC3A5);
        convert_changing(16'h0F0F, 16'hFFFF);
        convert_changing(16'hFFFF, 16'h0000);

        // A write during a conversion is refused and leaves the weight alone
        start  = 1'b1;
        act_in = 16'hFFFF;
        issued++;
        @(negedge clk) start = 1'b0;
        @(negedge clk);
        wr = 1'b1; wr_row = 4'd1; wr_data = 1'b1;
        @(negedge clk) wr = 1'b0;
        expect_refused("write during a conversion");
        idle(5);
        if (column.weight[1] !== 1'b0)
            fail("refused write changed the weight");
        convert(16'h00FF);
        if (refused)
            fail("refused flag not cleared by the next start");

        // A start during a write is refused
        wr = 1'b1; wr_row = 4'd1; wr_data = 1'b1;
        @(negedge clk);
        counts_before = counts_seen;
        wr = 1'b0;
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        expect_refused("start during a write");
        idle(2);
        if (column.weight[1] !== 1'b1)
            fail("write lost after a refused start");
        idle(10);
        if (counts_seen != counts_before)
            fail("refused start produced a count");
        write(1, 1'b0);

        // Start and write on the same edge: the start is taken, the write refused
        start = 1'b1; act_in = 16'hFFFF; issued++;
        wr = 1'b1; wr_row = 4'd3; wr_data = 1'b1;
        @(negedge clk);
        start = 1'b0; wr = 1'b0;
        expect_refused("write beside a start");
        repeat (7) @(negedge clk);
        if (column.weight[3] !== 1'b0)
            fail("write beside a start changed the weight");

        // Sleep with refused requests, then a start during the wake wait
        pd_req = 1'b1;
        #(0.1 * PERIOD);
        if (pd)
            fail("pd rose before the request was taken");
        @(negedge clk) #(0.1 * PERIOD);
        if (!pd)
            fail("pd did not follow pd_req in idle");
        counts_before = counts_seen;
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        expect_refused("start during sleep");
        idle(2);
        wr = 1'b1; wr_row = 4'd0; wr_data = 1'b0;
        @(negedge clk) wr = 1'b0;
        expect_refused("write during sleep");
        idle(20);
        pd_req = 1'b0;
        @(negedge clk) #(0.1 * PERIOD);
        if (pd)
            fail("pd did not fall one cycle after pd_req");
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        expect_refused("start during the wake wait");
        wait_cycles = 2;
        while (!ready && wait_cycles < 20) begin
            @(negedge clk);
            wait_cycles++;
        end
        if (wait_cycles != WAKE_CYCLES)
            fail($sformatf("wake wait of %0d cycles", wait_cycles));
        if (counts_seen != counts_before)
            fail("refused start in sleep produced a count");
        if (column.weight !== 16'hC3A5)
            fail("weights lost in sleep");
        convert(16'hFFFF);

        // Start held through the wake wait is taken at its end
        pd_req = 1'b1;
        idle(10);
        pd_req = 1'b0;
        start  = 1'b1;
        act_in = 16'h5A5A;
        issued++;
        @(negedge clk);
        wait_cycles = 1;
        while (!busy && wait_cycles < 20) begin
            @(negedge clk);
            wait_cycles++;
        end
        start = 1'b0;
        if (wait_cycles != WAKE_CYCLES + 1)
            fail($sformatf("held start taken %0d cycles after the release", wait_cycles));
        idle(8);

        // A sleep request during a conversion waits for the count
        start = 1'b1; act_in = 16'hFFFF; issued++;
        @(negedge clk);
        start  = 1'b0;
        pd_req = 1'b1;
        repeat (7) @(negedge clk);
        if (pd)
            fail("pd rose during a conversion");
        idle(2);
        if (!pd)
            fail("pd did not rise after the conversion");
        pd_req = 1'b0;
        expect_ready(WAKE_CYCLES + 2);

        // Back-to-back writes and conversions after the wake
        write_all(16'h8001);
        convert(16'hFFFF);
        convert(16'h8000);
        idle(4);

        if (issued != accepted)
            fail($sformatf("%0d conversions requested, %0d taken", issued, accepted));
        if (counts_seen != accepted)
            fail($sformatf("%0d conversions taken, %0d counts", accepted, counts_seen));

        failures += protocol.errors;
        $display("conversions %0d, counts %0d, column protocol errors %0d",
                 accepted, counts_seen, protocol.errors);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
