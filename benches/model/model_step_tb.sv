// Model side of the model bench: CL - REF per count at full-scale DAC, rows switched on one at a time
`timescale 1ns/1ps

module model_step_tb;

    // UNIT_CAP, DAC_BIT3_CAP ... DELAY, written by run.py from the block runs
    `include "model_params.svh"

    logic        clk      = 1'b0;
    logic [15:0] act      = '0;
    logic [15:0] wl       = '0;
    logic        wdata    = 1'b0;
    logic        wen      = 1'b0;
    logic [3:0]  dac      = '0;
    logic        dac_half = 1'b0;
    logic        rst_cl   = 1'b1;
    logic        comp_clk = 1'b0;
    logic        pd       = 1'b0;
    wire         dout;

    column_model #(
        .UNIT_CAP(UNIT_CAP), .DAC_BIT3_CAP(DAC_BIT3_CAP), .DAC_BIT2_CAP(DAC_BIT2_CAP),
        .DAC_BIT1_CAP(DAC_BIT1_CAP), .DAC_BIT0_CAP(DAC_BIT0_CAP), .DAC_HALF_CAP(DAC_HALF_CAP),
        .CL_CAP(CL_CAP), .REF_CAP(REF_CAP), .LINE_COUPLING_CAP(LINE_COUPLING_CAP),
        .REF_PLATE_CAP(REF_PLATE_CAP),
        .VDDR(VDDR), .VMID(VMID), .OFFSET(0.0), .DELAY(DELAY)
    ) column (.*);

    initial begin
        // every weight 1
        wen   = 1'b1;
        wdata = 1'b1;
        for (int i = 0; i < 16; i++) begin
            #1 wl = 16'd1 << i;
            #1 wl = '0;
        end
        #1 wen = 1'b0;

        // reset opens, DAC to full scale, then one row more per count
        #5 rst_cl = 1'b0;
        #5 dac = 4'd15;
        dac_half = 1'b1;
        for (int k = 0; k <= 16; k++) begin
            #10;
            $display("level_%0d = %.6f", k, 1.0e3 * (column.cl_voltage - column.ref_voltage));
            if (k < 16)
                act[k] = 1'b1;
        end

        // one decision at count 16, so the comparator path runs too
        comp_clk = 1'b1;
        #(DELAY + 1.0);
        $display("decision_16 = %0d", dout);
        $finish;
    end

endmodule
