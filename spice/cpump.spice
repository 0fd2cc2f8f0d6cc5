* cpump: charge pump with current steering, replica amplifier, VT_HOLD park and window comparator.
* Ports: UP UPB DN DNB EN ICP2 ICP1 ICP0 VT_HOLD IBIAS CPOUT TUNE_LO TUNE_HI VDD VSS
*   UP = 1 (UPB = 0) sources Icp into CPOUT; DN = 1 (DNB = 0) sinks Icp from CPOUT; idle branches are
*   steered into the dummy node DUM, which the replica amplifier holds at V(CPOUT).
*   IBIAS: the pump's reference input; bias_gen sinks 10 uA from it. It is the UP cascode gate, at the
*   bottom of the self-biased cascode resistor: about 0.39 V at tt, 1.8 V.
*   Icp = 10 uA x (70 + 10 x code)/7 = 100 uA + 14.3 uA x code, code = ICP[2:0] (0 -> 100 uA, 7 -> 200 uA).
*   EN = 0: bias gates to the rails, no pump current, CPOUT high impedance, comparator and divider off,
*   TUNE_LO = TUNE_HI = 0.
*   EN = 1, VT_HOLD = 1: UP/DN legs off, CPOUT parked at VDD/2 through a 5 kohm divider and a
*   transmission gate; comparators active.
*   TUNE_LO = 1 when CPOUT < 2/9 VDD (0.40 V at 1.8 V); TUNE_HI = 1 when CPOUT > 7/9 VDD (1.40 V).
* Leaves (xschem/cpump/):
*   cpump_ctl   EN, VT_HOLD and ICP decode; minimum-size static gates (pump on = EN.~VT_HOLD,
*               park = EN.VT_HOLD, leg k on = ICPk.pump on)
*   cpump_bias  10 uA into a 0.7-unit cascoded pfet diode; RPC 28.8 kohm makes the cascode gate (IBIAS node)
*               0.29 V below PB so the sources keep about 0.25 V; one UP unit (14.3 uA) feeds the nfet
*               reference (RNC 16 kohm self-biased cascode, NCAS = NB + 0.23 V keeps its
*               cascode saturated), so DN units copy UP units
*   cpump_core  units: pfet switch W=4/0.15, source W=10.5/0.5, cascode W=10.5/0.5 (VOV about 0.15 V,
*               14.3 uA); nfet switch W=1/0.15, source W=2.5/0.5, cascode W=2.5/0.5; legs fixed x7,
*               ICP2 x4, ICP1 x2, ICP0 x1; steering pfet W=8/0.15, nfet W=3/0.15 (40 mV at 200 uA)
*   cpump_amp   nfet pair W=4/0.5 on a 28 uA tail plus pfet pair W=8/0.5 on a 28 uA tail, outputs joined,
*               unity gain: DUM follows CPOUT over the window; 1.7 pF MIM on DUM for the unequal pulses
*   cpump_win   nine 20 kohm res_high_po (10 uA) taps at 2/9 and 7/9 VDD; pfet-pair comparator for TUNE_LO,
*               nfet-pair comparator for TUNE_HI, 14 uA tails, two inverters each; park divider 2 x 10 kohm
*               switched by PARK
* Supply at tt, 1.8 V: Icp (UP bank into DN bank through DUM) + 14 uA DN reference + 10 uA from IBIAS
* + 56 uA amplifier + 28 uA comparators + 10 uA window divider.
.subckt cpump UP UPB DN DNB EN ICP2 ICP1 ICP0 VT_HOLD IBIAS CPOUT TUNE_LO TUNE_HI VDD VSS
xctl EN VT_HOLD ICP2 ICP1 ICP0 ENB PON PONB PARK PARKB K2 K1 K0 K2B K1B K0B VDD VSS cpump_ctl
xbias IBIAS EN ENB PB NB NCAS VDD VSS cpump_bias
xcore UP UPB DN DNB PB IBIAS NB NCAS PON PONB K2 K1 K0 K2B K1B K0B CPOUT DUM VDD VSS cpump_core
xamp CPOUT DUM PB NB VDD VSS cpump_amp
xwin CPOUT PB NB ENB PARK PARKB TUNE_LO TUNE_HI VDD VSS cpump_win
.ends cpump
