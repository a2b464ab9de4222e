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

* tune source
* Pushing is the static sensitivity. Through the loop filter's 10 kOhm the charge that the varactors
* take as the swing changes settles with the filter's 100 ns pole (0.02 MHz per 8 ns of drift 40 ns
* after a step, about 2 MHz/V of error); through 100 ohm it settles within a plateau, to the same
* static value.
alter rlf = 100

* supply staircase
* Every supply of the run (macro, pin logic, reference) steps together: 100 ns from the start at
* 1.08 V, then 40 ns a step with 1 ns edges; each plateau's last 16 ns are measured.
compose stair values 0 1.08 100e-9 1.08 101e-9 1.14 140e-9 1.14 141e-9 1.20 180e-9 1.20 181e-9 1.26 220e-9 1.26 221e-9 1.32 260e-9 1.32
alter @vdd_src[pwl]  = stair
alter @vddl_src[pwl] = stair
alter @vref_src[pwl] = stair

tran 2p 260n 0 2p

set wr_singlescale
set wr_vecnames
let vdd_v   = v(vdd)
let vi_tank = v(xdut.ip) - v(xdut.in)
wrdata push.txt vdd_v vi_tank
.endc
.end
