// logic bench, katydid_ctrl around tb/pll_model.sv; one line a case, then failures = N
`timescale 1ns/1ps

module ctrl_tb;
    localparam real BUDGET_US   = 51.0;    // cold start
    localparam real RECLOSE_US  = 26.0;    // one re-close
    localparam real TRUE_LOCK_NS = 1.0;    // |REF - FDIV|

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;     // falls at 1 ns
    logic       bus_we = 1'b0;
    logic [4:0] bus_addr = '0;
    logic [7:0] bus_wdata = '0;
    logic [7:0] bus_rdata;
    logic       fdiv, fdiv_dly, ref_dly, up, dn, amp_hi, tune_lo, tune_hi;
    logic [3:0] band, p;
    logic [5:0] amp;
    logic [2:0] tgt, icp;
    logic       det_en, det_clk, vt_hold, cp_en, mmd_rstn, bias_en, lock, lol, amp_err, band_err;
    logic       iq_en, iq_sel, iq_clk, iq_cmpa, iq_cmpb, iq_cnt_i, iq_cnt_q;
    logic [5:0] iq_tapa, iq_tapb;

    always #5 ref_clk = ~ref_clk;

    katydid_ctrl dut (
        .ref_clk(ref_clk), .rst_n(rst_n),
        .bus_we(bus_we), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
        .fdiv(fdiv), .fdiv_dly(fdiv_dly), .ref_dly(ref_dly), .up(up), .dn(dn),
        .amp_hi(amp_hi), .tune_lo(tune_lo), .tune_hi(tune_hi),
        .band(band), .amp(amp), .tgt(tgt), .det_en(det_en), .det_clk(det_clk), .icp(icp),
        .vt_hold(vt_hold), .cp_en(cp_en), .mmd_rstn(mmd_rstn), .p(p), .bias_en(bias_en),
        .lock(lock), .lol(lol), .amp_err(amp_err), .band_err(band_err),
        .iq_en(iq_en), .iq_sel(iq_sel), .iq_tapa(iq_tapa), .iq_tapb(iq_tapb), .iq_clk(iq_clk),
        .iq_cmpa(iq_cmpa), .iq_cmpb(iq_cmpb), .iq_cnt_i(iq_cnt_i), .iq_cnt_q(iq_cnt_q)
    );

    pll_model m (
        .ref_clk(ref_clk), .band(band), .amp(amp), .tgt(tgt), .det_en(det_en), .det_clk(det_clk),
        .icp(icp), .vt_hold(vt_hold), .cp_en(cp_en), .mmd_rstn(mmd_rstn), .p(p), .bias_en(bias_en),
        .fdiv(fdiv), .fdiv_dly(fdiv_dly), .ref_dly(ref_dly), .up(up), .dn(dn), .amp_hi(amp_hi),
        .tune_lo(tune_lo), .tune_hi(tune_hi),
        .iq_en(iq_en), .iq_sel(iq_sel), .iq_tapa(iq_tapa), .iq_tapb(iq_tapb), .iq_clk(iq_clk),
        .iq_cmpa(iq_cmpa), .iq_cmpb(iq_cmpb), .iq_cnt_i(iq_cnt_i), .iq_cnt_q(iq_cnt_q)
    );

    int failures = 0;

    // gated and free clock edges
    int n_ref_seq = 0, n_wclk = 0, n_ref_iq = 0, n_race_g = 0, n_ref = 0, n_fdiv = 0;
    always @(posedge dut.ref_seq)     n_ref_seq++;
    always @(posedge dut.u_regs.wclk) n_wclk++;
    always @(posedge dut.ref_iq)      n_ref_iq++;
    always @(posedge dut.u_race.gclk) n_race_g++;
    always @(posedge ref_clk)         n_ref++;
    always @(posedge fdiv)            n_fdiv++;
    int  g_seq, g_w, g_iq, g_race, g_ref, g_fdiv;
    task automatic gate_mark();
        g_seq = n_ref_seq; g_w = n_wclk; g_iq = n_ref_iq; g_race = n_race_g; g_ref = n_ref; g_fdiv = n_fdiv;
    endtask

    // +trace=FILE, channel 26 transmit cold start, make rtl-plot
    string trace_file;
    int    trace_fd = 0;
    bit    tracing = 1'b0;
    initial if ($value$plusargs("trace=%s", trace_file)) trace_fd = $fopen(trace_file, "w");
    always @(negedge ref_clk)
        if (tracing && trace_fd != 0)
            $fdisplay(trace_fd, "%0.3f %0.4f %0d %0d %0d %0d %0d %0d %0d", $realtime / 1000.0, m.vtune, band, amp,
                      det_en, vt_hold, mmd_rstn, lock, lol);

    // |REF - FDIV|, last 10 fdiv edges
    real err_hist [10];
    int  err_i = 0;
    always @(posedge fdiv) begin
        real e, t_r;
        #0;
        t_r = m.t_ref_last;
        e = $realtime - t_r;                 // 0..10 ns after REF
        if (e > 5.0) e = e - 10.0;           // early
        err_hist[err_i % 10] = (e < 0.0) ? -e : e;
        err_i++;
    end
    function automatic real err_max();
        real mx = 0.0;
        for (int i = 0; i < 10; i++) if (err_hist[i] > mx) mx = err_hist[i];
        return (err_i < 10) ? 99.0 : mx;
    endfunction

    // fine sar code and the model's distance, at the last fine race
    int  fine_code = -1, fine_band = -1;
    real fine_true_hz = 0.0;
    always @(posedge ref_clk)
        if (dut.u_seq.st == dut.u_seq.S_RACE && dut.u_seq.rcnt == 9'(dut.u_seq.N_RACE + 2) &&
            dut.u_seq.rk == dut.u_seq.R_FINE && dut.u_seq.fbit == 3'd0) begin
            fine_code    = dut.u_seq.fcode_n;
            fine_band    = band;
            fine_true_hz = 2.0e8 * (24.0 + dut.n_word[19:0] / 1048576.0) - m.vco_hz(band, m.vtune, amp);
        end
    real FINE_Q_HZ;
    initial FINE_Q_HZ = 2.0e8 * dut.u_seq.FINE_Q / 16384.0;   // sar step at the vco

    // band at each calibration and close
    logic [3:0] band_at_cal [$];
    logic [3:0] band_at_close [$];
    always @(posedge det_en)  band_at_cal.push_back(band);
    always @(negedge vt_hold) band_at_close.push_back(band);

    // CAL 0 codes
    int amp_log [$];
    bit cal0_done = 1'b0;
    always @(amp)            if (det_en && !cal0_done) amp_log.push_back(amp);
    always @(negedge det_en) cal0_done = 1'b1;

    // reference search order on the model's detector
    function automatic bit det_hi(input int b, input int a, input int t);
        return (t != 7) && (1.2 * a / m.code_cal(b) > 0.9 + 0.1 * t);
    endfunction
    int seq [$];       // ref_cal codes
    task automatic ref_cal(input int b, input int t);
        int code, a;
        seq.delete();
        code = 0;
        for (int bit_ = 32; bit_ >= 1; bit_ /= 2) begin
            a = code | bit_;
            seq.push_back(a);
            if (!det_hi(b, a, t)) code = a;
        end
        if (code != 63) begin
            a = code + 1;
            if (seq[seq.size() - 1] != a) seq.push_back(a);
            while (!det_hi(b, a, t) && a < 63) begin
                a++;
                seq.push_back(a);
            end
        end
    endtask
    task automatic cal_order_check(input string name, input int t);
        string got_s, want_s;
        ref_cal(8, t);
        got_s = ""; want_s = "";
        foreach (amp_log[i]) got_s  = {got_s,  $sformatf(" %0d", amp_log[i])};
        foreach (seq[i])     want_s = {want_s, $sformatf(" %0d", seq[i])};
        check(got_s == want_s, {name, ": CAL 0 applied", got_s, ", the search order gives", want_s});
        $display("%-14s CAL 0 at BAND 8, TGT %0d, applied AMP%s (search order:%s): %s", name, t, got_s,
                 want_s, pick(got_s == want_s, "pass", "FAIL"));
    endtask

    // tasks
    task automatic bus_write(input logic [4:0] a, input logic [7:0] d);
        @(negedge ref_clk); bus_we = 1'b1; bus_addr = a; bus_wdata = d;
        @(negedge ref_clk); bus_we = 1'b0;
    endtask

    task automatic bus_read(input logic [4:0] a, output logic [7:0] d);
        @(negedge ref_clk); bus_addr = a; #1; d = bus_rdata;
    endtask

    function automatic bit outputs_known();
        // reduction xor, not $isunknown (Icarus 13)
        return (^{band, amp, tgt, det_en, det_clk, icp, vt_hold, cp_en, mmd_rstn, p, bias_en,
                  lock, lol, amp_err, band_err, bus_rdata, iq_en, iq_tapa, iq_tapb, iq_sel}) !== 1'bx;
    endfunction

    // not a ternary: Icarus pads string literals
    function automatic string pick(input bit c, input string a, input string b);
        if (c) return a;
        return b;
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("  check failed: %s", what);
            if (!outputs_known())
                $display("  outputs: band %b amp %b tgt %b det_en %b det_clk %b icp %b vt_hold %b cp_en %b mmd_rstn %b p %b bias_en %b lock %b lol %b amp_err %b band_err %b rdata %b",
                         band, amp, tgt, det_en, det_clk, icp, vt_hold, cp_en, mmd_rstn, p, bias_en, lock, lol, amp_err, band_err, bus_rdata);
        end
    endtask

    // calibrated code, least above 1.2 V
    function automatic int cal_code(input int b, input int t);
        int c;
        for (c = 1; c < 63; c++) if (1.2 * c / m.code_cal(b) > 0.9 + 0.1 * t) return c;
        return 63;
    endfunction

    // nearest band (F1), lock VTUNE nearest 0.9 V at the code in use
    function automatic real lo_hz(input int k, input bit tx);
        return 2.0e6 * (2405 + 5 * (k - 11) - (tx ? 0 : 2));
    endfunction
    // lock VTUNE by bisection, -1 outside
    function automatic real lock_v(input int k, input bit tx, input int b, input int a);
        real ft, lo, hi, mid;
        bit  below;
        ft = lo_hz(k, tx);
        lo = 0.0; hi = 1.8;
        below = m.vco_hz(b, lo, a) < ft;
        if (below == (m.vco_hz(b, hi, a) < ft)) return -1.0;
        repeat (40) begin
            mid = 0.5 * (lo + hi);
            if ((m.vco_hz(b, mid, a) < ft) == below) lo = mid; else hi = mid;
        end
        return 0.5 * (lo + hi);
    endfunction
    function automatic real vt_dist(input int k, input bit tx, input int b);
        real v;
        v = lock_v(k, tx, b, amp);
        return (v < 0.0) ? 9.0 : (v > 0.9) ? v - 0.9 : 0.9 - v;
    endfunction
    function automatic int nearest_band(input int k, input bit tx);
        real d, best;
        int  bb;
        best = 99.0; bb = 0;
        for (int b = 0; b < 16; b++) begin
            d = vt_dist(k, tx, b);
            if (d < best) begin best = d; bb = b; end
        end
        return bb;
    endfunction

    // near tie
    localparam real NEAR_TOL_V = 0.030;
    // race resolution, 1 I period in 256 edges
    localparam real FINE_TOL = 0.8e6;
    function automatic bit band_ok(input int k, input bit tx, input int b);
        return vt_dist(k, tx, b) <= vt_dist(k, tx, nearest_band(k, tx)) + NEAR_TOL_V;
    endfunction

    task automatic do_reset();
        rst_n = 1'b0;
        bus_we = 1'b0;
        m.vt_force = 1'b0; m.jump_ns = 0.0; m.ideal_fdiv_hz = 0.0; m.push_scale = 1.0; m.c_drift = 0.0;
        m.tune_lo_v = 0.4; m.tune_hi_v = 1.4;
        #40;
        check(outputs_known(), "an output is X or Z in reset");
        @(negedge ref_clk); rst_n = 1'b1;
        repeat (4) @(negedge ref_clk);
        check(outputs_known(), "an output is X or Z after reset");
        band_at_cal.delete(); band_at_close.delete(); amp_log.delete(); cal0_done = 1'b0;
    endtask

    // wait for LOCK, -1 on time-out
    task automatic wait_lock(input real timeout_us, output real t_us);
        real t0;
        t0 = $realtime;
        t_us = -1.0;
        fork
            begin : w
                @(posedge lock);
                t_us = ($realtime - t0) / 1000.0;
            end
            begin : to
                #(timeout_us * 1000.0);
            end
        join_any
        disable fork;
    endtask

    // true lock checks
    task automatic lock_checks(input string name, input int k, input bit tx, input real t_us,
                               input real budget_us, input int band_want);
        int    f0;
        real   e, vt;
        f0 = failures;
        e  = err_max();
        vt = m.vtune;
        check(t_us > 0.0, {name, ": no LOCK"});
        if (t_us > 0.0) begin
            check(t_us <= budget_us, $sformatf("%s: LOCK after %0.1f us, over %0.1f us", name, t_us, budget_us));
            check(e < TRUE_LOCK_NS, $sformatf("%s: |REF - FDIV| %0.3f ns at LOCK", name, e));
            check(vt > 0.4 && vt < 1.4, $sformatf("%s: VTUNE %0.3f V at LOCK", name, vt));
            check(band == band_want, $sformatf("%s: BAND %0d, want %0d", name, band, band_want));
            check(!det_en && !vt_hold && cp_en && mmd_rstn && bias_en, {name, ": DET_EN, VT_HOLD, CP_EN, MMD_RSTN or BIAS_EN wrong in lock"});
            check(icp == dut.u_regs.icp_tab[3*band +: 3], {name, ": ICP is not the table's"});
            check(!band_err, {name, ": BAND_ERR"});
        end
        $display("%-14s channel %0d %s, LOCK after %0.2f us, BAND %0d (want %0d), AMP %0d, VTUNE %0.3f V, |REF - FDIV| %0.3f ns: %s",
                 name, k, pick(tx, "transmit", "receive"), t_us, band, band_want, amp, vt, e,
                 pick(failures == f0, "pass", "FAIL"));
    endtask

    task automatic cold_start(input string name, input int k, input bit tx, input int t, output real t_us);
        do_reset();
        bus_write(5'd1, 8'(k));
        bus_write(5'd2, 8'(t));
        bus_write(5'd0, tx ? 8'h03 : 8'h01);
        wait_lock(100.0, t_us);
    endtask

    // pick case, search ends in bs, pick in bw
    task automatic pick_case(input string nm, input int k, input bit tx, input int ofs, input real drift,
                             input int bs, input int bw, input bit tie);
        real t_us, v0, v1;
        int  bn, f0;
        f0 = failures;
        do_reset();
        m.c_drift = drift;
        if (ofs > 0) bus_write(5'd4, 8'(ofs));
        bus_write(5'd1, 8'(k));
        bus_write(5'd0, tx ? 8'h03 : 8'h01);
        wait_lock(100.0, t_us);
        bn = nearest_band(k, tx);
        check(band_at_cal.size() >= 2 && band_at_cal[1] == bs,
              $sformatf("%s: the search ended in BAND %0d, want %0d", nm, band_at_cal.size() >= 2 ? band_at_cal[1] : 99, bs));
        if (tie) begin
            check(band_ok(k, tx, band), $sformatf("%s: BAND %0d locks %0.0f mV from the centre, the nearest (%0d) %0.0f mV",
                  nm, band, 1e3 * vt_dist(k, tx, band), bn, 1e3 * vt_dist(k, tx, bn)));
            v0 = lock_v(k, tx, bw, amp); v1 = lock_v(k, tx, bw + 1, amp);
            $display("%-14s bands %0d and %0d lock at %0.3f and %0.3f V at code %0d (%0.1f mV apart in distance from the centre)",
                     nm, bw, bw + 1, v0, v1, amp, 1e3 * (vt_dist(k, tx, bw) - vt_dist(k, tx, bw + 1)));
            lock_checks(nm, k, tx, t_us, BUDGET_US, band_ok(k, tx, band) ? band : bn);
        end else begin
            check(bn == bw, $sformatf("%s: the nearest band is %0d, the case wants it %0d", nm, bn, bw));
            lock_checks(nm, k, tx, t_us, BUDGET_US, bw);
        end
        m.c_drift = 0.0;
    endtask

    // i/q monitor through the bus, IQ 16, IQ_READ 17
    bit iq_asked = 1'b0;                // measurement asked
    int iq_en_unasked = 0;              // IQ_EN rises unasked
    int iq_starts = 0, iq_valid_early = 0;
    always @(posedge iq_en) if (!iq_asked) iq_en_unasked++;

    // one measurement through the bus
    task automatic iq_measure(input string name, input real err, input int mode,
                              output logic signed [7:0] d, output logic [7:0] st, output int cyc);
        logic [7:0] r0;
        m.iq_err_deg = err; m.iq_mode = mode;
        iq_asked = 1'b1;
        iq_starts++;
        bus_write(5'd16, 8'h01);
        bus_read(5'd16, r0);
        check(r0[0] == 1'b0, {name, ": IQ_START did not clear itself"});
        check(r0[4] == 1'b1 && iq_en, {name, ": IQ_EN not high after the start"});
        check(r0[3:1] == 3'b000, $sformatf("%s: IQ reads %02h after the start: VALID, FLAG or DONE high", name, r0));
        if (r0[2]) iq_valid_early++;
        cyc = 1;
        st = r0;
        while (!st[1] && cyc < 300) begin
            bus_read(5'd16, st);
            if (!st[1] && (st[2] || st[3])) begin
                iq_valid_early++;
                check(1'b0, $sformatf("%s: IQ reads %02h before DONE: VALID or FLAG high", name, st));
            end
            cyc++;
        end
        check(st[1], {name, ": no DONE within 300 cycles"});
        check(!st[4] && !iq_en, {name, ": IQ_EN still high at DONE"});
        bus_read(5'd17, r0);
        d = r0;
        iq_asked = 1'b0;
        m.iq_err_deg = 0.0; m.iq_mode = 0;
    endtask

    // angle case, D within 2 of 8 err
    task automatic iq_angle_case(input string name, input real err, input bit want_flag);
        logic signed [7:0] d;
        logic [7:0] st;
        int cyc, f1;
        real want;
        f1 = failures;
        want = 8.0 * err;
        iq_measure(name, err, 0, d, st, cyc);
        check(st[2], {name, ": not VALID"});
        check(st[3] == want_flag, $sformatf("%s: FLAG %0d, want %0d", name, st[3], want_flag));
        check($itor(d) - want <= 2.0 && want - $itor(d) <= 2.0,
              $sformatf("%s: reading %0d, want %0.0f +- 2", name, d, want));
        check(lock, {name, ": LOCK dropped"});
        $display("%-14s LO %0.3f GHz, Q %+0.1f deg: IQ_READ %0d (want %0.0f +- 2), VALID %0d, FLAG %0d, DONE after %0d cycles: %s",
                 name, m.f_i / 1e9, err, d, want, st[2], st[3], cyc, pick(failures == f1, "pass", "FAIL"));
    endtask

    // garbled lo
    task automatic iq_garbled_case(input string name, input int mode, input string what);
        logic signed [7:0] d;
        logic [7:0] st;
        int cyc, f1;
        f1 = failures;
        iq_measure(name, 0.0, mode, d, st, cyc);
        check(!st[2], {name, ": VALID with ", what});
        check(!st[3], {name, ": FLAG with ", what});
        check(d == 8'sd0, $sformatf("%s: IQ_READ %0d with VALID low, want 0", name, d));
        check(lock, {name, ": LOCK dropped"});
        $display("%-14s LO %0.3f GHz, %s: window counts I %0d Q %0d, VALID %0d, FLAG %0d, IQ_READ %0d: %s",
                 name, m.f_i / 1e9, what, dut.u_iq.n_i, dut.u_iq.n_q, st[2], st[3], d, pick(failures == f1, "pass", "FAIL"));
    endtask

    // watchdog, run ends near 1.3 ms
    localparam real WATCHDOG_NS = 5.0e6;
    initial begin
        #(WATCHDOG_NS);
        $display("bench stopped at its %0.1f ms watchdog: a wait never ended", WATCHDOG_NS / 1e6);
        $display("failures = %0d", failures + 1);
        $finish;
    end

    // cases
    real  t_us, t_en;
    int   f0, b0, k;
    logic [7:0] regs_before [18], r;
    bit   lol_seen;

    initial begin
        // reset from time zero
        f0 = failures;
        #1 rst_n = 1'b0;
        #2;
        check(outputs_known(), "an output is X or Z at 3 ns, 2 ns into the power-on reset");
        do_reset();
        for (int a = 0; a < 32; a++) begin
            bus_read(5'(a), r);
            check((^r) !== 1'bx, $sformatf("register %0d reads X or Z after reset", a));
            if (a >= 16) check(r == 8'd0, $sformatf("register %0d reads %02h after reset, want 00", a, r));
        end
        check(!bias_en && amp == 0 && !lock && !mmd_rstn && !cp_en && !det_en && vt_hold && !lol
              && !amp_err && !band_err, "reset values");
        $display("%-14s outputs and registers known in reset and after it: %s", "reset",
                 pick(failures == f0, "pass", "FAIL"));

        // cold start, channel 11 receive
        f0 = failures;
        cold_start("cold_ch11_rx", 11, 1'b0, 3, t_us);
        lock_checks("cold_ch11_rx", 11, 1'b0, t_us, BUDGET_US, nearest_band(11, 1'b0));
        check(amp == cal_code(band, 3) && !amp_err, "cold_ch11_rx: AMP is not the band's calibrated code");
        cal_order_check("cal_order", 3);

        // refused writes, in lock
        f0 = failures;
        repeat (20) @(negedge ref_clk);
        for (int a = 0; a < 18; a++) bus_read(5'(a), regs_before[a]);
        bus_write(5'd1, 8'd10);  bus_write(5'd1, 8'd27);  bus_write(5'd1, 8'd0); bus_write(5'd1, 8'd255);
        bus_write(5'd2, 8'd8);   bus_write(5'd0, 8'h05);  bus_write(5'd3, 8'd0); bus_write(5'd3, 8'd64);
        bus_write(5'd4, 8'd0);   bus_write(5'd4, 8'd128); bus_write(5'd9, 8'h08); bus_write(5'd6, 8'h03);
        bus_write(5'd7, 8'h10);  bus_write(5'd5, 8'h01);
        bus_write(5'd16, 8'h02); bus_write(5'd17, 8'h00); bus_write(5'd18, 8'h00); bus_write(5'd31, 8'h01);
        repeat (4) @(negedge ref_clk);
        check(!iq_en, "refused: a refused write started the I/Q monitor");
        for (int a = 0; a < 18; a++) begin
            bus_read(5'(a), r);
            if (a == 5) check(r == (regs_before[a] | 8'h10), $sformatf("refused: STATUS reads %02h, want %02h", r, regs_before[a] | 8'h10));
            else        check(r == regs_before[a], $sformatf("refused: register %0d changed from %02h to %02h", a, regs_before[a], r));
        end
        check(lock, "refused: LOCK dropped");
        bus_write(5'd5, 8'h10);
        bus_read(5'd5, r);
        check(r[4] == 1'b0, "refused: WERR not cleared by a 1");
        $display("%-14s 18 writes out of range refused, WERR set and cleared, registers and LOCK unchanged: %s",
                 "refused", pick(failures == f0, "pass", "FAIL"));

        // i/q monitor in lock, channel 11 receive
        f0 = failures;
        check(iq_en_unasked == 0 && !iq_en, "iq_off: IQ_EN rose with no IQ start written");
        bus_read(5'd16, r);
        check(r == 8'h00, $sformatf("iq_off: IQ reads %02h before any start, want 00 (VALID low from reset)", r));
        $display("%-14s IQ_EN low from reset through the cold start and lock (%0d rises unasked), IQ reads %02h: %s",
                 "iq_off", iq_en_unasked, r, pick(failures == f0, "pass", "FAIL"));
        begin
            logic signed [7:0] d;
            logic [7:0] st;
            int cyc;
            f0 = failures;
            iq_measure("iq_count_ch11", 0.0, 0, d, st, cyc);
            check(st[2], "iq_count_ch11: not VALID");
            check(dut.u_iq.n_i >= 5 && dut.u_iq.n_i <= 6 && dut.u_iq.n_q >= 5 && dut.u_iq.n_q <= 6,
                  $sformatf("iq_count_ch11: window counts I %0d Q %0d outside 5..6", dut.u_iq.n_i, dut.u_iq.n_q));
            check(m.f_i > 2.40e9 && m.f_i < 2.406e9, $sformatf("iq_count_ch11: LO %0.4f GHz, not channel 11 receive", m.f_i / 1e9));
            $display("%-14s LO %0.4f GHz (channel 11 receive), LO/64 counts in the 16-cycle window I %0d Q %0d: VALID %0d, IQ_READ %0d: %s",
                     "iq_count_ch11", m.f_i / 1e9, dut.u_iq.n_i, dut.u_iq.n_q, st[2], d, pick(failures == f0, "pass", "FAIL"));
        end
        iq_angle_case("iq_late_5",   5.0, 1'b1);
        iq_angle_case("iq_early_5", -5.0, 1'b1);
        iq_angle_case("iq_late_1",   1.0, 1'b0);
        iq_angle_case("iq_early_1", -1.0, 1'b0);
        iq_garbled_case("iq_q_stuck",   1, "Q stuck low");
        iq_garbled_case("iq_q_third",   2, "Q at a third of the rate");
        iq_garbled_case("iq_i_missing", 3, "I missing");
        f0 = failures;
        check(iq_valid_early == 0, $sformatf("iq_valid_low: VALID high after %0d of %0d starts before DONE", iq_valid_early, iq_starts));
        $display("%-14s VALID low from reset and after each of the %0d starts until DONE: %s", "iq_valid_low",
                 iq_starts, pick(failures == f0, "pass", "FAIL"));

        // gate_chan, chan_write, txrx_write
        f0 = failures;
        repeat (50) @(negedge ref_clk);
        gate_mark();
        repeat (50) @(negedge ref_clk);
        check(lock && n_ref_seq == g_seq, $sformatf("gate_chan: %0d edges of the sequencer's clock in 50 cycles of lock", n_ref_seq - g_seq));
        b0 = n_ref_seq - g_seq;
        bus_write(5'd1, 8'd26);          // restart for one edge
        gate_mark();
        @(posedge ref_clk); #1;
        check(n_ref_seq - g_seq == 1, $sformatf("gate_chan: %0d edges of the sequencer's clock at the edge after the write, want 1", n_ref_seq - g_seq));
        check(dut.u_seq.st == dut.u_seq.S_DETON && det_en, "gate_chan: the sequencer did not restart at the edge after the write");
        $display("%-14s CHANNEL written in lock (sequencer's clock: %0d edges in the 50 cycles before): %0d edge at the next REF edge, state CAL's start, DET_EN %0d: %s",
                 "gate_chan", b0, n_ref_seq - g_seq, det_en, pick(failures == f0, "pass", "FAIL"));
        f0 = failures;
        repeat (3) @(negedge ref_clk);
        check(!lock, "chan_write: LOCK did not drop");
        wait_lock(100.0, t_us);
        lock_checks("chan_write", 26, 1'b0, t_us, BUDGET_US, nearest_band(26, 1'b0));
        bus_write(5'd0, 8'h03);
        repeat (3) @(negedge ref_clk);
        check(!lock, "txrx_write: LOCK did not drop");
        wait_lock(100.0, t_us);
        lock_checks("txrx_write", 26, 1'b1, t_us, BUDGET_US, nearest_band(26, 1'b1));

        // cold start, channel 26 transmit
        tracing = (trace_fd != 0);
        if (tracing) $fdisplay(trace_fd, "# t_us vtune_v band amp det_en vt_hold mmd_rstn lock lol");
        cold_start("cold_ch26_tx", 26, 1'b1, 3, t_us);
        repeat (300) @(negedge ref_clk);
        tracing = 1'b0;
        lock_checks("cold_ch26_tx", 26, 1'b1, t_us, BUDGET_US, nearest_band(26, 1'b1));
        check(amp == cal_code(band, 3) && !amp_err, "cold_ch26_tx: AMP is not the band's calibrated code");

        // 20 us in lock
        f0 = failures;
        begin
            real emax, e;
            bit  lol_any, unlock_any;
            emax = 0.0; lol_any = 1'b0; unlock_any = 1'b0;
            repeat (2000) begin
                @(negedge ref_clk);
                e = err_hist[(err_i + 9) % 10];
                if (e > emax) emax = e;
                lol_any    |= lol;
                unlock_any |= !lock;
            end
            check(!lol_any && !unlock_any, "hold: LOL or LOCK low in 20 us of lock");
            check(emax < TRUE_LOCK_NS, $sformatf("hold: |REF - FDIV| reached %0.3f ns", emax));
            $display("%-14s 20 us in lock: LOCK held, no LOL, largest |REF - FDIV| %0.3f ns: %s", "hold", emax,
                     pick(failures == f0, "pass", "FAIL"));
        end

        // gate_lock
        f0 = failures;
        gate_mark();
        repeat (200) @(negedge ref_clk);
        check(n_ref_seq == g_seq && n_wclk == g_w && n_ref_iq == g_iq && n_race_g == g_race,
              "gate_lock: a gated clock ran in lock");
        check(n_ref - g_ref == 200 && n_fdiv - g_fdiv >= 199 && n_fdiv - g_fdiv <= 201 && lock,
              "gate_lock: REF or FDIV not running, or LOCK low");
        $display("%-14s 200 REF cycles in lock: gated edges sequencer %0d, registers %0d, monitor %0d, race counter %0d; REF %0d, FDIV %0d: %s",
                 "gate_lock", n_ref_seq - g_seq, n_wclk - g_w, n_ref_iq - g_iq, n_race_g - g_race, n_ref - g_ref,
                 n_fdiv - g_fdiv, pick(failures == f0, "pass", "FAIL"));

        // FDIV 5 ns early, then late
        for (int s = 0; s < 2; s++) begin
            string nm;
            nm = pick(s == 0, "early_5ns", "late_5ns");
            f0 = failures;
            repeat (200) @(negedge ref_clk);
            m.jump_ns = (s == 0) ? -5.0 : 5.0;
            lol_seen = 1'b0;
            fork
                begin : wl  @(posedge lol); lol_seen = 1'b1; end
                begin : tl  repeat (40) @(negedge ref_clk); end
            join_any
            disable fork;
            check(lol_seen, {nm, ": no LOL within 40 REF cycles"});
            wait_lock(100.0, t_us);
            check(t_us > 0.0, {nm, ": no relock"});
            $display("%-14s FDIV moved 5 ns %s in lock: LOL %s, relock after %0.2f us: %s", nm,
                     pick(s == 0, "early", "late"), pick(lol_seen, "raised", "not raised"), t_us,
                     pick(failures == f0, "pass", "FAIL"));
        end

        // VTUNE held at the top rail in lock
        f0 = failures;
        b0 = band;
        repeat (200) @(negedge ref_clk);
        m.vt_force_v = 1.55; m.vt_force = 1'b1;
        lol_seen = 1'b0;
        fork
            begin : wl2 @(posedge lol); lol_seen = 1'b1; end
            begin : tl2 repeat (100) @(negedge ref_clk); end
        join_any
        disable fork;
        check(lol_seen, "rail: no LOL");
        repeat (4) @(negedge ref_clk);
        check(band == b0 + 1, $sformatf("rail: BAND %0d after LOL, want %0d", band, b0 + 1));
        m.vt_force = 1'b0;
        wait_lock(BUDGET_US + RECLOSE_US, t_us);
        lock_checks("rail", 26, 1'b1, t_us, RECLOSE_US, b0 + 1);

        // VTUNE held at the bottom rail, channel 20 receive
        f0 = failures;
        cold_start("rail_lo", 20, 1'b0, 3, t_us);
        check(t_us > 0.0, "rail_lo: no LOCK before the case");
        b0 = band;
        repeat (200) @(negedge ref_clk);
        m.vt_force_v = 0.25; m.vt_force = 1'b1;
        lol_seen = 1'b0;
        fork
            begin : wl5 @(posedge lol); lol_seen = 1'b1; end
            begin : tl5 repeat (100) @(negedge ref_clk); end
        join_any
        disable fork;
        check(lol_seen, "rail_lo: no LOL");
        repeat (4) @(negedge ref_clk);
        check(band == b0 - 1, $sformatf("rail_lo: BAND %0d after LOL, want %0d", band, b0 - 1));
        m.vt_force = 1'b0;
        wait_lock(BUDGET_US + RECLOSE_US, t_us);
        lock_checks("rail_lo", 20, 1'b0, t_us, RECLOSE_US, b0 - 1);

        // TGT 7
        f0 = failures;
        cold_start("tgt7", 18, 1'b1, 7, t_us);
        check(amp_err && amp == 6'd63, $sformatf("tgt7: AMP_ERR %0d, AMP %0d", amp_err, amp));
        cal_order_check("cal_order_t7", 7);
        lock_checks("tgt7", 18, 1'b1, t_us, BUDGET_US, band);
        $display("%-14s AMP_ERR %0d with AMP %0d: %s", "tgt7", amp_err, amp, pick(failures == f0, "pass", "FAIL"));

        // push_up, push_down
        for (int s = 0; s < 2; s++) begin
            string nm;
            int    kk, bs, bw;
            bit    tt;
            nm = pick(s == 0, "push_up", "push_down");
            kk = s == 0 ? 24 : 14;  tt = (s != 0);
            bs = s == 0 ? 9 : 6;    bw = s == 0 ? 8 : 7;
            f0 = failures;
            do_reset();
            m.push_scale = 16.0;
            bus_write(5'd1, 8'(kk));
            bus_write(5'd0, tt ? 8'h03 : 8'h01);
            wait_lock(100.0, t_us);
            check(band_at_cal.size() >= 2 && band_at_cal[1] == bs,
                  $sformatf("%s: the search chose BAND %0d, want %0d", nm, band_at_cal.size() >= 2 ? band_at_cal[1] : 99, bs));
            lock_checks(nm, kk, tt, t_us, BUDGET_US, bw);
        end

        // pick at the calibrated code (F1)
        pick_case("pick_up",    24, 1'b0,  1,   0.0,     8,  9, 1'b0);
        pick_case("pick_down",  19, 1'b0, 40,   0.0,     8,  7, 1'b0);
        pick_case("pick_tie",   20, 1'b0,  0,  11.715e-15, 9,  8, 1'b1);
        pick_case("pick_edge0", 11, 1'b0,  0, -82.0e-15, 0,  0, 1'b0);
        pick_case("pick_edge15", 26, 1'b1, 0,  88.0e-15, 15, 15, 1'b0);

        // fast_0p3
        f0 = failures;
        begin
            bit    lock_seen;
            real   ft, c_need, v_fast;
            do_reset();
            bus_write(5'd1, 8'd26);
            bus_write(5'd0, 8'h03);
            @(negedge vt_hold);
            ft     = 2.0 * 2480e6 * 1.003;
            c_need = 1.0 / ((2.0 * m.PI * ft) ** 2 * m.L);
            v_fast = 0.9 - (c_need - (m.C_FIX + m.C_BANK * (15 - band) + m.C_AMP * amp)) / m.K_VAR;
            m.vt_force_v = v_fast; m.vt_force = 1'b1;
            lock_seen = 1'b0;
            fork
                begin : wk4 @(posedge lock); lock_seen = 1'b1; end
                begin : wt4 #(20_000); end
            join_any
            disable fork;
            check(!lock_seen, "fast_0p3: LOCK rose with the VCO 0.3 % fast");
            check(!tune_lo && !tune_hi, "fast_0p3: the held VTUNE is outside the window");
            m.vt_force = 1'b0;
            wait_lock(BUDGET_US + RECLOSE_US, t_us);
            check(t_us > 0.0, "fast_0p3: no LOCK after the release");
            $display("%-14s VCO 0.3 %% fast at VTUNE %0.3f V for 20 us: LOCK %s; released: LOCK after %0.2f us, BAND %0d: %s",
                     "fast_0p3", v_fast, pick(lock_seen, "rose", "stayed low"), t_us, band, pick(failures == f0, "pass", "FAIL"));
        end

        // window_gate
        f0 = failures;
        begin
            bit lock_early;
            do_reset();
            m.tune_hi_v = 0.85;
            bus_write(5'd1, 8'd17);
            bus_write(5'd0, 8'h03);
            @(negedge vt_hold);
            b0 = band;
            lock_early = 1'b0;
            fork
                begin : wc3 while (band_at_close.size() < 2) @(negedge ref_clk); end
                begin : wk3 @(posedge lock); lock_early = 1'b1; end
                begin : wt3 #(100_000); end
            join_any
            disable fork;
            check(!lock_early, "window_gate: LOCK rose with TUNE_HI set");
            check(band_at_close.size() == 2 && band == b0 + 1, $sformatf("window_gate: BAND %0d at the second close, want %0d", band, b0 + 1));
            wait_lock(BUDGET_US, t_us);
            check(t_us > 0.0 && m.vtune < 0.85, $sformatf("window_gate: no LOCK in BAND %0d below the moved threshold", b0 + 1));
            $display("%-14s TUNE_HI at 0.85 V: no LOCK in BAND %0d, LOCK in BAND %0d at VTUNE %0.3f V %0.2f us after its close: %s",
                     "window_gate", b0, band, m.vtune, t_us, pick(failures == f0, "pass", "FAIL"));
        end

        // reclose, band_err
        for (int s = 0; s < 2; s++) begin
            string nm;
            bit    lock_early;
            real   t_err;
            nm = pick(s == 0, "reclose", "band_err");
            f0 = failures;
            do_reset();
            bus_write(5'd1, 8'd17);
            bus_write(5'd0, 8'h03);
            t_en = $realtime;
            @(negedge vt_hold);
            b0 = band;
            m.c_drift = (s == 0 ? 1.4 : 4.0) * m.C_BANK;
            lock_early = 1'b0;
            fork
                begin : wc  while (band_at_close.size() < 2) @(negedge ref_clk); end
                begin : wk  @(posedge lock); lock_early = 1'b1; end
                begin : wt  #(100_000); end
            join_any
            disable fork;
            check(!lock_early, {nm, ": LOCK rose before the second close"});
            check(band_at_close.size() == 2 && band_at_close[1] == b0 + 1,
                  $sformatf("%s: second close on BAND %0d, want %0d", nm, band, b0 + 1));
            if (s == 0) begin
                wait_lock(BUDGET_US + RECLOSE_US, t_us);
                if (t_us > 0.0) t_us = ($realtime - t_en) / 1000.0;     // from EN
                lock_checks(nm, 17, 1'b1, t_us, BUDGET_US + RECLOSE_US, b0 + 1);
                check(band_at_close.size() == 2, {nm, ": more than two closes"});
            end else begin
                t_err = -1.0;
                fork
                    begin : we  @(posedge band_err); t_err = $realtime; end
                    begin : wt2 #(60_000); end
                join_any
                disable fork;
                check(t_err > 0.0, {nm, ": no BAND_ERR"});
                repeat (3) @(negedge ref_clk);
                check(band == b0 + 1 && band_at_close.size() == 2, {nm, ": more than one step or close"});
                check(vt_hold && cp_en && !lock, {nm, ": loop not parked after BAND_ERR"});
                $display("%-14s 4 band steps of drift at the close: BAND_ERR %s after two closes, BAND %0d to %0d: %s",
                         nm, pick(t_err > 0.0, "raised", "not raised"), b0, band, pick(failures == f0, "pass", "FAIL"));
            end
        end

        // race_fast, race_slow
        for (int s = 0; s < 4; s++) begin
            real   pc;
            string nm;
            int    bw;
            pc = (s == 0) ? 3.0 : (s == 1) ? 1.0 : (s == 2) ? -3.0 : -1.0;
            nm = pick(s < 2, pick(s == 0, "race_fast_3", "race_fast_1"), pick(s == 2, "race_slow_3", "race_slow_1"));
            bw = (pc > 0.0) ? 0 : 15;
            f0 = failures;
            do_reset();
            m.ideal_fdiv_hz = 100e6 * (1.0 + pc / 100.0);
            bus_write(5'd1, 8'd18);
            bus_write(5'd0, 8'h03);
            while (band_at_cal.size() < 2) @(negedge ref_clk);
            check(band_at_cal[1] == bw, $sformatf("%s: BAND %0d after the search, want %0d", nm, band_at_cal[1], bw));
            $display("%-14s ideal FDIV %+0.0f %% from REF: BAND %0d after the search (want %0d): %s", nm, pc,
                     band_at_cal[1], bw, pick(failures == f0, "pass", "FAIL"));
        end

        // all_los
        f0 = failures;
        begin
            real t_max, e_max, v_min, v_max;
            int  n_ok, n_near;
            string near_s;
            real fe, fe_max;
            int  n_fine;
            t_max = 0.0; e_max = 0.0; v_min = 9.0; v_max = -9.0; n_ok = 0; n_near = 0; near_s = "";
            fe_max = 0.0; n_fine = 0;
            for (int kk = 11; kk <= 26; kk++)
                for (int tt = 0; tt < 2; tt++) begin
                    int f1;
                    f1 = failures;
                    fine_code = -1;
                    cold_start("all_los", kk, tt[0], 3, t_us);
                    // sar reading, half a step plus FINE_TOL
                    if (fine_code >= 0 && fine_true_hz > 0.0 && fine_true_hz < 31.0 * FINE_Q_HZ) begin
                        fe = (fine_code + 0.5) * FINE_Q_HZ - fine_true_hz;
                        if (fe < 0.0) fe = -fe;
                        if (fe > fe_max) fe_max = fe;
                        n_fine++;
                        check(fe <= 0.5 * FINE_Q_HZ + FINE_TOL, $sformatf("all_los: channel %0d %s, fine code %0d of band %0d reads %0.2f MHz, the model %0.2f MHz",
                              kk, pick(tt == 1, "transmit", "receive"), fine_code, fine_band, (fine_code + 0.5) * FINE_Q_HZ / 1e6, fine_true_hz / 1e6));
                    end
                    check(t_us > 0.0 && t_us <= BUDGET_US, $sformatf("all_los: channel %0d %s, LOCK after %0.2f us", kk, pick(tt == 1, "transmit", "receive"), t_us));
                    check(err_max() < TRUE_LOCK_NS, $sformatf("all_los: channel %0d %s, |REF - FDIV| %0.3f ns", kk, pick(tt == 1, "transmit", "receive"), err_max()));
                    check(m.vtune > 0.4 && m.vtune < 1.4, $sformatf("all_los: channel %0d %s, VTUNE %0.3f V", kk, pick(tt == 1, "transmit", "receive"), m.vtune));
                    check(band_ok(kk, tt[0], band), $sformatf("all_los: channel %0d %s, BAND %0d locks %0.0f mV from the centre, the nearest (%0d) %0.0f mV",
                          kk, pick(tt == 1, "transmit", "receive"), band, 1e3 * vt_dist(kk, tt[0], band), nearest_band(kk, tt[0]),
                          1e3 * vt_dist(kk, tt[0], nearest_band(kk, tt[0]))));
                    if (failures == f1) n_ok++;
                    if (band != nearest_band(kk, tt[0]) && band_ok(kk, tt[0], band)) begin
                        n_near++;
                        near_s = {near_s, $sformatf(" %0d%s (band %0d, %0.0f mV further)", kk, pick(tt == 1, "T", "R"), band,
                                  1e3 * (vt_dist(kk, tt[0], band) - vt_dist(kk, tt[0], nearest_band(kk, tt[0]))))};
                    end
                    if (t_us > t_max) t_max = t_us;
                    if (err_max() > e_max) e_max = err_max();
                    if (m.vtune < v_min) v_min = m.vtune;
                    if (m.vtune > v_max) v_max = m.vtune;
                end
            $display("%-14s 32 cold starts: %0d true locks in a nearest band (%0d the other of a tie within %0.0f mV:%s); LOCK after at most %0.2f us, |REF - FDIV| at most %0.3f ns, VTUNE %0.3f..%0.3f V; fine SAR within %0.2f MHz of the model in %0d picks: %s",
                     "all_los", n_ok, n_near, 1e3 * NEAR_TOL_V, near_s, t_max, e_max, v_min, v_max, fe_max / 1e6, n_fine, pick(failures == f0, "pass", "FAIL"));
        end

        // gate_en, en_off, reset_in_lock
        f0 = failures;
        cold_start("en_off", 14, 1'b1, 3, t_us);
        check(t_us > 0.0, "en_off: no LOCK before the case");
        repeat (50) @(negedge ref_clk);
        gate_mark();
        repeat (50) @(negedge ref_clk);
        b0 = n_ref_seq - g_seq;
        bus_write(5'd0, 8'h02);          // EN 0
        gate_mark();
        @(posedge ref_clk); #1;
        begin
            int f1;
            f1 = failures;
            check(b0 == 0, $sformatf("gate_en: %0d edges of the sequencer's clock in 50 cycles of lock", b0));
            check(n_ref_seq - g_seq == 1, $sformatf("gate_en: %0d edges of the sequencer's clock at the edge after the write, want 1", n_ref_seq - g_seq));
            check(dut.u_seq.st == dut.u_seq.S_OFF && !bias_en && !cp_en && !mmd_rstn, "gate_en: the sequencer did not stop at the edge after the write");
            $display("%-14s EN written 0 in lock (sequencer's clock: %0d edges in the 50 cycles before): %0d edge at the next REF edge, state OFF, BIAS_EN %0d: %s",
                     "gate_en", b0, n_ref_seq - g_seq, bias_en, pick(failures == f1, "pass", "FAIL"));
        end
        repeat (2) @(negedge ref_clk);
        check(!bias_en && amp == 0 && !cp_en && !mmd_rstn && !lock && !det_en, "en_off: not all off");
        $display("%-14s EN 0 in lock: bias, AMP, pump, divider and LOCK off: %s", "en_off",
                 pick(failures == f0, "pass", "FAIL"));

        f0 = failures;
        bus_write(5'd0, 8'h03);
        wait_lock(100.0, t_us);
        check(t_us > 0.0, "reset_in_lock: no LOCK before the reset");
        @(negedge ref_clk); #3; rst_n = 1'b0;
        #2;
        check(outputs_known(), "reset_in_lock: an output is X or Z in reset");
        check(!bias_en && amp == 0 && !lock && !mmd_rstn && !cp_en && !det_en && vt_hold && !lol,
              "reset_in_lock: reset values");
        #50; @(negedge ref_clk); rst_n = 1'b1;
        repeat (10) @(negedge ref_clk);
        check(outputs_known(), "reset_in_lock: an output is X or Z after reset");
        $display("%-14s reset asserted in lock: outputs known and at their reset values: %s", "reset_in_lock",
                 pick(failures == f0, "pass", "FAIL"));

        f0 = failures;
        check(iq_en_unasked == 0, $sformatf("iq_unasked: IQ_EN rose %0d times with no IQ start written", iq_en_unasked));
        $display("%-14s IQ_EN rose only after an IQ start over the whole bench (%0d rises unasked): %s", "iq_unasked",
                 iq_en_unasked, pick(failures == f0, "pass", "FAIL"));

        $display("failures = %0d", failures);
        $display("bench ended at %0.3f ms of simulated time", $realtime / 1e6);
        $finish;
    end
endmodule
