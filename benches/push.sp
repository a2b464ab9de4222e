push: berthquad frequency pushing at band code 4, Vtune 0.6 V, supply 1.08 to 1.32 V in five steps
* Row pushing at every corner: the corner sets process and temperature, this deck sweeps the supply
* itself (macro and the logic that drives its pins together) over 1.08, 1.14, 1.20, 1.26 and 1.32 V.
* Each point is an 80 ns run from a quadrature start; benches/measure.py push takes the frequency over
* its last 30 ns from push_v<supply>.txt and prints pushing_mhz_per_v, the largest magnitude of the slope
* between neighbouring supplies (a peak between the ends can't hide; DR-12: a magnitude).
.param en_core=1 en_buf=1 code=4 vtune=0.6
.include macro_fixture.spice
.include held_pins.spice
iki xdut.in xdut.ip sin(0 3m 2.44g 0 1e9 0)
ikq xdut.qn xdut.qp sin(0 3m 2.44g 0 1e9 -90)
.control
save v(xdut.ip) v(xdut.in)
set wr_singlescale
set wr_vecnames
foreach supply 1.08 1.14 1.20 1.26 1.32
  alterparam vdd = $supply
  reset
  tran 2p 80n 0 2p
  let vi_tank = v(xdut.ip) - v(xdut.in)
  wrdata push_v{$supply}.txt vi_tank
end
.endc
