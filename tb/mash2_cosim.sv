// mash2 for ngspice d_cosim (ivlng), P = 8 + y
`timescale 1ps/1ps

module mash2_cosim #(parameter int FRAC = 0, parameter int SKIP = 0) (   // SKIP clocks before the run
    input  logic [1:0] CK_RN,    // clk rstn
    output logic [3:0] P         // 7..10, modulus 24 + y
);
    logic signed [2:0] y;
    logic              clk;
    logic              rst_n = 1'b1;
    logic              pre = 1'b0;

    assign clk = (CK_RN[1] === 1'b1) | pre;    // only a clean 1
    // x on rst_n resets; high, then the input at 1 ps
    // SKIP > 0: reset at 1 ps, then SKIP clocks 2 ps apart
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

    assign P = 4'd8 + {y[2], y};      // sign-extended y
endmodule
