quad: berthquad at band code 4, started in the Q-leading sequence; lag of Q behind I at the buffer outputs
* Row phase_error (vtune 0.2, 0.6, 1.0 from signoff at each corner), phase_error_mismatch (10 seeds,
* vtune 0.6) and supply_current (typ, vtune 0.6). Prints q_lag_deg (via benches/measure.py quad),
* i_dd_ma, and for review the oscillation frequency, the swings and the wells' worst forward bias (DR-13).
.param en_core=1 en_buf=1 code=4
.include macro_fixture.spice
.include held_pins.spice
* Start in the wrong sequence (DR-1): decaying 2.44 GHz current bursts (1 ns decay) into both tanks,
* Q's burst 90 deg ahead of I's, so the tanks ring up with Q leading; the coupling must turn it round.
iki xdut.in xdut.ip sin(0 3m 2.44g 0 1e9 0)
ikq xdut.qn xdut.qp sin(0 3m 2.44g 0 1e9 90)
.control
save v(oip) v(oin) v(oqp) v(oqn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn) i(vdd_src)
+ v(xdut.xqvco.head_i) v(xdut.xqvco.head_q) v(xdut.xqvco.xci.wp) v(xdut.xqvco.xci.wn)
+ v(xdut.xqvco.xcq.wp) v(xdut.xqvco.xcq.wn)
tran 2p 160n 0 2p
* supply current of the running macro (cores, buffers, detector, reference branch) over the last 20 ns
meas tran i_dd_avg avg i(vdd_src) from=140n to=160n
let i_dd_ma = -i_dd_avg*1e3
print i_dd_ma
* forward bias of each pair device's drain and source junctions to its well, worst over the last 20 ns
let fwd_ip = v(xdut.ip) - v(xdut.xqvco.xci.wp)
let fwd_in = v(xdut.in) - v(xdut.xqvco.xci.wn)
let fwd_qp = v(xdut.qp) - v(xdut.xqvco.xcq.wp)
let fwd_qn = v(xdut.qn) - v(xdut.xqvco.xcq.wn)
let fws_ip = v(xdut.xqvco.head_i) - v(xdut.xqvco.xci.wp)
let fws_in = v(xdut.xqvco.head_i) - v(xdut.xqvco.xci.wn)
let fws_qp = v(xdut.xqvco.head_q) - v(xdut.xqvco.xcq.wp)
let fws_qn = v(xdut.xqvco.head_q) - v(xdut.xqvco.xcq.wn)
meas tran fwd1 max fwd_ip from=140n to=160n
meas tran fwd2 max fwd_in from=140n to=160n
meas tran fwd3 max fwd_qp from=140n to=160n
meas tran fwd4 max fwd_qn from=140n to=160n
meas tran fws1 max fws_ip from=140n to=160n
meas tran fws2 max fws_in from=140n to=160n
meas tran fws3 max fws_qp from=140n to=160n
meas tran fws4 max fws_qn from=140n to=160n
compose fw_all values $&fwd1 $&fwd2 $&fwd3 $&fwd4 $&fws1 $&fws2 $&fws3 $&fws4
let well_fwd_v = vecmax(fw_all)
print well_fwd_v
* waveforms for benches/measure.py quad: differential buffer outputs and tanks
set wr_singlescale
set wr_vecnames
let vi_out = v(oip) - v(oin)
let vq_out = v(oqp) - v(oqn)
let vi_tank = v(xdut.ip) - v(xdut.in)
let vq_tank = v(xdut.qp) - v(xdut.qn)
wrdata quad.txt vi_out vq_out vi_tank vq_tank
.endc
