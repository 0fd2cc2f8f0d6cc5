// iq_mon_tb -- Icarus bench of rtl/iq_mon.sv alone, around the behavioural block tb/iq_monitor_beh.sv fed by
// ideal I and Q edges (I at the LO, Q a quarter period plus e degrees later).
//
// Cases (each prints one line in words, "pass" or "FAIL"; then one "failures = N" line, the count of
// failed checks; no other line carries an equals sign). A reading passes within the SAR's quantisation:
// |D - 8 e| <= 2 (each of the four codes is the largest tap below AVG, so each is off by less than one).
//   reset         VALID, FLAG, DONE and EN low from reset, SEL 0, TAP 32, no X
//   late_5        channel 11 receive (2.403 GHz), Q 5 degrees late: D 40, VALID, FLAG
//   early_5       Q 5 degrees early: D -40, VALID, FLAG
//   late_1        Q 1 degree late: D 8, VALID, no FLAG
//   early_1       Q 1 degree early: D -8, VALID, no FLAG
//   chop_5        Q 5 degrees late at 2.480 GHz with a 12 mV comparator offset and 1.5 ps of gate input
//                 skew: D 40 (the chop cancels both), VALID, FLAG
//   q_stuck       Q stuck low: not VALID, no FLAG (F9)
//   q_third       Q at a third of the LO: not VALID, no FLAG (F9)
//   i_missing     I stuck low: not VALID, no FLAG (F9)
//   lo_low        LO at 2.0 GHz, below the range: not VALID
//   start_clears  a start after a valid flagged measurement: VALID, FLAG and DONE low at once and EN high,
//                 for the whole measurement; a start in the middle of a measurement begins it again
//   en_window     EN high only while measuring: from the start to DONE, 4 (SETTLE + 6) + 1 cycles or the
//                 window's end (WSTART + WIN + 1), whichever is later, within a cycle, and low afterwards
`timescale 1ns/1fs

module iq_mon_tb;
    localparam int SETTLE = 3;
    localparam int WIN    = 32;
    localparam int WSTART = 4;
    // a measurement: the four readings, 4 (SETTLE + 6) + 1 cycles, or the count window's end if later
    localparam int RUN    = (4 * (SETTLE + 6) + 1 > WSTART + WIN + 1) ? 4 * (SETTLE + 6) + 1 : WSTART + WIN + 1;

    logic ref_clk = 1'b0, rst_n = 1'b1, start = 1'b0;
    logic cmp, cnt_i, cnt_q, en, flag, valid, done;
    logic [5:0] tap;
    logic [1:0] sel;
    logic signed [7:0] reading;

    always #5 ref_clk = ~ref_clk;

    // --- the LO: I and Q edges; mode 0 quadrature, 1 Q stuck, 2 Q at a third of the rate, 3 I missing ---
    real f_ghz = 2.403, e_deg = 0.0;
    int  mode  = 0;
    logic lo_m = 1'b0, lo_q0 = 1'b0, lo_q3 = 1'b0;
    always #(0.5 / f_ghz) lo_m = ~lo_m;
    always @(lo_m) lo_q0 <= #((0.25 + e_deg / 360.0) / f_ghz) lo_m;
    always #(1.5 / f_ghz) lo_q3 = ~lo_q3;

    logic lo_i, lo_q;
    assign lo_i = (mode == 3) ? 1'b0 : lo_m;
    assign lo_q = (mode == 1) ? 1'b0 : (mode == 2) ? lo_q3 : lo_q0;

    // two blocks: an ideal one, and one with comparator offset and gate skew for the chop case
    logic cmp0, cmp1, ci0, ci1, cq0, cq1;
    bit   nonideal = 0;
    iq_monitor_beh #(.VDD(1.8)) u_blk0 (
        .lo_i(lo_i), .lo_q(lo_q), .en(en), .tap(tap), .sel(sel), .clk(ref_clk),
        .cmp(cmp0), .cnt_i(ci0), .cnt_q(cq0));
    iq_monitor_beh #(.VDD(1.8), .VOS(0.012), .SKEW_PS(1.5)) u_blk1 (
        .lo_i(lo_i), .lo_q(lo_q), .en(en), .tap(tap), .sel(sel), .clk(ref_clk),
        .cmp(cmp1), .cnt_i(ci1), .cnt_q(cq1));
    assign cmp   = nonideal ? cmp1 : cmp0;
    assign cnt_i = nonideal ? ci1  : ci0;
    assign cnt_q = nonideal ? cq1  : cq0;

    iq_mon #(.SETTLE(SETTLE), .WIN(WIN)) dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .start(start), .cmp(cmp), .cnt_i(cnt_i), .cnt_q(cnt_q),
        .en(en), .tap(tap), .sel(sel), .reading(reading), .flag(flag), .valid(valid), .done(done));

    // --- checks -------------------------------------------------------------------------------------------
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

    // one measurement; returns the cycles from the start pulse to DONE and whether VALID/FLAG/DONE stayed low
    task automatic measure(output int cycles, output bit low_meanwhile, output bit en_meanwhile);
        cycles = 0; low_meanwhile = 1; en_meanwhile = 1;
        pulse_start();
        while (!done && cycles < 400) begin
            if (valid || flag) low_meanwhile = 0;
            if (!en) en_meanwhile = 0;
            @(negedge ref_clk);
            cycles++;
        end
    endtask

    task automatic angle_case(input string name, input real f, input real e, input bit ni,
                              input bit want_flag);
        int cyc, f0;
        bit low, enm;
        real d_want;
        f0 = failures;
        f_ghz = f; e_deg = e; mode = 0; nonideal = ni;
        repeat (3) @(negedge ref_clk);
        measure(cyc, low, enm);
        d_want = 8.0 * e;
        check(done === 1'b1, {name, ": DONE"});
        check(valid === 1'b1, {name, ": VALID"});
        check(flag === want_flag, {name, ": FLAG"});
        check(($itor(reading) - d_want <= 2.0) && (d_want - $itor(reading) <= 2.0), {name, ": reading"});
        check(low && enm, {name, ": VALID or FLAG before DONE, or EN low while measuring"});
        @(negedge ref_clk);
        check(en === 1'b0, {name, ": EN low after DONE"});
        $display("%-13s LO %.3f GHz, Q %+.1f deg: reading %0d (want %.0f +- 2), valid %0d, flag %0d, %0d cycles: %s",
                 name, f, e, reading, d_want, valid, flag, cyc, pick(failures == f0, "pass", "FAIL"));
    endtask

    task automatic garbled_case(input string name, input real f, input int m);
        int cyc, f0;
        bit low, enm;
        f0 = failures;
        f_ghz = f; e_deg = 0.0; mode = m; nonideal = 0;
        repeat (3) @(negedge ref_clk);
        measure(cyc, low, enm);
        check(done === 1'b1, {name, ": DONE"});
        check(valid === 1'b0, {name, ": VALID must be low"});
        check(flag === 1'b0, {name, ": FLAG must be low"});
        check(low, {name, ": VALID or FLAG before DONE"});
        $display("%-13s LO %.3f GHz, counts I %0d Q %0d: valid %0d, flag %0d (reading %0d not an angle): %s",
                 name, f, dut.n_i, dut.n_q, valid, flag, reading, pick(failures == f0, "pass", "FAIL"));
        mode = 0;
    endtask

    initial begin : watchdog
        #200000;
        $display("iq_mon_tb watchdog: the bench did not end");
        $display("failures = %0d", failures + 1);
        $finish;
    end

    initial begin
        int f0, cyc, n_low, n_en;
        bit low, enm;

        // reset
        f0 = failures;
        #1 rst_n = 1'b0;
        #20;
        check({en, valid, flag, done} === 4'b0000 && sel === 2'd0 && tap === 6'd32 && !$isunknown(reading),
              "reset: outputs in reset");
        rst_n = 1'b1;
        repeat (10) @(negedge ref_clk);
        check({en, valid, flag, done} === 4'b0000 && sel === 2'd0 && tap === 6'd32, "reset: outputs after reset");
        $display("%-13s EN %0d VALID %0d FLAG %0d DONE %0d SEL %0d TAP %0d: %s", "reset", en, valid, flag, done,
                 sel, tap, pick(failures == f0, "pass", "FAIL"));

        angle_case("late_5",  2.403,  5.0, 0, 1);
        angle_case("early_5", 2.403, -5.0, 0, 1);
        angle_case("late_1",  2.403,  1.0, 0, 0);
        angle_case("early_1", 2.403, -1.0, 0, 0);
        angle_case("chop_5",  2.480,  5.0, 1, 1);
        garbled_case("q_stuck",   2.403, 1);
        garbled_case("q_third",   2.403, 2);
        garbled_case("i_missing", 2.403, 3);
        garbled_case("lo_low",    2.000, 0);

        // start_clears: after a flagged valid measurement, a start drops VALID, FLAG and DONE at once
        f0 = failures;
        f_ghz = 2.403; e_deg = 5.0; mode = 0; nonideal = 0;
        measure(cyc, low, enm);
        check(valid && flag && done, "start_clears: the first measurement valid and flagged");
        @(negedge ref_clk) start = 1'b1;
        @(negedge ref_clk) start = 1'b0;
        check({valid, flag, done, en} === 4'b0001, "start_clears: VALID, FLAG, DONE low and EN high after start");
        repeat (20) @(negedge ref_clk);
        check({valid, flag, done, en} === 4'b0001, "start_clears: still low 20 cycles in");
        pulse_start();                  // again, in the middle: begins again
        n_low = 0;
        while (!done && n_low < 400) begin
            check(!valid && !flag, "start_clears: VALID or FLAG before DONE of the restarted measurement");
            @(negedge ref_clk); n_low++;
        end
        check(done && valid && flag && n_low == cyc, "start_clears: the restarted measurement takes a whole run");
        $display("%-13s start drops VALID, FLAG, DONE; a restart takes %0d cycles (a whole run %0d): %s",
                 "start_clears", n_low, cyc, pick(failures == f0, "pass", "FAIL"));

        // en_window: EN from the start to DONE only
        f0 = failures;
        measure(cyc, low, enm);
        check(enm, "en_window: EN high throughout the measurement");
        check(cyc >= RUN - 1 && cyc <= RUN + 1,
              "en_window: length of the measurement");
        n_en = 0;
        repeat (30) begin @(negedge ref_clk); if (en) n_en++; end
        check(n_en == 0 && done, "en_window: EN low and DONE held after the measurement");
        $display("%-13s EN high for the %0d cycles to DONE, low for 30 after: %s", "en_window", cyc,
                 pick(failures == f0, "pass", "FAIL"));

        $display("failures = %0d", failures);
        $finish;
    end
endmodule
