push: berthquad frequency pushing at band code 4, Vtune 0.6 V, supply stepped 1.08 to 1.32 V
* ---------------------------------------------------------------------------------------------------
* push.sp : supply staircase of the whole macro, one run
* ---------------------------------------------------------------------------------------------------
.param en_core=1 en_buf=1 code=4 vtune=0.6
.include macro_fixture.spice
.include held_pins.spice

* quadrature start
iki xdut.in xdut.ip sin(0 3m 2.44g 0 1e9 0)
ikq xdut.qn xdut.qp sin(0 3m 2.44g 0 1e9 -90)

.control
save v(vdd) v(xdut.ip) v(xdut.in)

* supply staircase
* Every supply of the run (macro, pin logic, reference) steps together, each plateau held long enough
* that its last 16 ns are settled: 70 ns from the start at 1.08 V, then 40 ns a step with 1 ns edges.
compose stair values 0 1.08 70e-9 1.08 71e-9 1.14 110e-9 1.14 111e-9 1.20 150e-9 1.20 151e-9 1.26 190e-9 1.26 191e-9 1.32 230e-9 1.32
alter @vdd_src[pwl]  = stair
alter @vddl_src[pwl] = stair
alter @vref_src[pwl] = stair

tran 2p 230n 0 2p

set wr_singlescale
set wr_vecnames
let vdd_v   = v(vdd)
let vi_tank = v(xdut.ip) - v(xdut.in)
wrdata push.txt vdd_v vi_tank
.endc
.end
