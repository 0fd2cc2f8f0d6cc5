// the logic of the I/Q monitor (block iq_monitor): a REF domain that runs EN and the count window, and a
// clk domain (the block's CLK, LO_IP / 16) that searches the two comparators' taps.
//   SEL 0: comparator A on T0 (XOR, A = I, B = Q), B on T1 (XOR, A = Q, B = I)
//   SEL 1: comparator A on T2 (XNOR, A = I, B = Q), B on T3 (XNOR, A = Q, B = I)
//   V(TAP) = VDD (148 + TAP) / 360; XOR readings 32 + 2e, XNOR 32 - 2e (Q e degrees late)
//   D = (TA0 - TA2) + (TB1 - TB3) = 8e: 1/8 degree a count; each comparator's offset cancels in its pair
// crossings (doc/crossings.md): en is the clk domain's reset (released through sync2 on clk); done_c enters
// REF through sync2 and qualifies d_c, which stands still from before done_c rises; CNT_I, CNT_Q through sync2.
// Clock gating: the REF registers after the synchronisers hold while the monitor is idle (no start, EN low
// for OFF cycles, the count samples settled), as in lock; they run on ref_g, REF through the top's clock
// gate enabled by busy (a wrapper without the gate ties ref_g to REF). The synchronisers stay on REF (their
// inputs are asynchronous and may not reach a gate's enable). The clk domain needs no gate: the block's
// CLK runs only while EN.
`timescale 1ns/1ps

module iq_mon #(
    parameter int SETTLE   = 1,   // clk cycles after the reset's release before the first sample: the first
                                  // decision falls 8 LO + 2.5 clk after EN (19.4 ns at 2.480 GHz), past the
                                  // averagers' 13 ns at ss_hot; 0 would put it at 12.9 ns
    parameter int WIN      = 16,  // count window and EN -> VALID, REF cycles: CNT rises up to 140 ns after EN
                                  // are counted, 5 at 2.403 GHz (the fifth at 119.8 ns), 5..6 at 2.480
    parameter int NMIN     = 5,   // least n_I of a valid window: a good LO counts 5 or more; below about
                                  // 2.06 GHz the fifth edge comes after 140 ns
    parameter int TMAX     = 32,  // REF cycles from EN after which a missing clk-domain done ends the
                                  // measurement with VALID 0 (a healthy block's comes by cycle 13)
    parameter int OFF      = 3,   // least REF cycles of EN low before it rises again: the count and done
                                  // synchronisers see the held chains, the clk domain resets, the averagers
                                  // precharge
    parameter int FLAG_LIM = 24   // |D| above this flags: 3 degrees
) (
    input  logic ref_clk, rst_n,
    input  logic ref_g,                 // REF through the clock gate, enabled by busy
    input  logic start,                 // one REF cycle: run one measurement; during one, run it again
    input  logic clk,                   // block CLK: LO_IP / 16, running only while EN
    input  logic cmpa, cmpb,            // decided on clk's falling edge, held to the next
    input  logic cnt_i, cnt_q,          // LO_IP / 64, LO_QP / 64, low while EN = 0
    output logic en,
    output logic sel,
    output logic [5:0] tapa, tapb,
    output logic signed [7:0] reading,  // D when valid, else 0
    output logic flag,                  // valid and |D| > FLAG_LIM
    output logic valid,
    output logic done,
    output logic busy                   // the REF registers may move at the next edge
);
    localparam logic [5:0] TAP_MID = 6'd32;
    localparam int OFFC = (OFF > 1) ? OFF - 1 : 0;
    localparam logic signed [7:0] LIM = 8'(FLAG_LIM);

    // clk domain
    logic rst_c_n;
    sync2 u_s_rst (.clk(clk), .rst_n(en), .d(1'b1), .q(rst_c_n));

    typedef enum logic [2:0] {C_SETTLE, C_SEARCH, C_SELW, C_SUM, C_DONE} cst_t;
    cst_t       cst;
    logic [2:0] scnt;
    logic [5:0] code_a, code_b, bitm, ca_new, cb_new;
    logic [5:0] ta0, tb1, ta2, tb3;
    logic       done_c;
    logic signed [7:0] d_c;

    assign ca_new = cmpa ? tapa : code_a;   // keep the bit under test when AVG is above V(TAP)
    assign cb_new = cmpb ? tapb : code_b;

    always_ff @(posedge clk or negedge rst_c_n) begin
        if (!rst_c_n) begin
            cst <= (SETTLE > 0) ? C_SETTLE : C_SEARCH;
            scnt <= '0; sel <= 1'b0; tapa <= TAP_MID; tapb <= TAP_MID;   // the first trial stands from reset
            code_a <= '0; code_b <= '0; bitm <= 6'b100000;
            ta0 <= '0; tb1 <= '0; ta2 <= '0; tb3 <= '0; d_c <= '0; done_c <= 1'b0;
        end else begin
            case (cst)
                C_SETTLE: begin
                    if (scnt == 3'(SETTLE - 1)) cst <= C_SEARCH;
                    else scnt <= scnt + 1'b1;
                end
                C_SEARCH: begin
                    if (bitm[0]) begin
                        code_a <= '0; code_b <= '0; bitm <= 6'b100000;
                        tapa <= TAP_MID; tapb <= TAP_MID;
                        if (!sel) begin
                            ta0 <= ca_new; tb1 <= cb_new; sel <= 1'b1;
                            cst <= C_SELW;
                        end else begin
                            ta2 <= ca_new; tb3 <= cb_new; sel <= 1'b0; cst <= C_SUM;
                        end
                    end else begin
                        code_a <= ca_new; code_b <= cb_new; bitm <= bitm >> 1;
                        tapa <= ca_new | (bitm >> 1); tapb <= cb_new | (bitm >> 1);
                    end
                end
                C_SELW: cst <= C_SEARCH;        // one decision skipped: SEL settles over a whole
                                                // period, a two-cycle path (flow/katydid.sdc)
                C_SUM: begin
                    d_c <= ($signed({2'b00, ta0}) - $signed({2'b00, ta2}))
                         + ($signed({2'b00, tb1}) - $signed({2'b00, tb3}));
                    done_c <= 1'b1;
                    cst <= C_DONE;
                end
                default: ;
            endcase
        end
    end

    // REF domain
    logic done_s, ci_s, cq_s, ci_d, cq_d;
    sync2 u_s_done (.clk(ref_clk), .rst_n(rst_n), .d(done_c), .q(done_s));
    sync2 u_s_ci   (.clk(ref_clk), .rst_n(rst_n), .d(cnt_i),  .q(ci_s));
    sync2 u_s_cq   (.clk(ref_clk), .rst_n(rst_n), .d(cnt_q),  .q(cq_s));

    typedef enum logic [1:0] {R_IDLE, R_OFF, R_RUN, R_WAIT} rst_t;
    rst_t       st;
    logic [5:0] wcnt;               // REF cycles since EN rose
    logic [1:0] offc;               // REF cycles of EN low, saturating at OFFC
    logic [3:0] n_i, n_q, n_i_nx, n_q_nx;
    logic [3:0] n_diff;
    logic       win_ok, last;

    assign n_i_nx = n_i + 4'((ci_s && !ci_d && n_i != 4'hf) ? 1 : 0);
    assign n_q_nx = n_q + 4'((cq_s && !cq_d && n_q != 4'hf) ? 1 : 0);
    assign n_diff = (n_i_nx >= n_q_nx) ? n_i_nx - n_q_nx : n_q_nx - n_i_nx;
    assign win_ok = (n_i_nx >= 4'(NMIN)) && (n_diff <= 4'd1);
    assign last   = (wcnt == 6'(WIN - 1));

    assign busy = start || en || (st != R_IDLE) || (offc != 2'(OFFC)) || (ci_s != ci_d) || (cq_s != cq_d);

    always_ff @(posedge ref_g or negedge rst_n) begin
        if (!rst_n) begin
            st <= R_IDLE; en <= 1'b0; offc <= 2'(OFFC); wcnt <= '0; n_i <= '0; n_q <= '0;
            ci_d <= 1'b0; cq_d <= 1'b0; reading <= '0; valid <= 1'b0; done <= 1'b0;
        end else begin
            ci_d <= ci_s;
            cq_d <= cq_s;
            if (en) offc <= '0;
            else if (offc != 2'(OFFC)) offc <= offc + 1'b1;
            if (start) begin
                reading <= '0; valid <= 1'b0; done <= 1'b0;
                wcnt <= '0; n_i <= '0; n_q <= '0;
                if (!en && offc == 2'(OFFC)) begin
                    st <= R_RUN; en <= 1'b1;
                end else begin
                    st <= R_OFF; en <= 1'b0;
                end
            end else begin
                case (st)
                    R_OFF: if (offc == 2'(OFFC)) begin
                        st <= R_RUN; en <= 1'b1;
                    end
                    R_RUN: begin
                        wcnt <= wcnt + 1'b1;
                        n_i <= n_i_nx;
                        n_q <= n_q_nx;
                        if (last) begin
                            if (!win_ok || done_s) begin
                                st <= R_IDLE; en <= 1'b0; done <= 1'b1;
                                valid <= win_ok;
                                reading <= win_ok ? d_c : '0;
                            end else begin
                                st <= R_WAIT;
                            end
                        end
                    end
                    R_WAIT: begin               // the window was good; the clk domain is late
                        wcnt <= wcnt + 1'b1;
                        if (done_s || wcnt == 6'(TMAX - 1)) begin
                            st <= R_IDLE; en <= 1'b0; done <= 1'b1;
                            valid <= done_s;
                            reading <= done_s ? d_c : '0;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

    assign flag = valid && ((reading > LIM) || (reading < -LIM));
endmodule
