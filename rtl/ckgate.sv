// ckgate -- integrated clock gate: gclk is clk while en, low otherwise. en is taken while clk is low and
// held while it is high (a latch, then an AND), so gclk has whole pulses only and en may change at any time
// after a rising clk edge, as a register of the clk domain moves it.
// Synthesis (SYNTHESIS, defined by Yosys' read_slang and by the flow) puts the kit's cell; every simulation
// runs the behavioural model below, the same latch and AND.
`timescale 1ns/1ps

module ckgate (
    input  logic clk,
    input  logic en,     // synchronous to clk: from its own registers, or the bus on REF
    output logic gclk
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(clk), .GATE(en), .GCLK(gclk));   // latch_posedge ICG, 17.5 um2
`else
    logic en_l;
    always_latch
        if (!clk) en_l = en;    // transparent while clk is low
    assign gclk = clk & en_l;
`endif
endmodule
