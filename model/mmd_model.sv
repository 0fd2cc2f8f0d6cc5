// behavioural mmd for the loop model, M = 24 + y
`timescale 1ns/1fs
module mmd_model #(
    parameter logic [19:0] FRAC = 20'd838861,     // channel 26 transmit, N 24.80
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

    // power-on state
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
