// lock bench, channel 26 transmit; +vcd=FILE dumps the window in lock
`timescale 1ns/1ps

module ctrl_lock_tb;
    parameter int  CHAN      = 26;
    parameter bit  TX        = 1'b1;
    parameter real SETTLE_US = 1.0;     // LOCK to window
    parameter real WIN_US    = 5.0;     // 500 REF cycles
    localparam real BUDGET_US = 51.0;   // cold start

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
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
    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("  check failed: %s", what);
        end
    endtask

    function automatic string pick(input bit c, input string a, input string b);
        if (c) return a;
        return b;
    endfunction

    task automatic bus_write(input logic [4:0] a, input logic [7:0] d);
        @(negedge ref_clk); bus_we = 1'b1; bus_addr = a; bus_wdata = d;
        @(negedge ref_clk); bus_we = 1'b0;
    endtask

    // window counts
    bit in_win = 1'b0;
    int n_ref = 0, n_ref_dly = 0, n_fdiv = 0, n_fdiv_dly = 0, n_iq_clk = 0, n_we = 0;
    bit unlock = 1'b0, lol_any = 1'b0, iq_any = 1'b0;
    always @(posedge ref_clk)  if (in_win) begin
        n_ref++;
        unlock  |= !lock;
        lol_any |= lol;
        iq_any  |= iq_en;
        if (bus_we) n_we++;
    end
    always @(posedge ref_dly)  if (in_win) n_ref_dly++;
    always @(posedge fdiv)     if (in_win) n_fdiv++;
    always @(posedge fdiv_dly) if (in_win) n_fdiv_dly++;
    always @(posedge iq_clk)   if (in_win) n_iq_clk++;

    // watchdog
    localparam real WATCHDOG_NS = 500.0e3;
    initial begin
        #(WATCHDOG_NS);
        $display("bench stopped at its %0.0f us watchdog: a wait never ended", WATCHDOG_NS / 1e3);
        $display("failures = %0d", failures + 1);
        $finish;
    end

    string vcd_file;
    real   t0, t_us;
    int    f0, n_win;

    // cold start
    initial begin
        #1 rst_n = 1'b0;
        #40;
        @(negedge ref_clk); rst_n = 1'b1;
        repeat (4) @(negedge ref_clk);
        bus_write(5'd1, 8'(CHAN));
        bus_write(5'd0, TX ? 8'h03 : 8'h01);
        t0 = $realtime;
        t_us = -1.0;
        fork
            begin : wl @(posedge lock); t_us = ($realtime - t0) / 1000.0; end
            begin : tl #(100_000); end
        join_any
        disable fork;
        f0 = failures;
        check(t_us > 0.0 && t_us <= BUDGET_US, $sformatf("lock: LOCK after %0.2f us, budget %0.0f us", t_us, BUDGET_US));
        $display("%-10s channel %0d %s, LOCK %0.2f us after EN, BAND %0d, AMP %0d, ICP %0d: %s", "lock", CHAN,
                 pick(TX, "transmit", "receive"), t_us, band, amp, icp, pick(failures == f0, "pass", "FAIL"));

        // window, whole REF cycles
        #(SETTLE_US * 1000.0);
        @(negedge ref_clk);
        n_win = $rtoi(WIN_US * 100.0 + 0.5);
        if ($value$plusargs("vcd=%s", vcd_file)) begin
            $dumpfile(vcd_file);
            $dumpvars(0, ctrl_lock_tb.dut);
        end
        in_win = 1'b1;
        repeat (n_win) @(negedge ref_clk);
        in_win = 1'b0;
        #0.001;
        f0 = failures;
        check(!unlock && !lol_any, "window: LOCK fell or LOL rose");
        check(!iq_any && n_iq_clk == 0, "window: the I/Q monitor ran");
        check(n_we == 0, "window: a bus write");
        check(n_ref == n_win && n_ref_dly == n_win, $sformatf("window: %0d REF and %0d REF_DLY edges in %0d cycles", n_ref, n_ref_dly, n_win));
        check(n_fdiv >= n_win - 1 && n_fdiv <= n_win + 1 && n_fdiv_dly >= n_win - 1 && n_fdiv_dly <= n_win + 1,
              $sformatf("window: %0d FDIV and %0d FDIV_DLY edges in %0d REF cycles", n_fdiv, n_fdiv_dly, n_win));
        $display("%-10s %0.1f us in lock from %0.3f us (%0s): edges REF %0d, REF_DLY %0d, FDIV %0d, FDIV_DLY %0d, IQ_CLK %0d; LOCK held %0d, LOL %0d, bus writes %0d: %s",
                 "window", WIN_US, $realtime / 1000.0 - WIN_US, pick(vcd_file.len() > 0, "dumped", "not dumped"), n_ref, n_ref_dly,
                 n_fdiv, n_fdiv_dly, n_iq_clk, !unlock, lol_any, n_we, pick(failures == f0, "pass", "FAIL"));
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
