// dpl_nand2_1 -- Verilog model written by tcl/verilog.tcl (the specification,
// section 4). CLK low: both output rails low (precharge). CLK high: once
// every input has exactly one rail high, the rails take the function and
// its complement and hold until CLK falls. Delays: axle__tt_025C_1v80.lib,
// transition 0.2 ns, load 0.005 pF (CLK: cell_rise evaluate,
// cell_fall precharge; posedge of an input rail: the evaluate-through
// arc's cell_rise).
`timescale 1ns / 1fs
`celldefine
module dpl_nand2_1 (A_T, A_F, B_T, B_F, CLK,
`ifdef USE_POWER_PINS
    VGND, VNB, VPB, VPWR,
`endif
    X_T, X_F);
    input A_T;
    input A_F;
    input B_T;
    input B_F;
    input CLK;
    output X_T;
    output X_F;
`ifdef USE_POWER_PINS
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif
    wire A = A_T;
    wire B = B_T;
    wire valid = (A_T ^ A_F) & (B_T ^ B_F);
    reg X_T_q;
    reg X_F_q;
    always @* begin
        if (CLK !== 1'b1) begin
            X_T_q = 1'b0;
            X_F_q = 1'b0;
        end else if (!X_T_q && !X_F_q && valid === 1'b1) begin
            X_T_q = (A && B) ? 1'b1 : 1'b0;
            X_F_q = (A && B) ? 1'b0 : 1'b1;
        end
    end
    assign X_T = X_T_q;
    assign X_F = X_F_q;
    specify
        (CLK => X_T) = (0.201829, 0.327119);
        (CLK => X_F) = (0.200561, 0.329653);
        (posedge A_T => (X_T +: A_T)) = (0.236211);
        (posedge A_F => (X_F +: A_F)) = (0.235018);
        (posedge B_T => (X_T +: B_T)) = (0.229603);
        (posedge B_F => (X_F +: B_F)) = (0.210323);
    endspecify
endmodule
`endcelldefine
