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
    wire         logic_pd;

    // The wake program holds pd high itself until the logic has reached sleep, so a
    // column that starts with a collapsed read-out rail never sees the header open.
    logic        hold_asleep = 1'b0;
    assign pd = logic_pd | hold_asleep;

    sar_logic #(.WAKE_CYCLES(WAKE_CYCLES)) logic_core (
        .clk(clk_level), .rst_n, .start, .act_in, .pd_req, .wr, .wr_row, .wr_data,
        .dout(dout_level), .act, .wl, .wdata, .wen, .dac, .dac_half, .rst_cl, .comp_clk,
        .pd(logic_pd), .count, .valid, .busy, .ready, .refused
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
        repeat (7) @(negedge clk_level);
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
        repeat (6) @(negedge clk_level);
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
        repeat (2) @(negedge clk_level);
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
    task automatic reset_logic();
        #0.001 rst_n = 1'b0;
        repeat (2) @(negedge clk_level);
        rst_n = 1'b1;
    endtask

    task automatic power_on();
        reset_logic();
        for (int i = 0; i < WAKE_CYCLES + 2 && !ready; i++)
            @(negedge clk_level);
    endtask

    // A sleep of about the given time, released on a falling edge
    task automatic sleep_for(input realtime duration);
        pd_req = 1'b1;
        @(posedge logic_pd);
        #(duration);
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

    task automatic finish_counts();
        drain();
        mark = 1'b0;
        $display("");
        $display("conversions %0d, program ended at %0.1f ns", conversions, $realtime);
        $display("count_errors = %0d", count_errors);
        $display("flag_errors = %0d", flag_errors);
    endtask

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

    // The deck stops the SAR clock for the sleep. The sleep ends at the first clock
    // edge after a gap of more than ten periods.
    initial begin : program_sleep
        realtime asleep, last, period;

        power_on();
        write_all(16'hA5C3);
        pd_req = 1'b1;
        @(posedge logic_pd);
        asleep = $realtime;
        mark   = 1'b1;
        @(negedge clk_level) last = $realtime;
        @(negedge clk_level) period = $realtime - last;
        last = $realtime;
        forever begin
            @(negedge clk_level);
            if ($realtime - last > 10 * period)
                break;
            last = $realtime;
        end
        mark = 1'b0;

        // Start held through the wake wait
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
    integer  wakes = 0;
    logic    first_seen;

    // First conversion after a sleep, with start held from the release of the request
    task automatic wake_once(input string after, input logic [15:0] acts);
        realtime released, counted;
        integer  want;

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
        wakes++;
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

    // The deck starts the column asleep, with VDDR, CL, REF and the DAC plates at 0 V
    // and every store holding 1 by initial condition, as after a long sleep.
    initial hold_asleep = 1'b1;

    initial begin : program_wake
        weights = 16'hFFFF;
        pd_req  = 1'b1;
        reset_logic();
        @(posedge logic_pd);
        @(negedge clk_level) hold_asleep = 1'b0;
        @(negedge clk_level);

        mark = 1'b1;
        wake_once("a collapsed read-out rail", 16'hFFFF);
        convert(16'h0000);
        drain();
        sleep_for(300.0);
        wake_once("a short sleep after a count of 0", 16'hF7FF);
        mark = 1'b0;

        $display("");
        if (first_count_errors == 0 && wakes == 2)
            $display("wake_ns = %0.3f", wake_worst);
        $display("first_count_errors = %0d", first_count_errors);
        $display("count_errors = %0d", count_errors);
    end

`elsif PROGRAM_column_cases

    // Cases on the logic's side of the column, at the typical corner alone
    initial begin : program_cases
        power_on();
        write_all(16'hFFFF);
        mark = 1'b1;

        // Two all-ones conversions in a row, then activations moving mid-conversion
        convert(16'hFFFF);
        convert(16'hFFFF);
        convert_changing(scattered(9));

        // Counts by weights, two rows cleared before each conversion
        for (int i = 0; i < 16; i += 2) begin
            write(row_at(i), 1'b0);
            write(row_at(i + 1), 1'b0);
            convert(16'hFFFF);
        end

        // A start during a write
        wr = 1'b1; wr_row = row_at(0); wr_data = 1'b1;
        weights[row_at(0)] = 1'b1;
        @(negedge clk_level);
        wr    = 1'b0;
        start = 1'b1;
        @(negedge clk_level) start = 1'b0;
        expect_refused("start during a weight write");
        repeat (2) @(negedge clk_level);

        // A start during sleep, then one conversion after the wake wait
        pd_req = 1'b1;
        repeat (3) @(negedge clk_level);
        start = 1'b1;
        @(negedge clk_level) start = 1'b0;
        expect_refused("start during sleep");
        repeat (2) @(negedge clk_level);
        pd_req = 1'b0;
        for (int i = 0; i < WAKE_CYCLES + 2 && !ready; i++)
            @(negedge clk_level);
        convert(16'hFFFF);
        finish_counts();
    end

`else

    // column_1v2 and column_0v9: every count once or more, at every corner
    int first [13] = '{0, 12, 1, 11, 2, 10, 3, 9, 4, 8, 5, 7, 6};
    int second [5] = '{16, 0, 15, 13, 14};

    // Rows whose weight is 0 stay active, so every count of the first part masks them.
    function automatic logic [15:0] masked(input integer ones);
        return scattered(ones) | ~scattered(12);
    endfunction

    initial begin : program_counts
        power_on();
        write_all(scattered(12));
        mark = 1'b1;
        foreach (first[i])
            convert(masked(first[i]));

        for (int i = 12; i < 16; i++)
            write(row_at(i), 1'b1);
        foreach (second[i])
            convert(scattered(second[i]));
        finish_counts();
    end

`endif

endmodule
