buf_mm: quadrature lag of four buffers on a quadrature LC stand-in (design bench)
* ---------------------------------------------------------------------------------------------
* buf_mm.sp: four buffers' own quadrature error
* ---------------------------------------------------------------------------------------------
* Two tanks as the cores present them: ind_q10 (5 nH differential, Q 10), 1.69 pF and 1.4 kOhm a
* node (R_p,diff about 600 ohm), driven by differential 2.44 GHz currents with Q 90 deg behind I.
* The tanks hold no transistor, so the lag at the tanks stays at 90 deg and the spread of the lag at
* the outputs is the buffers' own. benches/measure.py quad reads quad.txt: q_lag_deg is the
* output lag over the last 20 ns, tank_amp_v the differential tank amplitude, out_pp_v the swing.
* Run with --samples 30 for the buffers' sigma.

.param tank_pk=0.3
.param i_drive={2*tank_pk/602}

* supply, enables through a kit buffer cell
VDD   vdd 0 {vdd}
VENA  ena 0 {vdd}
XENB  en ena vdd 0 sg13g2_buf_1

* tank stand-in
XLI   ip in 0 ind_q10
XLQ   qp qn 0 ind_q10
CIP   ip 0 1.69p
CIN   in 0 1.69p
CQP   qp 0 1.69p
CQN   qn 0 1.69p
RIP   ip 0 1.4k
RIN   in 0 1.4k
RQP   qp 0 1.4k
RQN   qn 0 1.4k
II    in ip sin(0 {i_drive} 2.44g 0 0 0)
IQ    qn qp sin(0 {i_drive} 2.44g 0 0 -90)

* four buffers, bias lines tied as in the macro
XBIP  vdd 0 ip en en oip fbip fbip bn bp buffer
XBIN  vdd 0 in en en oin fbin fbin bn bp buffer
XBQP  vdd 0 qp en en oqp fbqp fbqp bn bp buffer
XBQN  vdd 0 qn en en oqn fbqn fbqn bn bp buffer

* mixer loads: one switch gate (6u/0.13u) plus 10 fF of wire each
XMIP  0 oip 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XMIN  0 oin 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XMQP  0 oqp 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XMQN  0 oqn 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XCWIP oip 0 cparasitic C=10f
XCWIN oin 0 cparasitic C=10f
XCWQP oqp 0 cparasitic C=10f
XCWQN oqn 0 cparasitic C=10f

.control
save v(oip) v(oin) v(oqp) v(oqn) v(ip) v(in) v(qp) v(qn) i(vdd)
tran 2p 46n 0 2p
meas tran i_avg avg i(vdd) from=26n to=46n
let i_dd_ma = -i_avg*1e3
print i_dd_ma
set wr_singlescale
set wr_vecnames
let vi_out = v(oip) - v(oin)
let vq_out = v(oqp) - v(oqn)
let vi_tank = v(ip) - v(in)
let vq_tank = v(qp) - v(qn)
wrdata quad.txt vi_out vq_out vi_tank vq_tank
.endc
.end
