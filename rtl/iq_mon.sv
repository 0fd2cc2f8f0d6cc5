// i/q monitor logic, doc/notes/monitor.md, doc/crossings.md
// D = (TA0 - TA2) + (TB1 - TB3) = 8e, 1/8 degree a count
`timescale 1ns/1ps

module iq_mon #(
    parameter int SETTLE   = 1,   // clk cycles: first decision 19.4 ns after EN, averagers 13 ns
    parameter int WIN      = 16,  // count window, REF cycles: 5 I counts at 2.403 GHz
    parameter int NMIN     = 5,   // least n_I of a valid window, fails below ~2.06 GHz
    parameter int TMAX     = 32,  // done timeout, REF cycles (healthy by 13)
    parameter int OFF      = 3,   // least REF cycles of EN low: resync, reset, precharge
    parameter int FLAG_LIM = 24   // flag above |D|, 3 degrees
) (
    input  logic ref_clk, rst_n,
    input  logic ref_g,                 // gated REF
    input  logic start,                 // one REF cycle pulse
    input  logic clk,                   // LO_IP / 16, only while EN
    input  logic cmpa, cmpb,            // decided on clk fall
    input  logic cnt_i, cnt_q,          // LO_IP / 64, LO_QP / 64
    output logic en,
    output logic sel,
    output logic [5:0] tapa, tapb,
    output logic signed [7:0] reading,  // D when valid, else 0
    output logic flag,                  // valid and |D| > FLAG_LIM
    output logic valid,
    output logic done,
    output logic busy                   // clock gate enable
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

    assign ca_new = cmpa ? tapa : code_a;   // keep bit if AVG > V(TAP)
    assign cb_new = cmpb ? tapb : code_b;

    always_ff @(posedge clk or negedge rst_c_n) begin
        if (!rst_c_n) begin
            cst <= (SETTLE > 0) ? C_SETTLE : C_SEARCH;
            scnt <= '0; sel <= 1'b0; tapa <= TAP_MID; tapb <= TAP_MID;   // first trial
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
                C_SELW: cst <= C_SEARCH;        // skip one decision, SEL two-cycle path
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
    logic [5:0] wcnt;               // REF cycles since EN
    logic [1:0] offc;               // EN low cycles, saturating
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
                    R_WAIT: begin               // good window, clk domain late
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
