// iqmon_cosim -- rtl/iq_mon.sv for ngspice's d_cosim (Icarus, simulation="ivlng"), for the monitor and
// selftest benches. It resets itself and then starts one measurement.
//
// One input vector and one output vector; ivlng maps the first SPICE node of a port to its top bit, so
// list the nodes in the order below (most significant first).
//
//   IN[3:0]   SPICE: [ref cmp cnt_i cnt_q]
//     IN[3] ref_clk  100 MHz REF (the block's CLK too)
//     IN[2] cmp      the block's CMP
//     IN[1] cnt_i    the block's CNT_I (LO_IP / 64)
//     IN[0] cnt_q    the block's CNT_Q (LO_QP / 64)
//
//   OUT[19:0] SPICE: [r7 r6 r5 r4 r3 r2 r1 r0 valid flag done en tap5 tap4 tap3 tap2 tap1 tap0 sel1 sel0]
//     OUT[19:12] READING[7:0]  D = T0 + T1 - T2 - T3, two's complement (r7 the sign): 1/8 degree a count,
//                              positive when Q is late
//     OUT[11]    VALID         OUT[10] FLAG         OUT[9] DONE         OUT[8] EN (the block's EN)
//     OUT[7:2]   TAP[5:0]      OUT[1:0] SEL[1:0]    (the block's TAP5..TAP0 and SEL1 SEL0)
//   What the benches read at the end of a run (after DONE): READING, VALID, FLAG, DONE. A bench that finds
//   DONE low at its end has not run long enough and has no reading.
//
// Sequence (REF edges counted from time zero): the logic's reset is low from 1 ps until the falling REF
// edge after the RST_CYC-th rising edge (default 2); START is high for the one REF cycle that begins at the
// START_AT-th rising edge after that release (default 4); EN rises on the next rising edge, and DONE rises
// (and EN falls) 4 (SETTLE + 6) + 1 REF cycles after EN, or WSTART + WIN + 1 cycles after EN if that is
// later (the window's end): with the defaults SETTLE 3, WIN 32, WSTART 4 both are 37 cycles, 370 ns. With a 100 MHz REF whose first rising edge is at t0 and the defaults, EN
// is high from t0 + 60 ns to t0 + 430 ns and DONE from t0 + 430 ns: run to t0 + 480 ns or later.
//
// Parameters (iverilog -P iqmon_cosim.NAME=value): SETTLE, WIN, WSTART, NMIN, NMAX as in rtl/iq_mon.sv;
// RST_CYC and START_AT as above.
//
// ivlng advances Icarus in whole time units: 1 ps keeps the edges where SPICE put them. An adc_bridge gives
// X while its input is between in_low and in_high, and Verilog takes both 0 -> x and x -> 1 as rising
// edges: every input is taken as 1 only when it is a clean 1 (as tb/ctrl_cosim.sv does).
`timescale 1ps/1ps

module iqmon_cosim #(
    parameter int SETTLE   = 3,
    parameter int WIN      = 32,
    parameter int WSTART   = 4,
    parameter int NMIN     = 11,
    parameter int NMAX     = 13,
    parameter int RST_CYC  = 2,
    parameter int START_AT = 4
) (
    input  logic [3:0]  IN,
    output logic [19:0] OUT
);
    logic ref_clk, cmp, cnt_i, cnt_q;
    assign ref_clk = (IN[3] === 1'b1);
    assign cmp     = (IN[2] === 1'b1);
    assign cnt_i   = (IN[1] === 1'b1);
    assign cnt_q   = (IN[0] === 1'b1);

    // --- its own reset, then one start ---------------------------------------------------------------------
    logic rst_n = 1'b1;
    int   n_ref = 0;                       // rising REF edges from time zero (not reset)
    initial #1 rst_n = 1'b0;               // the negative edge that the asynchronous reset acts on
    always @(posedge ref_clk) if (n_ref < RST_CYC) n_ref <= n_ref + 1;
    always @(negedge ref_clk) if (n_ref >= RST_CYC) rst_n <= 1'b1;

    int   n_run;                           // rising REF edges after the release
    logic start;
    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            n_run <= 0; start <= 1'b0;
        end else begin
            if (n_run < START_AT + 1) n_run <= n_run + 1;
            start <= (n_run == START_AT - 1);
        end
    end

    // --- the logic ------------------------------------------------------------------------------------------
    logic signed [7:0] reading;
    logic        [5:0] tap;
    logic        [1:0] sel;
    logic              valid, flag, done, en;

    iq_mon #(.SETTLE(SETTLE), .WIN(WIN), .WSTART(WSTART), .NMIN(NMIN), .NMAX(NMAX)) u_mon (
        .ref_clk(ref_clk), .rst_n(rst_n), .start(start), .cmp(cmp), .cnt_i(cnt_i), .cnt_q(cnt_q),
        .en(en), .tap(tap), .sel(sel), .reading(reading), .flag(flag), .valid(valid), .done(done));

    assign OUT = {reading, valid, flag, done, en, tap, sel};
endmodule
