// register block, REF domain, map in doc/datasheet.md
`timescale 1ns/1ps

module ctrl_regs #(
    parameter logic [4:0]  CHAN_RESET      = 5'd11,
    parameter logic [2:0]  TGT_RESET       = 3'd3,   // 1.2 Vpp
    parameter logic [5:0]  AMP_START_RESET = 6'd44,  // least 1.150 Vpp, ss_hot band 0 (vco bench)
    parameter logic [6:0]  RACE_OFS_RESET  = 7'd25,  // half a 39 MHz band step, tt
    // pump table, Icp Kvco within -12.1..+12.9 %, doc/notes/pump.md
    parameter logic [47:0] ICP_TAB_RESET   = {3'd2, 3'd2, 3'd2, 3'd2, 3'd3, 3'd3, 3'd3, 3'd3,
                                              3'd3, 3'd3, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4}  // band 15 .. 0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        we,
    input  logic  [4:0] addr,
    input  logic  [7:0] wdata,
    output logic  [7:0] rdata,        // combinational
    // status in
    input  logic        lock, lol, amp_err, band_err,
    input  logic  [3:0] band,
    input  logic  [5:0] amp,
    input  logic  [2:0] icp,
    input  logic        iq_done, iq_valid, iq_flag, iq_en,
    input  logic  [7:0] iq_reading,
    // registers out
    output logic        en,
    output logic        tx,
    output logic  [4:0] chan,
    output logic  [2:0] tgt,
    output logic  [5:0] amp_start,
    output logic  [6:0] race_ofs,
    output logic [47:0] icp_tab,      // 3 bits a band, band 0 low
    output logic        restart,
    output logic        iq_start      // one-cycle pulse
);
    logic werr, lols;

    // write range check
    logic [6:0] w_hi7;     // wdata[7:1]
    logic [5:0] w_hi6;     // wdata[7:2]
    logic [4:0] w_hi5;     // wdata[7:3]
    logic [1:0] w_hi2;     // wdata[7:6]
    logic [5:0] w_lo6;     // wdata[5:0]
    logic [6:0] w_lo7;     // wdata[6:0]
    logic [3:0] w_lo4;     // wdata[3:0]
    logic       w7, w3;
    assign {w_hi6, w_hi5, w_hi2} = {wdata[7:2], wdata[7:3], wdata[7:6]};
    assign {w_lo6, w_lo7, w_lo4} = {wdata[5:0], wdata[6:0], wdata[3:0]};
    assign {w7, w3} = {wdata[7], wdata[3]};
    assign w_hi7 = wdata[7:1];

    logic ok;
    always_comb begin
        case (addr)
            5'd0:    ok = (w_hi6 == '0);
            5'd1:    ok = (wdata >= 8'd11) && (wdata <= 8'd26);
            5'd2:    ok = (w_hi5 == '0);
            5'd3:    ok = (w_hi2 == '0) && (w_lo6 != '0);
            5'd4:    ok = !w7 && (w_lo7 != '0);
            5'd5:    ok = (w_hi2 == '0) && (w_lo4 == '0);
            5'd6,
            5'd7:    ok = 1'b0;
            5'd8, 5'd9, 5'd10, 5'd11,
            5'd12, 5'd13, 5'd14, 5'd15:
                     ok = !w7 && !w3;
            5'd16:   ok = (w_hi7 == '0);
            default: ok = 1'b0;
        endcase
    end

    logic wr;
    assign wr = we && ok;

    // stored registers, REF gated by we
    logic wclk;
    ckgate u_cg (.clk(clk), .en(we), .gclk(wclk));

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            en <= 1'b0; tx <= 1'b0;
            chan <= CHAN_RESET; tgt <= TGT_RESET; amp_start <= AMP_START_RESET;
            race_ofs <= RACE_OFS_RESET; icp_tab <= ICP_TAB_RESET;
        end else if (wr) begin
            case (addr)
                5'd0: begin
                    en <= wdata[0];
                    tx <= wdata[1];
                end
                5'd1:  chan      <= wdata[4:0];
                5'd2:  tgt       <= wdata[2:0];
                5'd3:  amp_start <= wdata[5:0];
                5'd4:  race_ofs  <= wdata[6:0];
                5'd5, 5'd16: ;
                default: begin                          // icp table, 8..15
                    icp_tab[6*addr[2:0] +: 3]     <= wdata[2:0];
                    icp_tab[6*addr[2:0] + 3 +: 3] <= wdata[6:4];
                end
            endcase
        end
    end

    // status bits and pulses, ungated
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            werr <= 1'b0; lols <= 1'b0; restart <= 1'b0; iq_start <= 1'b0;
        end else begin
            restart  <= 1'b0;
            iq_start <= 1'b0;
            if (lol) lols <= 1'b1;
            if (we && !ok) werr <= 1'b1;
            if (wr) begin
                case (addr)
                    5'd0:  restart <= en && wdata[0] && (wdata[1] != tx);
                    5'd1:  restart <= en;
                    5'd5: begin
                        if (wdata[4]) werr <= 1'b0;
                        if (wdata[5] && !lol) lols <= 1'b0;
                    end
                    5'd16: iq_start <= wdata[0];
                    default: ;
                endcase
            end
        end
    end

    logic [2:0] tab_lo, tab_hi;    // icp table pair
    assign tab_lo = icp_tab[6*addr[2:0] +: 3];
    assign tab_hi = icp_tab[6*addr[2:0] + 3 +: 3];

    // read mux
    always_comb begin
        case (addr)
            5'd0:    rdata = {6'd0, tx, en};
            5'd1:    rdata = {3'd0, chan};
            5'd2:    rdata = {5'd0, tgt};
            5'd3:    rdata = {2'd0, amp_start};
            5'd4:    rdata = {1'b0, race_ofs};
            5'd5:    rdata = {2'd0, lols, werr, band_err, amp_err, lol, lock};
            5'd6:    rdata = {1'b0, icp, band};
            5'd7:    rdata = {2'd0, amp};
            5'd8, 5'd9, 5'd10, 5'd11,
            5'd12, 5'd13, 5'd14, 5'd15:
                     rdata = {1'b0, tab_hi, 1'b0, tab_lo};
            5'd16:   rdata = {3'd0, iq_en, iq_flag, iq_valid, iq_done, 1'b0};
            5'd17:   rdata = iq_reading;
            default: rdata = 8'd0;
        endcase
    end
endmodule
