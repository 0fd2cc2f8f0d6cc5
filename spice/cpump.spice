* cpump: charge pump with current steering, replica amplifier, VT_HOLD park and window comparator.
* Ports: UP UPB DN DNB EN ICP2 ICP1 ICP0 VT_HOLD IBIAS CPOUT TUNE_LO TUNE_HI VDD VSS
*   UP = 1 (UPB = 0) sources Icp into CPOUT; DN = 1 (DNB = 0) sinks Icp from CPOUT; idle branches are
*   steered into the dummy node DUM, which the replica amplifier holds at V(CPOUT).
*   IBIAS: the pump's reference input; bias_gen sinks 10 uA from it. It is the UP cascode gate, at the
*   bottom of the self-biased cascode resistor: about 0.39 V at tt, 1.8 V.
*   Icp = 10 uA x (7 + 2 x code) = 70 uA + 20 uA x code, code = ICP[2:0] (0 -> 70 uA, 1 -> 90 uA, 7 -> 210 uA):
*   below and above the loop filter's design point (100 uA at 60 MHz/V at I), so a per-band table can hold
*   Icp x Kvco within +-15 % of it (adjacent codes differ by at most 1.29x, inside the window's 1.15/0.85).
*   EN = 0: bias gates to the rails, no pump current, CPOUT high impedance, comparator and divider off,
*   TUNE_LO = TUNE_HI = 0.
*   EN = 1, VT_HOLD = 1: UP/DN legs off, CPOUT parked at VDD/2 through a 5 kohm divider and a
*   transmission gate; comparators active.
*   TUNE_LO = 1 when CPOUT < 2/9 VDD (0.40 V at 1.8 V); TUNE_HI = 1 when CPOUT > 7/9 VDD (1.40 V).
* Leaves (xschem/cpump/; the reasons for every size are beside its device there):
*   cpump_ctl   EN, VT_HOLD and ICP decode (pump on = EN.~VT_HOLD, park = EN.VT_HOLD, leg k on = ICPk.pump on)
*   cpump_bias  the 10 uA reference into one cascoded UP unit; one UP unit feeds the nfet reference, so DN
*               units copy UP units
*   cpump_core  UP and DN banks of 10 uA units (7 fixed, 2, 4 and 8 switched by ICP0..2), steering switches
*   cpump_amp   replica amplifier: DUM follows CPOUT over the window
*   cpump_win   window comparator taps at 2/9 and 7/9 VDD, two comparators, the VT_HOLD park divider
* Supply: Icp (UP bank into DN bank through DUM) + 10 uA DN reference + 10 uA from IBIAS
* + 56 uA amplifier + about 38 uA comparators (two 14 uA tails, the TUNE_HI second stage at half its tail) + 10 uA window divider.
.subckt cpump UP UPB DN DNB EN ICP2 ICP1 ICP0 VT_HOLD IBIAS CPOUT TUNE_LO TUNE_HI VDD VSS
xctl EN VT_HOLD ICP2 ICP1 ICP0 ENB PON PONB PARK PARKB K2 K1 K0 K2B K1B K0B VDD VSS cpump_ctl
xbias IBIAS EN ENB PB NB NCAS VDD VSS cpump_bias
xcore UP UPB DN DNB PB IBIAS NB NCAS PON PONB K2 K1 K0 K2B K1B K0B CPOUT DUM VDD VSS cpump_core
xamp CPOUT DUM PB NB VDD VSS cpump_amp
xwin CPOUT PB NB ENB PARK PARKB TUNE_LO TUNE_HI VDD VSS cpump_win
.ends cpump
