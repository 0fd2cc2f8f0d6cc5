// behavioural iq_monitor for the logic benches
`timescale 1ns/1fs

module iq_monitor_beh #(
    parameter real VDD        = 1.8,
    parameter real TAU_NS     = 2.0,   // each of two rc sections
    parameter real VOS_A      = 0.0,   // comparator offsets, V
    parameter real VOS_B      = 0.0,
    parameter real SKEW_PS    = 0.0,   // gate B input late
    parameter real CLK_DLY_NS = 0.2,   // clk buffer
    parameter real CMP_DLY_NS = 0.3    // decision after clk's fall
) (
    input  logic       lo_i, lo_q,
    input  logic       en,
    input  logic       sel,
    input  logic [5:0] tapa, tapb,
    output logic       clk,
    output logic       cmpa, cmpb,
    output logic       cnt_i, cnt_q
);
    // gates, x0 = I ^ Qb, x1 = Q ^ Ib, x2, x3 their complements
    logic i_b, q_b;
    logic [3:0] x;
    assign #(SKEW_PS * 1e-3) i_b = lo_i;
    assign #(SKEW_PS * 1e-3) q_b = lo_q;
    assign x[0] = lo_i ^ q_b;
    assign x[1] = lo_q ^ i_b;
    assign x[2] = ~(lo_i ^ q_b);
    assign x[3] = ~(lo_q ^ i_b);

    // averagers, exact two-section response, VDD/2 while EN 0
    real v1 [4], v2 [4], u [4];
    real t_last = 0.0;
    bit  run = 1'b0;
    initial for (int k = 0; k < 4; k++) begin v1[k] = VDD / 2.0; v2[k] = VDD / 2.0; u[k] = 0.0; end

    task automatic advance();
        real dt, kk;
        dt = $realtime - t_last;
        if (dt > 0.0 && run) begin
            kk = $exp(-dt / TAU_NS);
            for (int k = 0; k < 4; k++) begin
                v2[k] = u[k] + (v2[k] - u[k]) * kk + (v1[k] - u[k]) * (dt / TAU_NS) * kk;
                v1[k] = u[k] + (v1[k] - u[k]) * kk;
            end
        end
        t_last = $realtime;
    endtask

    always @(x or en) begin
        advance();
        run = en;
        for (int k = 0; k < 4; k++) begin
            u[k] = x[k] ? VDD : 0.0;
            if (!en) begin v1[k] = VDD / 2.0; v2[k] = VDD / 2.0; end
        end
    end

    // comparators, VDD (148 + TAP) / 360 + VOS; SEL 0 avg0, avg1, SEL 1 avg2, avg3
    real va, vb;
    initial begin cmpa = 1'b0; cmpb = 1'b0; end
    always @(negedge clk) begin
        advance();
        va = sel ? v2[2] : v2[0];
        vb = sel ? v2[3] : v2[1];
        cmpa <= #(CMP_DLY_NS) (va > VDD * (148.0 + tapa) / 360.0 + VOS_A);
        cmpb <= #(CMP_DLY_NS) (vb > VDD * (148.0 + tapb) / 360.0 + VOS_B);
    end

    // counts, CLK = LO_IP / 16, CNT = LO / 64, low while EN 0
    logic [5:0] ci = '0, cq = '0;
    always @(posedge lo_i or negedge en) if (!en) ci <= '0; else ci <= ci + 1'b1;
    always @(posedge lo_q or negedge en) if (!en) cq <= '0; else cq <= cq + 1'b1;
    assign #(CLK_DLY_NS) clk = ci[3];
    assign cnt_i = ci[5];
    assign cnt_q = cq[5];
endmodule
