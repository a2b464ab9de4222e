inject: berthquad from a quadrature start, a charge into tank I at one phase of the steady cycle
* ---------------------------------------------------------------------------------------------------
* inject.sp : phase shift of the whole macro after a charge impulse
* ---------------------------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.param en_core=1 en_buf=1 code=@CODE@ vtune=@VTUNE@
.include @FIXTURE@
.include @PINS@

* quadrature start
iki xdut.in xdut.ip sin(0 3m 2.44g 0 1e9 0)
ikq xdut.qn xdut.qp sin(0 3m 2.44g 0 1e9 -90)

* impulse into IP and out of IN: 1 mA over 8 ps plus two 2 ps edges, 10 fC at full scale
iinj xdut.in xdut.ip pulse(0 @CURRENT@ @TINJ@ 2p 2p 8p 1)

.control
save v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
tran 1p @TSTOP@ 0 1p
set wr_singlescale
set wr_vecnames
let vi_tank = v(xdut.ip) - v(xdut.in)
let vq_tank = v(xdut.qp) - v(xdut.qn)
wrdata @OUT@ vi_tank vq_tank
.endc
.end
