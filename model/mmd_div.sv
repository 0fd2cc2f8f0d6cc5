// behavioural mmd at the divided rate, D = 16 + P
`timescale 1ps/1ps
module mmd_div #(
    parameter int N0 = 14          // first FDIV edge after release, 4..16
) (
    input  logic       raw,        // d_osc at the divided rate
    input  logic [3:0] p,
    input  logic       rstn,
    output logic       fdiv,
    output logic [4:0] rate        // d_osc runs at f_I / D
);
    localparam int DR = 2 * (N0 - 2);   // D while held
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
