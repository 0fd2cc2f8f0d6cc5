// ctrl_regs -- the register block of katydid_ctrl on the 8-bit synchronous bus (REF domain).
//
// addr  name       access  bits
//  0    CTRL       rw      [0] EN, [1] TX (1 transmit, 0 receive); [7:2] reserved, 0
//  1    CHANNEL    rw      k, 11..26
//  2    TGT        rw      [2:0] amplitude target, 0.9 + 0.1 TGT Vpp (7: the unreachable test target); [7:3] 0
//  3    AMP_START  rw      [5:0] the code the oscillator starts on, 1..63; [7:6] 0
//  4    RACE_OFS   rw      [6:0] the race's half-step offset in 1/256 of N (0.39 MHz at I), 1..127; [7] 0
//  5    STATUS     r/w1c   [0] LOCK, [1] LOL, [2] AMP_ERR, [3] BAND_ERR (read only);
//                          [4] WERR (a write was refused), [5] LOLS (LOL was raised): sticky, a 1 clears;
//                          [7:6] 0
//  6    BAND       r       [3:0] BAND, [6:4] ICP (the pump code in use); [7] 0
//  7    AMP        r       [5:0] AMP; [7:6] 0
//  8+i  ICP_TAB(i) rw      [2:0] ICP code of band 2i, [6:4] of band 2i+1; [3] and [7] reserved, 0
// 16    IQ         w: [0] IQ_START, 1 runs one I/Q measurement (self-clearing: a one-cycle start to iq_mon,
//                          reads 0); [7:1] reserved, 0
//                  r: [0] 0, [1] IQ_DONE, [2] IQ_VALID, [3] IQ_FLAG, [4] IQ_EN (measuring); [7:5] 0
// 17    IQ_READ    r       the I/Q reading D, two's complement, 1/8 degree a count, positive when Q is late;
//                          0 when IQ_VALID is 0
// 18..31           none: reads 0
//
// A write out of range (a channel outside 11..26, AMP_START or RACE_OFS 0, a reserved bit set, any write
// to BAND, AMP, IQ_READ or an address above 17, any bit but WERR and LOLS written to STATUS) is refused: it
// changes nothing and sets WERR.
// restart pulses for one cycle on an accepted CHANNEL write, and on an accepted CTRL write that changes TX,
// while EN is 1: the sequencer drops LOCK and searches again.
// The stored registers change only on a write, so their clock is REF gated by bus_we (ckgate): it runs in
// the cycles of a bus write alone. WERR, LOLS and the two one-cycle pulses stay on REF.
`timescale 1ns/1ps

module ctrl_regs #(
    parameter logic [4:0]  CHAN_RESET      = 5'd11,
    parameter logic [2:0]  TGT_RESET       = 3'd3,   // 1.2 Vpp, the product's target
    parameter logic [5:0]  AMP_START_RESET = 6'd44,  // >= 1.0 Vpp in every band at every corner (vco bench: least 1.150 Vpp, ss_hot band 0)
    parameter logic [6:0]  RACE_OFS_RESET  = 7'd25,  // half of a 39 MHz band step at the VCO (bands 6..9, tt)
    // ICP per band: the pump area's table on the resized VCO and the beta-multiplier bias (python3
    // model/filter_design.py --table model/pump_table.txt --n 24.03 24.8, doc/notes/pump.md: Icp x Kvco,I
    // within -12.1..+12.9 % of 100 uA x 60 MHz/V at tt, ss_hot and ff_cold; cpump Icp = 10 uA x (7 + 2 ICP))
    parameter logic [47:0] ICP_TAB_RESET   = {3'd2, 3'd2, 3'd2, 3'd2, 3'd3, 3'd3, 3'd3, 3'd3,
                                              3'd3, 3'd3, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4, 3'd4}  // band 15 .. band 0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        we,
    input  logic  [4:0] addr,
    input  logic  [7:0] wdata,
    output logic  [7:0] rdata,        // combinational read of addr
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
    output logic [47:0] icp_tab,      // 3 bits a band, band 0 in [2:0]
    output logic        restart,
    output logic        iq_start      // one cycle on an accepted IQ write with bit 0 set
);
    logic werr, lols;

    // --- is this write in range? ----------------------------------------------------------------------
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

    // the stored registers, on REF while bus_we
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
                default: begin                          // 8..15: the only other addresses a write is accepted at
                    icp_tab[6*addr[2:0] +: 3]     <= wdata[2:0];
                    icp_tab[6*addr[2:0] + 3 +: 3] <= wdata[6:4];
                end
            endcase
        end
    end

    // status bits and pulses, on REF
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

    logic [2:0] tab_lo, tab_hi;    // the ICP table entry pair at addr 8..15
    assign tab_lo = icp_tab[6*addr[2:0] +: 3];
    assign tab_hi = icp_tab[6*addr[2:0] + 3 +: 3];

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
