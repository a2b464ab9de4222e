* ---------------------------------------------------------------------------------------------------
* qvco_core.spice : the drawn core, two bulk-coupled LC cores
* ---------------------------------------------------------------------------------------------------
.subckt qvco_core VDD VSS IREF EN B0 B1 B2 VTUNE IP IN QP QN IDET

* head source
XHS VDD VSS IREF EN HEAD_I HEAD_Q IDET headsrc

* cores
* Core I's wells are driven in phase from core Q's tank, core Q's in anti-phase from core I's: the
* mode whose coupling current is in phase with its node voltage wins, so Q lags I.
XCI HEAD_I IP IN QP QN VSS xcore
XCQ HEAD_Q QP QN IN IP VSS xcore

* varactors
XVI IP IN VTUNE VSS varactor
XVQ QP QN VTUNE VSS varactor

* band banks
* Off switches are biased from their own core's head node, which does not follow VDD.
XBI IP IN B0 B1 B2 HEAD_I VDD VSS capbank
XBQ QP QN B0 B1 B2 HEAD_Q VDD VSS capbank

.ends qvco_core
