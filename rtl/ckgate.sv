// integrated clock gate, latch and and
`timescale 1ns/1ps

module ckgate (
    input  logic clk,
    input  logic en,     // from clk-domain registers
    output logic gclk
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(clk), .GATE(en), .GCLK(gclk));   // kit icg, 17.5 um2
`else
    // behavioural model
    logic en_l;
    always_latch
        if (!clk) en_l = en;    // open while clk low
    assign gclk = clk & en_l;
`endif
endmodule
