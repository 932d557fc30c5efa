// Count records: the SAR logic around the column model, many columns with drawn mismatch
`timescale 1ns/1ps

module records_tb;

    // UNIT_CAP ... DELAY, written by records.py from the model bench's figures
    `include "model_params.svh"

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

    sar_logic dut (.*);

    column_model #(
        .UNIT_CAP(UNIT_CAP), .DAC_BIT3_CAP(DAC_BIT3_CAP), .DAC_BIT2_CAP(DAC_BIT2_CAP),
        .DAC_BIT1_CAP(DAC_BIT1_CAP), .DAC_BIT0_CAP(DAC_BIT0_CAP), .DAC_HALF_CAP(DAC_HALF_CAP),
        .CL_CAP(CL_CAP), .REF_CAP(REF_CAP), .LINE_COUPLING_CAP(LINE_COUPLING_CAP),
        .REF_PLATE_CAP(REF_PLATE_CAP),
        .VDDR(VDDR), .VMID(VMID), .OFFSET(0.0), .DELAY(DELAY)
    ) column (
        .clk, .act, .wl, .wdata, .wen, .dac, .dac_half, .rst_cl, .comp_clk, .pd, .dout
    );

    // run settings, from plusargs
    real    period       = 5.0;
    real    offset_sigma = 0.0;
    real    unit_sigma   = 0.0;
    real    half_sigma   = 0.0;
    integer columns      = 10;
    integer repeats      = 2;
    integer seed         = 1;

    always #(period / 2) clk = !clk;

    integer errors [17];
    integer tried  [17];
    integer column_index;

    // A unit cap of relative sigma s, and a group of n such units
    function automatic real drawn(input real nominal, input integer units, input real sigma);
        real sum;
        sum = 0.0;
        for (int i = 0; i < units; i++)
            sum += 1.0 + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
        return nominal * sum / units;
    endfunction

    task automatic write(input integer row, input logic value);
        wr      = 1'b1;
        wr_row  = row[3:0];
        wr_data = value;
        @(negedge clk) wr = 1'b0;
        repeat (3) @(negedge clk);
    endtask

    task automatic convert(input logic [15:0] acts, input integer expected);
        start  = 1'b1;
        act_in = acts;
        @(negedge clk) start = 1'b0;
        repeat (7) @(negedge clk);
        #(0.1 * period);
        tried[expected]++;
        if (count !== expected[4:0] || valid !== 1'b1) begin
            errors[expected]++;
            $display("error: column %0d read %0d for %0d", column_index, count, expected);
        end
    endtask

    initial begin : records
        logic [15:0] product, weights, acts, spare;
        integer      units, ones;

        void'($value$plusargs("period=%f", period));
        void'($value$plusargs("offset_sigma=%f", offset_sigma));
        void'($value$plusargs("unit_sigma=%f", unit_sigma));
        void'($value$plusargs("half_sigma=%f", half_sigma));
        void'($value$plusargs("columns=%d", columns));
        void'($value$plusargs("repeats=%d", repeats));
        void'($value$plusargs("seed=%d", seed));
        for (int k = 0; k <= 16; k++) begin
            errors[k] = 0;
            tried[k]  = 0;
        end

        #(0.02 * period) rst_n = 1'b0;
        #(1.3 * period);
        @(negedge clk) rst_n = 1'b1;
        repeat (6) @(negedge clk);

        for (column_index = 0; column_index < columns; column_index++) begin
            // mismatch of this column
            for (int i = 0; i < 16; i++)
                column.cell_cap[i] = drawn(UNIT_CAP, 1, unit_sigma);
            for (int b = 0; b < 4; b++)
                column.dac_cap[b] = drawn(b == 3 ? DAC_BIT3_CAP : b == 2 ? DAC_BIT2_CAP
                                          : b == 1 ? DAC_BIT1_CAP : DAC_BIT0_CAP, 1 << b, unit_sigma);
            column.dac_cap[4] = drawn(DAC_HALF_CAP, 1, half_sigma);
            column.offset = offset_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;

            // every count, each with its own random weights and activations
            for (int r = 0; r < repeats; r++) begin
                for (int k = 0; k <= 16; k++) begin
                    product = '0;
                    ones    = 0;
                    while (ones < k) begin
                        units = $unsigned($random(seed)) % 16;
                        if (!product[units]) begin
                            product[units] = 1'b1;
                            ones++;
                        end
                    end
                    spare   = $random(seed);
                    weights = product | spare;
                    acts    = product | ($random(seed) & ~weights);
                    for (int i = 0; i < 16; i++)
                        write(i, weights[i]);
                    convert(acts, k);
                end
            end
        end

        for (int k = 0; k <= 16; k++)
            $display("count_%0d = %0d errors in %0d", k, errors[k], tried[k]);
        $display("records done");
        $finish;
    end

endmodule
