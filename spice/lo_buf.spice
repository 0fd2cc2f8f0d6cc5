* lo_buf: CML to CMOS and LO drivers for the mixer, and the MMD clock.
* Ports: IP IN QP QN          div2's CML outputs (DC-coupled into the pre-amplifiers)
*        LO_IP LO_IN LO_QP LO_QN  rail-to-rail LO lines into the mixer, LO_xx in phase with xx
*        CK_MMD               rail-to-rail clock for the mmd, in phase with IP
*        EN                   high runs the buffers; low opens the bias reference (pre-amplifier tails off)
*                             and every converter's foot: LO_xx held high, CK_MMD low
*        VDD VSS
* Leaves (sizes and their reasons beside the devices): xschem/lo_buf/lo_buf_bias.sch (EN-gated current
* reference), lo_buf_pre.sch (resistor-loaded limiting pair: one decision on IP-IN, one on QP-QN),
* lo_buf_conv.sch (AC-coupled self-biased inverter and a second inverter: not inverting),
* lo_buf_drv.sch (one inverter into the mixer input), lo_buf_ckdrv.sch (two inverters into the MMD clock),
* lo_buf_ckdum.sch (the clock driver's first inverter alone: its input load, for the three unused converter outputs).
* Path to each LO line: pre-amplifier (in phase), converter (in phase), driver (inverting), so LO_IP is made
* from the pre-amplifier output in phase with IN, and so on. Each of div2's four outputs drives one
* pre-amplifier gate; each converter output drives its LO driver and one clock-driver input (the real one on
* YIN, its first inverter alone on YIP, YQP, YQN), so the four paths are loaded alike.
.subckt lo_buf IP IN QP QN LO_IP LO_IN LO_QP LO_QN CK_MMD EN VDD VSS
xb EN VB VDD VSS lo_buf_bias
* pre-amplifiers: OIP/OIN in phase with IP/IN, OQP/OQN with QP/QN
xpi IP IN OIP OIN VB VDD VSS lo_buf_pre
xpq QP QN OQP OQN VB VDD VSS lo_buf_pre
* converters: LO_IP from OIN, LO_IN from OIP, LO_QP from OQN, LO_QN from OQP
xcip OIN EN YIP VDD VSS lo_buf_conv
xcin OIP EN YIN VDD VSS lo_buf_conv
xcqp OQN EN YQP VDD VSS lo_buf_conv
xcqn OQP EN YQN VDD VSS lo_buf_conv
* LO drivers
xdip YIP LO_IP VDD VSS lo_buf_drv
xdin YIN LO_IN VDD VSS lo_buf_drv
xdqp YQP LO_QP VDD VSS lo_buf_drv
xdqn YQN LO_QN VDD VSS lo_buf_drv
* MMD clock from YIN (in phase with IP), and the dummies that load YIP, YQP, YQN alike
xckd YIN CK_MMD VDD VSS lo_buf_ckdrv
xckdip YIP CKDIP VDD VSS lo_buf_ckdum
xckdqp YQP CKDQP VDD VSS lo_buf_ckdum
xckdqn YQN CKDQN VDD VSS lo_buf_ckdum
.ends lo_buf
