// SAR control of the binary compute-in-memory column. A conversion takes eight clock
// cycles: the compute line is held in reset, the registered activations drive the rows,
// the DAC steps to full scale, and five comparator decisions follow, the first of which
// separates a count of 16 before a 4-bit binary search. Everything that reaches the
// column changes on the falling clock edge, except the release of the line reset, so
// the column has half a cycle to settle before each comparator clock. The next state of
// every register that takes a decision is worked out for both values of dout from
// registers alone, so dout passes one mux on its way to the falling-edge flops. Between
// conversions the module writes weights one row at a time and puts the read-out rail
// to sleep, with a wake wait before the next conversion is taken.

`timescale 1ns/1ps

module sar_logic #(
    parameter int WAKE_CYCLES = 4
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        start,
    input  logic [15:0] act_in,
    input  logic        pd_req,
    input  logic        wr,
    input  logic [3:0]  wr_row,
    input  logic        wr_data,
    input  logic        dout,

    output logic [15:0] act,
    output logic [15:0] wl,
    output logic        wdata,
    output logic        wen,
    output logic [3:0]  dac,
    output logic        dac_half,
    output logic        rst_cl,
    output logic        comp_clk,
    output logic        pd,

    output logic [4:0]  count,
    output logic        valid,
    output logic        busy,
    output logic        ready,
    output logic        refused
);

    localparam int WAIT_BITS = $clog2(WAKE_CYCLES + 1);

    typedef enum logic [2:0] {
        IDLE,
        CONVERT,
        WRITE,
        SLEEP,
        WAKE
    } mode_t;

    mode_t                mode;
    logic [2:0]           phase;
    logic [WAIT_BITS-1:0] wait_count;
    logic [15:0]          act_hold;
    logic [3:0]           row;
    logic                 data;
    logic                 line_open;

    logic                 line_close;
    logic                 compare;
    logic                 sixteen;
    logic [3:0]           result;
    logic [3:0]           trial;

    // Next state of the decision registers for dout high and for dout low
    logic [3:0] dac_if_high, dac_if_low;
    logic [3:0] result_if_high, result_if_low;
    logic [4:0] count_if_high, count_if_low;
    logic       sixteen_if_high, sixteen_if_low;
    logic       compare_if_high, compare_if_low;

    localparam int DECISION_BITS = 15;

    logic [DECISION_BITS-1:0] next_if_high, next_if_low, next_decided;

    // Requests, taken at the last edge of a conversion or write as well as in idle
    logic free, take_start, take_write;

    assign free = (mode == IDLE)
               || (mode == CONVERT && phase == 3'd7)
               || (mode == WRITE && phase == 3'd2)
               || (mode == WAKE && wait_count == '0);
    assign take_start = free && !pd_req && start;
    assign take_write = free && !pd_req && !start && wr;

    // Sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode       <= WAKE;
            phase      <= '0;
            wait_count <= WAIT_BITS'(WAKE_CYCLES - 1);
            act_hold   <= '0;
            row        <= '0;
            data       <= 1'b0;
            line_open  <= 1'b0;
            refused    <= 1'b0;
        end else begin
            line_open <= 1'b0;

            if (take_start) begin
                mode     <= CONVERT;
                phase    <= '0;
                act_hold <= act_in;
            end else if (take_write) begin
                mode  <= WRITE;
                phase <= '0;
                row   <= wr_row;
                data  <= wr_data;
            end else if (free && pd_req) begin
                mode <= SLEEP;
            end else if (free) begin
                mode <= IDLE;
            end else begin
                case (mode)
                    CONVERT: begin
                        phase     <= phase + 3'd1;
                        line_open <= 1'b1;
                    end
                    WRITE:
                        phase <= phase + 3'd1;
                    SLEEP:
                        if (!pd_req) begin
                            mode       <= WAKE;
                            wait_count <= WAIT_BITS'(WAKE_CYCLES - 1);
                        end
                    WAKE:
                        if (pd_req)
                            mode <= SLEEP;
                        else
                            wait_count <= wait_count - 1'b1;
                    default:
                        mode <= IDLE;
                endcase
            end

            // Sticky until the next request that is taken
            if ((start && !take_start) || (wr && !take_write))
                refused <= 1'b1;
            else if (take_start || take_write)
                refused <= 1'b0;
        end
    end

    // Search step, both outcomes
    always_comb begin
        dac_if_high     = dac;
        dac_if_low      = dac;
        result_if_high  = result;
        result_if_low   = result;
        count_if_high   = count;
        count_if_low    = count;
        sixteen_if_high = sixteen;
        sixteen_if_low  = sixteen;
        compare_if_high = compare;
        compare_if_low  = compare;

        if (mode != CONVERT) begin
            dac_if_high     = '0;
            dac_if_low      = '0;
            compare_if_high = 1'b0;
            compare_if_low  = 1'b0;
        end else begin
            case (phase)
                3'd2: begin
                    dac_if_high     = 4'd15;
                    dac_if_low      = 4'd15;
                    compare_if_high = 1'b1;
                    compare_if_low  = 1'b1;
                end

                // A count of 16 ends the search and stops the comparator clock
                3'd3: begin
                    sixteen_if_high = 1'b1;
                    sixteen_if_low  = 1'b0;
                    compare_if_high = 1'b0;
                    compare_if_low  = 1'b1;
                    result_if_high  = '0;
                    result_if_low   = '0;
                    dac_if_low      = 4'd7;
                end

                3'd4, 3'd5, 3'd6:
                    if (!sixteen) begin
                        result_if_high = result | trial;
                        result_if_low  = result;
                        dac_if_high    = (result | trial | (trial >> 1)) - 4'd1;
                        dac_if_low     = (result | (trial >> 1)) - 4'd1;
                    end

                3'd7: begin
                    count_if_high   = sixteen ? 5'd16 : {1'b0, result | trial};
                    count_if_low    = sixteen ? 5'd16 : {1'b0, result};
                    dac_if_high     = '0;
                    dac_if_low      = '0;
                    compare_if_high = 1'b0;
                    compare_if_low  = 1'b0;
                end

                default: ;
            endcase
        end
    end

    // Decision select
    assign next_if_high = {dac_if_high, result_if_high, count_if_high, sixteen_if_high, compare_if_high};
    assign next_if_low  = {dac_if_low, result_if_low, count_if_low, sixteen_if_low, compare_if_low};

    // Synthesis gets one kit mux a bit, so that dout cannot be folded into the search
    // arithmetic or into register enables, and stays one gate away from the flops.
`ifdef SYNTHESIS
    for (genvar index = 0; index < DECISION_BITS; index++) begin : decision_select
        sg13g2_mux2_1 select (
            .A0(next_if_low[index]), .A1(next_if_high[index]), .S(dout), .X(next_decided[index])
        );
    end
