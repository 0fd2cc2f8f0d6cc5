// mash 1-1 delta-sigma, fdiv domain, doc/notes/logic.md
`timescale 1ns/1ps

module mash2 (
    input  logic              clk,
    input  logic              rst_n,   // asynchronous, y = 0
    input  logic       [19:0] frac,    // change only in reset
    output logic signed [2:0] y        // registered
);
    localparam logic [22:0] LFSR_SEED = 23'h5A3C96;

    logic [22:0] lfsr;            // dither source
    logic [19:0] acc1, acc2;      // stage residues
    logic        c1_q, c2_q;      // delayed carries

    logic [20:0] sum1, sum2;      // carry in bit 20
    logic        d;

    // carry-select adds of four 5-bit blocks
    logic [5:0] s1_0 [4], s1_1 [4], s2_0 [4], s2_1 [4];   // block sums, carry in 0 and 1
    logic [4:0] c1, c2;                                    // block carries in, c[4] out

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
    assign sum1[20] = c1[4];    // acc1 + frac + d
    assign sum2[20] = c2[4];    // acc2 + acc1

    // y = c1(n-1) + c2(n) - c2(n-1) = z^-1 (frac + d)/M - (1 - z^-1)^2 E2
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
            lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};   // x^23 + x^18 + 1
            acc1 <= sum1[19:0];
            acc2 <= sum2[19:0];
            c1_q <= sum1[20];
            c2_q <= sum2[20];
            y    <= y_next;
        end
    end
endmodule

// 5-bit block, carry in 0 and 1
(* keep_hierarchy *)
module mash_add5 (                 // kept: flat, ABC ripples 9.75 ns against fdiv 8.5 ns
    input  logic [4:0] a, b,
    output logic [5:0] s0,   // a + b
    output logic [5:0] s1    // a + b + 1
);
    assign s0 = {1'b0, a} + {1'b0, b};
    assign s1 = {1'b0, a} + {1'b0, b} + 6'd1;
endmodule
