// behavioural vco, f_vco cubic in vtune - v0, V(fi) = kout f_vco
`include "disciplines.vams"

module katydid_vco_fv(vtune, fi);
    input vtune;        // sensed only
    output fi;          // I-phase frequency
    electrical vtune, fi;

    parameter real c0   = 4.96  from (0:inf);   // GHz at v0
    parameter real c1   = 0.05;                 // GHz/V
    parameter real c2   = 0.0;                  // GHz/V^2
    parameter real c3   = 0.0;                  // GHz/V^3
    parameter real v0   = 0.9;                  // V, centre
    parameter real kout = 0.5;                  // V/GHz, I rate
    parameter real fmin = 0.1  from (0:inf);    // GHz floor

    real dv, fvco;

    analog begin
        dv   = V(vtune) - v0;
        fvco = c0 + c1*dv + c2*dv*dv + c3*dv*dv*dv;
        fvco = max(fvco, fmin);
        V(fi) <+ kout * fvco;
    end
endmodule
