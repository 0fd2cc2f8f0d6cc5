// race counter, fdiv domain, doc/crossings.md crossing 1
`timescale 1ns/1ps

module race_cnt #(
    parameter int N_EDGES = 256
) (
    input  logic fdiv,
    input  logic rst_n,   // mmd_rstn, low clears
    output logic done     // from edge N_EDGES to reset
);
    logic [$clog2(N_EDGES)-1:0] cnt;   // edges seen

    // fdiv stops here once done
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
