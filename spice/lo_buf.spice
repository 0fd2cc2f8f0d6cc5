* ports: IP IN QP QN div2's cml; LO_xx cmos lo to the mixer, in phase with xx; CK_MMD in phase with IP
* EN low: tails and converter feet off, LO_xx high, CK_MMD low
* leaves and sizes: xschem/lo_buf/, block notes doc/notes/dividers.md
.subckt lo_buf IP IN QP QN LO_IP LO_IN LO_QP LO_QN CK_MMD EN VDD VSS
* tail reference
xb EN VB VDD VSS lo_buf_bias
* pre-amplifiers, in phase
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
* mmd clock from YIN
xckd YIN CK_MMD VDD VSS lo_buf_ckdrv
* dummy loads: YIP YQP YQN as YIN
xckdip YIP CKDIP VDD VSS lo_buf_ckdum
xckdqp YQP CKDQP VDD VSS lo_buf_ckdum
xckdqn YQN CKDQN VDD VSS lo_buf_ckdum
.ends lo_buf
