// iq_mon -- the logic of the I/Q monitor (block iq_monitor, spice/iq_monitor.spice), REF domain.
//
// One measurement, started by a one-cycle START:
//   EN = 1; four readings k = 0..3 with SEL = k (the chop, F8):
//     SEL 0  XOR,  A = I, B = Q        SEL 2  XNOR, A = I, B = Q
//     SEL 1  XOR,  A = Q, B = I        SEL 3  XNOR, A = Q, B = I
//   each reading: SEL set, SETTLE REF cycles for the block's averager (TAP parked at 32, mid-supply), then
//   a six-bit SAR, MSB first, one REF cycle a bit: TAP = code | bit on a rising edge, the comparator decides
//   on the falling edge between, CMP is sampled on the next rising edge and the bit is kept if CMP = 1 (AVG
//   above V(TAP)). T_k = the final code: the largest tap below AVG.
//   V(TAP) = VDD (148 + TAP) / 360 and the XOR average is VDD phi / 180, so with Q e degrees late
//   (phi = 90 + e) the XOR readings are 32 + 2e and the XNOR readings 32 - 2e:
//     D = T0 + T1 - T2 - T3 = 8 e   (1/8 degree a count, positive when Q is late)
//   A comparator or ladder offset adds the same to all four and cancels in D; the inputs' swap (SEL 1, 3)
//   cancels a gate's asymmetry between its A and B inputs.
//   FLAG = VALID and |D| > FLAG_LIM (24: more than 3 degrees).
//
// The count window (F9, F18): CNT_I and CNT_Q (LO_IP and LO_QP divided by 64 in the block, at most
// 38.8 MHz, asynchronous to REF) enter through sync2 (doc/crossings.md, crossing 4); their rising edges are
// counted over WIN REF cycles, from WSTART cycles after EN rises (the dividers' first edges and the sync2
// delay fall before it). VALID = NMIN <= n_I <= NMAX and |n_I - n_Q| <= 1. For WIN 32 (320 ns) the LO range
// 2.403..2.480 GHz gives 12.02..12.40 periods of LO/64, so 12 or 13 edges; NMIN 11, NMAX 13 is that range
// with one count either side (13 is the most that 12.40 periods can hold). Q stuck (n_Q 0), Q at a third of
// the rate (n_Q about 4) and I missing (n_I 0) all read invalid.
//
// VALID, FLAG and DONE are low from reset and from each START; at the end of a measurement (all four
// readings and the whole window) READING takes D, VALID the window's verdict, DONE rises and EN falls.
// A START during a measurement begins it again. With EN = 0, SEL rests at 0 and TAP at 32.
//
// CMP is not synchronised: it is the block's comparator, clocked by REF itself (it decides on REF's falling
// edge and holds until the next), so it is a REF-timed path of half a cycle, not a crossing.
`timescale 1ns/1ps

module iq_mon #(
    parameter int SETTLE   = 3,     // REF cycles for the averager after each SEL change: 35 ns to the first
                                    // decision, ~6 of its slow pole (~6 ns: 50 kohm sees both 57 fF), enough
                                    // for the first reading's jump from VSS at EN (~180 taps; SETTLE 2 left
                                    // ~3 and read 1 degree as 6 counts); 4 (3 + 6) + 1 = 37 cycles is the
                                    // count window's end, so 3 costs no time over 2
    parameter int WIN      = 32,    // count window, REF cycles
    parameter int WSTART   = 4,     // window start, REF cycles after EN rises
    parameter int NMIN     = 11,    // n_I range of a valid window (LO 2.403..2.480 GHz, one count either side)
    parameter int NMAX     = 13,
    parameter int FLAG_LIM = 24     // |D| above this flags (3 degrees at 1/8 degree a count)
) (
    input  logic ref_clk, rst_n,
    input  logic start,               // one REF cycle: run one measurement (EN goes high, then four readings)
    input  logic cmp, cnt_i, cnt_q,   // from the block; cnt_i and cnt_q are asynchronous (sync2 inside)
    output logic en,                  // EN of the block, high only while measuring
    output logic [5:0] tap,
    output logic [1:0] sel,
    output logic signed [7:0] reading,// D = T0 + T1 - T2 - T3: 1/8 degree a count, positive when Q is late
    output logic flag,                // valid and |D| > 24 (more than 3 degrees)
    output logic valid,               // low from reset and from each start; high only after a whole valid window
    output logic done                 // high from the end of a measurement until the next start
);
    localparam logic [5:0] TAP_MID = 6'd32;
    localparam int         SW      = (SETTLE > 1) ? $clog2(SETTLE) : 1;
    localparam int         WW      = $clog2(WSTART + WIN + 1);
    localparam logic signed [7:0] LIM = 8'(FLAG_LIM);

    // --- the four readings -----------------------------------------------------------------------------
    typedef enum logic [1:0] {S_IDLE, S_SETTLE, S_SAR, S_WAIT} state_t;
    state_t            st;
    logic     [SW-1:0] scnt;        // settle counter
    logic        [5:0] code;        // SAR: bits decided so far
    logic        [5:0] bitm;        // SAR: the bit under test (one-hot)
    logic signed [7:0] acc;         // D so far
    logic        [5:0] c_new;       // the code once this cycle's CMP is taken
    logic signed [7:0] acc_tap, acc_code;  // acc + T (SEL 0, 1: XOR) or acc - T (SEL 2, 3: XNOR), T = c_new

    assign c_new    = cmp ? tap : code;

    // The reading's sum with CMP last: both sums come from registers, and CMP (1.5 ns after REF's falling
    // edge, read on the next rising one: half a cycle) only picks one, by AND-OR (a multiplexer let synthesis
    // merge the two adds into one behind CMP; flow/katydid.sdc, doc/notes/flow.md)
    assign acc_tap  = sel[1] ? acc - $signed({2'b00, tap})  : acc + $signed({2'b00, tap});
    assign acc_code = sel[1] ? acc - $signed({2'b00, code}) : acc + $signed({2'b00, code});

    // --- the count window ------------------------------------------------------------------------------
    logic          ci_s, cq_s, ci_d, cq_d;
    logic [WW-1:0] wcnt;            // REF cycles since EN rose, saturating at WSTART + WIN
    logic    [7:0] n_i, n_q;        // rising edges in the window, saturating at 255
    logic          win_open, win_done;

    sync2 u_s_ci (.clk(ref_clk), .rst_n(rst_n), .d(cnt_i), .q(ci_s));
    sync2 u_s_cq (.clk(ref_clk), .rst_n(rst_n), .d(cnt_q), .q(cq_s));

    assign win_open = en && (wcnt >= WW'(WSTART)) && (wcnt < WW'(WSTART + WIN));
    assign win_done = (wcnt == WW'(WSTART + WIN));

    logic    [7:0] n_diff;
    logic          win_ok;
    assign n_diff = (n_i >= n_q) ? (n_i - n_q) : (n_q - n_i);
    assign win_ok = (n_i >= 8'(NMIN)) && (n_i <= 8'(NMAX)) && (n_diff <= 8'd1);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ci_d <= 1'b0; cq_d <= 1'b0; wcnt <= '0; n_i <= '0; n_q <= '0;
        end else begin
            ci_d <= ci_s;
            cq_d <= cq_s;
            if (start) begin
                wcnt <= '0; n_i <= '0; n_q <= '0;
            end else if (en) begin
                if (!win_done) wcnt <= wcnt + 1'b1;
                if (win_open && ci_s && !ci_d && n_i != 8'hff) n_i <= n_i + 1'b1;
                if (win_open && cq_s && !cq_d && n_q != 8'hff) n_q <= n_q + 1'b1;
            end
        end
    end

    // --- sequence ---------------------------------------------------------------------------------------
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= S_IDLE; en <= 1'b0; sel <= 2'd0; tap <= TAP_MID; scnt <= '0;
            code <= '0; bitm <= '0; acc <= '0; reading <= '0; valid <= 1'b0; done <= 1'b0;
        end else if (start) begin
            st <= S_SETTLE; en <= 1'b1; sel <= 2'd0; tap <= TAP_MID; scnt <= '0;
            code <= '0; bitm <= '0; acc <= '0; reading <= '0; valid <= 1'b0; done <= 1'b0;
        end else begin
            case (st)
                S_SETTLE: begin
                    if (scnt == SW'(SETTLE - 1)) begin
                        st   <= S_SAR;
                        code <= '0;
                        bitm <= 6'b100000;
                        tap  <= 6'b100000;          // first trial: code 0 | 32
                    end else begin
                        scnt <= scnt + 1'b1;
                    end
                end
                S_SAR: begin
                    if (bitm[0]) begin              // the last bit is decided: T_k = c_new
                        acc <= ({8{cmp}} & acc_tap) | ({8{~cmp}} & acc_code);   // acc +- c_new
                        tap <= TAP_MID;
                        if (sel == 2'd3) begin
                            st  <= S_WAIT;
                            sel <= 2'd0;
                        end else begin
                            st   <= S_SETTLE;
                            sel  <= sel + 1'b1;
                            scnt <= '0;
                        end
                    end else begin
                        code <= c_new;
                        bitm <= bitm >> 1;
                        tap  <= c_new | (bitm >> 1);
                    end
                end
                S_WAIT: begin                       // the readings are in; the window may still be open
                    if (win_done) begin
                        st      <= S_IDLE;
                        en      <= 1'b0;
                        reading <= acc;
                        valid   <= win_ok;
                        done    <= 1'b1;
                    end
                end
                default: ;                          // S_IDLE: hold
            endcase
        end
    end

    assign flag = valid && ((reading > LIM) || (reading < -LIM));
endmodule
