// Protocol checks on the column inputs, beside the column model
`timescale 1ns/1ps

module column_protocol (
    input logic        clk,
    input logic [15:0] act,
    input logic [15:0] wl,
    input logic        wdata,
    input logic        wen,
    input logic [3:0]  dac,
    input logic        dac_half,
    input logic        rst_cl,
    input logic        comp_clk,
    input logic        pd
);

    integer  errors = 0;
    logic    checking = 1'b0;
    realtime last_clk_rise = 0.0;

    task automatic protocol(input string what);
        errors++;
        $display("FAIL column at %0.3f ns: %s", $realtime, what);
    endtask

    always @(posedge clk) last_clk_rise = $realtime;

    always @(negedge rst_cl) begin
        if (checking && (act != '0 || dac != '0 || dac_half))
            protocol("line reset opened with plates not at their reset level");
        if (checking && clk !== 1'b1)
            protocol("line reset opened away from a rising edge");
    end

    always @(act or dac or dac_half or wl or wen or wdata) begin
        if (checking && clk === 1'b1)
            protocol("column input changed while clk was high");
    end

    always @(posedge rst_cl) begin
        if (checking && clk === 1'b1)
            protocol("line reset closed while clk was high");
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
