* lo_buf: CML to CMOS and LO drivers for the mixer, and the MMD clock.
* Leaves: xschem/lo_buf/lo_buf_conv.sch (AC-coupled self-biased inverter + inverter),
* lo_buf_drv.sch (two inverters into 150 fF), lo_buf_ckdrv.sch (two inverters into the MMD).
* Each of IP, IN, QP, QN feeds one converter and one driver: LO_xx is in phase with its input.
* CK_MMD comes from a second converter on IP; IN, QP and QN each carry an identical dummy
* converter, so all four CML outputs of div2 see the same load (~2 converter inputs).
* EN = 0 stops every converter's bias current and holds LO_xx and CK_MMD low.
.subckt lo_buf IP IN QP QN LO_IP LO_IN LO_QP LO_QN CK_MMD EN VDD VSS
* conv: 100 fF MIM coupling, 51 kOhm feedback, self-biased inverter (lvt n 0.6, p 2.5) and
*   a second identical inverter: Y in phase with A, full swing, duty set by one trip point.
xcip IP EN YIP VDD VSS lo_buf_conv
xcin IN EN YIN VDD VSS lo_buf_conv
xcqp QP EN YQP VDD VSS lo_buf_conv
xcqn QN EN YQN VDD VSS lo_buf_conv
* drv: 3/12 then 10/25 inverters, fanout ~3.5 a stage, into the 150 fF mixer input; the
*   first stage's 4:1 p/n puts its trip at the converter output's centre (duty 50 %).
xdip YIP LO_IP VDD VSS lo_buf_drv
xdin YIN LO_IN VDD VSS lo_buf_drv
xdqp YQP LO_QP VDD VSS lo_buf_drv
xdqn YQN LO_QN VDD VSS lo_buf_drv
* MMD clock from I, and the dummies that load IN, QP, QN alike.
xck IP EN YCK VDD VSS lo_buf_conv
xckd YCK CK_MMD VDD VSS lo_buf_ckdrv
xdmin IN EN YDIN VDD VSS lo_buf_conv
xdmqp QP EN YDQP VDD VSS lo_buf_conv
xdmqn QN EN YDQN VDD VSS lo_buf_conv
.ends lo_buf
