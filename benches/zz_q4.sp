quad: berthquad at band code 4, started in the Q-leading sequence, lag of Q behind I
* ---------------------------------------------------------------------------------------------------
* quad.sp : quadrature lag, swings and supply current
* ---------------------------------------------------------------------------------------------------
.param en_core=1 en_buf=1 code=4
.include macro_fixture.spice
.include held_pins.spice

* wrong-sequence start
* Decaying 2.44 GHz bursts (1 ns) into both tanks with Q's 90 deg ahead of I's: the tanks ring up
* with Q leading and the coupling must turn the sequence round (DR-1).
iki xdut.in xdut.ip sin(0 3m 2.44g 0 1e9 0)
ikq xdut.qn xdut.qp sin(0 3m 2.44g 0 1e9 90)

.control
save v(oip) v(oin) v(oqp) v(oqn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) i(vdd_src)
+ v(xdut.xqvco.head_i) v(xdut.xqvco.head_q) v(xdut.xqvco.xci_wp) v(xdut.xqvco.xci_wn)
+ v(xdut.xqvco.xcq_wp) v(xdut.xqvco.xcq_wn)
* 120 ns at a 4 ps step: the lag within 0.03 deg of a 160 ns run at 2 ps (doc/design-notes.md)
tran 2p 4n 0 4p

* supply current, last 20 ns
meas tran i_dd_avg avg i(vdd_src) from=2n to=4n
let i_dd_ma = -i_dd_avg*1e3
print i_dd_ma

* wells' worst forward bias, last 20 ns
* The core is the extracted one, whose inner nets are named xci_wp (not xci.wp).
let fwd_ip = v(xdut.ip) - v(xdut.xqvco.xci_wp)
let fwd_in = v(xdut.in) - v(xdut.xqvco.xci_wn)
let fwd_qp = v(xdut.qp) - v(xdut.xqvco.xcq_wp)
let fwd_qn = v(xdut.qn) - v(xdut.xqvco.xcq_wn)
let fws_ip = v(xdut.xqvco.head_i) - v(xdut.xqvco.xci_wp)
let fws_in = v(xdut.xqvco.head_i) - v(xdut.xqvco.xci_wn)
let fws_qp = v(xdut.xqvco.head_q) - v(xdut.xqvco.xcq_wp)
let fws_qn = v(xdut.xqvco.head_q) - v(xdut.xqvco.xcq_wn)
meas tran fwd1 max fwd_ip from=2n to=4n
meas tran fwd2 max fwd_in from=2n to=4n
meas tran fwd3 max fwd_qp from=2n to=4n
meas tran fwd4 max fwd_qn from=2n to=4n
meas tran fws1 max fws_ip from=2n to=4n
meas tran fws2 max fws_in from=2n to=4n
meas tran fws3 max fws_qp from=2n to=4n
meas tran fws4 max fws_qn from=2n to=4n
compose fw_all values $&fwd1 $&fwd2 $&fwd3 $&fwd4 $&fws1 $&fws2 $&fws3 $&fws4
let well_fwd_v = vecmax(fw_all)
print well_fwd_v

* waveforms for measure.py quad
set wr_singlescale
set wr_vecnames
let vi_out  = v(oip) - v(oin)
let vq_out  = v(oqp) - v(oqn)
let vi_tank = v(xdut.ip) - v(xdut.in)
let vq_tank = v(xdut.qp) - v(xdut.qn)
print i_dd_ma
.endc
