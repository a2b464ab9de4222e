* berthquad: the analog macro (upper level, hand-written SPICE).
* qvco_core (the drawn core), two lumped Q = 10 inductors (spice/ind_q10.spice, outside the core),
* four identical output buffers and the amplitude detector.
* Every tank node carries the same loads: one buffer each, and the detector on all four.
*
* Ports: VDD VSS IREF EN_CORE EN_BUF B0 B1 B2 VTUNE OIP OIN OQP OQN AMP_OK
* Inner nodes for the benches: xdut.ip xdut.in xdut.qp xdut.qn (tanks),
* xdut.xqvco.head_i xdut.xqvco.head_q (head nodes) when the instance is xdut.
.subckt berthquad VDD VSS IREF EN_CORE EN_BUF B0 B1 B2 VTUNE OIP OIN OQP OQN AMP_OK
XQVCO VDD VSS IREF EN_CORE B0 B1 B2 VTUNE IP IN QP QN IDET qvco_core
* centre taps to VSS: the tanks are centred at ground
XLI IP IN VSS ind_q10
XLQ QP QN VSS ind_q10
* buffers: the self-bias loop is closed here (FBO tied to FBI); benches/buf_loop.sp breaks it.
* Stage 1 and the bias run from EN_CORE, the outputs from EN_BUF; BN, BP tie the four bias copies
XBIP VDD VSS IP EN_CORE EN_BUF OIP FBIP FBIP BN BP buffer
XBIN VDD VSS IN EN_CORE EN_BUF OIN FBIN FBIN BN BP buffer
XBQP VDD VSS QP EN_CORE EN_BUF OQP FBQP FBQP BN BP buffer
XBQN VDD VSS QN EN_CORE EN_BUF OQN FBQN FBQN BN BP buffer
XDET VDD VSS IP IN QP QN IDET EN_CORE AMP_OK detector
.ends berthquad
