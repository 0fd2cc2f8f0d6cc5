// katydid_ctrl -- the logic of katydid-lo: registers, start-up sequencer, amplitude calibration, band search
// by race, verify, lock detector, and the MASH driving the multi-modulus divider.
//
// Three clock domains and their crossings (doc/crossings.md):
//   REF    (ref_clk, 100 MHz): ctrl_regs, ctrl_seq, lock_det's counting, div_word, iq_mon's sequence
//   FDIV   (fdiv, the divider's output): mash2 and race_cnt; lock_det's FDIV_DLY sample
//   IQ_CLK (iq_clk, the monitor's LO_IP / 16, 150..155 MHz, only while IQ_EN): iq_mon's tap search
// The divider's word div_word is a REF register that loads only while the divider is held and not about to
// be released (mmd_run low: MMD_RSTN low, MASH held), so the MASH reads a word that stands still while it
// runs (crossing 2). MMD_RSTN rises on a rising REF edge for a race, on a falling one for the closed loop
// (ctrl_seq).
//
// Pump: CP_EN = 1 whenever EN = 1 (the cpump cell's park and window comparator need it); VT_HOLD = 1
// parks VTUNE with the pump's legs off; the loop is closed when VT_HOLD = 0 (ctrl_seq).
//
// Divider word. N = 24 + frac / 2^20 from chan_word. The closed loop runs the MASH at N. A race runs it at
//   N_race = N_t + (N_t - MMD_LAT) / 256,   N_t = N + w_ofs / 2^14,
// where w_ofs is the sequencer's signed offset (the search's RACE_OFS / 256, 0 for the sign race, a fine
// trial's -o, the upper band's +r m; rtl/ctrl_seq.sv) and MMD_LAT = 15 is the divider's release latency in I periods (its first
// FDIV edge comes on the 15th I edge after MMD_RSTN rises; mmd bench, tt: 14.74). The 256th FDIV edge then
// comes at (MMD_LAT + 255 N_race) I periods, which equals 256 N_t: the race is fast exactly when
// f_I > N_t f_REF. (The exact term divides by 255; the 1/255 left out is 0.04 I periods in a race.)
// The MASH's first two cycles carry no fraction (the first runs on the P of the release, the second on
// the MASH's first output, still 0), so 255 cycles hold only 253 fractions: the race word's fraction F is
// raised by 2 F / 256 (w_race), without which the 256th edge came up to 2 I periods early and a race read
// fast up to 1.6 MHz at the VCO too soon (logic bench, channel 19 transmit). Where F + 2 F / 256 carries
// into the integer part (F above 0.992) the edge comes up to 2 I periods late instead.
//
// P = (integer part of the word) - 16 + y: 8 + y at N = 24.xx, 7 + y in a fine race below 24, 9 + y in an
// upper-band race above 25.
//
// I/Q monitor (iq_mon): off (IQ_EN 0, nothing in the block toggles) in every state of the sequencer, lock
// included, until the register IQ is written with IQ_START; one measurement then runs (16 REF cycles from
// IQ_EN to VALID) and its reading, VALID, FLAG and DONE are read from IQ and IQ_READ (rtl/ctrl_regs.sv).
// IQ_CLK (the block's LO_IP / 16, running only while IQ_EN) clocks the search of IQ_TAPA, IQ_TAPB and
// IQ_SEL on IQ_CMPA, IQ_CMPB; IQ_CNT_I and IQ_CNT_Q are LO/64 into REF (doc/crossings.md, crossings 4..6).
//
// Clock gating (ckgate, the kit's integrated clock gate), so that in lock only what lock needs is clocked:
//   ref_seq   REF to the sequencer and the divider word's registers (w_t, w_lat, div_word), enabled by the
//             sequencer's active: off in a steady lock, on from the cycle before any edge that moves one of
//             them (a channel or RX/TX write, EN 0, LOL, TUNE_LO, TUNE_HI; rtl/ctrl_seq.sv)
//   ctrl_regs the stored registers on REF while bus_we
//   iq_mon    the monitor's REF registers while a measurement runs or is asked
//   race_cnt  FDIV until the race's 256th edge
// Clocked in lock: the MASH (FDIV), the lock detector (REF, REF_DLY, FDIV_DLY), the synchronisers, ICP, the
// register block's status bits and pulses, and rel_loop on REF's falling edge. Every gated register holds in
// the cycles its clock stops, so gating changes no output and no register read.
`timescale 1ns/1ps

module katydid_ctrl (
    input  logic       ref_clk,      // 100 MHz REF: registers, sequencer, calibration, lock detector
    input  logic       rst_n,        // power-on reset, asynchronous assert
    input  logic       bus_we,       // 8-bit synchronous register bus on REF
    input  logic [4:0] bus_addr,     // 0..17 (rtl/ctrl_regs.sv)
    input  logic [7:0] bus_wdata,
    output logic [7:0] bus_rdata,    // combinational read of bus_addr
    input  logic       fdiv,         // MMD output (clock of the FDIV domain: MASH and race counter)
    input  logic       fdiv_dly,     // FDIV delayed ~1.5 ns (pfd port FDIV_DLY), clocks the early-divider sample of dn
    input  logic       ref_dly,      // REF delayed ~1.5 ns (pfd port REF_DLY), clocks the sample of up|dn
    input  logic       up, dn,       // PFD outputs
    input  logic       amp_hi,       // amplitude comparator: 1 when the swing is above the target
    input  logic       tune_lo, tune_hi,  // window comparator on VTUNE
    output logic [3:0] band,         // BAND[3:0], 15 = highest frequency
    output logic [5:0] amp,          // AMP[5:0]
    output logic [2:0] tgt,          // TGT[2:0] to amp_reader (0.9 + 0.1*TGT Vpp; 7 = above any reachable swing)
    output logic       det_en,       // amp_reader enable
    output logic       det_clk,      // amp_reader comparator clock
    output logic [2:0] icp,          // pump current code, from the per-band table
    output logic       vt_hold,      // park VTUNE at the window centre
    output logic       cp_en,        // pump enable
    output logic       mmd_rstn,     // MMD reset, low holds it; released on a REF edge
    output logic [3:0] p,            // modulus word P = 8 + y (MMD modulus 16 + P), from the MASH
    output logic       bias_en,
    output logic       lock, lol, amp_err, band_err,
    output logic       iq_en,        // iq_monitor EN: high only while a measurement runs
    output logic       iq_sel,       // iq_monitor SEL (IQ_CLK domain)
    output logic [5:0] iq_tapa,      // iq_monitor TAPA[5:0] (IQ_CLK domain)
    output logic [5:0] iq_tapb,      // iq_monitor TAPB[5:0] (IQ_CLK domain)
    input  logic       iq_clk,       // iq_monitor CLK, LO_IP / 16, running only while IQ_EN
    input  logic       iq_cmpa,      // iq_monitor CMPA, CMPB (decided on IQ_CLK's falling edge)
    input  logic       iq_cmpb,
    input  logic       iq_cnt_i,     // iq_monitor CNT_I, LO_IP / 64 (asynchronous)
    input  logic       iq_cnt_q      // iq_monitor CNT_Q, LO_QP / 64 (asynchronous)
);
    localparam int MMD_LAT = 15;     // divider release latency, I periods

    // --- REF-domain reset: asserted at once, released on REF ---------------------------------------------
    logic rst_ref_n;
    sync2 u_rst (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n));

    // --- registers -----------------------------------------------------------------------------------------
    logic        en, tx, restart;
    logic  [4:0] chan;
    logic  [5:0] amp_start;
    logic  [6:0] race_ofs;
    logic [47:0] icp_tab;
    logic        iq_start, iq_done, iq_valid, iq_flag;
    logic signed [7:0] iq_reading;

    ctrl_regs u_regs (
        .clk(ref_clk), .rst_n(rst_ref_n),
        .we(bus_we), .addr(bus_addr), .wdata(bus_wdata), .rdata(bus_rdata),
        .lock(lock), .lol(lol), .amp_err(amp_err), .band_err(band_err),
        .band(band), .amp(amp), .icp(icp),
        .en(en), .tx(tx), .chan(chan), .tgt(tgt), .amp_start(amp_start), .race_ofs(race_ofs),
        .icp_tab(icp_tab), .restart(restart),
        .iq_done(iq_done), .iq_valid(iq_valid), .iq_flag(iq_flag), .iq_en(iq_en), .iq_reading(iq_reading),
        .iq_start(iq_start)
    );

    // --- I/Q monitor -------------------------------------------------------------------------------------
    logic iq_busy, ref_iq;
    ckgate u_cg_iq (.clk(ref_clk), .en(iq_busy), .gclk(ref_iq));
    iq_mon u_iq (
        .ref_clk(ref_clk), .rst_n(rst_ref_n), .ref_g(ref_iq), .busy(iq_busy), .start(iq_start),
        .clk(iq_clk), .cmpa(iq_cmpa), .cmpb(iq_cmpb), .cnt_i(iq_cnt_i), .cnt_q(iq_cnt_q),
        .en(iq_en), .sel(iq_sel), .tapa(iq_tapa), .tapb(iq_tapb), .reading(iq_reading),
        .flag(iq_flag), .valid(iq_valid), .done(iq_done)
    );

    // --- comparator inputs into REF --------------------------------------------------------------------------
    logic amp_hi_s, tune_lo_s, tune_hi_s;
    sync2 u_s_amp (.clk(ref_clk), .rst_n(rst_ref_n), .d(amp_hi),  .q(amp_hi_s));
    sync2 u_s_tlo (.clk(ref_clk), .rst_n(rst_ref_n), .d(tune_lo), .q(tune_lo_s));
    sync2 u_s_thi (.clk(ref_clk), .rst_n(rst_ref_n), .d(tune_hi), .q(tune_hi_s));

    // --- lock detector ---------------------------------------------------------------------------------------
    logic ld_en, ld_clean, ld_lol;
    lock_det u_ld (
        .ref_clk(ref_clk), .rst_n(rst_ref_n), .en(ld_en),
        .ref_dly(ref_dly), .fdiv_dly(fdiv_dly), .up(up), .dn(dn),
        .clean(ld_clean), .lol(ld_lol)
    );

    // --- sequencer -------------------------------------------------------------------------------------------
    logic       race_done, mmd_run;
    logic       word_sel;
    logic signed [14:0] w_ofs;
    logic       seq_active, ref_seq;
    ckgate u_cg_seq (.clk(ref_clk), .en(seq_active), .gclk(ref_seq));
    ctrl_seq u_seq (
        .clk(ref_clk), .gclk(ref_seq), .rst_n(rst_ref_n), .en(en), .restart(restart), .amp_start(amp_start), .race_ofs(race_ofs),
        .amp_hi_s(amp_hi_s), .tune_lo_s(tune_lo_s), .tune_hi_s(tune_hi_s),
        .race_done(race_done), .ld_clean(ld_clean), .ld_lol(ld_lol),
        .band(band), .amp(amp), .det_en(det_en), .det_clk(det_clk), .vt_hold(vt_hold), .cp_en(cp_en),
        .mmd_rstn(mmd_rstn), .mmd_run(mmd_run), .bias_en(bias_en), .word_sel(word_sel), .w_ofs(w_ofs), .ld_en(ld_en),
        .lock(lock), .lol(lol), .amp_err(amp_err), .band_err(band_err), .active(seq_active)
    );

    // --- pump current from the per-band table ---------------------------------------------------------------
    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) icp <= '0;
        else            icp <= icp_tab[3*band +: 3];

    // --- divider word: N, or a race word; loaded only while the divider is held ------------------------------
    logic [24:0] n_word, w_t, w_race, w_next, div_word;
    chan_word u_cw (.chan(chan), .tx(tx), .n_word(n_word));

    // the race word in two register stages (N + w_ofs, then the latency term): w_ofs moves only at a race's
    // decision, at least T_RESETTLE = 4 REF cycles before the next release, and div_word takes the word
    // on the third edge after it; the closed loop's N goes straight to div_word. These and div_word run on
    // the sequencer's gated REF: in a steady lock N and w_ofs stand still and the divider runs, so all hold.
    logic [24:0] ofs_ext;   // w_ofs in the word's 2^-20 steps, sign-extended
    assign ofs_ext = {{4{w_ofs[14]}}, w_ofs, 6'd0};
    logic [24:0] w_lat;     // with the latency term
    logic [12:0] w_frac2;   // 2 F / 256 of its fraction F
    always_ff @(posedge ref_seq or negedge rst_ref_n)
        if (!rst_ref_n) begin
            w_t   <= {5'd24, 20'd0};
            w_lat <= {5'd24, 20'd0};
        end else begin
            w_t   <= n_word + ofs_ext;
            w_lat <= w_t + ((w_t - 25'(MMD_LAT << 20)) >> 8);
        end
    assign w_frac2 = w_lat[19:7];
    assign w_race = w_lat + {12'd0, w_frac2} + 25'(1 << 11);
    assign w_next = word_sel ? w_race : n_word;

    always_ff @(posedge ref_seq or negedge rst_ref_n)
        if (!rst_ref_n)     div_word <= {5'd24, 20'd0};
        else if (!mmd_run)  div_word <= w_next;

    // --- FDIV domain: the MASH and the race counter, both held with the divider ------------------------------
    logic signed [2:0] y;
    mash2 u_mash (.clk(fdiv), .rst_n(mmd_rstn), .frac(div_word[19:0]), .y(y));
    race_cnt #(.N_EDGES(256)) u_race (.fdiv(fdiv), .rst_n(mmd_rstn), .done(race_done));

    assign p = 4'(div_word[24:20] - 5'd16) + 4'({y[2], y});
endmodule
