// katydid-lo VCO, behavioural: frequency from VTUNE, continuous time only.
//
//   f_vco(v) = c0 + c1*(v - v0) + c2*(v - v0)^2 + c3*(v - v0)^3      [GHz]
//   V(fi)    = kout * f_vco(v)                                        [V]
//
// With kout = 0.5 V/GHz, V(fi) is the I-phase frequency f_vco/2 in GHz (1 V per GHz),
// which the deck's event-driven oscillator (XSPICE d_osc) turns into edges.
// c0..c3 are the fitted polynomial of the active band around v0 (the window centre).
// No edges, no cross/timer/transition here: OpenVAF compiles continuous-time Verilog-A only.
`include "disciplines.vams"

module katydid_vco_fv(vtune, fi);
    input vtune;        // tuning voltage, sensed only (no current drawn)
    output fi;          // I-phase frequency as a voltage
    electrical vtune, fi;

    parameter real c0   = 4.96  from (0:inf);   // GHz at v = v0
    parameter real c1   = 0.05;                 // GHz/V  (Kvco at the VCO)
    parameter real c2   = 0.0;                  // GHz/V^2
    parameter real c3   = 0.0;                  // GHz/V^3
    parameter real v0   = 0.9;                  // V, polynomial centre
    parameter real kout = 0.5;                  // V/GHz of f_vco (0.5: I rate, 1 V per GHz)
    parameter real fmin = 0.1  from (0:inf);    // GHz, floor keeps the oscillator running

    real dv, fvco;

    analog begin
        dv   = V(vtune) - v0;
        fvco = c0 + c1*dv + c2*dv*dv + c3*dv*dv*dv;
        fvco = max(fvco, fmin);
        V(fi) <+ kout * fvco;
    end
endmodule
