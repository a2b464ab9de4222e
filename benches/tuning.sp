tuning: berthquad frequency at one band code, Vtune 0.2 to 1.0 V, quadrature starts
* ---------------------------------------------------------------------------------------------------
* tuning.sp : tuning curve of one band code
* ---------------------------------------------------------------------------------------------------
* code from signoff's --at code=N (make tuning); 4 when run by hand
.param en_core=1 en_buf=1 code=4 vtune=0.6
.include macro_fixture.spice
.include held_pins.spice

* quadrature start, as benches/band.sp
iki xdut.in xdut.ip sin(0 3m 2.44g 0 1e9 0)
ikq xdut.qn xdut.qp sin(0 3m 2.44g 0 1e9 -90)

.control
save v(xdut.ip) v(xdut.in)
set wr_singlescale
set wr_vecnames
let tunes = vector(5)*0.2 + 0.2
let k = 0

* Vtune 0.2 to 1.0 V
* Each point is a 32 ns run, as a band point; benches/sweep_table.py takes the frequency from the
* written tank over the last 20 ns, the meas line is printed beside it for the log.
while k < 5
  let vt = tunes[k]
  alterparam vtune = $&vt
  reset
  tran 2p 32n 0 2p
  meas tran ta when v(xdut.ip)=v(xdut.in) rise=30
  meas tran tb when v(xdut.ip)=v(xdut.in) rise=65
  let f_mhz = 35/(tb-ta)/1e6
  let mv = floor(vt*1000 + 0.5)
  echo f_v{$&mv}_mhz = $&f_mhz
  let vi_tank = v(xdut.ip) - v(xdut.in)
  set fn = tuning_v{$&mv}.txt
  wrdata $fn vi_tank
  let k = k + 1
end
.endc
