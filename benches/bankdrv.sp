bankdrv: band switch gate level against the supply (design bench)
* ---------------------------------------------------------------------------------------------------
* bankdrv.sp : gate level and current over 1.08 to 1.32 V
* ---------------------------------------------------------------------------------------------------
* One buffer supplies the BP line as in the macro; B2 high, B0 and B1 low, as at band code 4. The
* bench sweeps the supply itself and ignores {vdd}.

* supply and enable
vdd_src vdd 0 1.2
ven     en  0 1.2
xbuf    vdd 0 0 en en out fbo fbo bn bp buffer
cout    out 0 10f

* band pins at the supply
vb2     b2  vdd 0
vb1     b1  0   0
vb0     b0  0   0
vmeas   vddd vdd 0
xbd     vddd 0 en bp b0 b1 b2 g0 g1 g2 bankdrv

* switch gates, band bit 2 of both cores
cg2     g2  0 180f
cg1     g1  0 90f
cg0     g0  0 45f

.control
dc vdd_src 1.08 1.32 0.06
let id_ua = -i(vmeas)*1e6
meas dc g2_108_v find v(g2) at=1.08
meas dc g2_132_v find v(g2) at=1.32
meas dc g1_132_v find v(g1) at=1.32
meas dc id_108_ua find id_ua at=1.08
meas dc id_132_ua find id_ua at=1.32
let g2_move_mv = 1000*(g2_132_v - g2_108_v)
print g2_108_v g2_132_v g2_move_mv g1_132_v id_108_ua id_132_ua
print v(g2)
.endc
.end
