skew_out: berthquad with extra load on the I outputs, lag of Q behind I
* ---------------------------------------------------------------------------------------------------
* skew_out.sp : quadrature against an I/Q output load skew
* ---------------------------------------------------------------------------------------------------
.param en_core=1 en_buf=1 code=4 vtune=0.6 skew_ff=5
.include macro_fixture.spice
.include held_pins.spice

* skew, skew_ff on both I outputs (positive) or both Q outputs (negative)
xso_ip oip 0 cparasitic C={1e-15*max(skew_ff, 1e-3)}
xso_in oin 0 cparasitic C={1e-15*max(skew_ff, 1e-3)}
xso_qp oqp 0 cparasitic C={1e-15*max(-skew_ff, 1e-3)}
xso_qn oqn 0 cparasitic C={1e-15*max(-skew_ff, 1e-3)}

* quadrature start
iki xdut.in xdut.ip sin(0 3m 2.44g 0 1e9 0)
ikq xdut.qn xdut.qp sin(0 3m 2.44g 0 1e9 -90)

.control
save v(oip) v(oin) v(oqp) v(oqn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
tran 2p 60n 0 4p

* waveforms for measure.py quad
set wr_singlescale
set wr_vecnames
let vi_out  = v(oip) - v(oin)
let vq_out  = v(oqp) - v(oqn)
let vi_tank = v(xdut.ip) - v(xdut.in)
let vq_tank = v(xdut.qp) - v(xdut.qn)
wrdata quad.txt vi_out vq_out vi_tank vq_tank
.endc
