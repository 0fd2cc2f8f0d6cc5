// sequencer: start-up, calibration, band search and pick, close, relock; doc/notes/logic.md
`timescale 1ns/1ps

module ctrl_seq #(
    parameter int T_BIAS      = 200,   // 2 us, bias and oscillator start
    parameter int T_DET       = 22,    // 220 ns, detector settling a trial
    parameter int T_SETTLE    = 50,    // 0.5 us, band settling before a race
    parameter int N_RACE      = 256,   // REF edges a race
    parameter int T_PARK      = 100,   // 1 us, back to park before a re-close
    parameter int T_RAIL      = 200,   // 2 us on a rail after a close
    parameter int T_RAIL_LOL  = 8,     // rail in lock: a phase jump flags 1..2 cycles (late_5ns)
    parameter int T_LSETTLE   = 400,   // 4 us pull-in: LOCK 1.05 ns off without (model, ss_hot, 22 tx)
    parameter int T_CLOSE_MAX = 2500,  // 25 us, close to LOCK
    parameter int T_RESETTLE  = 4,     // between races of one band
    parameter int FINE_BITS   = 5,     // fine sar bits
    parameter int FINE_Q      = 96,    // 2^-14 of N, 1.17 MHz a step, 37.5 MHz span
    parameter int RACE_W      = 64,    // r = K_below / K_above, 1/64
    parameter int PARK_C      = 164    // 2^-14 of N, 2.0 MHz: park 7..14 mV low, (1 + r) x 1 MHz
) (
    input  logic       clk,          // REF, rel_loop on its fall
    input  logic       gclk,         // gated REF, state machine
    input  logic       rst_n,
    input  logic       en,
    input  logic       restart,
    input  logic [5:0] amp_start,
    input  logic [6:0] race_ofs,     // search offset, 2^-8 of N
    input  logic       amp_hi_s,     // synchronised
    input  logic       tune_lo_s,    // window comparator, synchronised
    input  logic       tune_hi_s,
    input  logic       race_done,    // fdiv domain
    input  logic       ld_clean,
    input  logic       ld_lol,
    output logic [3:0] band,
    output logic [5:0] amp,
    output logic       det_en,
    output logic       det_clk,
    output logic       vt_hold,
    output logic       cp_en,
    output logic       mmd_rstn,     // rel_race | rel_loop
    output logic       mmd_run,      // word frozen
    output logic       bias_en,
    output logic       word_sel,     // 0 N, 1 race word
    output logic signed [14:0] w_ofs, // race offset, 2^-14 of N
    output logic       ld_en,
    output logic       lock,
    output logic       lol,
    output logic       amp_err,
    output logic       band_err,
    output logic       active        // clock gate enable, low in steady lock
);
    typedef enum logic [3:0] {
        S_OFF, S_BIAS, S_DETON, S_CAL, S_SETTLE, S_RACE, S_PRECLOSE, S_RELEASE, S_CLOSE, S_LOCKED, S_PARK,
        S_BANDERR
    } state_t;

    typedef enum logic [1:0] { R_SEARCH, R_SIGN, R_FINE, R_NB } race_t;

    localparam logic W_N = 1'b0, W_RACE = 1'b1;
    localparam int   FB  = FINE_BITS;

    state_t      st;
    race_t       rk;           // race kind
    logic        cal_pass;     // 0 middle band, 1 chosen band
    logic [5:0]  cal_code;     // bits kept so far
    logic [2:0]  cal_bit;      // bit under trial, 5..0
    logic        cal_chk;      // code + 1 check
    logic [1:0]  sbit;         // band bit under search
    logic [FB-1:0] fcode;      // fine sar bits kept
    logic [2:0]  fbit;         // fine sar bit under trial
    logic        short_set;    // same band next, T_RESETTLE
    logic        reclose;      // re-close used
    logic [15:0] tmr;
    logic [8:0]  rcnt;         // REF edges since release
    logic [15:0] rail_cnt;
    logic        race_s1, race_s2;
    logic        locked;
    logic        rel_race;     // race release, rising edge
    logic        loop_req;     // loop release request
    logic        rel_loop;

    // loop release on the falling edge: first fdiv 1 ns after REF, not 6 ns
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) rel_loop <= 1'b0;
        else        rel_loop <= loop_req && en;

    // divider release, never both near one edge
    assign mmd_rstn = rel_race | rel_loop;
    // word loads only while low
    assign mmd_run  = rel_race | loop_req | rel_loop;

    // band step, held at 0 and 15
    function automatic logic [3:0] step_up(input logic [3:0] b);
        return (b == 4'd15) ? b : b + 4'd1;
    endfunction
    function automatic logic [3:0] step_dn(input logic [3:0] b);
        return (b == 4'd0) ? b : b - 4'd1;
    endfunction

    assign lock = locked && !tune_lo_s && !tune_hi_s;

    // clock gate enable
    assign active = !(st == S_LOCKED && en && !restart && !ld_lol && !tune_lo_s && !tune_hi_s
                      && rail_cnt == '0 && !det_en && !det_clk);

    // calibration trial, keep on AMP_HI 0
    logic [5:0] code_n;
    assign code_n = amp_hi_s ? cal_code : amp;

    // search step, clear bit if fast
    logic [3:0] band_srch;
    always_comb begin
        band_srch = band;
        if (race_s2) band_srch[sbit] = 1'b0;
        if (sbit != 2'd0) band_srch[sbit - 2'd1] = 1'b1;
    end

    // race offsets, 2^-14 of N
    localparam logic signed [14:0] OFS_Q = 15'(FINE_Q);
    logic signed [14:0] ofs_search;
    assign ofs_search = 15'({race_ofs, 6'd0});
    function automatic logic signed [14:0] ofs_fine(input logic [FB-1:0] c);
        return -(15'(c) * OFS_Q);
    endfunction
    // r m - PARK_C, m = (c + 1/2) FINE_Q
    function automatic logic signed [14:0] ofs_nb(input logic [FB-1:0] c);
        logic [23:0] p;
        p = 24'(RACE_W) * 24'({c, 1'b1}) * 24'(FINE_Q);
        return 15'(p >> 7) - 15'(PARK_C);
    endfunction

    // fine sar step, keep bit if slow
    logic [FB-1:0] fcode_n;
    assign fcode_n = race_s2 ? fcode : (fcode | (FB'(1) << fbit));

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            st <= S_OFF; rk <= R_SEARCH;
            cal_pass <= 1'b0; cal_code <= '0; cal_bit <= 3'd5; cal_chk <= 1'b0;
            sbit <= 2'd3; fcode <= '0; fbit <= '0; short_set <= 1'b0; w_ofs <= '0; reclose <= 1'b0;
            tmr <= '0; rcnt <= '0; rail_cnt <= '0; race_s1 <= 1'b0; race_s2 <= 1'b0;
            rel_race <= 1'b0; loop_req <= 1'b0;
            band <= 4'd8; amp <= '0;
            det_en <= 1'b0; det_clk <= 1'b0; vt_hold <= 1'b1; cp_en <= 1'b0;
            bias_en <= 1'b0; word_sel <= W_N; ld_en <= 1'b0;
            locked <= 1'b0; lol <= 1'b0; amp_err <= 1'b0; band_err <= 1'b0;
        end else if (!en) begin
            st <= S_OFF;
            amp <= '0; det_en <= 1'b0; det_clk <= 1'b0; vt_hold <= 1'b1; cp_en <= 1'b0;
            rel_race <= 1'b0; loop_req <= 1'b0; bias_en <= 1'b0; word_sel <= W_N; ld_en <= 1'b0;
            locked <= 1'b0; lol <= 1'b0;
        end else if (restart && st != S_OFF && st != S_BIAS) begin
            // restart from the middle band
            st <= S_DETON; tmr <= '0;
            cal_pass <= 1'b0; reclose <= 1'b0; band <= 4'd8;
            det_en <= 1'b1; det_clk <= 1'b0; vt_hold <= 1'b1; rel_race <= 1'b0; loop_req <= 1'b0;
            word_sel <= W_N; ld_en <= 1'b0; locked <= 1'b0; band_err <= 1'b0; amp_err <= 1'b0;
        end else begin
            if (st != S_LOCKED) tmr <= tmr + 1'b1;   // held in lock
            det_clk <= det_en ? ~det_clk : 1'b0;
            case (st)
                S_OFF: begin
                    // cold start
                    st <= S_BIAS; tmr <= '0;
                    bias_en <= 1'b1; cp_en <= 1'b1; amp <= amp_start; band <= 4'd8;
                    amp_err <= 1'b0; band_err <= 1'b0; lol <= 1'b0;
                    reclose <= 1'b0; cal_pass <= 1'b0;
                end

                S_BIAS:
                    if (tmr == T_BIAS - 1) begin
                        st <= S_DETON; tmr <= '0; det_en <= 1'b1;
                    end

                S_DETON:   // detector start
                    if (tmr == T_DET - 1) begin
                        st <= S_CAL; tmr <= '0;
                        cal_code <= '0; cal_bit <= 3'd5; cal_chk <= 1'b0; amp <= 6'd32;
                        if (!cal_pass) amp_err <= 1'b0;
                    end

                S_CAL:
                    if (tmr == T_DET - 1) begin
                        tmr <= '0;
                        if (!cal_chk) begin
                            // trial of cal_code | 1 << cal_bit
                            cal_code <= code_n;
                            if (cal_bit != 3'd0) begin
                                cal_bit <= cal_bit - 3'd1;
                                amp     <= code_n | (6'd1 << (cal_bit - 3'd1));
                            end else if (code_n == 6'd63) begin
                                amp_err <= 1'b1;
                                amp     <= 6'd63;
                                cal_done();
                            end else begin
                                cal_chk <= 1'b1;
                                amp     <= code_n + 6'd1;
                            end
                        end else if (amp_hi_s) begin
                            cal_done();
                        end else if (amp == 6'd63) begin
                            amp_err <= 1'b1;
                            cal_done();
                        end else begin
                            amp <= amp + 6'd1;
                        end
                    end

                S_SETTLE:   // divider held
                    if (tmr == (short_set ? T_RESETTLE : T_SETTLE) - 1) begin
                        st <= S_RACE; rel_race <= 1'b1; rcnt <= 9'd1;
                    end

                S_RACE: begin
                    rcnt <= rcnt + 1'b1;
                    if (rcnt == N_RACE) begin
                        race_s1  <= race_done;   // one sample, crossing 1
                        rel_race <= 1'b0;
                    end
                    if (rcnt == N_RACE + 1) race_s2 <= race_s1;
                    if (rcnt == N_RACE + 2) race_decide(race_s2);
                end

                S_PRECLOSE:   // word N, release on the fall
                    begin
                        st <= S_RELEASE; loop_req <= 1'b1;
                    end

                S_RELEASE:    // legs on, loop closed
                    begin
                        st <= S_CLOSE; tmr <= '0; rail_cnt <= '0;
                        vt_hold <= 1'b0; ld_en <= 1'b0;
                    end

                S_CLOSE: begin
                    rail_cnt <= (tune_lo_s || tune_hi_s) ? rail_cnt + 1'b1 : '0;
                    if (tmr == T_LSETTLE - 1) ld_en <= 1'b1;
                    if (ld_clean && !tune_lo_s && !tune_hi_s) begin
                        st <= S_LOCKED; locked <= 1'b1; lol <= 1'b0;
                    end else if (rail_cnt == T_RAIL - 1 || tmr == T_CLOSE_MAX - 1) begin
                        close_failed();
                    end
                end

                S_LOCKED: begin
                    rail_cnt <= (tune_lo_s || tune_hi_s) ? rail_cnt + 1'b1 : '0;
                    if (ld_lol) begin
                        lol <= 1'b1; locked <= 1'b0;
                        if ((tune_lo_s || tune_hi_s) && rail_cnt >= T_RAIL_LOL - 1) begin
                            reclose <= 1'b1;
                            band    <= tune_hi_s ? step_up(band) : step_dn(band);
                            park();
                        end else begin
                            reclose <= 1'b0; cal_pass <= 1'b0; band <= 4'd8;
                            st <= S_DETON; tmr <= '0; det_en <= 1'b1;
                            vt_hold <= 1'b1; loop_req <= 1'b0; ld_en <= 1'b0;
                        end
                    end
                end

                S_PARK:
                    if (tmr == T_PARK - 1) begin
                        st <= S_RELEASE; loop_req <= 1'b1;
                    end

                S_BANDERR: ;   // parked until a write

                default: st <= S_OFF;
            endcase
        end
    end

    // shared steps

    // calibration end: search, then pick
    task automatic cal_done();
        det_en    <= 1'b0;
        tmr       <= '0;
        st        <= S_SETTLE;
        short_set <= 1'b0;
        word_sel  <= W_RACE;
        if (!cal_pass) begin
            cal_pass <= 1'b1;
            rk <= R_SEARCH; sbit <= 2'd3; band <= 4'b1000; w_ofs <= ofs_search;
        end else begin
            rk <= R_SIGN; w_ofs <= '0;
        end
    endtask

    // first fine trial, lower band
    task automatic fine_start(input logic [3:0] b);
        band  <= b;
        rk    <= R_FINE; st <= S_SETTLE; short_set <= 1'b0;
        fcode <= '0; fbit <= 3'(FB - 1);
        w_ofs <= ofs_fine(FB'(1) << (FB - 1));
    endtask

    task automatic close_next();
        st <= S_PRECLOSE; word_sel <= W_N; w_ofs <= '0;
    endtask

    // race decision
    task automatic race_decide(input logic fast);
        tmr <= '0;
        case (rk)
            R_SEARCH: begin
                band <= band_srch;
                if (sbit != 2'd0) begin
                    sbit <= sbit - 2'd1;
                    st <= S_SETTLE;
                end else begin
                    st <= S_DETON; det_en <= 1'b1;      // CAL 1
                end
            end
            R_SIGN:   // pair below if fast, above if slow
                if (fast) begin
                    if (band == 4'd0) close_next();
                    else              fine_start(band - 4'd1);
                end else begin
                    if (band == 4'd15) close_next();
                    else               fine_start(band);
                end
            R_FINE: begin
                fcode <= fcode_n;
                if (fbit != 3'd0) begin
                    fbit  <= fbit - 3'd1;
                    w_ofs <= ofs_fine(fcode_n | (FB'(1) << (fbit - 3'd1)));
                    st <= S_SETTLE; short_set <= 1'b1;
                end else begin
                    band  <= band + 4'd1;              // upper band at N + r m
                    w_ofs <= ofs_nb(fcode_n);
                    rk <= R_NB; st <= S_SETTLE; short_set <= 1'b0;
                end
            end
            default: begin   // R_NB, slow keeps the upper band
                if (fast) band <= band - 4'd1;
                close_next();
            end
        endcase
    endtask

    // failed close: one re-close, then BAND_ERR
    task automatic close_failed();
        if (!reclose) begin
            reclose <= 1'b1;
            if (tune_hi_s)      band <= step_up(band);
            else if (tune_lo_s) band <= step_dn(band);
            park();
        end else begin
            st <= S_BANDERR; band_err <= 1'b1;
            vt_hold <= 1'b1; loop_req <= 1'b0; ld_en <= 1'b0;
        end
    endtask

    task automatic park();
        st <= S_PARK; tmr <= '0;
        vt_hold <= 1'b1; loop_req <= 1'b0; ld_en <= 1'b0; word_sel <= W_N;
    endtask
endmodule
