* lo_buf: CML to CMOS and LO drivers for the mixer, and the MMD clock.
* Ports: IP IN QP QN          div2's CML outputs (AC-coupled inside)
*        LO_IP LO_IN LO_QP LO_QN  rail-to-rail LO lines into the mixer, LO_xx in phase with xx
*        CK_MMD               rail-to-rail clock for the mmd, in phase with IP
*        EN                   high runs the buffers; low stops every converter's bias and holds
*                             LO_xx and CK_MMD high
*        VDD VSS
* Leaves (sizes and their reasons beside the devices): xschem/lo_buf/lo_buf_conv.sch (AC-coupled
* self-biased inverter and two more inverters: inverting), lo_buf_drv.sch (two inverters into the
* mixer input), lo_buf_ckdrv.sch (two inverters into the MMD clock). A converter inverts, so each LO
* output is made from the opposite CML output. IP, QP and QN each carry an identical dummy converter,
* so all four CML outputs of div2 see the same load (two converters each).
.subckt lo_buf IP IN QP QN LO_IP LO_IN LO_QP LO_QN CK_MMD EN VDD VSS
* converters: LO_IP from IN, LO_IN from IP, LO_QP from QN, LO_QN from QP
xcip IN EN YIP VDD VSS lo_buf_conv
xcin IP EN YIN VDD VSS lo_buf_conv
xcqp QN EN YQP VDD VSS lo_buf_conv
xcqn QP EN YQN VDD VSS lo_buf_conv
* LO drivers
xdip YIP LO_IP VDD VSS lo_buf_drv
xdin YIN LO_IN VDD VSS lo_buf_drv
xdqp YQP LO_QP VDD VSS lo_buf_drv
xdqn YQN LO_QN VDD VSS lo_buf_drv
* MMD clock from IN (in phase with IP), and the dummies that load IP, QP, QN alike
xck IN EN YCK VDD VSS lo_buf_conv
xckd YCK CK_MMD VDD VSS lo_buf_ckdrv
xdmip IP EN YDIP VDD VSS lo_buf_conv
xdmqp QP EN YDQP VDD VSS lo_buf_conv
xdmqn QN EN YDQN VDD VSS lo_buf_conv
.ends lo_buf
