// behavioural lc vco, f_vco = 1 / (2 pi sqrt(L C))
// parameters from the model bench fit, tcl/modeldecks.tcl
`include "disciplines.vams"
`include "constants.vams"

module katydid_vco_lc(vtune, band, amp, det, fi, vpp);
    input vtune, band, amp, det;    // sensed only
    output fi, vpp;
    electrical vtune, band, amp, det, fi, vpp;

    parameter real lnh  = 1.2   from (0:inf);   // nH
    parameter real vc   = 0.9;                  // V, window centre
    parameter real cv1  = -120.0;               // fF/V, varactor
    parameter real cv2  = 0.0;                  // fF/V^2
    parameter real cv3  = 0.0;                  // fF/V^3
    parameter real ka1  = 0.0;                  // fF/V, amplitude push
    parameter real ka2  = 0.0;                  // fF/V^2
    parameter real ka3  = 0.0;                  // fF/V^3
    parameter real va   = 1.2;                  // V, push reference
    parameter real cdet = 0.0;                  // fF, detector load
    parameter real vm0  = 2.2;                  // V, saturated swing
    parameter real vm1  = 0.0;                  // V per band
    parameter real vm2  = 0.0;                  // V per band^2
    parameter real a00  = 8.0;                  // start-up code
    parameter real a01  = 0.0;
    parameter real a02  = 0.0;
    parameter real ac0  = 30.0;                 // saturation constant
    parameter real ac1  = 0.0;
    parameter real ac2  = 0.0;
    parameter real sv   = 0.0;                  // 1/V, swing against vtune
    parameter real kout = 0.5;                  // V/GHz
    parameter real cb_0  = 960.0; parameter real cb_1  = 945.0; parameter real cb_2  = 930.0; parameter real cb_3  = 915.0;
    parameter real cb_4  = 900.0; parameter real cb_5  = 885.0; parameter real cb_6  = 870.0; parameter real cb_7  = 855.0;
    parameter real cb_8  = 840.0; parameter real cb_9  = 825.0; parameter real cb_10 = 810.0; parameter real cb_11 = 795.0;
    parameter real cb_12 = 780.0; parameter real cb_13 = 765.0; parameter real cb_14 = 750.0; parameter real cb_15 = 735.0;

    integer b, a;
    real x, cb, vm, a0, ac, sw, d, c, f;

    analog begin
        b = floor(V(band) + 0.5);
        if (b < 0) b = 0;
        if (b > 15) b = 15;
        a = floor(V(amp) + 0.5);
        if (a < 0) a = 0;
        if (a > 63) a = 63;
        case (b)
             0: cb = cb_0;   1: cb = cb_1;   2: cb = cb_2;   3: cb = cb_3;
             4: cb = cb_4;   5: cb = cb_5;   6: cb = cb_6;   7: cb = cb_7;
             8: cb = cb_8;   9: cb = cb_9;  10: cb = cb_10; 11: cb = cb_11;
            12: cb = cb_12; 13: cb = cb_13; 14: cb = cb_14; 15: cb = cb_15;
            default: cb = cb_0;
        endcase
        x  = V(vtune) - vc;
        vm = vm0 + vm1*b + vm2*b*b;
        a0 = a00 + a01*b + a02*b*b;
        ac = max(ac0 + ac1*b + ac2*b*b, 1.0);
        sw = (a > a0) ? vm * (1.0 - exp(-(a - a0)/ac)) * (1.0 + sv*x) : 0.0;
        sw = max(sw, 0.0);
        d  = sw - va;
        c  = cb + cv1*x + cv2*x*x + cv3*x*x*x + ka1*d + ka2*d*d + ka3*d*d*d + (V(det) > 0.5 ? cdet : 0.0);
        c  = max(c, 1.0);
        f  = 1.0 / (2.0 * `M_PI * sqrt(lnh * 1e-9 * c * 1e-15));
        V(fi)  <+ kout * f * 1e-9;
        V(vpp) <+ sw;
    end
endmodule
