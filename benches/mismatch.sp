mismatch: berthquad at band code 4, Vtune 0.6 V, quadrature start, lag at the tanks and the outputs
* ---------------------------------------------------------------------------------------------------
* mismatch.sp : short quadrature run for the seed sweep
* ---------------------------------------------------------------------------------------------------
.param en_core=1 en_buf=1 code=4 vtune=0.6
.include macro_fixture.spice
.include held_pins.spice

* quadrature start
* Q's burst 90 deg behind I's: the sweep reads the settled lag of each seed, not its selection,
* which the quad bench shows from the wrong sequence.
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
