* ---------------------------------------------------------------------------------------------------
* berthquad.spice : the analog macro, core, inductors, buffers, detector, band drivers
* ---------------------------------------------------------------------------------------------------
.subckt berthquad VDD VSS IREF EN_CORE EN_BUF B0 B1 B2 VTUNE OIP OIN OQP OQN AMP_OK

* band switch gates
* The on switches' gate level comes from bankdrv (two NMOS Vgs, fed from the buffers' BP line), not
* from the B pins' logic high: their on-resistance, the bank's loss and so the tank's amplitude do not
* follow the supply.
XBD VDD VSS EN_CORE BP B0 B1 B2 G0 G1 G2 bankdrv

* core
XQVCO VDD VSS IREF EN_CORE G0 G1 G2 VTUNE IP IN QP QN IDET qvco_core

* inductors, centre taps at VSS
XLI IP IN VSS ind_q10
XLQ QP QN VSS ind_q10

* buffers
* The self-bias loop is closed here (FBO to FBI); benches/buf_loop.sp breaks it. The first stage and
* its bias run from EN_CORE, the outputs from EN_BUF; BN and BP tie the four bias copies together.
XBIP VDD VSS IP EN_CORE EN_BUF OIP FBIP FBIP BN BP buffer
XBIN VDD VSS IN EN_CORE EN_BUF OIN FBIN FBIN BN BP buffer
XBQP VDD VSS QP EN_CORE EN_BUF OQP FBQP FBQP BN BP buffer
XBQN VDD VSS QN EN_CORE EN_BUF OQN FBQN FBQN BN BP buffer

* detector
XDET VDD VSS IP IN QP QN IDET EN_CORE AMP_OK detector

* tank wiring outside the core
* Floorplan: inductor I left of the core, inductor Q right, mirrored about the core's vertical axis;
* each tank pin leaves the core on TopMetal2 and reaches its inductor port over 60 um (3 um wide); its
* buffer sits beside that port, 50 um of 1 um Metal5 away; the detector lies on the axis, 50 um of 1 um
* Metal5 from each of the four pins. Every tank node carries the same wire:
*   inductor lead, TopMetal2 60 x 3 um     1.5 fF
*   buffer lead, Metal5 50 x 1 um          3.0 fF   (about 6 fF per 100 um)
*   detector lead, Metal5 50 x 1 um        3.0 fF
*   a node                                 7.5 fF
* The integrator's routing must hold these leads matched between the four nodes to 0.2 fF
* (1 fF on one core's nodes moves the quadrature by about 1.5 deg).
XWIP IP VSS cparasitic C=7.5f
XWIN IN VSS cparasitic C=7.5f
XWQP QP VSS cparasitic C=7.5f
XWQN QN VSS cparasitic C=7.5f

.ends berthquad
