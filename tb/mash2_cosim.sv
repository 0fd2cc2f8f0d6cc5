// mash2_cosim -- mash2 for ngspice's d_cosim (Icarus, simulation="ivlng").
//
// One input vector and one output vector, most significant bit first on the SPICE side
// (ivlng maps the first node of a port to its top bit):
//   CK_RN[1] clk, CK_RN[0] rst_n          SPICE: [clk_d rstn_d]
//   P[3:0]  = 8 + y, in 7..10              SPICE: [p3_d p2_d p1_d p0_d]
// so the multi-modulus divider's modulus 16 + P is 24 + y (23..26).
// FRAC is fixed at compile time: iverilog -P mash2_cosim.FRAC=<decimal>.
// SKIP > 0 (iverilog -P mash2_cosim.SKIP=<n>): a run that starts past the modulator's first outputs. It is
// reset at 1 ps and takes SKIP clocks 2 ps apart before any FDIV edge, so P holds its SKIP-th output from
// the first few ps on; rst_n is not used then, and each FDIV rise clocks it as usual. The loop bench's
// transistor run aligns REF on the first FDIV edge after the divider's release this way, with the modulus
// sequence it had when it aligned on the fourth edge of a modulator reset with the divider.
// ivlng advances Icarus in whole time units: 1 ps keeps the clock edges where SPICE put them.
// An adc_bridge gives X (UNKNOWN) while its input is between in_low and in_high, and Verilog counts
// both 0->x and x->1 as rising edges: the inputs are taken as 1 only when they are a clean 1, so a
// clock edge through the X band clocks the modulator once.
`timescale 1ps/1ps

module mash2_cosim #(parameter int FRAC = 0, parameter int SKIP = 0) (
    input  logic [1:0] CK_RN,
    output logic [3:0] P
);
    logic signed [2:0] y;
    logic              clk;
    logic              rst_n = 1'b1;
    logic              pre = 1'b0;

    assign clk = (CK_RN[1] === 1'b1) | pre;
    // X on rst_n resets, as a low would. rst_n starts high and takes the input 1 ps in, so a reset
    // input that is low from time zero still makes the negative edge that the asynchronous reset
    // acts on (as the power-up reset does in silicon); otherwise, with no clock edge during reset,
    // the modulator's state stays X.
    // SKIP > 0: reset at 1 ps, released at 2 ps, then SKIP clocks
    initial begin
        if (SKIP == 0) #1 rst_n = (CK_RN[0] === 1'b1);
        else begin
            #1 rst_n = 1'b0;
            #1 rst_n = 1'b1;
            repeat (SKIP) begin
                #1 pre = 1'b1;
                #1 pre = 1'b0;
            end
        end
    end
    always @(CK_RN[0]) if (SKIP == 0) rst_n = (CK_RN[0] === 1'b1);

    mash2 u_mash2 (.clk(clk), .rst_n(rst_n), .frac(FRAC[19:0]), .y(y));

    assign P = 4'd8 + {y[2], y};      // sign-extended y, modulo 16: 7, 8, 9, 10
endmodule
