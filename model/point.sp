point: berthquad from a quadrature start, frequency of one band code and tune for the model's comparison
* ---------------------------------------------------------------------------------------------------
* point.sp : the whole macro's frequency at one code and tune
* ---------------------------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.param en_core=1 en_buf=1 code=@CODE@ vtune=@VTUNE@
.include @FIXTURE@
.include @PINS@

* quadrature start
iki xdut.in xdut.ip sin(0 3m 2.44g 0 1e9 0)
ikq xdut.qn xdut.qp sin(0 3m 2.44g 0 1e9 -90)

.control
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
tran 1p @TSTOP@ 0 2p
set wr_singlescale
set wr_vecnames
let vi_tank = v(xdut.ip) - v(xdut.in)
let vq_tank = v(xdut.qp) - v(xdut.qn)
wrdata @OUT@ vi_tank vq_tank
.endc
.end
