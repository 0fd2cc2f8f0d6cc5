// mash2 bench: range, mean, phase, reference model, edges, reset; one line a case, then failures = N
`timescale 1ns/1ps

module mash2_tb;
    localparam int  NCYC   = 131072;  // 2^17, 8.1e-6 worst mean; 2^16 misses 1e-5
    localparam real M      = 1048576.0;
    localparam real TOL    = 1.0e-5;  // mean error
    localparam real PHMAX  = 1.1;     // accumulated phase, I periods
    localparam int  LAT    = 1;       // first y carries no frac

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic       [19:0] frac = '0;
    logic signed [2:0] y;

    int failures = 0;

    mash2 dut (.clk(clk), .rst_n(rst_n), .frac(frac), .y(y));

    always #5 clk = ~clk;

    // y steady from fall to rise
    logic signed [2:0] y_at_fall;
    int                edge_err = 0;
    always @(negedge clk) y_at_fall = y;
    always @(posedge clk) if (rst_n && y !== y_at_fall) edge_err++;

    // reference model, lfsr x^23 + x^18 + 1, seed 5A3C96
    logic [22:0] r_lfsr;
    longint      r_a1, r_a2;
    int          r_c1q, r_c2q, r_y;

    task automatic ref_reset();
        r_lfsr = 23'h5A3C96;
        r_a1 = 0; r_a2 = 0; r_c1q = 0; r_c2q = 0; r_y = 0;
    endtask

    // one reference clock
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

    // one case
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
        #2 rst_n = 1'b1;                 // away from the edge
        edge_err = 0;
        sum_y = 0; phmax = 0.0; ymin = 3; ymax = -2; mism = 0; seq_diff = 0;

        for (int n = 0; n < NCYC + LAT; n++) begin
            @(posedge clk);
            ref_step(f);
            #1;                          // y settles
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

    // asynchronous reset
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

    int fracs [] = '{31457,      // 0.03, lowest channel
                     838861,     // 0.80, highest channel
                     0,          // dither alone
                     1,          // one lsb
                     262144,     // 1/4, limit cycle without dither
                     524288,     // 1/2
                     434343,     // irregular word
                     1048575};   // full scale

    // +seq=N +frac=F: sequence for make cosim-check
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
        run_case(fracs[0], 1'b0, 1'b1);      // repeat, same sequence
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
