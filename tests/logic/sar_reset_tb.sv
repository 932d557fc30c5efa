// Reset test of sar_logic: no output unknown from the first reset on
`timescale 1ns/1ps

module sar_reset_tb;

    localparam real PERIOD      = 5.0;
    localparam int  WAKE_CYCLES = 4;

    // Data inputs stay unknown whenever the logic must not look at them.
    logic        clk     = 1'b0;
    logic        rst_n;
    logic        start   = 1'b0;
    logic [15:0] act_in  = 'x;
    logic        pd_req  = 1'b0;
    logic        wr      = 1'b0;
    logic [3:0]  wr_row  = 'x;
    logic        wr_data = 1'bx;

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
        #20000;
        $display("watchdog expired at %0.1f ns", $realtime);
        $finish;
    end

    integer failures        = 0;
    integer unknown_outputs = 0;
    logic   watching        = 1'b0;

    wire [53:0] outputs = {act, wl, wdata, wen, dac, dac_half, rst_cl, comp_clk, pd,
                           count, valid, busy, ready, refused};

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // Every edge and every output change, reduced because $isunknown of a concatenation
    // misreads in Icarus
    always @(posedge clk or negedge clk or outputs) begin
        #0;
        if (watching && (^outputs) === 1'bx) begin
            unknown_outputs++;
            $display("FAIL at %0.3f ns: unknown output in %b", $realtime, outputs);
        end
    end

    task automatic check_reset_values(input string where);
        if (outputs !== {16'h0000, 16'h0000, 1'b0, 1'b0, 4'h0, 1'b0, 1'b1, 1'b0, 1'b0,
                         5'd0, 1'b0, 1'b0, 1'b0, 1'b0})
            fail($sformatf("outputs %b in reset %s", outputs, where));
    endtask

    task automatic release_reset();
        #(0.37 * PERIOD) rst_n = 1'b1;
        @(negedge clk);
        for (int i = 0; i < WAKE_CYCLES + 1 && !ready; i++)
            @(negedge clk);
        if (!ready)
            fail("not ready after reset");
    endtask

    task automatic assert_reset(input string where);
        rst_n = 1'b0;
        #(0.1 * PERIOD);
        check_reset_values(where);
        start = 1'b0;
        wr    = 1'b0;
        pd_req = 1'b0;
        act_in = 'x;
        repeat (2) @(posedge clk);
        check_reset_values(where);
    endtask

    task automatic write(input integer row, input logic value);
        wr      = 1'b1;
        wr_row  = row[3:0];
        wr_data = value;
        @(negedge clk);
        wr      = 1'b0;
        wr_row  = 'x;
        wr_data = 1'bx;
        repeat (3) @(negedge clk);
    endtask

    task automatic convert(input logic [15:0] acts, input integer expected);
        start  = 1'b1;
        act_in = acts;
        @(negedge clk);
        start  = 1'b0;
        act_in = 'x;
        repeat (7) @(negedge clk);
        #(0.1 * PERIOD);
        if (count !== expected[4:0])
            fail($sformatf("count %0d after reset, expected %0d", count, expected));
    endtask

    // The reset is asserted just after time zero, since a variable that starts at 0
    // gives the flops no edge to see.
    initial begin : stimulus
        #(0.02 * PERIOD) rst_n = 1'b0;
        #(0.08 * PERIOD);
        watching = 1'b1;
        check_reset_values("at power-up");
        repeat (3) @(posedge clk);
        check_reset_values("at power-up");
        release_reset();

        for (int i = 0; i < 16; i++)
            write(i, i % 3 == 0);
        convert(16'hFFFF, 6);

        // Reset in the middle of a conversion, clk high
        start  = 1'b1;
        act_in = 16'hFFFF;
        @(negedge clk);
        start  = 1'b0;
        act_in = 'x;
        repeat (3) @(negedge clk);
        #(0.6 * PERIOD);
        assert_reset("during a conversion");
        release_reset();
        convert(16'h0FF0, 2);

        // Reset in the middle of a write
        wr      = 1'b1;
        wr_row  = 4'd1;
        wr_data = 1'b1;
        @(negedge clk);
        wr = 1'b0;
        #(0.3 * PERIOD);
        assert_reset("during a write");
        release_reset();

        // Reset in sleep and in the wake wait
        pd_req = 1'b1;
        repeat (6) @(negedge clk);
        assert_reset("in sleep");
        release_reset();
        pd_req = 1'b1;
        repeat (6) @(negedge clk);
        pd_req = 1'b0;
        repeat (2) @(negedge clk);
        #(0.2 * PERIOD);
        assert_reset("in the wake wait");
        release_reset();

        for (int i = 0; i < 16; i++)
            write(i, 1'b1);
        convert(16'hFFFF, 16);
        convert(16'h7FFF, 15);
        repeat (4) @(negedge clk);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
