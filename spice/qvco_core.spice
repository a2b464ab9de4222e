* qvco_core: the drawn core of berthquad (upper level, hand-written SPICE).
* Two bulk-coupled PMOS-only LC cores, their varactors and cap banks, and the head source.
* The inductors are outside (spice/berthquad.spice): the core is what the layout holds.
*
* Phase sequence (architecture, "Coupling and phase sequence"): core I is driven in phase
* (the well of the device on IP from QP, of the one on IN from QN), core Q in anti-phase
* (the well of the device on QP from IN, of the one on QN from IP). The mode whose coupling
* current is in phase with its node voltage wins: Q lags I.
*
* Ports: VDD VSS; IREF (50 uA sunk by the bench's reference); EN (EN_CORE); B0 B1 B2 (band code);
* VTUNE; IP IN QP QN (tank nodes, 0 V DC); IDET (bias current out to the detector).
.subckt qvco_core VDD VSS IREF EN B0 B1 B2 VTUNE IP IN QP QN IDET
* head source: cascoded mirror of IREF into both head nodes and the detector bias
XHS VDD VSS IREF EN HEAD_I HEAD_Q IDET headsrc
* core I: wells driven in phase from core Q's tank
XCI HEAD_I IP IN QP QN VSS xcore
* core Q: wells driven in anti-phase from core I's tank
XCQ HEAD_Q QP QN IN IP VSS xcore
XVI IP IN VTUNE VSS varactor
XVQ QP QN VTUNE VSS varactor
* each bank's off switches are biased from its own core's head node, which does not follow VDD
XBI IP IN B0 B1 B2 HEAD_I VDD VSS capbank
XBQ QP QN B0 B1 B2 HEAD_Q VDD VSS capbank
.ends qvco_core
