// katydid_ctrl for ngspice d_cosim (ivlng), model bench
`timescale 1ps/1ps

module ctrl_cosim #(
    parameter int CHAN   = 11,   // 11..26
    parameter int TX     = 0,    // 1 transmit
    parameter int TGT    = 3,    // 0..7
    parameter int OFS    = 0,    // RACE_OFS, 0 reset value
    parameter int ASTART = 0     // AMP_START, 0 reset value
) (
    input  logic [9:0]  IN,      // ref rstn fdiv fdiv_dly ref_dly up dn amp_hi tune_lo tune_hi
    output logic [29:0] OUT      // as assigned below, first node the top bit
);
    logic ref_clk, fdiv, fdiv_dly, ref_dly, up, dn, amp_hi, tune_lo, tune_hi;
    logic rst_n = 1'b1;     // high, then the input at 1 ps

    // only a clean 1 is a 1, doc/design-notes.md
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

    // register writes from the 4th REF edge, CTRL last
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

    // logic
    logic [3:0] band, p;
    logic [5:0] amp;
    logic [2:0] tgt, icp;
    logic det_en, det_clk, vt_hold, cp_en, mmd_rstn, bias_en, lock, lol, amp_err, band_err;
    logic       iq_en, iq_sel;         // monitor never started, inputs low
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
