// mash2 -- second-order MASH 1-1 delta-sigma modulator for the fractional-N divider (FDIV domain).
//
//   N = 24 + frac / 2^20,   modulus of the MMD = 24 + y = 16 + P,   P = 8 + y
//
// Two 20-bit accumulators, M = 2^20. Stage 1 adds frac plus a 1-LSB dither bit d from an LFSR;
// stage 2 adds stage 1's registered residue (one pipeline stage between the two 20-bit adders, so the
// longest path is one 21-bit add at the 8.5 ns FDIV constraint). With e1, e2 the residues / M:
//
//   c1 = (frac + d)/M - (1 - z^-1) z E1          (stage 1 carry)
//   c2 = E1 - (1 - z^-1) z E2                    (stage 2 carry, input = registered residue of stage 1)
//   y  = z^-1 c1 + (1 - z^-1) c2                  (c1 delayed one cycle to align with c2)
//      = z^-1 (frac + d)/M - (1 - z^-1)^2 E2      (E1 cancels: second-order shaped error)
//
// y is registered: it changes only after a rising clk edge, y in {-1, 0, 1, 2}.
// Mean(y) = frac/M + mean(d)/M; mean(d) = 2^22 / (2^23 - 1) ~ 0.5, i.e. 4.8e-7 of one modulus step.
//
// Dither: 23-bit Fibonacci LFSR, x^23 + x^18 + 1 (maximal length, period 2^23 - 1), seed 23'h5A3C96,
// d = its bit 0. The dither breaks the limit cycles of rational frac (frac = 0, M/2, ...).
//
// Reset: rst_n is asynchronous, active low; it clears both accumulators, the carry pipeline and y (y = 0,
// modulus 24), and reloads the LFSR seed. Release rst_n synchronously to clk (the REF-domain sequencer
// does); the sequence after release is then fixed by frac alone.
//
// frac is sampled at every rising clk edge; change it only while the modulator is in reset or accept one
// cycle of transient.

`timescale 1ns/1ps

module mash2 (
    input  logic              clk,
    input  logic              rst_n,
    input  logic       [19:0] frac,
    output logic signed [2:0] y
);
    localparam logic [22:0] LFSR_SEED = 23'h5A3C96;

    logic [22:0] lfsr;            // dither source
    logic [19:0] acc1, acc2;      // residues of stage 1 and stage 2
    logic        c1_q, c2_q;      // stage 1 carry delayed one cycle; stage 2 carry of the last cycle

    logic [20:0] sum1, sum2;      // carry in bit 20
    logic        d;

    // Each 20-bit add as a carry select of four 5-bit blocks (mash_add5, below): every block adds for both
    // carries in, side by side, and the carry out of the block below picks one. The same sums as one
    // 21-bit add. mash_add5 stays a module of its own through synthesis (keep_hierarchy), since ABC
    // otherwise folds the selects back into one 20-bit ripple (9.75 ns at the slow library, FDIV 8.5 ns).
    logic [5:0] s1_0 [4], s1_1 [4], s2_0 [4], s2_1 [4];   // block k's sum with carry in 0 and 1
    logic [4:0] c1, c2;                                    // carry into block k; c[4] the carry out

    assign d     = lfsr[0];
    assign c1[0] = d;
    assign c2[0] = 1'b0;
    for (genvar k = 0; k < 4; k++) begin : g_blk
        mash_add5 u_a1 (.a(acc1[5*k +: 5]), .b(frac[5*k +: 5]), .s0(s1_0[k]), .s1(s1_1[k]));
        mash_add5 u_a2 (.a(acc2[5*k +: 5]), .b(acc1[5*k +: 5]), .s0(s2_0[k]), .s1(s2_1[k]));
        assign sum1[5*k +: 5] = c1[k] ? s1_1[k][4:0] : s1_0[k][4:0];
        assign sum2[5*k +: 5] = c2[k] ? s2_1[k][4:0] : s2_0[k][4:0];
        assign c1[k+1]        = c1[k] ? s1_1[k][5]   : s1_0[k][5];
        assign c2[k+1]        = c2[k] ? s2_1[k][5]   : s2_0[k][5];
    end
    assign sum1[20] = c1[4];    // sum1 = acc1 + frac + d
    assign sum2[20] = c2[4];    // sum2 = acc2 + acc1

    // y_next = c1(n-1) + c2(n) - c2(n-1) in {-1, 0, 1, 2}
    logic signed [2:0] y_next;
    assign y_next = $signed({2'b00, c1_q}) + $signed({2'b00, sum2[20]}) - $signed({2'b00, c2_q});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr <= LFSR_SEED;
            acc1 <= '0;
            acc2 <= '0;
            c1_q <= 1'b0;
            c2_q <= 1'b0;
            y    <= '0;
        end else begin
            lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};   // taps 23 and 18
            acc1 <= sum1[19:0];
            acc2 <= sum2[19:0];
            c1_q <= sum1[20];
            c2_q <= sum2[20];
            y    <= y_next;
        end
    end
endmodule

// mash_add5 -- one 5-bit block of mash2's carry-select adds: a + b with carry in 0 and with carry in 1.
(* keep_hierarchy *)
module mash_add5 (
    input  logic [4:0] a, b,
    output logic [5:0] s0,   // a + b, carry out in bit 5
    output logic [5:0] s1    // a + b + 1
);
    assign s0 = {1'b0, a} + {1'b0, b};
    assign s1 = {1'b0, a} + {1'b0, b} + 6'd1;
endmodule
