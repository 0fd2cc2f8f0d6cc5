// behavioural analog part for the logic benches
`timescale 1ns/1ps

module pll_model (
    input  logic       ref_clk,
    input  logic [3:0] band,
    input  logic [5:0] amp,
    input  logic [2:0] tgt,
    input  logic       det_en,
    input  logic       det_clk,
    input  logic [2:0] icp,
    input  logic       vt_hold,
    input  logic       cp_en,
    input  logic       mmd_rstn,
    input  logic [3:0] p,
    input  logic       bias_en,
    output logic       fdiv,
    output logic       fdiv_dly,
    output logic       ref_dly,
    output logic       up,
    output logic       dn,
    output logic       amp_hi,
    output logic       tune_lo,
    output logic       tune_hi,
    input  logic       iq_en,
    input  logic       iq_sel,
    input  logic [5:0] iq_tapa,
    input  logic [5:0] iq_tapb,
    output logic       iq_clk,
    output logic       iq_cmpa,
    output logic       iq_cmpb,
    output logic       iq_cnt_i,
    output logic       iq_cnt_q
);
    localparam real PI     = 3.14159265358979;
    localparam real L      = 1.2e-9;
    // tt fit of the first-cut vco table, tb/vco_fit.py, 1.9 MHz worst (the logic bench's plant, not the sign-off vco)
    localparam real C_FIX  = 768.77e-15;
    localparam real C_BANK = 14.124e-15;
    localparam real K_VAR  = 35.597e-15;   // about 110 MHz/V
    localparam real C_AMP  = 0.27681e-15;  // push at band 7, -7.57 MHz from AMP 40 to 30
    localparam real R2 = 18e3, C2 = 60e-12, C1 = 3e-12, R3 = 5e3, C3 = 1.5e-12;   // loop filter
    localparam real R_PARK = 7.3e3, V_PARK = 0.8904;   // cpump park at tt, 9.6 mV below centre
    localparam real DT_NS  = 0.25;   // fastest pole R3 C1 C3 / (C1 + C3) = 5 ns
    localparam real DT     = DT_NS * 1e-9;

    // bench knobs
    real    push_scale = 1.0;
    real    push_ref   = 31.0;
    bit     vt_force   = 1'b0;
    real    vt_force_v = 0.9;
    real    jump_ns    = 0.0;          // next fdiv edge moved once, + late
    real    ideal_fdiv_hz = 0.0;       // ideal divider, 0 off
    real    c_drift    = 0.0;          // tank drift
    real    tune_lo_v  = 0.4;          // window thresholds
    real    tune_hi_v  = 1.4;
    real    iq_err_deg = 0.0;          // Q late, degrees
    int     iq_mode    = 0;            // 0 quadrature, 1 Q stuck, 2 Q at f/3, 3 I missing

    // state
    real v1 = 0.9, v2 = 0.9, v3 = 0.9;    // CPOUT, C2, VTUNE
    real vtune;
    real f_vco = 0.0, f_i = 0.0;
    real phi = 0.0;                        // I phase, cycles at t_step
    real t_step = 0.0;                     // ns
    real e1, e2, e_last;                   // fdiv edges next, after, last (I cycles)
    bit  e2_set;
    bit  running = 1'b0;
    real swing_f = 0.0;
    real t_ref_last = 0.0, t_fdiv_last = 0.0;

    initial begin
        fdiv = 1'b0; up = 1'b0; dn = 1'b0; amp_hi = 1'b0; ref_dly = 1'b0; fdiv_dly = 1'b0;
    end

    assign vtune   = v3;
    assign tune_lo = cp_en && (v3 < tune_lo_v);
    assign tune_hi = cp_en && (v3 > tune_hi_v);

    // vco, f = 1 / (2 pi sqrt(L C)), C = C_FIX + C_BANK (15 - BAND) - K_VAR (VTUNE - 0.9) + C_AMP AMP
    // calibrated code, tt 39..23
    function automatic real code_cal(input int b);
        return 39.0 - 16.0 * b / 15.0;
    endfunction

    function automatic real vco_hz(input int b, input real v, input int a);
        real c, vv;
        vv = (v < 0.0) ? 0.0 : (v > 1.8) ? 1.8 : v;
        c  = C_FIX + C_BANK * (15 - b) - K_VAR * (vv - 0.9) + C_AMP * a
             + (push_scale - 1.0) * C_AMP * (a - push_ref) + c_drift;
        return 1.0 / (2.0 * PI * $sqrt(L * c));
    endfunction

    // delay lines, 1.5 ns transport
    always @(ref_clk) ref_dly  <= #1.5 ref_clk;
    always @(fdiv)    fdiv_dly <= #1.5 fdiv;

    // tri-state pfd, 0.3 ns reset
    logic pfd_rst;
    assign #0.3 pfd_rst = up & dn;
    always @(posedge ref_clk or posedge pfd_rst)
        if (pfd_rst) up <= 1'b0; else up <= 1'b1;
    always @(posedge ref_clk) t_ref_last = $realtime;
    always @(posedge fdiv or posedge pfd_rst)
        if (pfd_rst) dn <= 1'b0; else dn <= 1'b1;
    always @(posedge fdiv) t_fdiv_last = $realtime;

    // pump, I = 10 uA (7 + 2 ICP) (UP - DN), charge exact between edges
    real q = 0.0, i_now = 0.0, t_q = 0.0;
    function automatic real pump_i();
        real icp_a;
        icp_a = 10e-6 * (7 + 2 * icp);      // 70..210 uA
        return (cp_en && !vt_hold) ? icp_a * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0)) : 0.0;
    endfunction
    always @(up or dn or cp_en or vt_hold or icp) begin
        q     = q + i_now * ($realtime - t_q) * 1e-9;
        t_q   = $realtime;
        i_now = pump_i();
    end

    // detector, AMP_HI = swing > 0.9 + 0.1 TGT, TGT 7 never
    always @(posedge det_clk or negedge det_en)
        if (!det_en) amp_hi <= 1'b0;
        else         amp_hi <= (tgt != 3'd7) && (swing_f > 0.9 + 0.1 * tgt);

    // divider, I = VCO / 2, first fdiv on the 15th I edge, modulus 16 + P
    function automatic real phi_now();
        return phi + f_i * ($realtime - t_step) * 1e-9;
    endfunction
    always @(posedge mmd_rstn) begin
        real ph;
        ph = phi_now();
        e1 = $floor(ph) + 15.0;
        e2 = e1 + 16.0 + p;          // cycle 1 on P at release
        e2_set = 1'b1;
        e_last = ph - 100.0;
        running = 1'b1;
    end
    always @(negedge mmd_rstn) running = 1'b0;

    // ideal fdiv, F2 cases
    initial forever begin
        if (ideal_fdiv_hz > 0.0) begin
            fdiv = 1'b1; #(0.4);
            fdiv = 1'b0; #(1e9 / ideal_fdiv_hz - 0.4);
        end else #(DT_NS);
    end

    // lo I and Q, i/q monitor
    logic lo_i, lo_q;
    pll_lo_iq u_lo (.lo_i(lo_i), .lo_q(lo_q));

    iq_monitor_beh u_iq (
        .lo_i(lo_i), .lo_q(lo_q), .en(iq_en), .sel(iq_sel), .tapa(iq_tapa), .tapb(iq_tapb),
        .clk(iq_clk), .cmpa(iq_cmpa), .cmpb(iq_cmpb), .cnt_i(iq_cnt_i), .cnt_q(iq_cnt_q));

    // time steps
    initial forever begin
        real ph_end, t_x, i2, i3, ip, a_sw, tau;
        #(DT_NS);
        // filter, C1 dV1/dt = I - (V1 - V2)/R2 - (V1 - V3)/R3, C2, C3 alike
        q   = q + i_now * ($realtime - t_q) * 1e-9;
        t_q = $realtime;
        v1  = v1 + q / C1;
        q   = 0.0;
        i2  = (v1 - v2) / R2;
        i3  = (v1 - v3) / R3;
        ip  = (cp_en && vt_hold) ? (V_PARK - v1) / R_PARK : 0.0;
        v1  = v1 + (ip - i2 - i3) * DT / C1;
        v2  = v2 + i2 * DT / C2;
        v3  = v3 + i3 * DT / C3;
        if (v1 < 0.1) v1 = 0.1;          // pump compliance
        if (v1 > 1.7) v1 = 1.7;
        if (vt_force) begin v1 = vt_force_v; v2 = vt_force_v; v3 = vt_force_v; end

        // vco phase, then the new frequency
        phi    = phi_now();
        t_step = $realtime;
        f_vco  = (bias_en && amp != 0) ? vco_hz(band, v3, amp) : 0.0;
        f_i    = f_vco / 2.0;

        // detector, swing 1.2 V AMP / code_cal, 30 ns low-pass
        a_sw    = (bias_en && amp != 0) ? 1.2 * amp / code_cal(band) : 0.0;
        swing_f = swing_f + (a_sw - swing_f) * DT_NS / 30.0;

        // lo edges while iq_en
        if (iq_en && f_i > 0.0) u_lo.edges(phi, phi + f_i * DT, f_i, iq_err_deg, iq_mode);

        // divider, P sampled 9 I periods after an edge
        if (running && ideal_fdiv_hz == 0.0 && f_i > 0.0) begin
            if (jump_ns != 0.0 && e1 + jump_ns * 1e-9 * f_i > phi + 1.0) begin
                e1 = e1 + jump_ns * 1e-9 * f_i;  e2 = e2 + jump_ns * 1e-9 * f_i;  jump_ns = 0.0;
            end
            ph_end = phi + f_i * DT;
            if (!e2_set && ph_end >= e_last + 9.0) begin
                e2 = e1 + 16.0 + p;
                e2_set = 1'b1;
            end
            if (ph_end >= e1) begin
                t_x = (e1 - phi) / f_i * 1e9;      // ns
                fdiv <= #(t_x) 1'b1;
                fdiv <= #(t_x + 1e9 / f_i) 1'b0;
                e_last = e1;
                e1 = e2;
                e2_set = 1'b0;
            end
        end
    end
endmodule

// lo I and Q edges, 1 fs: one degree at 2.4 GHz is 1.16 ps
`timescale 1ns/1fs

module pll_lo_iq (
    output logic lo_i,
    output logic lo_q
);
    initial begin lo_i = 1'b0; lo_q = 1'b0; end

    // edges in I phase (ph0, ph1], Q (1/4 + err/360) late
    task automatic edges(input real ph0, input real ph1, input real f_i, input real err_deg, input int mode);
        real tq, t;
        tq = (0.25 + err_deg / 360.0) / f_i * 1e9;              // Q delay, ns
        for (int h = int'($floor(2.0 * ph0)) + 1; h <= int'($floor(2.0 * ph1)); h++) begin
            t = (0.5 * h - ph0) / f_i * 1e9;                    // to this half cycle, ns
            if (mode != 3) lo_i <= #(t) (h % 2 == 0);
            if (mode == 0 || mode == 3) lo_q <= #(t + tq) (h % 2 == 0);
        end
        if (mode == 2)
            for (int h = int'($floor(2.0 * ph0 / 3.0)) + 1; h <= int'($floor(2.0 * ph1 / 3.0)); h++)
                lo_q <= #((1.5 * h - ph0) / f_i * 1e9 + tq) (h % 2 == 0);
        if (mode == 1) lo_q <= 1'b0;
        if (mode == 3) lo_i <= 1'b0;
    endtask
endmodule
