// pll_model -- behavioural model of katydid-lo's analog part, for the logic bench (tb/ctrl_tb.sv).
//
// Equations and parameters (SI units in the code):
//   VCO        f = 1 / (2 pi sqrt(L C)),  L = 1.2 nH
//              C = C_FIX + C_BANK (15 - BAND) - K_VAR (VTUNE - 0.9 V) + C_AMP AMP
//                  + (push_scale - 1) C_AMP (AMP - PUSH_REF) + c_drift  (push_scale = 1, c_drift = 0: the tt fit)
//              fitted (least squares, tb/vco_fit.py) to the tt band table of doc/notes/vco.md (16 bands x 5
//              VTUNE points, each band at its calibrated code): C_FIX 768.77 fF, C_BANK 14.124 fF,
//              K_VAR 35.597 fF/V (about 110 MHz/V), largest error 1.9 MHz; C_AMP 0.2768 fF a code from the
//              push at band 7 (-7.57 MHz from AMP 40 to 30); rerun tb/vco_fit.py when that table changes.
//              VTUNE is limited to 0..1.8 V.
//              The VCO runs when BIAS_EN = 1 and AMP > 0.
//   divider    I = VCO / 2. MMD: FDIV rises on the (16 + P)-th I edge of each cycle and stays high one I
//              period; after MMD_RSTN rises the first FDIV edge is the 15th I edge; cycle 1 runs on the P
//              present at the release, and the P present 9 I periods after FDIV edge n sets cycle n + 1
//              (doc/notes/dividers.md, the mmd as built). FDIV_DLY = FDIV + 1.5 ns, REF_DLY = REF + 1.5 ns.
//   PFD        tri-state: REF sets UP, FDIV sets DN, both high clear both after 0.3 ns.
//   pump       as the cpump cell: CP_EN is its enable. I = 10 uA (7 + 2 ICP) (UP - DN) into CPOUT
//              while CP_EN = 1 and VT_HOLD = 0; CP_EN = 1 and VT_HOLD = 1 park CPOUT at 0.8904 V through
//              7.3 kohm (the cpump cell at tt, model bench: 9.6 mV below the window centre, so the races see
//              each band about 1 MHz low); CP_EN = 0 leaves CPOUT floating; CPOUT limited to 0.1..1.7 V
//              (the pump's compliance).
//   filter     C1 3 pF at CPOUT; R2 18 kohm - C2 60 pF to ground; R3 5 kohm to VTUNE, C3 1.5 pF:
//                C1 dV1/dt = I - (V1 - V2)/R2 - (V1 - V3)/R3,  C2 dV2/dt = (V1 - V2)/R2,
//                C3 dV3/dt = (V1 - V3)/R3
//              explicit steps of DT = 0.25 ns (the fastest time constant is R3 C1 C3/(C1 + C3) = 5 ns);
//              the pump's charge is integrated exactly between UP/DN edges and added at each step.
//   window     TUNE_LO = VTUNE < 0.4 V, TUNE_HI = VTUNE > 1.4 V (tune_lo_v, tune_hi_v), both 0 while
//              CP_EN = 0 (the comparator is part of the pump block).
//   detector   swing = 1.2 V AMP / code_cal(BAND), code_cal = 39 - 16 BAND / 15 (the tt codes 39..23),
//              low-passed with 30 ns; the comparator, clocked by DET_CLK while DET_EN = 1, gives
//              AMP_HI = 1 when the swing is above 0.9 + 0.1 TGT V; TGT 7 is above any swing (amp_reader:
//              code 7 starves the reference follower); DET_EN = 0 gives AMP_HI = 0.
//   I/Q LO     LO_I rises at each whole I cycle of the VCO/2 phase and falls at each half (the I output of the
//              divide-by-two, f_I = LO); LO_Q is LO_I delayed by (1/4 + iq_err_deg/360) of an I period (Q late
//              by iq_err_deg); edges are made only while IQ_EN = 1 (the monitor's block toggles only then).
//              iq_mode 1: Q stuck low; 2: Q at a third of the rate (a toggle every 3/2 I cycles); 3: I stuck
//              low (missing), Q as in mode 0.
//   monitor    tb/iq_monitor_beh.sv on LO_I, LO_Q: four XOR/XNOR readings, each a two-pole average from
//              VDD/2 at IQ_EN; SEL picks T0/T1 or T2/T3 for CMPA/CMPB against VDD (148 + TAPA or TAPB)/360
//              on IQ_CLK's falling edge; IQ_CLK = LO_I / 16, CNT_I and CNT_Q = LO_I and LO_Q / 64.
//
// The bench reaches these knobs by name: vt_force/vt_force_v (hold VTUNE), push_scale, c_drift, tune_lo_v/tune_hi_v, jump_ns (move the
// next FDIV edge and all after it by that time, once), ideal_fdiv_hz (replace the divider by an ideal clock; 0 off),
// iq_err_deg, iq_mode (the LO's I/Q error and garbling).
// It reads vtune, f_vco, t_ref_last and t_fdiv_last.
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
    localparam real C_FIX  = 768.77e-15;
    localparam real C_BANK = 14.124e-15;
    localparam real K_VAR  = 35.597e-15;
    localparam real C_AMP  = 0.27681e-15;
    localparam real R2 = 18e3, C2 = 60e-12, C1 = 3e-12, R3 = 5e3, C3 = 1.5e-12;
    localparam real R_PARK = 7.3e3, V_PARK = 0.8904;   // the cpump's park at tt (model bench's pump runs)
    localparam real DT_NS  = 0.25;
    localparam real DT     = DT_NS * 1e-9;

    // bench knobs
    real    push_scale = 1.0;
    real    push_ref   = 31.0;
    bit     vt_force   = 1'b0;
    real    vt_force_v = 0.9;
    real    jump_ns    = 0.0;          // move the next FDIV edge by this time, once (+ late, - early)
    real    ideal_fdiv_hz = 0.0;
    real    c_drift    = 0.0;          // extra tank capacitance (a drift after the band was chosen)
    real    tune_lo_v  = 0.4;          // window comparator thresholds
    real    tune_hi_v  = 1.4;
    real    iq_err_deg = 0.0;          // Q late by this, degrees of the LO
    int     iq_mode    = 0;            // 0 quadrature, 1 Q stuck, 2 Q at f/3, 3 I missing

    // state
    real v1 = 0.9, v2 = 0.9, v3 = 0.9;    // CPOUT, C2, VTUNE
    real vtune;
    real f_vco = 0.0, f_i = 0.0;
    real phi = 0.0;                        // I phase in cycles at t_step
    real t_step = 0.0;                     // ns
    real e1, e2, e_last;                   // next FDIV edge, the one after, the last one (I cycles)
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

    // --- VCO ------------------------------------------------------------------------------------------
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

    // --- delayed copies (transport delay: FDIV's pulse is shorter than the delay) -----------------------
    always @(ref_clk) ref_dly  <= #1.5 ref_clk;
    always @(fdiv)    fdiv_dly <= #1.5 fdiv;

    // --- PFD ----------------------------------------------------------------------------------------------
    logic pfd_rst;
    assign #0.3 pfd_rst = up & dn;
    always @(posedge ref_clk or posedge pfd_rst)
        if (pfd_rst) up <= 1'b0; else up <= 1'b1;
    always @(posedge ref_clk) t_ref_last = $realtime;
    always @(posedge fdiv or posedge pfd_rst)
        if (pfd_rst) dn <= 1'b0; else dn <= 1'b1;
    always @(posedge fdiv) t_fdiv_last = $realtime;

    // --- pump charge, exact between edges ----------------------------------------------------------------
    real q = 0.0, i_now = 0.0, t_q = 0.0;
    function automatic real pump_i();
        real icp_a;
        icp_a = 10e-6 * (7 + 2 * icp);      // 70..210 uA (cpump, doc/notes/pump.md)
        return (cp_en && !vt_hold) ? icp_a * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0)) : 0.0;
    endfunction
    always @(up or dn or cp_en or vt_hold or icp) begin
        q     = q + i_now * ($realtime - t_q) * 1e-9;
        t_q   = $realtime;
        i_now = pump_i();
    end

    // --- detector and comparator --------------------------------------------------------------------------
    always @(posedge det_clk or negedge det_en)
        if (!det_en) amp_hi <= 1'b0;
        else         amp_hi <= (tgt != 3'd7) && (swing_f > 0.9 + 0.1 * tgt);

    // --- divider release ---------------------------------------------------------------------------------
    function automatic real phi_now();
        return phi + f_i * ($realtime - t_step) * 1e-9;
    endfunction
    always @(posedge mmd_rstn) begin
        real ph;
        ph = phi_now();
        e1 = $floor(ph) + 15.0;
        e2 = e1 + 16.0 + p;          // cycle 1 runs on the P present at release
        e2_set = 1'b1;
        e_last = ph - 100.0;
        running = 1'b1;
    end
    always @(negedge mmd_rstn) running = 1'b0;

    // --- ideal FDIV (F2 cases) -------------------------------------------------------------------------
    initial forever begin
        if (ideal_fdiv_hz > 0.0) begin
            fdiv = 1'b1; #(0.4);
            fdiv = 1'b0; #(1e9 / ideal_fdiv_hz - 0.4);
        end else #(DT_NS);
    end

    // --- the LO's I and Q, and the I/Q monitor's block ---------------------------------------------------------
    logic lo_i, lo_q;
    pll_lo_iq u_lo (.lo_i(lo_i), .lo_q(lo_q));

    iq_monitor_beh u_iq (
        .lo_i(lo_i), .lo_q(lo_q), .en(iq_en), .sel(iq_sel), .tapa(iq_tapa), .tapb(iq_tapb),
        .clk(iq_clk), .cmpa(iq_cmpa), .cmpb(iq_cmpb), .cnt_i(iq_cnt_i), .cnt_q(iq_cnt_q));

    // --- time steps ---------------------------------------------------------------------------------------
    initial forever begin
        real ph_end, t_x, i2, i3, ip, a_sw, tau;
        #(DT_NS);
        // pump charge up to now, then the filter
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
        if (v1 < 0.1) v1 = 0.1;
        if (v1 > 1.7) v1 = 1.7;
        if (vt_force) begin v1 = vt_force_v; v2 = vt_force_v; v3 = vt_force_v; end

        // VCO phase up to now at the old frequency, then the new frequency for the next step
        phi    = phi_now();
        t_step = $realtime;
        f_vco  = (bias_en && amp != 0) ? vco_hz(band, v3, amp) : 0.0;
        f_i    = f_vco / 2.0;

        // detector low-pass (30 ns)
        a_sw    = (bias_en && amp != 0) ? 1.2 * amp / code_cal(band) : 0.0;
        swing_f = swing_f + (a_sw - swing_f) * DT_NS / 30.0;

        // the LO's I and Q edges inside the next step, while the monitor runs
        if (iq_en && f_i > 0.0) u_lo.edges(phi, phi + f_i * DT, f_i, iq_err_deg, iq_mode);

        // divider: the P sample 9 I periods after the last edge, and an edge inside the next step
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
                t_x = (e1 - phi) / f_i * 1e9;      // ns from now
                fdiv <= #(t_x) 1'b1;
                fdiv <= #(t_x + 1e9 / f_i) 1'b0;
                e_last = e1;
                e1 = e2;
                e2_set = 1'b0;
            end
        end
    end
endmodule

// pll_lo_iq -- the LO's I and Q edges of pll_model (see its header), in a module of its own for a 1 fs time
// precision: one degree at 2.4 GHz is 1.16 ps, and pll_model's 1 ps would round each edge by up to 0.4 degree.
`timescale 1ns/1fs

module pll_lo_iq (
    output logic lo_i,
    output logic lo_q
);
    initial begin lo_i = 1'b0; lo_q = 1'b0; end

    // the edges of the I phase interval (ph0, ph1] (I cycles, ph0 now), at f_i Hz
    task automatic edges(input real ph0, input real ph1, input real f_i, input real err_deg, input int mode);
        real tq, t;
        tq = (0.25 + err_deg / 360.0) / f_i * 1e9;              // Q's delay, ns
        for (int h = int'($floor(2.0 * ph0)) + 1; h <= int'($floor(2.0 * ph1)); h++) begin
            t = (0.5 * h - ph0) / f_i * 1e9;                    // ns from now to this half cycle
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
