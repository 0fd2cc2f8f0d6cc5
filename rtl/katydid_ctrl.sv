// katydid-lo logic top, domains and crossings in doc/crossings.md
`timescale 1ns/1ps

module katydid_ctrl (
    input  logic       ref_clk,      // 100 MHz REF
    input  logic       rst_n,        // power-on reset
    input  logic       bus_we,       // register bus on REF
    input  logic [4:0] bus_addr,     // 0..17
    input  logic [7:0] bus_wdata,
    output logic [7:0] bus_rdata,    // combinational
    input  logic       fdiv,         // mmd output
    input  logic       fdiv_dly,     // FDIV + 1.5 ns, pfd
    input  logic       ref_dly,      // REF + 1.5 ns, pfd
    input  logic       up, dn,       // pfd outputs
    input  logic       amp_hi,       // swing above target
    input  logic       tune_lo, tune_hi,  // window comparator
    output logic [3:0] band,         // 15 highest
    output logic [5:0] amp,
    output logic [2:0] tgt,          // 0.9 + 0.1 TGT Vpp, 7 unreachable
    output logic       det_en,       // amp_reader enable
    output logic       det_clk,      // amp_reader clock
    output logic [2:0] icp,          // pump code by band
    output logic       vt_hold,      // park VTUNE
    output logic       cp_en,        // pump enable
    output logic       mmd_rstn,     // low holds the mmd
    output logic [3:0] p,            // modulus 16 + P
    output logic       bias_en,
    output logic       lock, lol, amp_err, band_err,
    output logic       iq_en,        // high while measuring
    output logic       iq_sel,       // iq_clk domain
    output logic [5:0] iq_tapa,      // iq_clk domain
    output logic [5:0] iq_tapb,      // iq_clk domain
    input  logic       iq_clk,       // LO_IP / 16 while iq_en
    input  logic       iq_cmpa,      // decided on iq_clk's fall
    input  logic       iq_cmpb,
    input  logic       iq_cnt_i,     // LO_IP / 64, asynchronous
    input  logic       iq_cnt_q      // LO_QP / 64, asynchronous
);
    localparam int MMD_LAT = 15;     // release to first fdiv, I periods (mmd bench 14.74)

    // REF-domain reset
    logic rst_ref_n;
    sync2 u_rst (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(rst_ref_n));

    // registers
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

    // i/q monitor
    logic iq_busy, ref_iq;
    ckgate u_cg_iq (.clk(ref_clk), .en(iq_busy), .gclk(ref_iq));
    iq_mon u_iq (
        .ref_clk(ref_clk), .rst_n(rst_ref_n), .ref_g(ref_iq), .busy(iq_busy), .start(iq_start),
        .clk(iq_clk), .cmpa(iq_cmpa), .cmpb(iq_cmpb), .cnt_i(iq_cnt_i), .cnt_q(iq_cnt_q),
        .en(iq_en), .sel(iq_sel), .tapa(iq_tapa), .tapb(iq_tapb), .reading(iq_reading),
        .flag(iq_flag), .valid(iq_valid), .done(iq_done)
    );

    // comparator synchronisers
    logic amp_hi_s, tune_lo_s, tune_hi_s;
    sync2 u_s_amp (.clk(ref_clk), .rst_n(rst_ref_n), .d(amp_hi),  .q(amp_hi_s));
    sync2 u_s_tlo (.clk(ref_clk), .rst_n(rst_ref_n), .d(tune_lo), .q(tune_lo_s));
    sync2 u_s_thi (.clk(ref_clk), .rst_n(rst_ref_n), .d(tune_hi), .q(tune_hi_s));

    // lock detector
    logic ld_en, ld_clean, ld_lol;
    lock_det u_ld (
        .ref_clk(ref_clk), .rst_n(rst_ref_n), .en(ld_en),
        .ref_dly(ref_dly), .fdiv_dly(fdiv_dly), .up(up), .dn(dn),
        .clean(ld_clean), .lol(ld_lol)
    );

    // sequencer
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

    // pump code by band
    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) icp <= '0;
        else            icp <= icp_tab[3*band +: 3];

    // divider word, loads while the divider is held
    logic [24:0] n_word, w_t, w_race, w_next, div_word;
    chan_word u_cw (.chan(chan), .tx(tx), .n_word(n_word));

    // race word N_t + (N_t - MMD_LAT) / 256 + 2 F / 256 + 1 / 512, two stages
    logic [24:0] ofs_ext;   // w_ofs in 2^-20 steps
    assign ofs_ext = {{4{w_ofs[14]}}, w_ofs, 6'd0};
    logic [24:0] w_lat;     // with latency term
    logic [12:0] w_frac2;   // 2 F / 256, two cycles without fraction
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

    // fdiv domain, held with the divider
    logic signed [2:0] y;
    mash2 u_mash (.clk(fdiv), .rst_n(mmd_rstn), .frac(div_word[19:0]), .y(y));
    race_cnt #(.N_EDGES(256)) u_race (.fdiv(fdiv), .rst_n(mmd_rstn), .done(race_done));

    assign p = 4'(div_word[24:20] - 5'd16) + 4'({y[2], y});
endmodule
