// behavioural banded vco, one cubic a band
`include "disciplines.vams"

module katydid_vco_fv_banded(vtune, band, fi);
    input vtune, band;  // sensed only
    output fi;          // kout * f_vco
    electrical vtune, band, fi;

    parameter real v0   = 0.9;                  // V, centre
    parameter real kout = 0.5;                  // V/GHz, I rate
    parameter real fmin = 0.1  from (0:inf);    // GHz floor
    parameter real c0_0 = 5.18; parameter real c1_0 = 0.05; parameter real c2_0 = 0.0; parameter real c3_0 = 0.0;
    parameter real c0_1 = 5.14; parameter real c1_1 = 0.05; parameter real c2_1 = 0.0; parameter real c3_1 = 0.0;
    parameter real c0_2 = 5.10; parameter real c1_2 = 0.05; parameter real c2_2 = 0.0; parameter real c3_2 = 0.0;
    parameter real c0_3 = 5.06; parameter real c1_3 = 0.05; parameter real c2_3 = 0.0; parameter real c3_3 = 0.0;
    parameter real c0_4 = 5.02; parameter real c1_4 = 0.05; parameter real c2_4 = 0.0; parameter real c3_4 = 0.0;
    parameter real c0_5 = 4.98; parameter real c1_5 = 0.05; parameter real c2_5 = 0.0; parameter real c3_5 = 0.0;
    parameter real c0_6 = 4.94; parameter real c1_6 = 0.05; parameter real c2_6 = 0.0; parameter real c3_6 = 0.0;
    parameter real c0_7 = 4.90; parameter real c1_7 = 0.05; parameter real c2_7 = 0.0; parameter real c3_7 = 0.0;
    parameter real c0_8 = 4.86; parameter real c1_8 = 0.05; parameter real c2_8 = 0.0; parameter real c3_8 = 0.0;
    parameter real c0_9 = 4.82; parameter real c1_9 = 0.05; parameter real c2_9 = 0.0; parameter real c3_9 = 0.0;
    parameter real c0_10 = 4.78; parameter real c1_10 = 0.05; parameter real c2_10 = 0.0; parameter real c3_10 = 0.0;
    parameter real c0_11 = 4.74; parameter real c1_11 = 0.05; parameter real c2_11 = 0.0; parameter real c3_11 = 0.0;
    parameter real c0_12 = 4.70; parameter real c1_12 = 0.05; parameter real c2_12 = 0.0; parameter real c3_12 = 0.0;
    parameter real c0_13 = 4.66; parameter real c1_13 = 0.05; parameter real c2_13 = 0.0; parameter real c3_13 = 0.0;
    parameter real c0_14 = 4.62; parameter real c1_14 = 0.05; parameter real c2_14 = 0.0; parameter real c3_14 = 0.0;
    parameter real c0_15 = 4.58; parameter real c1_15 = 0.05; parameter real c2_15 = 0.0; parameter real c3_15 = 0.0;

    integer b;
    real a0, a1, a2, a3, dv, fvco;

    analog begin
        b = floor(V(band) + 0.5);
        if (b < 0) b = 0;
        if (b > 15) b = 15;
        case (b)
             0: begin a0 = c0_0; a1 = c1_0; a2 = c2_0; a3 = c3_0; end
             1: begin a0 = c0_1; a1 = c1_1; a2 = c2_1; a3 = c3_1; end
             2: begin a0 = c0_2; a1 = c1_2; a2 = c2_2; a3 = c3_2; end
             3: begin a0 = c0_3; a1 = c1_3; a2 = c2_3; a3 = c3_3; end
             4: begin a0 = c0_4; a1 = c1_4; a2 = c2_4; a3 = c3_4; end
             5: begin a0 = c0_5; a1 = c1_5; a2 = c2_5; a3 = c3_5; end
             6: begin a0 = c0_6; a1 = c1_6; a2 = c2_6; a3 = c3_6; end
             7: begin a0 = c0_7; a1 = c1_7; a2 = c2_7; a3 = c3_7; end
             8: begin a0 = c0_8; a1 = c1_8; a2 = c2_8; a3 = c3_8; end
             9: begin a0 = c0_9; a1 = c1_9; a2 = c2_9; a3 = c3_9; end
            10: begin a0 = c0_10; a1 = c1_10; a2 = c2_10; a3 = c3_10; end
            11: begin a0 = c0_11; a1 = c1_11; a2 = c2_11; a3 = c3_11; end
            12: begin a0 = c0_12; a1 = c1_12; a2 = c2_12; a3 = c3_12; end
            13: begin a0 = c0_13; a1 = c1_13; a2 = c2_13; a3 = c3_13; end
            14: begin a0 = c0_14; a1 = c1_14; a2 = c2_14; a3 = c3_14; end
            15: begin a0 = c0_15; a1 = c1_15; a2 = c2_15; a3 = c3_15; end
            default: begin a0 = c0_0; a1 = c1_0; a2 = c2_0; a3 = c3_0; end
        endcase
        dv   = V(vtune) - v0;
        fvco = max(a0 + a1*dv + a2*dv*dv + a3*dv*dv*dv, fmin);
        V(fi) <+ kout * fvco;
    end
endmodule
