// lock detector, doc/notes/logic.md, crossings 3 and 3a of doc/crossings.md
`timescale 1ns/1ps

module lock_det #(
    parameter int N_CLEAN = 128,  // clean REF cycles for LOCK
    parameter int WIN     = 16,   // lol window
    parameter int N_MISS  = 4     // misses in the window for LOL
) (
    input  logic ref_clk,
    input  logic rst_n,      // REF-domain reset
    input  logic en,         // loop closed
    input  logic ref_dly,
    input  logic fdiv_dly,
    input  logic up,
    input  logic dn,
    output logic clean,      // N_CLEAN clean cycles
    output logic lol         // registered
);
    // late divider: up, dn at ref_dly, each pin to its own flop
    logic s_u, s_d, s_ud;
    always_ff @(posedge ref_dly or negedge rst_n)
        if (!rst_n) begin
            s_u <= 1'b0; s_d <= 1'b0;
        end else begin
            s_u <= up;   s_d <= dn;
        end
    assign s_ud = s_u | s_d;

    // early divider: dn at fdiv_dly, gray count (F16)
    logic       s_fd;
    logic [2:0] g_f;
    always_ff @(posedge fdiv_dly or negedge rst_n)
        if (!rst_n) begin
            s_fd <= 1'b0; g_f <= '0;
        end else begin
            s_fd <= dn;
            if (s_fd) g_f <= bin2gray(gray2bin(g_f) + 3'd1);
        end

    function automatic logic [2:0] gray2bin(input logic [2:0] g);
        return {g[2], g[2] ^ g[1], g[2] ^ g[1] ^ g[0]};
    endfunction
    function automatic logic [2:0] bin2gray(input logic [2:0] b);
        return b ^ (b >> 1);
    endfunction

    // REF side
    logic       miss_ud;           // ref_dly sample on REF
    logic [2:0] g_s1, g_s2, g_old; // gray synchroniser, last cycle
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            miss_ud <= 1'b0;
            g_s1 <= '0; g_s2 <= '0; g_old <= '0;
        end else begin
            miss_ud <= s_ud;
            g_s1    <= g_f;
            g_s2    <= g_s1;
            g_old   <= g_s2;
        end
    end

    logic miss;
    assign miss = miss_ud | (g_s2 != g_old);

    logic [WIN-1:0]                 win;     // miss history, newest in bit 0
    logic [$clog2(N_CLEAN+1)-1:0]   ncln;    // clean run, held at N_CLEAN
    logic [WIN-1:0]                 win_n;
    logic [$clog2(WIN+1)-1:0]       nmiss;

    assign win_n = {win[WIN-2:0], miss};
    always_comb begin
        nmiss = '0;
        for (int i = 0; i < WIN; i++) nmiss = nmiss + win_n[i];
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            win <= '0; ncln <= '0; lol <= 1'b0;
        end else if (!en) begin
            win <= '0; ncln <= '0; lol <= 1'b0;
        end else begin
            win <= win_n;
            lol <= (nmiss >= N_MISS);
            if (miss)                 ncln <= '0;
            else if (ncln != N_CLEAN) ncln <= ncln + 1'b1;
        end
    end

    assign clean = (ncln == N_CLEAN);
endmodule
