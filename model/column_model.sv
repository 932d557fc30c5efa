// Real-number model of the column. Each cell and each DAC bit couples its plate onto the
// compute line through its own capacitance, so CL moves by the change of plate charge over
// the whole line capacitance, and REF moves only with VDDR through its 15.5 units. The lines
// couple to each other through LINE_COUPLING_CAP, which CL_CAP and REF_CAP each hold once. The
// comparator samples CL - REF on the rising comparator clock and drives dout after its delay.
// Capacitances are in farads, voltages in volts and the delay in nanoseconds.
`timescale 1ns/1ps

module column_model #(
    parameter real UNIT_CAP      = 20.0e-15,
    parameter real DAC_BIT3_CAP  = 8.0 * 20.0e-15,
    parameter real DAC_BIT2_CAP  = 4.0 * 20.0e-15,
    parameter real DAC_BIT1_CAP  = 2.0 * 20.0e-15,
    parameter real DAC_BIT0_CAP  = 1.0 * 20.0e-15,
    parameter real DAC_HALF_CAP  = 0.507 * 20.0e-15,
    parameter real CL_CAP        = 705.0e-15,
    parameter real REF_CAP       = 705.0e-15,
    parameter real LINE_COUPLING_CAP = 0.0,
    parameter real REF_PLATE_CAP = 15.5 * 20.0e-15,
    parameter real VDDR          = 1.2,
    parameter real VMID          = 0.6,
    parameter real OFFSET        = 0.0,
    parameter real DELAY         = 1.5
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

    // Per-instance values start at their nominal and may be overwritten by a testbench
    // before the first conversion, which is how the records draw mismatch.
    real cell_cap [16];
    real dac_cap  [5];
    real offset   = OFFSET;
    real vddr     = VDDR;

    initial begin
        for (int i = 0; i < 16; i++)
            cell_cap[i] = UNIT_CAP;
        dac_cap[0] = DAC_BIT0_CAP;
        dac_cap[1] = DAC_BIT1_CAP;
        dac_cap[2] = DAC_BIT2_CAP;
        dac_cap[3] = DAC_BIT3_CAP;
        dac_cap[4] = DAC_HALF_CAP;
    end

    // Stores, on the always-on supply; they power up unknown
    logic [15:0] weight = 'x;

    always @* begin
        for (int i = 0; i < 16; i++)
            if (wl[i] && wen)
                weight[i] = wdata;
    end

    // Plate charge on each line. A cell's plate is at VDDR when its weight and activation
    // are 1, else at VSS; a DAC plate sits at VDDR until its bit pulls it to VSS. The row
    // clamps hold every plate at VSS in sleep.
    real cl_drive, ref_drive;
    real cl_drive_reset, ref_drive_reset;
    real cl_voltage, ref_voltage;
    logic known;

    always @* begin
        real rail;
        rail      = pd === 1'b0 ? vddr : 0.0;
        known     = pd !== 1'bx && ^dac !== 1'bx && dac_half !== 1'bx;
        cl_drive  = 0.0;
        for (int i = 0; i < 16; i++) begin
            if (weight[i] === 1'b1 && act[i] === 1'b1)
                cl_drive += cell_cap[i] * rail;
            else if (!(weight[i] === 1'b0 || act[i] === 1'b0))
                known = 1'b0;
        end
        for (int b = 0; b < 4; b++)
            if (dac[b] === 1'b0)
                cl_drive += dac_cap[b] * rail;
        if (dac_half === 1'b0)
            cl_drive += dac_cap[4] * rail;
        ref_drive = REF_PLATE_CAP * rail;
    end

    // Lines held at VMID in reset; once open, both move by their change of plate charge
    //   CL_CAP  * dv_cl  - LINE_COUPLING_CAP * dv_ref = dq_cl
    //   REF_CAP * dv_ref - LINE_COUPLING_CAP * dv_cl  = dq_ref
    localparam real DETERMINANT = CL_CAP * REF_CAP - LINE_COUPLING_CAP * LINE_COUPLING_CAP;

    always @* begin
        real cl_charge, ref_charge;
        if (rst_cl !== 1'b0) begin
            cl_drive_reset  = cl_drive;
            ref_drive_reset = ref_drive;
        end
        cl_charge   = cl_drive - cl_drive_reset;
        ref_charge  = ref_drive - ref_drive_reset;
        cl_voltage  = VMID + (REF_CAP * cl_charge + LINE_COUPLING_CAP * ref_charge) / DETERMINANT;
        ref_voltage = VMID + (LINE_COUPLING_CAP * cl_charge + CL_CAP * ref_charge) / DETERMINANT;
    end

    // Comparator: the output latch holds its last decision and is unknown while the next resolves
    logic decision;

    always @(posedge comp_clk) begin
        decision = known && rst_cl !== 1'bx ? (cl_voltage - ref_voltage > offset) : 1'bx;
        dout = 1'bx;
        #(DELAY);
        dout = pd ? 1'b0 : decision;
    end

    always @(posedge pd) dout = 1'b0;

endmodule