`else
    assign next_decided = dout ? next_if_high : next_if_low;
`endif

    // Column drive and decisions
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            act        <= '0;
            wl         <= '0;
            wdata      <= 1'b0;
            wen        <= 1'b0;
            dac        <= '0;
            dac_half   <= 1'b0;
            pd         <= 1'b0;
            line_close <= 1'b0;
            compare    <= 1'b0;
            sixteen    <= 1'b0;
            result     <= '0;
            trial      <= '0;
            count      <= '0;
            valid      <= 1'b0;
        end else begin
            act        <= (mode == CONVERT && phase >= 3'd1 && phase <= 3'd6) ? act_hold : '0;
            wen        <= (mode == WRITE && phase <= 3'd2);
            wdata      <= (mode == WRITE && phase <= 3'd2 && data);
            wl         <= (mode == WRITE && phase == 3'd1) ? 16'd1 << row : '0;
            pd         <= (mode == SLEEP);
            line_close <= (mode == CONVERT && phase == 3'd7);
            valid      <= (mode == CONVERT && phase == 3'd7);

            {dac, result, count, sixteen, compare} <= next_decided;

            if (mode != CONVERT)
                dac_half <= 1'b0;
            else if (phase == 3'd2)
                dac_half <= 1'b1;
            else if (phase == 3'd7)
                dac_half <= 1'b0;

            if (mode == CONVERT && phase == 3'd3)
                trial <= 4'b1000;
            else if (mode == CONVERT && (phase == 3'd4 || phase == 3'd5 || phase == 3'd6) && !sixteen)
                trial <= trial >> 1;
        end
    end

    // The enable changes only while clk is low, so comp_clk carries no glitch. Synthesis
    // gets the gate as a named kit cell, because the constraints start the comparator
    // clock at its output.
`ifdef SYNTHESIS
    sg13g2_and2_2 comp_clk_gate (.A(clk), .B(compare), .X(comp_clk));
`else
    assign comp_clk = clk & compare;
`endif
    assign rst_cl   = !line_open || line_close;

    assign busy  = (mode == CONVERT || mode == WRITE);
    assign ready = free;

endmodule
