band: berthquad band codes at Vtune 0.2 and 1.0 V, margin of the best code to 2400 to 2483.5 MHz
* ---------------------------------------------------------------------------------------------------
* band.sp : band coverage, code search from quadrature starts
* ---------------------------------------------------------------------------------------------------
.param en_core=1 en_buf=1 code=4 vtune=0.6
.include macro_fixture.spice
.include held_pins.spice

* quadrature start
iki xdut.in xdut.ip sin(0 3m 2.44g 0 1e9 0)
ikq xdut.qn xdut.qp sin(0 3m 2.44g 0 1e9 -90)

.control
save v(xdut.ip) v(xdut.in)
set wr_singlescale
set wr_vecnames
let fhi = vector(8)*0
let flo = vector(8)*0
let tried = vector(8)*0
let c = 4
let npass = 0

* code search, at most three codes
* Code 4 first, then the code its centre points to (35 MHz a code), then the better one's neighbour
* towards the uncovered edge; each point is a 32 ns run, its frequency over the last 20 ns (within
* 0.2 MHz of the 40 ns run's, the margins within 0.11 MHz, doc/design-notes.md).
while npass < 3
  let tried[c] = 1
  alterparam code = $&c
  alterparam vtune = 0.2
  reset
  tran 2p 32n 0 2p
  meas tran ta when v(xdut.ip)=v(xdut.in) rise=30
  meas tran tb when v(xdut.ip)=v(xdut.in) rise=65
  let fhi[c] = 35/(tb-ta)/1e6
  let vi_tank = v(xdut.ip) - v(xdut.in)
  set fn = band_c{$&c}_v02.txt
  wrdata $fn vi_tank
  alterparam vtune = 1.0
  reset
  tran 2p 32n 0 2p
  meas tran ta when v(xdut.ip)=v(xdut.in) rise=30
  meas tran tb when v(xdut.ip)=v(xdut.in) rise=65
  let flo[c] = 35/(tb-ta)/1e6
  let vi_tank = v(xdut.ip) - v(xdut.in)
  set fn = band_c{$&c}_v10.txt
  wrdata $fn vi_tank
  * next code: a higher code adds capacitance and lowers the range
  let above = fhi[c] - 2483.5
  let below = 2400 - flo[c]
  if npass = 0
    let step = ((fhi[c] + flo[c])/2 - 2441.75)/35
    let nc = c + floor(step + 0.5)
  else
    if above < below
      let nc = c - 1
    else
      let nc = c + 1
    end
  end
  if nc < 0
    let nc = 0
  end
  if nc > 7
    let nc = 7
  end
  if tried[nc] = 1
    if above < below
      let nc = c - 1
    else
      let nc = c + 1
    end
  end
  if nc < 0
    break
  end
  if nc > 7
    break
  end
  if tried[nc] = 1
    break
  end
  let c = nc
  let npass = npass + 1
end
.endc
