// iq_mon bench on the behavioural block; a reading passes at |D - 8e| <= 2
`timescale 1ns/1fs

module iq_mon_tb;
    localparam int WIN = 16;    // EN to VALID, REF cycles

    logic ref_clk = 1'b0, rst_n = 1'b1, start = 1'b0;
    logic clk, cmpa, cmpb, cnt_i, cnt_q, en, sel, flag, valid, done;
    logic [5:0] tapa, tapb;
    logic signed [7:0] reading;

    always #5 ref_clk = ~ref_clk;

    // lo, mode 0 quadrature, 1 Q stuck, 2 Q at f/3, 3 I missing
    real f_ghz = 2.403, e_deg = 0.0, q3_ph = 0.0, cnt_dly = 0.0;
    int  mode = 0;
    logic lo_m = 1'b0, lo_q0 = 1'b0, lo_q3 = 1'b0, lo_q3d = 1'b0;
    always #(0.5 / f_ghz) lo_m = ~lo_m;
    always @(lo_m) lo_q0 <= #((0.25 + e_deg / 360.0) / f_ghz) lo_m;
    always #(1.5 / f_ghz) lo_q3 = ~lo_q3;
    always @(lo_q3) lo_q3d <= #(q3_ph * 3.0 / f_ghz) lo_q3;

    logic lo_i, lo_q;
    assign lo_i = (mode == 3) ? 1'b0 : lo_m;
    assign lo_q = (mode == 1) ? 1'b0 : (mode == 2) ? lo_q3d : lo_q0;

    // ideal and non-ideal blocks
    logic clk0, clk1, ca0, ca1, cb0, cb1, ci0, ci1, cq0, cq1;
    bit   nonideal = 0;
    iq_monitor_beh u_blk0 (
        .lo_i(lo_i), .lo_q(lo_q), .en(en), .sel(sel), .tapa(tapa), .tapb(tapb),
        .clk(clk0), .cmpa(ca0), .cmpb(cb0), .cnt_i(ci0), .cnt_q(cq0));
    iq_monitor_beh #(.VOS_A(0.012), .VOS_B(-0.009), .SKEW_PS(1.5)) u_blk1 (
        .lo_i(lo_i), .lo_q(lo_q), .en(en), .sel(sel), .tapa(tapa), .tapb(tapb),
        .clk(clk1), .cmpa(ca1), .cmpb(cb1), .cnt_i(ci1), .cnt_q(cq1));

    // /64 streams, cnt_dly late
    logic ci_x, cq_x, ci_dl = 1'b0, cq_dl = 1'b0;
    assign ci_x = nonideal ? ci1 : ci0;
    assign cq_x = nonideal ? cq1 : cq0;
    always @(ci_x) ci_dl <= #(cnt_dly) ci_x;
    always @(cq_x) cq_dl <= #(cnt_dly) cq_x;

    assign clk   = nonideal ? clk1 : clk0;
    assign cmpa  = nonideal ? ca1 : ca0;
    assign cmpb  = nonideal ? cb1 : cb0;
    assign cnt_i = ci_dl;
    assign cnt_q = cq_dl;

    // gated REF, as in katydid_ctrl
    logic busy, ref_g;
    ckgate u_cg (.clk(ref_clk), .en(busy), .gclk(ref_g));

    iq_mon dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .ref_g(ref_g), .busy(busy), .start(start), .clk(clk), .cmpa(cmpa), .cmpb(cmpb),
        .cnt_i(cnt_i), .cnt_q(cnt_q), .en(en), .sel(sel), .tapa(tapa), .tapb(tapb),
        .reading(reading), .flag(flag), .valid(valid), .done(done));

    int clk_rises = 0;
    always @(posedge clk) clk_rises++;

    // checks
    int failures = 0;

    function automatic string pick(input bit c, input string a, input string b);
        if (c) return a;
        return b;
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("  check failed: %s", what);
        end
    endtask

    task automatic pulse_start();
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
    endtask

    // one measurement from idle
    task automatic measure(output int cyc, output bit quiet, output int clk_n);
        int c0;
        repeat (5) @(negedge ref_clk);
        pulse_start();
        c0 = clk_rises;
        quiet = en && !valid && !flag && !done;
        cyc = 0;
        while (!done && cyc < 100) begin
            @(posedge ref_clk); #1;
            cyc++;
            if (!done && (valid || flag || !en)) quiet = 0;
        end
        clk_n = clk_rises - c0;
    endtask

    function automatic bit near(input real d, input real want);
        return (d - want <= 2.0) && (want - d <= 2.0);
    endfunction

    task automatic angle_case(input string name, input real f, input real e, input bit ni, input bit want_flag,
                              output int cyc);
        int f0, cn;
        bit q;
        f0 = failures;
        f_ghz = f; e_deg = e; mode = 0; nonideal = ni; cnt_dly = 0.0;
        measure(cyc, q, cn);
        check(done === 1'b1 && valid === 1'b1, {name, ": DONE and VALID"});
        check(flag === want_flag, {name, ": FLAG"});
        check(near($itor(reading), 8.0 * e), {name, ": reading"});
        check(q, {name, ": VALID or FLAG before DONE, or EN low while measuring"});
        check(cyc <= WIN, {name, ": EN -> VALID above 16 REF cycles"});
        @(negedge ref_clk);
        check(en === 1'b0, {name, ": EN low after DONE"});
        $display("%-14s LO %.3f GHz, Q %+.1f deg: reading %0d (want %.0f +- 2), valid %0d, flag %0d, EN -> VALID %0d REF cycles: %s",
                 name, f, e, reading, 8.0 * e, valid, flag, cyc, pick(failures == f0, "pass", "FAIL"));
        nonideal = 0;
    endtask

    task automatic garbled_case(input string name, input real f, input int m, output int cyc, output int cn);
        int f0;
        bit q;
        f0 = failures;
        f_ghz = f; e_deg = 0.0; mode = m; nonideal = 0; cnt_dly = 0.0;
        measure(cyc, q, cn);
        check(done === 1'b1, {name, ": DONE"});
        check(valid === 1'b0 && flag === 1'b0, {name, ": VALID and FLAG must be low"});
        check(reading === 8'sd0, {name, ": a reading with VALID low"});
        check(q, {name, ": VALID or FLAG before DONE, or EN low while measuring"});
        check(cyc <= WIN, {name, ": the measurement took more than 16 REF cycles"});
        $display("%-14s LO %.3f GHz, counts I %0d Q %0d, CLK edges %0d: valid %0d, flag %0d, reading %0d, DONE after %0d REF cycles: %s",
                 name, f, dut.n_i, dut.n_q, cn, valid, flag, reading, cyc, pick(failures == f0, "pass", "FAIL"));
        mode = 0;
    endtask

    initial begin : watchdog
        #2000000;
        $display("iq_mon_tb watchdog: the bench did not end");
        $display("failures = %0d", failures + 1);
        $finish;
    end

    initial begin
        int f0, cyc, cyc11, cyc26, cn, n, n_bad, n_fbad, ni_lo, ni_hi;
        bit q;
        real ph [4];
        ph = '{0.0, 0.25, 0.5, 0.75};

        // reset
        f0 = failures;
        #1 rst_n = 1'b0;
        #20;
        check({en, valid, flag, done, sel} === 5'b00000 && tapa === 6'd32 && tapb === 6'd32 && !$isunknown(reading),
              "reset: outputs in reset");
        rst_n = 1'b1;
        repeat (10) @(negedge ref_clk);
        check({en, valid, flag, done, sel} === 5'b00000 && tapa === 6'd32 && tapb === 6'd32 && reading === 8'sd0,
              "reset: outputs after reset");
        check(clk_rises == 0, "reset: CLK ran with EN low");
        $display("%-14s EN %0d VALID %0d FLAG %0d DONE %0d SEL %0d TAPA %0d TAPB %0d: %s", "reset", en, valid, flag,
                 done, sel, tapa, tapb, pick(failures == f0, "pass", "FAIL"));

        angle_case("en_valid_ch11", 2.403, 2.0, 0, 0, cyc11);
        angle_case("en_valid_ch26", 2.480, 2.0, 0, 0, cyc26);
        $display("%-14s EN -> VALID %0d REF cycles at channel 11 receive (2.403 GHz), %0d at channel 26 transmit (2.480 GHz), at most 16: %s",
                 "en_valid", cyc11, cyc26, pick(cyc11 <= WIN && cyc26 <= WIN, "pass", "FAIL"));

        angle_case("late_5",     2.403,  5.0, 0, 1, cyc);
        angle_case("early_5",    2.403, -5.0, 0, 1, cyc);
        angle_case("late_1",     2.403,  1.0, 0, 0, cyc);
        angle_case("early_1",    2.403, -1.0, 0, 0, cyc);
        angle_case("tx_late_5",  2.480,  5.0, 0, 1, cyc);
        angle_case("tx_early_1", 2.480, -1.0, 0, 0, cyc);
        angle_case("chop_5",     2.480,  5.0, 1, 1, cyc);

        garbled_case("q_stuck", 2.403, 1, cyc, cn);
        for (int k = 0; k < 4; k++) begin
            q3_ph = ph[k];
            garbled_case($sformatf("q_third_%0d", k), 2.403, 2, cyc, cn);
        end
        q3_ph = 0.0;
        garbled_case("i_missing", 2.403, 3, cyc, cn);
        check(cn == 0, "i_missing: CLK ran with I missing");
        garbled_case("lo_low", 2.000, 0, cyc, cn);

        // window_steps
        for (int c = 0; c < 2; c++) begin
            f0 = failures;
            n = 0; n_bad = 0; n_fbad = 0; ni_lo = 15; ni_hi = 0;
            for (int d = 0; d <= 15; d++) begin
                f_ghz = (c == 0) ? 2.403 : 2.480;
                cnt_dly = d;
                mode = 0; e_deg = 1.0;
                measure(cyc, q, cn);
                n++;
                if (dut.n_i < ni_lo) ni_lo = dut.n_i;
                if (dut.n_i > ni_hi) ni_hi = dut.n_i;
                if (!(valid && near($itor(reading), 8.0) && cyc <= WIN)) begin
                    n_bad++;
                    check(0, $sformatf("window_steps: %.3f GHz, streams %0d ns late: good Q valid %0d reading %0d, counts I %0d Q %0d",
                                       f_ghz, d, valid, reading, dut.n_i, dut.n_q));
                end
                for (int k = 0; k < 4; k++) begin
                    mode = 2; q3_ph = ph[k];
                    measure(cyc, q, cn);
                    if (valid || flag || reading !== 8'sd0) begin
                        n_fbad++;
                        check(0, $sformatf("window_steps: %.3f GHz, streams %0d ns late, Q at f/3 phase %0d: valid %0d, counts I %0d Q %0d",
                                           f_ghz, d, k, valid, dut.n_i, dut.n_q));
                    end
                end
                mode = 0; q3_ph = 0.0;
            end
            cnt_dly = 0.0;
            $display("%-14s LO %.3f GHz, /64 streams 0..15 ns late in 1 ns steps: good Q valid and read right in %0d of %0d (n_I %0d..%0d), Q at f/3 at four phases invalid in %0d of %0d: %s",
                     "window_steps", f_ghz, n - n_bad, n, ni_lo, ni_hi, 4 * n - n_fbad, 4 * n,
                     pick(failures == f0, "pass", "FAIL"));
        end

        // start_clears and the restart
        f0 = failures;
        f_ghz = 2.403; e_deg = 5.0; mode = 0;
        measure(cyc, q, cn);
        check(valid && flag && done, "start_clears: the first measurement valid and flagged");
        repeat (2) @(negedge ref_clk);
        pulse_start();
        check({valid, flag, done, en} === 4'b0001 && reading === 8'sd0,
              "start_clears: VALID, FLAG, DONE and READING low, EN high after the start");
        repeat (8) @(negedge ref_clk);
        check({valid, flag, done, en} === 4'b0001, "start_clears: still low and measuring 8 cycles in");
        pulse_start();                  // restart mid-run
        check(en === 1'b0, "start_clears: EN low after a start during a measurement");
        n = 0;
        while (!en && n < 10) begin @(posedge ref_clk); #1; n++; end
        check(n == 3, $sformatf("start_clears: EN low for %0d cycles from the restart's edge, want 3", n));
        cyc = 0;
        while (!done && cyc < 100) begin
            check(!valid && !flag, "start_clears: VALID or FLAG before DONE of the restarted measurement");
            @(posedge ref_clk); #1; cyc++;
        end
        check(done && valid && flag && near($itor(reading), 40.0) && cyc == WIN,
              "start_clears: the restarted measurement takes a whole run and reads right");
        $display("%-14s a start drops VALID, FLAG, DONE; a start during a measurement drops EN for %0d cycles, then a whole run (%0d cycles, reading %0d): %s",
                 "start_clears", n, cyc, reading, pick(failures == f0, "pass", "FAIL"));

        // en_window
        f0 = failures;
        measure(cyc, q, cn);
        check(q, "en_window: EN high throughout the measurement");
        check(cyc == WIN, "en_window: length of the measurement");
        n = 0;
        repeat (30) begin @(negedge ref_clk); if (en) n++; end
        check(n == 0 && done, "en_window: EN low and DONE held after the measurement");
        $display("%-14s EN high for the %0d cycles to DONE, low for 30 after: %s", "en_window", cyc,
                 pick(failures == f0, "pass", "FAIL"));

        $display("failures = %0d", failures);
        $finish;
    end
endmodule
