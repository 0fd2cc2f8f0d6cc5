// cold-start logic and divider, one Icarus run under d_cosim
// DIN [10:0] raw ref rstn ref_dly fdiv_fb fdiv_dly up dn amp_hi tune_lo tune_hi
// DOUT [31:0] fdiv band amp tgt det_en det_clk icp vt_hold cp_en mmd_rstn bias_en lock lol amp_err band_err rate
`timescale 1ps/1ps
module katydid_loop_cosim #(
    parameter int CHAN = 26,
    parameter int TX   = 1,
    parameter int TGT  = 3,
    parameter int N0   = 14          // first FDIV edge after release
) (
    input  logic [10:0] DIN,
    output logic [31:0] DOUT
);
    logic raw, ref_clk, rstn, ref_dly, fdiv_fb, fdiv_dly, up, dn, amp_hi, tune_lo, tune_hi;
    assign raw      = (DIN[10] === 1'b1);
    assign ref_clk  = (DIN[9] === 1'b1);
    assign rstn     = DIN[8];          // wrapper takes its own clean 1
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

    // logic through its wrapper
    logic [29:0] cout;
    ctrl_cosim #(.CHAN(CHAN), .TX(TX), .TGT(TGT)) u_ctrl (
        .IN  ({ref_clk, rstn, fdiv_fb, fdiv_dly, ref_dly, up, dn, amp_hi, tune_lo, tune_hi}),
        .OUT (cout)
    );
    assign {band, amp, tgt, det_en, det_clk, icp, vt_hold, cp_en, mmd_rstn, p, bias_en, lock, lol, amp_err, band_err} = cout;

    // divider
    logic [4:0] rate;
    mmd_div #(.N0(N0)) u_div (.raw(raw), .p(p), .rstn(mmd_rstn), .fdiv(fdiv), .rate(rate));

    assign DOUT = {fdiv, band, amp, tgt, det_en, det_clk, icp, vt_hold, cp_en, mmd_rstn,
                   bias_en, lock, lol, amp_err, band_err, rate};
endmodule
