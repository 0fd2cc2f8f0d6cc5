// lock_det -- phase lock detector (review findings F3 and F16).
//
// A miss is a REF cycle in which
//   - UP or DN is high at REF_DLY (REF delayed about 1.5 ns by the pfd): the divider edge came more than
//     about 1.2 ns (1.5 ns less the PFD's 0.3 ns reset pulse) after REF, or far off; or
//   - DN is high at FDIV_DLY (FDIV delayed about 1.5 ns, matched to REF_DLY): the divider edge came more than
//     about 1.5 ns before REF. After an early FDIV edge DN is reset 0.3 ns after REF, so at REF_DLY both are
//     low and only this sample sees the early divider (F16, the second review's case 1).
// In lock the two edges are within the MASH's wander (about +-0.4 ns) and the PFD's 0.3 ns pulses end long
// before either sample.
//
// Crossings (doc/crossings.md):
//   - the REF_DLY sample is clocked by REF_DLY, REF's own delayed copy, and read at the next REF edge,
//     8.5 ns later: a timed path between related clocks; the REF flop that reads it also gives a
//     metastable sample (UP falling at REF_DLY) 8.5 ns to resolve;
//   - the FDIV_DLY misses are counted in the FDIV_DLY domain by a 3-bit Gray counter; REF synchronises the
//     count with two flops and counts a miss in each REF cycle whose synchronised count differs from the
//     cycle before. One bit of a Gray code changes at each miss, so a sample taken during a change reads
//     the old or the new count, never a third. More than one miss in one REF cycle is counted as one.
//
// clean: N_CLEAN REF cycles without a miss (LOCK, with the window comparator clear, is the sequencer's).
// lol:   N_MISS or more misses in the last WIN REF cycles (a sliding window).
// en low clears both, and the counts start again from the cycle after en rises.
`timescale 1ns/1ps

module lock_det #(
    parameter int N_CLEAN = 128,  // clean REF cycles for LOCK
    parameter int WIN     = 16,   // window of the loss-of-lock count
    parameter int N_MISS  = 4     // misses in the window for LOL
) (
    input  logic ref_clk,
    input  logic rst_n,      // REF-domain reset (asynchronous assert, released on REF)
    input  logic en,         // loop closed
    input  logic ref_dly,
    input  logic fdiv_dly,
    input  logic up,
    input  logic dn,
    output logic clean,      // N_CLEAN clean cycles since en or the last miss
    output logic lol         // registered: N_MISS misses in the last WIN cycles
);
    // --- REF_DLY samples of UP and DN, each pin straight to its flop (the OR after them) -----------------
    logic s_u, s_d, s_ud;
    always_ff @(posedge ref_dly or negedge rst_n)
        if (!rst_n) begin
            s_u <= 1'b0; s_d <= 1'b0;
        end else begin
            s_u <= up;   s_d <= dn;
        end
    assign s_ud = s_u | s_d;

    // --- FDIV_DLY sample of DN (the pin straight to its flop), counted in Gray code one edge later -------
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

    // --- REF side --------------------------------------------------------------------------------------
    logic       miss_ud;           // REF_DLY sample, retimed on REF
    logic [2:0] g_s1, g_s2, g_old; // Gray count: two synchroniser flops, and the cycle before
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

    logic [WIN-1:0]                 win;     // 1 = a miss in that REF cycle, newest in bit 0
    logic [$clog2(N_CLEAN+1)-1:0]   ncln;    // clean cycles in a row, held at N_CLEAN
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
