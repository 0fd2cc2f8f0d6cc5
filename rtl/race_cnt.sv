// race_cnt -- the FDIV-domain half of the band-search race (review finding F2).
//
// Counts rising FDIV edges from the divider's release and raises done on the N_EDGES-th edge. rst_n is the
// divider's own reset (MMD_RSTN): while it is low the divider is held and FDIV does not toggle, so the
// asynchronous release of this counter never meets an FDIV edge. The REF domain samples done once, at its
// own N_EDGES-th edge after the same release, then synchronises it (ctrl_seq; doc/crossings.md, crossing 1).
// Once done, nothing here moves until the next reset: FDIV reaches the counter through a clock gate enabled
// by !done, so in lock (the divider running long after its last race) the counter's clock stands still.
`timescale 1ns/1ps

module race_cnt #(
    parameter int N_EDGES = 256
) (
    input  logic fdiv,
    input  logic rst_n,   // MMD_RSTN: low holds the divider and clears the count
    output logic done     // 1 from the N_EDGES-th FDIV edge until the next reset
);
    logic [$clog2(N_EDGES)-1:0] cnt;   // edges seen, 0..N_EDGES-1

    logic gclk;
    ckgate u_cg (.clk(fdiv), .en(!done), .gclk(gclk));

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            cnt  <= '0;
            done <= 1'b0;
        end else if (!done) begin
            cnt <= cnt + 1'b1;
            if (cnt == N_EDGES - 1) done <= 1'b1;
        end
    end
endmodule
