// ctrl_seq -- start-up sequencer, amplitude calibration, band search and pick by race, close and relock
// (REF domain). Counts are in REF cycles (10 ns); the values are the architecture's.
//
// Cold start (EN rises):
//   BIAS     bias on, AMP = AMP_START, VT_HOLD parks VTUNE, divider held         T_BIAS        2 us
//   CAL 0    amplitude calibration at the middle band (BAND 8), detector on      (1+7) T_DET   1.8 us
//   SEARCH   BAND 4-bit MSB first: per bit T_SETTLE with the divider held, then a race of N_RACE REF
//            edges with the MASH at N + RACE_OFS; FDIV first (fast) clears the bit  4 x 3.09 us  12.3 us
//   CAL 1    amplitude calibration again in the chosen band, detector off after  1.8 us
//   PICK     at the calibrated code, the nearer of the two bands around the channel (F15, F1):
//            SIGN  race at N: fast, the band runs above the channel (its push, or the search's half
//                  step): the pair is (BAND - 1, BAND); slow: (BAND, BAND + 1)    3.09 us
//            FINE  FINE_BITS races of the pair's lower band at N - o, SAR on o in steps of FINE_Q: slow
//                  keeps the bit, so m = FINE_Q (code + 1/2) is its distance below the channel
//                                                                                 3.09 + 4 x 2.63 us
//            NB    race of the upper band at N + r m - PARK_C, r = RACE_W / 64: slow keeps the upper
//                  band, fast the lower. The upper band locks below the centre, the lower above; their
//                  lock VTUNEs lie m / K_above and d / K_below from the centre (d the upper band's distance
//                  above the channel), so the upper one is nearer when d < (K_below / K_above) m. The
//                  races see each band at the park voltage, a little below the centre, which moves m up
//                  and d down by the same few MHz: PARK_C takes (1 + r) of that back     3.09 us
//            A pair with no band beyond 0 or 15 keeps the band it has.
//   CLOSE    divider released at N on a falling REF edge, VT_HOLD off on the next rising edge; the lock
//            detector starts T_LSETTLE after the close (the loop's pull-in), then LOCK after N_CLEAN clean
//            cycles with TUNE_LO and TUNE_HI clear                                4 us + 1.3 us
//   A close fails when TUNE_LO or TUNE_HI stays set for T_RAIL, or when LOCK has not come after
//   T_CLOSE_MAX: BAND steps toward the rail (TUNE_HI: up, TUNE_LO: down), the loop is parked for T_PARK
//   and closed again; a second failure raises BAND_ERR and parks the loop (F17).
// In lock: LOL (N_MISS misses in WIN cycles) with TUNE_LO or TUNE_HI set for T_RAIL_LOL cycles steps BAND
// toward the rail and closes again (that close is the one re-close); LOL with the window clear searches again from CAL 0.
// A restart (channel or RX/TX write) searches again from CAL 0. EN low stops everything.
//
// Pump control follows the cpump cell: CP_EN is the pump block's enable (its park divider, window
// comparator and legs; TUNE_LO = TUNE_HI = 0 and no park while it is low), VT_HOLD = 1 parks CPOUT at the
// window centre with the UP/DN legs off. So CP_EN is 1 from BIAS on, whenever EN is 1, and VT_HOLD alone
// parks the loop (every state but CLOSE and LOCKED); CP_EN is 0 only with EN 0.
//
// Races. The divider's word may change only while the divider is held (div_word in katydid_ctrl loads
// only while MMD_RSTN is low). MMD_RSTN rises on a REF edge; race_cnt counts FDIV edges from there; this
// block samples its done flag once, at the N_RACE-th REF edge after the release, and takes the decision
// through a second flop (crossing 1 of doc/crossings.md). The race word carries the divider's release
// latency (katydid_ctrl), so "fast" means f_I > (N + offset) f_REF.
//
// Amplitude search (common.md): code = 0; for bit = 32 .. 1: AMP = code | bit, wait T_DET, if AMP_HI = 0
// keep the bit. If code = 63: AMP_ERR, keep 63. Else AMP = code + 1 and check; while AMP_HI = 0 and
// AMP < 63, AMP + 1 and check again; AMP_HI = 0 at 63 is AMP_ERR. The detector clock runs at REF/2
// while the detector is on; the first trial waits one T_DET more for the detector to start.
//
// Clock gating. The state machine runs on gclk, REF through katydid_ctrl's clock gate, whose enable is
// active. In a steady lock (LOCKED, EN 1, no restart, no LOL, the window clear, rail_cnt 0, the detector
// clock low) every register of the state machine holds: tmr does not count in LOCKED, where nothing is
// timed. active is low then and the clock stops. Each input that can move a register raises active in the
// cycle before the edge that acts on it: a channel or RX/TX write (restart), EN written 0, LOL, TUNE_LO
// or TUNE_HI. All are REF registers, so the gate's latch takes a settled enable. rel_loop, on REF's falling
// edge, stays on clk.
`timescale 1ns/1ps

module ctrl_seq #(
    parameter int T_BIAS      = 200,   // 2 us, bias and oscillator start
    parameter int T_DET       = 22,    // 220 ns, detector and comparator settling a trial
    parameter int T_SETTLE    = 50,    // 0.5 us, band settling with the divider held, before a race
    parameter int N_RACE      = 256,   // REF edges a race
    parameter int T_PARK      = 100,   // 1 us, VTUNE back to the park voltage before a re-close
    parameter int T_RAIL      = 200,   // 2 us of TUNE_LO or TUNE_HI after a close: the band is wrong
    parameter int T_RAIL_LOL  = 8,     // in lock, LOL steps BAND toward a rail only if TUNE_LO or TUNE_HI has
                                       // stood 8 REF cycles: a phase jump's pump pulses can flag the window
                                       // for a cycle or two (rtl bench late_5ns with the pump table's Icp)
    parameter int T_LSETTLE   = 400,   // 4 us of pull-in after a close before the lock detector counts: its
                                       // window (about 1.2 ns either side) is wider than a true lock's 1 ns,
                                       // so clean cycles counted while the loop still pulls in can raise LOCK
                                       // 1.05 ns off (model bench, ss_hot, channel 22 transmit)
    parameter int T_CLOSE_MAX = 2500,  // 25 us from a close to LOCK
    parameter int T_RESETTLE  = 4,     // between two races of one band: the divider held, the word loaded
    parameter int FINE_BITS   = 5,     // the fine SAR's bits
    parameter int FINE_Q      = 96,    // its step, 2^-14 of N: 1.17 MHz at the VCO; 5 bits span 0..37.5 MHz
    parameter int RACE_W      = 64,    // r = K_below / K_above, 1/64: the varactor's gain below the window
                                       // centre over that above it, about the lock points
    parameter int PARK_C      = 164    // 2^-14 of N, 2.0 MHz at the VCO: VT_HOLD parks 7..14 mV below the
                                       // centre (model bench, pump runs at tt, ss_hot, ff_cold), so a band
                                       // reads about 1 MHz low in a race; (1 + r) x 1 MHz
) (
    input  logic       clk,          // REF: rel_loop on its falling edge
    input  logic       gclk,         // REF through the clock gate: the state machine
    input  logic       rst_n,
    input  logic       en,
    input  logic       restart,
    input  logic [5:0] amp_start,
    input  logic [6:0] race_ofs,     // the search's offset, 2^-8 of N
    input  logic       amp_hi_s,     // AMP_HI, synchronised
    input  logic       tune_lo_s,    // window comparator, synchronised
    input  logic       tune_hi_s,
    input  logic       race_done,    // race_cnt.done, FDIV domain
    input  logic       ld_clean,
    input  logic       ld_lol,
    output logic [3:0] band,
    output logic [5:0] amp,
    output logic       det_en,
    output logic       det_clk,
    output logic       vt_hold,
    output logic       cp_en,
    output logic       mmd_rstn,     // rel_race | rel_loop (both flops)
    output logic       mmd_run,      // the divider released or about to be: its word stands still
    output logic       bias_en,
    output logic       word_sel,     // 0: N (closed loop), 1: a race word, N + w_ofs
    output logic signed [14:0] w_ofs, // the race's offset from N, 2^-14 of N
    output logic       ld_en,
    output logic       lock,
    output logic       lol,
    output logic       amp_err,
    output logic       band_err,
    output logic       active        // the clock gate's enable: low in a steady lock
);
    typedef enum logic [3:0] {
        S_OFF, S_BIAS, S_DETON, S_CAL, S_SETTLE, S_RACE, S_PRECLOSE, S_RELEASE, S_CLOSE, S_LOCKED, S_PARK,
        S_BANDERR
    } state_t;

    typedef enum logic [1:0] { R_SEARCH, R_SIGN, R_FINE, R_NB } race_t;

    localparam logic W_N = 1'b0, W_RACE = 1'b1;
    localparam int   FB  = FINE_BITS;

    state_t      st;
    race_t       rk;           // which race
    logic        cal_pass;     // 0: at the middle band, 1: in the chosen band
    logic [5:0]  cal_code;     // bits kept so far
    logic [2:0]  cal_bit;      // bit under trial, 5..0
    logic        cal_chk;      // checking code + 1 and above
    logic [1:0]  sbit;         // band bit under search
    logic [FB-1:0] fcode;      // fine SAR: bits kept so far
    logic [2:0]  fbit;         // fine SAR: bit under trial
    logic        short_set;    // the next race is on the same band: T_RESETTLE
    logic        reclose;      // the one re-close has been used
    logic [15:0] tmr;
    logic [8:0]  rcnt;         // REF edges since the divider's release
    logic [15:0] rail_cnt;
    logic        race_s1, race_s2;
    logic        locked;
    logic        rel_race;     // divider released for a race, on a rising REF edge
    logic        loop_req;     // divider released for the closed loop: taken by rel_loop on the falling edge
    logic        rel_loop;

    // The closed loop's release is half a REF cycle late. While parked the PFD's UP stays high (REF sets
    // it, no FDIV edge clears it), so the first FDIV edge pairs with the REF edge before it. Released on a
    // rising edge, the first FDIV edge came MMD_LAT I periods (about 6 ns) after it, and the loop started
    // 6 ns late at every cycle; released on the falling edge, it comes about 1 ns after the next rising
    // edge. Races stay on the rising edge (their latency term in katydid_ctrl counts from it).
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) rel_loop <= 1'b0;
        else        rel_loop <= loop_req && en;

    // never both change near one edge: rel_race moves only while loop_req and rel_loop are low
    assign mmd_rstn = rel_race | rel_loop;
    // the REF-domain view: the divider's word may load only while this is 0 (katydid_ctrl)
    assign mmd_run  = rel_race | loop_req | rel_loop;

    // band one step toward the rail, or toward the failing verify race
    function automatic logic [3:0] step_up(input logic [3:0] b);
        return (b == 4'd15) ? b : b + 4'd1;
    endfunction
    function automatic logic [3:0] step_dn(input logic [3:0] b);
        return (b == 4'd0) ? b : b - 4'd1;
    endfunction

    assign lock = locked && !tune_lo_s && !tune_hi_s;

    // every register below holds while this is low (the clock gate's enable)
    assign active = !(st == S_LOCKED && en && !restart && !ld_lol && !tune_lo_s && !tune_hi_s
                      && rail_cnt == '0 && !det_en && !det_clk);

    // the trial's outcome: keep the bit under trial when AMP_HI = 0
    logic [5:0] code_n;
    assign code_n = amp_hi_s ? cal_code : amp;

    // the band after a search race: clear the bit under trial if fast, set the next one
    logic [3:0] band_srch;
    always_comb begin
        band_srch = band;
        if (race_s2) band_srch[sbit] = 1'b0;
        if (sbit != 2'd0) band_srch[sbit - 2'd1] = 1'b1;
    end

    // offsets, 2^-14 of N: the search's, a fine trial's (below N) and the upper band's (above N)
    localparam logic signed [14:0] OFS_Q = 15'(FINE_Q);
    logic signed [14:0] ofs_search;
    assign ofs_search = 15'({race_ofs, 6'd0});
    function automatic logic signed [14:0] ofs_fine(input logic [FB-1:0] c);
        return -(15'(c) * OFS_Q);
    endfunction
    // r m - PARK_C, r m = RACE_W (c + 1/2) FINE_Q / 64, at most 127 x 63 x FINE_Q / 128
    function automatic logic signed [14:0] ofs_nb(input logic [FB-1:0] c);
        logic [23:0] p;
        p = 24'(RACE_W) * 24'({c, 1'b1}) * 24'(FINE_Q);
        return 15'(p >> 7) - 15'(PARK_C);
    endfunction

    // the fine SAR after a trial: keep the bit when slow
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
            // channel or RX/TX written: park and search again from the middle band
            st <= S_DETON; tmr <= '0;
            cal_pass <= 1'b0; reclose <= 1'b0; band <= 4'd8;
            det_en <= 1'b1; det_clk <= 1'b0; vt_hold <= 1'b1; rel_race <= 1'b0; loop_req <= 1'b0;
            word_sel <= W_N; ld_en <= 1'b0; locked <= 1'b0; band_err <= 1'b0; amp_err <= 1'b0;
        end else begin
            if (st != S_LOCKED) tmr <= tmr + 1'b1;   // nothing is timed in lock
            det_clk <= det_en ? ~det_clk : 1'b0;
            case (st)
                S_OFF: begin
                    // EN is 1: start
                    st <= S_BIAS; tmr <= '0;
                    bias_en <= 1'b1; cp_en <= 1'b1; amp <= amp_start; band <= 4'd8;
                    amp_err <= 1'b0; band_err <= 1'b0; lol <= 1'b0;
                    reclose <= 1'b0; cal_pass <= 1'b0;
                end

                S_BIAS:
                    if (tmr == T_BIAS - 1) begin
                        st <= S_DETON; tmr <= '0; det_en <= 1'b1;
                    end

                S_DETON:   // detector starting; the first trial follows
                    if (tmr == T_DET - 1) begin
                        st <= S_CAL; tmr <= '0;
                        cal_code <= '0; cal_bit <= 3'd5; cal_chk <= 1'b0; amp <= 6'd32;
                        if (!cal_pass) amp_err <= 1'b0;
                    end

                S_CAL:
                    if (tmr == T_DET - 1) begin
                        tmr <= '0;
                        if (!cal_chk) begin
                            // amp = cal_code | (1 << cal_bit) is on trial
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

                S_SETTLE:   // divider held, BAND and word applied
                    if (tmr == (short_set ? T_RESETTLE : T_SETTLE) - 1) begin
                        st <= S_RACE; rel_race <= 1'b1; rcnt <= 9'd1;
                    end

                S_RACE: begin
                    rcnt <= rcnt + 1'b1;
                    if (rcnt == N_RACE) begin
                        race_s1  <= race_done;   // the single sample of the FDIV flag
                        rel_race <= 1'b0;
                    end
                    if (rcnt == N_RACE + 1) race_s2 <= race_s1;
                    if (rcnt == N_RACE + 2) race_decide(race_s2);
                end

                S_PRECLOSE:   // the divider's word is N from here on; the divider is released half a cycle on
                    begin
                        st <= S_RELEASE; loop_req <= 1'b1;
                    end

                S_RELEASE:    // the divider runs since the falling edge; its first FDIV edge comes about 1 ns
                    begin     // after this edge, so the legs go on here and the loop closes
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

                S_BANDERR: ;   // parked until EN, a channel or an RX/TX write

                default: st <= S_OFF;
            endcase
        end
    end

    // --- the steps that several states share (called from the always_ff above) ----------------------------

    // end of a calibration: the first goes on to the band search, the second to the pick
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

    // the first fine trial, on band b (the pair's lower band)
    task automatic fine_start(input logic [3:0] b);
        band  <= b;
        rk    <= R_FINE; st <= S_SETTLE; short_set <= 1'b0;
        fcode <= '0; fbit <= 3'(FB - 1);
        w_ofs <= ofs_fine(FB'(1) << (FB - 1));
    endtask

    task automatic close_next();
        st <= S_PRECLOSE; word_sel <= W_N; w_ofs <= '0;
    endtask

    // the decision of a race: fast = the N_RACE-th FDIV edge came first
    task automatic race_decide(input logic fast);
        tmr <= '0;
        case (rk)
            R_SEARCH: begin
                band <= band_srch;
                if (sbit != 2'd0) begin
                    sbit <= sbit - 2'd1;
                    st <= S_SETTLE;
                end else begin
                    st <= S_DETON; det_en <= 1'b1;      // CAL 1 in the chosen band
                end
            end
            R_SIGN:   // fast: the pair is (BAND - 1, BAND); slow: (BAND, BAND + 1)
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
                    band  <= band + 4'd1;              // the upper band, at N + r m
                    w_ofs <= ofs_nb(fcode_n);
                    rk <= R_NB; st <= S_SETTLE; short_set <= 1'b0;
                end
            end
            default: begin   // R_NB: slow keeps the upper band
                if (fast) band <= band - 4'd1;
                close_next();
            end
        endcase
    endtask

    // a close that did not lock: one re-close, stepping toward a rail that is set, then BAND_ERR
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
