// iq_monitor_beh -- behavioural model of the block iq_monitor (spice/iq_monitor.spice) for the RTL benches.
//
// From the LO's I and Q edges (lo_i, lo_q: LO_IP and LO_QP; LO_IN and LO_QN are their complements, so the
// second pair's XOR is the same wave and the model keeps one):
//   x     = A xor B (SEL 0, 1) or A xnor B (SEL 2, 3), with A = I, B = Q for SEL 0, 2 and A = Q, B = I for
//           SEL 1, 3; input B is taken SKEW_PS late (a gate asymmetry between its inputs, cancelled by the swap)
//   AVG   = x averaged by two first-order RC stages of TAU_NS each (the block's two-pole averager), so that
//           for quadrature Q e degrees late AVG = VDD (0.5 + e/180) (XOR) or VDD (0.5 - e/180) (XNOR)
//   CMP   = AVG > VDD (148 + TAP) / 360 + VOS, decided on CLK's falling edge and held until the next
//   CNT_I, CNT_Q = lo_i, lo_q divided by 64 (the top bit of a six-bit count of rising edges), held at 0
//           while EN = 0
// With EN = 0, x is 0 (nothing toggles) and AVG decays toward 0.
`timescale 1ns/1fs

module iq_monitor_beh #(
    parameter real VDD     = 1.8,
    parameter real TAU_NS  = 4.0,   // each RC stage: two in cascade settle about as the block's averager (slow pole ~6 ns)
    parameter real VOS     = 0.0,   // comparator offset, V
    parameter real SKEW_PS = 0.0    // input B's extra delay in the XOR/XNOR gate
) (
    input  logic       lo_i, lo_q,
    input  logic       en,
    input  logic [5:0] tap,
    input  logic [1:0] sel,
    input  logic       clk,
    output logic       cmp,
    output logic       cnt_i, cnt_q
);
    // --- the gate ---------------------------------------------------------------------------------------
    logic i_b, q_b, a, b, x;
    assign #(SKEW_PS * 1e-3) i_b = lo_i;      // the B-input path of the gate, SKEW_PS late
    assign #(SKEW_PS * 1e-3) q_b = lo_q;
    assign a = sel[0] ? lo_q : lo_i;
    assign b = sel[0] ? i_b  : q_b;
    assign x = en && ((a ^ b) ^ sel[1]);

    // --- the averager: exact two-pole response to the piecewise-constant x, updated at each change -------
    real v1 = 0.0, v2 = 0.0, t_last = 0.0;
    real x_last = 0.0;

    task automatic advance();
        real dt, k, v1n, u;
        dt  = $realtime - t_last;
        if (dt > 0.0) begin
            u   = x_last * VDD;
            k   = $exp(-dt / TAU_NS);
            v1n = u + (v1 - u) * k;
            // second stage driven by the first, whose response is u + (v1 - u) e^(-t/tau): exact solution
            v2  = u + (v2 - u) * k + (v1 - u) * (dt / TAU_NS) * k;
            v1  = v1n;
            t_last = $realtime;
        end
    endtask

    always @(x) begin
        advance();
        x_last = x ? 1.0 : 0.0;
    end

    // --- the comparator against the ladder tap ----------------------------------------------------------
    real vtap;
    initial cmp = 1'b0;
    always @(negedge clk) begin
        advance();
        vtap = VDD * (148.0 + tap) / 360.0;
        cmp <= (v2 > vtap + VOS);
    end

    // --- divide by 64 -------------------------------------------------------------------------------------
    logic [5:0] di = '0, dq = '0;
    always @(posedge lo_i or negedge en) if (!en) di <= '0; else di <= di + 1'b1;
    always @(posedge lo_q or negedge en) if (!en) dq <= '0; else dq <= dq + 1'b1;
    assign cnt_i = di[5];
    assign cnt_q = dq[5];
endmodule
