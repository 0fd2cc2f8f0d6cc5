// The digital side of the cold-start model, for ngspice's d_cosim (Icarus, simulation="ivlng"): the
// logic through its co-simulation wrapper (tb/ctrl_cosim.sv: rtl/katydid_ctrl.sv, register writes of
// CHAN, TX, TGT after reset, then EN) and the behavioural divider (model/mmd_div.sv) that takes P and
// the reset from it. One Icarus simulation holds both: ngspice runs only one ivlng instance a deck.
// Every event here is at the REF or the divided rate: the VCO's I phase is integrated by the deck's d_osc.
//
// One input vector and one output vector; ivlng maps the first SPICE node of a port to its top bit.
//   DIN  [10:0] SPICE [raw ref rstn ref_dly fdiv_fb fdiv_dly up dn amp_hi tune_lo tune_hi]
//               raw: the deck's d_osc at the divided rate (model/mmd_div.sv); rstn: the
//               power-on reset (low resets);
//               fdiv_fb: FDIV as the PFD sees it (this module's own FDIV output after the deck's d_cosim
//               delay), which also clocks the logic's FDIV domain
//   DOUT [31:0] SPICE [fdiv band3..0 amp5..0 tgt2..0 det_en det_clk icp2..0 vt_hold cp_en mmd_rstn
//               bias_en lock lol amp_err band_err rate4..0]
//               rate: the d_osc's rate, f_I / rate (model/mmd_div.sv); ivlng takes at most 32 outputs
// Inputs are taken as 1 only when they are a clean 1 (an X from a bridge counts as 0).
`timescale 1ps/1ps
module katydid_loop_cosim #(
    parameter int CHAN = 26,
    parameter int TX   = 1,
    parameter int TGT  = 3,
    parameter int N0   = 14          // the I edge after the divider's release that makes its first FDIV edge
) (
    input  logic [10:0] DIN,
    output logic [31:0] DOUT
);
    logic raw, ref_clk, rstn, ref_dly, fdiv_fb, fdiv_dly, up, dn, amp_hi, tune_lo, tune_hi;
    assign raw      = (DIN[10] === 1'b1);
    assign ref_clk  = (DIN[9] === 1'b1);
    assign rstn     = DIN[8];          // passed on as it is: the wrapper takes its own clean 1
    assign ref_dly  = (DIN[7] === 1'b1);
    assign fdiv_fb  = (DIN[6] === 1'b1);
    assign fdiv_dly = (DIN[5] === 1'b1);
    assign up       = (DIN[4] === 1'b1);
    assign dn       = (DIN[3] === 1'b1);
    assign amp_hi   = (DIN[2] === 1'b1);
    assign tune_lo  = (DIN[1] === 1'b1);
    assign tune_hi  = (DIN[0] === 1'b1);

    logic [3:0] band, p;
    logic [5:0] amp;
    logic [2:0] tgt, icp;
    logic det_en, det_clk, vt_hold, cp_en, mmd_rstn, bias_en, lock, lol, amp_err, band_err, fdiv;

    // ---- the logic through its wrapper ----
    logic [29:0] cout;
    ctrl_cosim #(.CHAN(CHAN), .TX(TX), .TGT(TGT)) u_ctrl (
        .IN  ({ref_clk, rstn, fdiv_fb, fdiv_dly, ref_dly, up, dn, amp_hi, tune_lo, tune_hi}),
        .OUT (cout)
    );
    assign {band, amp, tgt, det_en, det_clk, icp, vt_hold, cp_en, mmd_rstn, p, bias_en, lock, lol, amp_err, band_err} = cout;

    // ---- the divider ----
    logic [4:0] rate;
    mmd_div #(.N0(N0)) u_div (.raw(raw), .p(p), .rstn(mmd_rstn), .fdiv(fdiv), .rate(rate));

    assign DOUT = {fdiv, band, amp, tgt, det_en, det_clk, icp, vt_hold, cp_en, mmd_rstn,
                   bias_en, lock, lol, amp_err, band_err, rate};
endmodule
