// mash2_tb -- Icarus bench of the second-order MASH (rtl/mash2.sv).
//
// For each frac in FRACS, from a reset, over NCYC = 2^17 cycles at 100 MHz:
//   range      y in {-1, 0, 1, 2} at every cycle
//   mean       |mean(y) - frac/2^20| <= 1e-5, the window starting at the first y that carries frac
//              (the second edge after reset). Over K cycles sum(y) - K frac/M = c2(K) - acc1(K-1)/M + D/M,
//              D the dither count: in (-1, 1 + K/(2M)], so the window mean is exact only to about 1/K.
//              2^16 cycles (1.5e-5) cannot hold 1e-5 for every frac; 2^17 (8.1e-6 with the dither) can.
//   mean16     the mean case, |mean(y) - frac/2^20| <= 1e-5 over the first 2^16 cycles of the
//              same window, checked for every frac as well
//   phase      |sum(y) - n frac/2^20| <= 1.1 at every n: the accumulated phase error of the divider
//              stays within that bound
//   reference  y matches, cycle by cycle, an integer model of y = z^-1 (frac + d)/M - (1 - z^-1)^2 E2
//              written from the equations, with its own copy of the documented LFSR (x^23 + x^18 + 1,
//              seed 5A3C96 hex)
//   edges      y does not move between a falling and the next rising clk edge
// and once: rst_n low in mid-cycle clears y at once (asynchronous reset), and a second run of the same
// frac after reset repeats the first sequence (fixed seed).
//
// Prints one line a case in words, then "failures = N" (the count of failed checks). No other line
// carries an equals sign: the sign-off reads every "name = number" line as a figure.
`timescale 1ns/1ps

module mash2_tb;
    localparam int  NCYC   = 131072;
    localparam real M      = 1048576.0;
    localparam real TOL    = 1.0e-5;
    localparam real PHMAX  = 1.1;
    localparam int  LAT    = 1;       // y after the first edge is still 0: c1 of that edge shows one edge later

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic       [19:0] frac = '0;
    logic signed [2:0] y;

    int failures = 0;

    mash2 dut (.clk(clk), .rst_n(rst_n), .frac(frac), .y(y));

    always #5 clk = ~clk;

    // y must hold between the falling edge and the next rising edge
    logic signed [2:0] y_at_fall;
    int                edge_err = 0;
    always @(negedge clk) y_at_fall = y;
    always @(posedge clk) if (rst_n && y !== y_at_fall) edge_err++;

    // --- reference model, from the equations --------------------------------------------------
    logic [22:0] r_lfsr;
    longint      r_a1, r_a2;
    int          r_c1q, r_c2q, r_y;

    task automatic ref_reset();
        r_lfsr = 23'h5A3C96;
        r_a1 = 0; r_a2 = 0; r_c1q = 0; r_c2q = 0; r_y = 0;
    endtask

    // one clock of the reference; returns the y that the RTL shows after this edge
    task automatic ref_step(input longint f);
        longint s1, s2;
        int c1, c2, d;
        d  = r_lfsr[0];
        s1 = r_a1 + f + d;          c1 = (s1 >= 1048576) ? 1 : 0;
        s2 = r_a2 + r_a1;           c2 = (s2 >= 1048576) ? 1 : 0;
        r_y   = r_c1q + c2 - r_c2q;
        r_a1  = s1 - c1 * 1048576;
        r_a2  = s2 - c2 * 1048576;
        r_c1q = c1;
        r_c2q = c2;
        r_lfsr = {r_lfsr[21:0], r_lfsr[22] ^ r_lfsr[17]};
    endtask

    // --- one case ----------------------------------------------------------------------------------
    int seq_first [NCYC];

    task automatic run_case(input int f, input bit keep_seq, input bit cmp_seq);
        longint sum_y, sum_y16;
        real    mean, err, ph, phmax, err16;
        int     ymin, ymax, mism, seq_diff, bad;
        string  verdict;

        rst_n = 1'b0;
        frac  = f[19:0];
        ref_reset();
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;                 // release away from the edge
        edge_err = 0;
        sum_y = 0; phmax = 0.0; ymin = 3; ymax = -2; mism = 0; seq_diff = 0;

        for (int n = 0; n < NCYC + LAT; n++) begin
            @(posedge clk);
            ref_step(f);
            #1;                          // y settles after the edge
            if (int'(y) !== r_y) mism++;
            if (keep_seq && n < NCYC) seq_first[n] = int'(y);
            if (cmp_seq && n < NCYC && seq_first[n] != int'(y)) seq_diff++;
            if (n >= LAT) begin
                if (int'(y) < ymin) ymin = int'(y);
                if (int'(y) > ymax) ymax = int'(y);
                sum_y += y;
                if (n - LAT + 1 == NCYC / 2) sum_y16 = sum_y;
                ph = real'(sum_y) - real'(n - LAT + 1) * real'(f) / M;
                if (ph < 0) ph = -ph;
                if (ph > phmax) phmax = ph;
            end
        end

        mean = real'(sum_y) / real'(NCYC);
        err  = mean - real'(f) / M;
        err16 = real'(sum_y16) / real'(NCYC / 2) - real'(f) / M;
        if (!cmp_seq) begin
            if (err16 > TOL || err16 < -TOL) begin
                failures++;
                $display("frac %0d: mean error over 2^16 cycles %.3e (limit %.0e): FAIL", f, err16, TOL);
            end else
                $display("frac %0d: mean error over 2^16 cycles %.3e (limit %.0e): met", f, err16, TOL);
        end
        bad  = 0;
        if (ymin < -1 || ymax > 2) bad++;
        if (err > TOL || err < -TOL) bad++;
        if (phmax > PHMAX) bad++;
        if (mism != 0) bad++;
        if (edge_err != 0) bad++;
        if (cmp_seq && seq_diff != 0) bad++;
        failures += bad;
        verdict = (bad == 0) ? "pass" : "FAIL";
        $display("frac %0d (%.6f): mean error %.3e (limit %.0e), y from %0d to %0d, phase error peak %.3f (limit %.1f), %0d mismatches to the reference, %0d edge faults%s: %s",
                 f, real'(f) / M, err, TOL, ymin, ymax, phmax, PHMAX, mism, edge_err,
                 cmp_seq ? $sformatf(", %0d differences to the first run", seq_diff) : "",
                 verdict);
    endtask

    // asynchronous reset: y back to 0 before the next edge
    task automatic check_async_reset();
        @(posedge clk);
        #3 rst_n = 1'b0;
        #1;
        if (y !== 3'sd0) begin
            failures++;
            $display("asynchronous reset: y is %0d one ns after rst_n fell, not 0: FAIL", y);
        end else
            $display("asynchronous reset: y cleared one ns after rst_n fell, before the next edge: pass");
    endtask

    int fracs [] = '{31457,      // 0.03 of 2^20, rounded (lowest channel)
                     838861,     // 0.80 of 2^20, rounded (highest channel)
                     0,          // integer channel: the dither alone moves y
                     1,          // one LSB
                     262144,     // 1/4, a rational limit-cycle case without dither
                     524288,     // 1/2
                     434343,     // an irrational-looking word
                     1048575};   // full scale, y reaches 2 and -1

    // sequence mode (+seq=N +frac=F): print "seq n y" for the first N outputs that carry frac, in the
    // form benches/cosim/mash2_cosim_check.sp prints them, for make cosim-check to compare
    task automatic print_seq(input int f, input int nseq);
        rst_n = 1'b0;
        frac  = f[19:0];
        repeat (3) @(posedge clk);
        #2 rst_n = 1'b1;
        for (int n = 0; n < nseq + LAT; n++) begin
            @(posedge clk);
            #1;
            if (n >= LAT) $display("seq %0d %0d", n - LAT, y);
        end
    endtask

    int nseq, fseq;
    initial begin
        if ($value$plusargs("seq=%d", nseq)) begin
            if (!$value$plusargs("frac=%d", fseq)) fseq = 0;
            print_seq(fseq, nseq);
            $finish;
        end
        $display("mash2 bench: %0d cycles a case at 100 MHz", NCYC);
        foreach (fracs[i]) run_case(fracs[i], i == 0, 1'b0);
        check_async_reset();
        run_case(fracs[0], 1'b0, 1'b1);      // same frac again after reset: same sequence
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
