// ctrl_cosim -- katydid_ctrl for ngspice's d_cosim (Icarus, simulation="ivlng"), for the model bench.
//
// One input vector and one output vector; ivlng maps the first SPICE node of a port to its top bit, so
// list the nodes in the order below (most significant first).
//
//   IN[9:0]   SPICE: [ref rstn fdiv fdiv_dly ref_dly up dn amp_hi tune_lo tune_hi]
//     IN[9] ref_clk   100 MHz REF                    IN[4] up        PFD UP
//     IN[8] rst_n     power-on reset, low resets     IN[3] dn        PFD DN
//     IN[7] fdiv      MMD output                     IN[2] amp_hi    1: swing above the target
//     IN[6] fdiv_dly  FDIV delayed ~1.5 ns           IN[1] tune_lo   VTUNE below the window
//     IN[5] ref_dly   REF delayed ~1.5 ns            IN[0] tune_hi   VTUNE above the window
//
//   OUT[29:0] SPICE: [band3 band2 band1 band0 amp5 amp4 amp3 amp2 amp1 amp0 tgt2 tgt1 tgt0 det_en det_clk
//                     icp2 icp1 icp0 vt_hold cp_en mmd_rstn p3 p2 p1 p0 bias_en lock lol amp_err band_err]
//     OUT[29:26] BAND[3:0]   OUT[25:20] AMP[5:0]   OUT[19:17] TGT[2:0]   OUT[16] DET_EN   OUT[15] DET_CLK
//     OUT[14:12] ICP[2:0]    OUT[11] VT_HOLD       OUT[10] CP_EN         OUT[9] MMD_RSTN
//     OUT[8:5]   P[3:0]      OUT[4] BIAS_EN        OUT[3] LOCK           OUT[2] LOL
//     OUT[1]     AMP_ERR     OUT[0] BAND_ERR
//
// Parameters (iverilog -P ctrl_cosim.NAME=value; the make rule build/cosim/ctrl_cosim_<CHAN>_<TX>_<TGT>.vvp
// sets the first three):
//   CHAN   channel k, 11..26          TX   1 transmit, 0 receive          TGT  amplitude target, 0..7
//   OFS    RACE_OFS, 1..127; 0 keeps the reset value (25: half of a 39 MHz band step)
//   ASTART AMP_START, 1..63; 0 keeps the reset value (44)
// The I/Q monitor's ports are not in the vectors: its inputs are tied low here and it is never started
// (IQ_EN stays 0), as in the product's lock unless the register IQ is written.
// Register writes, one a REF cycle, on the REF edges after the reset is released (the 4th edge on):
//   CHANNEL (addr 1) = CHAN; TGT (addr 2) = TGT; RACE_OFS (addr 4) = OFS if OFS > 0;
//   AMP_START (addr 3) = ASTART if ASTART > 0; then CTRL (addr 0) = {TX, EN = 1}: the cold start begins
//   (about 60 ns after the release). The writes go through the bus, so a value out of range is refused
//   there and raises nothing but the register block's WERR (read it through the bus in an Icarus bench).
//
// ivlng advances Icarus in whole time units: 1 ps keeps the edges where SPICE put them. An adc_bridge gives
// X while its input is between in_low and in_high, and Verilog takes both 0 -> x and x -> 1 as rising
// edges: every input is taken as 1 only when it is a clean 1 (doc/design-notes.md, 'Logic: the MASH').
// rst_n starts high and takes the input 1 ps in, so a reset held low from time zero still makes the
// negative edge that the asynchronous reset acts on (as tb/mash2_cosim.sv does).
`timescale 1ps/1ps

module ctrl_cosim #(
    parameter int CHAN   = 11,
    parameter int TX     = 0,
    parameter int TGT    = 3,
    parameter int OFS    = 0,
    parameter int ASTART = 0
) (
    input  logic [9:0]  IN,
    output logic [29:0] OUT
);
    logic ref_clk, fdiv, fdiv_dly, ref_dly, up, dn, amp_hi, tune_lo, tune_hi;
    logic rst_n = 1'b1;

    assign ref_clk  = (IN[9] === 1'b1);
    assign fdiv     = (IN[7] === 1'b1);
    assign fdiv_dly = (IN[6] === 1'b1);
    assign ref_dly  = (IN[5] === 1'b1);
    assign up       = (IN[4] === 1'b1);
    assign dn       = (IN[3] === 1'b1);
    assign amp_hi   = (IN[2] === 1'b1);
    assign tune_lo  = (IN[1] === 1'b1);
    assign tune_hi  = (IN[0] === 1'b1);
    initial #1 rst_n = (IN[8] === 1'b1);
    always @(IN[8]) rst_n = (IN[8] === 1'b1);

    // --- register writes after reset -----------------------------------------------------------------------
    localparam int NW = 5;
    logic [4:0] w_addr [NW];
    logic [7:0] w_data [NW];
    logic       w_do   [NW];
    initial begin
        w_addr[0] = 5'd1; w_data[0] = 8'(CHAN);   w_do[0] = 1'b1;
        w_addr[1] = 5'd2; w_data[1] = 8'(TGT);    w_do[1] = 1'b1;
        w_addr[2] = 5'd4; w_data[2] = 8'(OFS);    w_do[2] = (OFS > 0);
        w_addr[3] = 5'd3; w_data[3] = 8'(ASTART); w_do[3] = (ASTART > 0);
        w_addr[4] = 5'd0; w_data[4] = 8'(TX ? 3 : 1); w_do[4] = 1'b1;
    end

    logic       bus_we;
    logic [4:0] bus_addr;
    logic [7:0] bus_wdata, bus_rdata;
    int         step;

    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            step <= 0; bus_we <= 1'b0; bus_addr <= '0; bus_wdata <= '0;
        end else begin
            bus_we <= 1'b0;
            if (step < 3 + NW) step <= step + 1;
            if (step >= 3 && step < 3 + NW) begin
                bus_we    <= w_do[step - 3];
                bus_addr  <= w_addr[step - 3];
                bus_wdata <= w_data[step - 3];
            end
        end
    end

    // --- the logic ------------------------------------------------------------------------------------------
    logic [3:0] band, p;
    logic [5:0] amp;
    logic [2:0] tgt, icp;
    logic det_en, det_clk, vt_hold, cp_en, mmd_rstn, bias_en, lock, lol, amp_err, band_err;
    logic       iq_en, iq_sel;         // the I/Q monitor: never started here, its inputs tied low
    logic [5:0] iq_tapa, iq_tapb;

    katydid_ctrl u_ctrl (
        .ref_clk(ref_clk), .rst_n(rst_n),
        .bus_we(bus_we), .bus_addr(bus_addr), .bus_wdata(bus_wdata), .bus_rdata(bus_rdata),
        .fdiv(fdiv), .fdiv_dly(fdiv_dly), .ref_dly(ref_dly), .up(up), .dn(dn),
        .amp_hi(amp_hi), .tune_lo(tune_lo), .tune_hi(tune_hi),
        .band(band), .amp(amp), .tgt(tgt), .det_en(det_en), .det_clk(det_clk), .icp(icp),
        .vt_hold(vt_hold), .cp_en(cp_en), .mmd_rstn(mmd_rstn), .p(p), .bias_en(bias_en),
        .lock(lock), .lol(lol), .amp_err(amp_err), .band_err(band_err),
        .iq_en(iq_en), .iq_sel(iq_sel), .iq_tapa(iq_tapa), .iq_tapb(iq_tapb),
        .iq_clk(1'b0), .iq_cmpa(1'b0), .iq_cmpb(1'b0), .iq_cnt_i(1'b0), .iq_cnt_q(1'b0)
    );

    assign OUT = {band, amp, tgt, det_en, det_clk, icp, vt_hold, cp_en, mmd_rstn, p, bias_en,
                  lock, lol, amp_err, band_err};
endmodule
