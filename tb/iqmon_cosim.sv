// d_cosim wrapper of rtl/iq_mon.sv; IN [ref clk cmpa cmpb cnt_i cnt_q], first node the top bit
// OUT [r7..r0 valid flag done en sel tapa5..tapa0 tapb5..tapb0]; -P iqmon_cosim.NAME=value
`timescale 1ps/1ps

module iqmon_cosim #(
    parameter int SETTLE   = 1,
    parameter int WIN      = 16,
    parameter int NMIN     = 5,
    parameter int TMAX     = 32,
    parameter int RST_CYC  = 2,
    parameter int START_AT = 4
) (
    input  logic [5:0]  IN,
    output logic [24:0] OUT
);
    // clean 1 only: bridge X reads 0
    logic ref_clk, clk, cmpa, cmpb, cnt_i, cnt_q;
    assign ref_clk = (IN[5] === 1'b1);
    assign clk     = (IN[4] === 1'b1);
    assign cmpa    = (IN[3] === 1'b1);
    assign cmpb    = (IN[2] === 1'b1);
    assign cnt_i   = (IN[1] === 1'b1);
    assign cnt_q   = (IN[0] === 1'b1);

    // reset, then one start
    logic rst_n = 1'b1;
    int   n_ref = 0;
    initial #1 rst_n = 1'b0;
    always @(posedge ref_clk) if (n_ref < RST_CYC) n_ref <= n_ref + 1;
    always @(negedge ref_clk) if (n_ref >= RST_CYC) rst_n <= 1'b1;

    int   n_run;
    logic start;
    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            n_run <= 0; start <= 1'b0;
        end else begin
            if (n_run < START_AT + 1) n_run <= n_run + 1;
            start <= (n_run == START_AT - 1);
        end
    end

    logic signed [7:0] reading;
    logic        [5:0] tapa, tapb;
    logic              valid, flag, done, en, sel;

    // no clock gate: ref_g is REF
    logic busy;
    iq_mon #(.SETTLE(SETTLE), .WIN(WIN), .NMIN(NMIN), .TMAX(TMAX)) u_mon (
        .ref_clk(ref_clk), .rst_n(rst_n), .ref_g(ref_clk), .busy(busy), .start(start), .clk(clk), .cmpa(cmpa), .cmpb(cmpb),
        .cnt_i(cnt_i), .cnt_q(cnt_q), .en(en), .sel(sel), .tapa(tapa), .tapb(tapb),
        .reading(reading), .flag(flag), .valid(valid), .done(done));

    assign OUT = {reading, valid, flag, done, en, sel, tapa, tapb};
endmodule
