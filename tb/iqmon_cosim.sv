// rtl/iq_mon.sv for ngspice's d_cosim (Icarus, simulation="ivlng"), for the monitor and selftest benches.
// One input vector, one output vector; ivlng maps the first SPICE node of a port to its top bit:
//
//   IN[5:0]   SPICE: [ref clk cmpa cmpb cnt_i cnt_q]
//     IN[5] ref_clk  100 MHz REF
//     IN[4] clk      the block's CLK (LO_IP / 16)
//     IN[3] cmpa     IN[2] cmpb      the block's CMPA, CMPB
//     IN[1] cnt_i    IN[0] cnt_q     the block's CNT_I, CNT_Q (LO_IP / 64, LO_QP / 64)
//
//   OUT[24:0] SPICE: [r7 r6 r5 r4 r3 r2 r1 r0 valid flag done en sel tapa5 tapa4 tapa3 tapa2 tapa1 tapa0
//                     tapb5 tapb4 tapb3 tapb2 tapb1 tapb0]
//     OUT[24:17] READING[7:0]  D = (TA0 - TA2) + (TB1 - TB3), two's complement (r7 the sign), 1/8 degree a
//                              count, positive when Q is late; 0 when not VALID
//     OUT[16] VALID   OUT[15] FLAG   OUT[14] DONE   OUT[13] EN   OUT[12] SEL
//     OUT[11:6] TAPA[5:0]   OUT[5:0] TAPB[5:0]
//
// its own reset and start: the reset is low from 1 ps to the falling REF edge after the RST_CYC-th rising
// edge (default 2); START is high for the REF cycle that begins at the START_AT-th rising edge after that
// (default 4); EN rises on the next rising edge, and VALID, FLAG, DONE are set and EN falls WIN (16) REF
// cycles after it (later only if the clk domain has not finished by then). With REF's first rising edge at
// t0 and the defaults: EN from t0 + 60 ns to t0 + 220 ns, DONE from t0 + 220 ns.
// parameters (iverilog -P iqmon_cosim.NAME=value): SETTLE, WIN, NMIN, TMAX as in rtl/iq_mon.sv; RST_CYC,
// START_AT as above.
// ivlng advances Icarus in whole time units (1 ps here). An adc_bridge gives X between its thresholds, and
// Verilog takes 0 -> x and x -> 1 as edges: every input counts as 1 only when a clean 1.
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

    // no clock gate here: the REF registers on REF itself (the benches compile iq_mon and sync2 alone)
    logic busy;
    iq_mon #(.SETTLE(SETTLE), .WIN(WIN), .NMIN(NMIN), .TMAX(TMAX)) u_mon (
        .ref_clk(ref_clk), .rst_n(rst_n), .ref_g(ref_clk), .busy(busy), .start(start), .clk(clk), .cmpa(cmpa), .cmpb(cmpb),
        .cnt_i(cnt_i), .cnt_q(cnt_q), .en(en), .sel(sel), .tapa(tapa), .tapb(tapb),
        .reading(reading), .flag(flag), .valid(valid), .done(done));

    assign OUT = {reading, valid, flag, done, en, sel, tapa, tapb};
endmodule
