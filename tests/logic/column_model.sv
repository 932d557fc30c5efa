// Behavioural column around sar_logic: stores, charge on the compute line, comparator
`timescale 1ns/1ps

module column_model #(
    parameter real COMPARE_DELAY = 1.5
) (
    input  logic        clk,
    input  logic [15:0] act,
    input  logic [15:0] wl,
    input  logic        wdata,
    input  logic        wen,
    input  logic [3:0]  dac,
    input  logic        dac_half,
    input  logic        rst_cl,
    input  logic        comp_clk,
    input  logic        pd,
    output logic        dout
);

    // Stores power up undefined, so every weight must be written before it is read.
    logic [15:0] weight = 'x;
    integer      errors = 0;
    logic        checking = 1'b0;
    realtime     last_clk_rise = 0.0;

    // Line charge in half units, relative to the state at the end of reset
    integer      base = 0;

    function automatic integer popcount(input logic [15:0] bits);
        integer n;
        n = 0;
        for (int i = 0; i < 16; i++)
            n += bits[i];
        return n;
    endfunction

    function automatic integer charge();
        return 2 * popcount(weight & act) - 2 * dac - dac_half;
    endfunction

    task automatic protocol(input string what);
        errors++;
        $display("FAIL column at %0.3f ns: %s", $realtime, what);
    endtask

    // Weight write
    always @* begin
        for (int i = 0; i < 16; i++)
            if (wl[i] && wen)
                weight[i] = wdata;
    end

    // Reset of the line
    always @(negedge rst_cl) begin
        base = charge();
        if (checking && (act != '0 || dac != '0 || dac_half))
            protocol("line reset opened with plates not at their reset level");
    end

    // Comparator with its SR latch, output unknown while it resolves
    always @(posedge comp_clk) begin
        dout = 1'bx;
        #(COMPARE_DELAY);
        if (pd)
            dout = 1'b0;
        else if (rst_cl)
            dout = 1'b0;
        else
            dout = (charge() - base) > 0;
    end

    always @(posedge pd) dout = 1'b0;

    // Protocol of the column inputs
    always @(posedge clk) last_clk_rise = $realtime;

    always @(act or dac or dac_half or wl or wen or wdata) begin
        if (checking && clk === 1'b1)
            protocol("column input changed while clk was high");
    end

    always @(posedge rst_cl) begin
        if (checking && clk === 1'b1)
            protocol("line reset closed while clk was high");
    end

    always @(negedge rst_cl) begin
        if (checking && clk !== 1'b1)
            protocol("line reset opened away from a rising edge");
    end

    always @(posedge comp_clk) begin
        #0;
        if (checking && (clk !== 1'b1 || $realtime != last_clk_rise))
            protocol("comp_clk rose away from a rising clk edge");
        if (checking && (rst_cl || pd))
            protocol("comp_clk pulsed with the line in reset or asleep");
    end

    always @(negedge comp_clk) begin
        if (checking && clk !== 1'b0)
            protocol("comp_clk fell while clk was high");
    end

    always @(wl or act or rst_cl or pd or wen) begin
        #0;
        if (checking && $countones(wl) > 1)
            protocol("more than one word line high");
        if (checking && wl != '0 && (!wen || !rst_cl || act != '0))
            protocol("word line high without the write driver or during a conversion");
        if (checking && pd && (act != '0 || wl != '0 || wen || dac != '0 || dac_half || !rst_cl))
            protocol("column driven while asleep");
    end

endmodule
