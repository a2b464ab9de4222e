noise: berthquad at its balanced operating point, device noise across tank I and into head I
* ---------------------------------------------------------------------------------------------------
* noise.sp : device noise densities at the operating point
* ---------------------------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
* KLU breaks .noise: the Sparse solver
.option sparse
.param en_core=1 en_buf=1 code=@CODE@ vtune=@VTUNE@
.include @FIXTURE@
.include @PINS@

* test currents, 0 at DC
itest xdut.in xdut.ip dc 0 ac 1
ihead 0 xdut.xqvco.head_i dc 0 ac 1

.control
set filetype=ascii
op
noise v(xdut.ip, xdut.in) itest lin @POINTS@ @FSTART@ @FSTOP@ 1
setplot noise1
write @TANK@ all
noise v(xdut.xqvco.head_i) ihead lin @POINTS@ @FSTART@ @FSTOP@ 1
setplot noise3
write @HEAD@ all
.endc
.end
