* lo_buf: CML to CMOS and LO drivers for the mixer, and the MMD clock.
* Leaves: xschem/lo_buf/lo_buf_conv.sch (AC-coupled self-biased inverter and two more inverters
* of the same n/p ratio: inverting), lo_buf_drv.sch (two inverters into 150 fF), lo_buf_ckdrv.sch
* (two inverters into the MMD). A converter inverts, so each LO output is made from the opposite
* CML output: LO_IP from IN, LO_IN from IP, LO_QP from QN, LO_QN from QP (LO_xx in phase with xx).
* CK_MMD comes from a second converter on IN (in phase with IP); IP, QP and QN each carry an
* identical dummy converter, so all four CML outputs of div2 see the same load (2 converters).
* EN = 0 stops every converter's bias current and holds LO_xx and CK_MMD high.
.subckt lo_buf IP IN QP QN LO_IP LO_IN LO_QP LO_QN CK_MMD EN VDD VSS
* conv: 100 fF MIM coupling, 51 kOhm feedback around an lvt-n 0.6 / p 2.5 inverter (its trip
*   point is the bias), then 0.6/2.5 and 1.2/5 inverters of the same ratio, so every stage
*   switches at the same level at each corner: duty 50.4 % at tt and at ss.
xcip IN EN YIP VDD VSS lo_buf_conv
xcin IP EN YIN VDD VSS lo_buf_conv
xcqp QN EN YQP VDD VSS lo_buf_conv
xcqn QP EN YQN VDD VSS lo_buf_conv
* drv: 3/7.5 then 10/25 inverters, fanout ~3.5 a stage, into the 150 fF mixer input.
xdip YIP LO_IP VDD VSS lo_buf_drv
xdin YIN LO_IN VDD VSS lo_buf_drv
xdqp YQP LO_QP VDD VSS lo_buf_drv
xdqn YQN LO_QN VDD VSS lo_buf_drv
* MMD clock from I, and the dummies that load IP, QP, QN alike.
xck IN EN YCK VDD VSS lo_buf_conv
xckd YCK CK_MMD VDD VSS lo_buf_ckdrv
xdmip IP EN YDIP VDD VSS lo_buf_conv
xdmqp QP EN YDQP VDD VSS lo_buf_conv
xdmqn QN EN YDQN VDD VSS lo_buf_conv
.ends lo_buf
