// Behavioural multi-modulus divider of the cold-start model, at the divided rate: the deck's d_osc runs
// at f_I / D (D set from here), so its phase is the VCO's I phase over D and no edge is made at the I rate.
//   d_osc: raw rises at phase k + 1/2 and falls at k + 1
//   RUN    D = M = 16 + P, loaded on each raw rising edge (the word the MASH made on the previous FDIV
//          edge, as the Vaucher chain loads it); FDIV = raw (it falls M/2 I cycles after it rises; the
//          transistor MMD after 12)
//   reset  (RSTN low) FDIV low; D = DR = 2 (N0 - 2), so raw has an edge every N0 - 2 I cycles (12 at
//          N0 = 14); their spacing gives the I period T_I = 2 (t_last - t_prev) / DR (VTUNE is parked while
//          the divider is held)
//   SYNC   from the release to raw's next edge, w later: n = floor(w / T_I) whole I cycles have passed;
//          D is set so that the next rising edge of raw comes K = N0 - 1 - n I cycles on (D = 2K from a
//          falling edge, half a cycle; D = K from a rising edge, a whole one)
//   FIRST  that rising edge is the first FDIV edge: (N0 - 1 + frac(w / T_I)) I cycles after the release,
//          on the N0-th I edge as in the transistor MMD (the I phase at the release is the VCO's own)
// The latency from the count to FDIV is not here: the deck's d_buffer after d_cosim is that.
`timescale 1ps/1ps
module mmd_div #(
    parameter int N0 = 14          // the I edge after release that makes the first FDIV edge, 4..16
) (
    input  logic       raw,        // the deck's d_osc at the divided rate
    input  logic [3:0] p,
    input  logic       rstn,
    output logic       fdiv,
    output logic [4:0] rate        // D, to the deck: the d_osc runs at f_I / D
);
    localparam int DR = 2 * (N0 - 2);   // D while held: the release finds an edge within N0 - 2 I cycles
    typedef enum logic [1:0] {S_RUN, S_HOLD, S_SYNC, S_FIRST} st_t;
    st_t st;
    realtime t_prev, t_last, t_rel, ti;
    integer n, k;

    initial begin st = S_HOLD; rate = 5'(DR); t_prev = -1.0; t_last = -1.0; end

    assign fdiv = (st == S_RUN) ? raw : 1'b0;

    always @(negedge rstn) begin
        st   <= S_HOLD;
        rate <= 5'(DR);
    end

    always @(posedge rstn) begin
        t_rel = $realtime;
        st   <= S_SYNC;
    end

    always @(raw) begin
        case (st)
            S_HOLD: begin t_prev = t_last; t_last = $realtime; end
            S_SYNC: begin
                if (t_prev < 0) $display("mmd_div: released before two held edges at %0t ps", $time);
                ti = 2.0 * (t_last - t_prev) / DR;
                n  = $rtoi(($realtime - t_rel) / ti);
                k  = N0 - 1 - n;
                if (k < 1) k = 1;
                rate <= raw ? 5'(k) : 5'(2 * k);
                st   <= S_FIRST;
            end
            S_FIRST: if (raw) begin st <= S_RUN; rate <= 5'd16 + {1'b0, p}; end
            S_RUN:   if (raw) rate <= 5'd16 + {1'b0, p};
            default: ;
        endcase
    end
endmodule
