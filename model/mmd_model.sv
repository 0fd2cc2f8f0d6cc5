// Behavioural multi-modulus divider for the loop model, run by ngspice's d_cosim (Icarus).
// One input vector (the I clock) and one output vector (FDIV), as d_cosim wants.
//   modulus M = 16 + P, P = 8 + y  =>  M = 24 + y in 23..26, mean 24 + FRAC/2^20
//   M is loaded at the end of each output cycle (as the Vaucher chain does), from the y
//   that the MASH produced on the previous FDIV rising edge.
//   FDIV rises on the I edge that ends a cycle and falls 12 I cycles later.
// The divider's delay is not here: the deck's d_cosim 'delay' is the divider latency.
// A run from a given state (the loop bench's start at the transistors' step, SKIP > 0): the MASH leaves
// reset at once and takes SKIP clocks before the first I edge (1 fs apart), so its next output is the one
// its SKIP-th FDIV rise gave after release; the counter starts at CNT0, so the first FDIV rise is on I
// edge M - CNT0 (M = 24 until then). SKIP = 0, CNT0 = 0: the power-on state below.
`timescale 1ns/1fs
module mmd_model #(
    parameter logic [19:0] FRAC = 20'd838861,     // channel 26 transmit: N = 24.80
    parameter int          SKIP = 0,              // MASH clocks before the run
    parameter int          CNT0 = 0               // counter at the start
) (
    input  logic [0:0] ck,
    output logic [0:0] fdiv
);
    logic              rst_n;
    logic signed [2:0] y;
    logic [4:0]        cnt, m;
    logic              pre = 1'b0;

    mash2 u_mash (.clk(fdiv[0] | pre), .rst_n(rst_n), .frac(FRAC), .y(y));

    // Power-on state. rst_n low at time 0 resets the MASH (asynchronous); it is released on the
    // 12th I edge (where FDIV would fall), half an FDIV cycle before the MASH's first clock, the first FDIV rise.
    initial begin
        rst_n = 1'b0; cnt = 5'(CNT0); m = 5'd24; fdiv = 1'b0;
        if (SKIP > 0) begin
            #1e-6 rst_n = 1'b1;
            repeat (SKIP) begin
                #1e-6 pre = 1'b1;
                #1e-6 pre = 1'b0;
            end
        end
    end

    always @(posedge ck[0]) begin
        if (cnt == m - 5'd1) begin
            cnt     <= '0;
            fdiv[0] <= 1'b1;
            m       <= 5'd24 + {{2{y[2]}}, y};
        end else begin
            cnt <= cnt + 5'd1;
            if (cnt == 5'd11) begin
                fdiv[0] <= 1'b0;
                rst_n   <= 1'b1;
            end
        end
    end
endmodule
