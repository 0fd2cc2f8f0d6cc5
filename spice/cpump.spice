* charge pump, Icp = 70 uA + 20 uA x ICP
.subckt cpump UP UPB DN DNB EN ICP2 ICP1 ICP0 VT_HOLD IBIAS CPOUT TUNE_LO TUNE_HI VDD VSS
* enable, park and icp decode
xctl EN VT_HOLD ICP2 ICP1 ICP0 ENB PON PONB PARK PARKB K2 K1 K0 K2B K1B K0B VDD VSS cpump_ctl
* 10 uA reference
xbias IBIAS EN ENB PB NB NCAS VDD VSS cpump_bias
* up and dn banks, steering
xcore UP UPB DN DNB PB IBIAS NB NCAS PON PONB K2 K1 K0 K2B K1B K0B CPOUT DUM VDD VSS cpump_core
* replica amplifier
xamp CPOUT DUM PB NB VDD VSS cpump_amp
* window comparator, 2/9 and 7/9 VDD
xwin CPOUT PB NB ENB PARK PARKB TUNE_LO TUNE_HI VDD VSS cpump_win
.ends cpump
