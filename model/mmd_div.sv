// Behavioural multi-modulus divider of the cold-start model: P and the reset come from the logic.
//   modulus M = 16 + P (P[3:0] from the logic's MASH, 7..10 in lock: M 23..26)
//   CK is the VCO's edge clock at half the I rate: each of its edges, rising or falling, is one I
//   cycle (the deck's oscillator makes no edge at the I rate itself)
//   RSTN low: counter cleared, FDIV low, M follows P. After release the first FDIV rising edge comes
//   on the N0-th I edge (N0 from the measured latency of the transistor MMD), then one every M
//   I edges, M loaded from P on the edge that ends a cycle (the word the MASH made on the previous
//   FDIV edge, as the Vaucher chain loads it). FDIV falls 12 I edges after it rises.
// The latency from an I edge to FDIV is not here: the d_cosim 'delay' of the deck is that.
`timescale 1ps/1ps
module mmd_div #(
    parameter int N0 = 24          // I edges from the releasing edge to the first FDIV edge
) (
    input  logic       ck,         // half the I rate, both edges counted
    input  logic [3:0] p,
    input  logic       rstn,
    output logic       fdiv
);
    logic [5:0] cnt;
    logic [5:0] m;
    logic       first;

    initial begin cnt = '0; m = 6'd24; fdiv = 1'b0; first = 1'b1; end

    always @(posedge ck or negedge ck or negedge rstn) begin
        if (!rstn) begin
            cnt <= '0; fdiv <= 1'b0; first <= 1'b1; m <= 6'd16 + {2'b00, p};
        end else if (cnt == (first ? N0[5:0] : m) - 6'd1) begin
            cnt   <= '0;
            fdiv  <= 1'b1;
            first <= 1'b0;
            m     <= 6'd16 + {2'b00, p};
        end else begin
            cnt <= cnt + 6'd1;
            if (cnt == 6'd11) fdiv <= 1'b0;
        end
    end
endmodule
