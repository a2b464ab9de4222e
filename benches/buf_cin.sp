buf_cin: input capacitance of one buffer at IN, 2.44 GHz, VDD 1.08 and 1.32 V (design bench)
* ---------------------------------------------------------------------------------------------
* buf_cin.sp: buffer input C against supply
* ---------------------------------------------------------------------------------------------
* Two copies of the buffer, one on 1.08 V and one on 1.32 V (the specification's supply range;
* {vdd} is not used), both enables high through kit buffer cells, OUT into the mixer load.
* The pushing budget is 0.3 fF a tank node over the range.

.param tank_pk=0.3

* supplies and enables
VDDL  vddl 0 1.08
VDDH  vddh 0 1.32
VENL  enal 0 1.08
VENH  enah 0 1.32
XENL  enl enal vddl 0 sg13g2_buf_1
XENH  enh enah vddh 0 sg13g2_buf_1

* tank node stand-in: an ideal source measures the node's current
VINL  inl 0 dc 0 ac 1 sin(0 {tank_pk} 2.44g 0 0 0)
VINH  inh 0 dc 0 ac 1 sin(0 {tank_pk} 2.44g 0 0 0)

XBL   vddl 0 inl enl enl outl fbl fbl bnl bpl buffer
XBH   vddh 0 inh enh enh outh fbh fbh bnh bph buffer

* mixer loads: one switch gate (6u/0.13u) plus 10 fF of wire
XMIXL 0 outl 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XCWL  outl 0 cparasitic C=10f
XMIXH 0 outh 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XCWH  outh 0 cparasitic C=10f

.control
* small signal at the operating point
ac lin 1 2.44g 2.44g
let w0 = 2*pi*2.44e9
let cin_ss_108_ff = imag(-i(vinl))/w0*1e15
let cin_ss_132_ff = imag(-i(vinh))/w0*1e15
let dcin_ss_ff = cin_ss_132_ff - cin_ss_108_ff
let rin_kohm = 1/real(-i(vinh))/1e3
print cin_ss_108_ff
print cin_ss_132_ff
print dcin_ss_ff
print rin_kohm

* large signal: fundamental of the input current under a tank_pk sine, 20 periods after 11.8 ns
tran 1p 20n 0 1p
let w0 = 2*pi*2.44e9
let qcl = -i(vinl)*cos(w0*time)
let qch = -i(vinh)*cos(w0*time)
meas tran bl integ qcl from=11.8033n to=20n
meas tran bh integ qch from=11.8033n to=20n
let amp = 0.3
let cin_108_ff = 2*bl/8.1967e-9/(amp*w0)*1e15
let cin_132_ff = 2*bh/8.1967e-9/(amp*w0)*1e15
let dcin_ff = cin_132_ff - cin_108_ff
print cin_108_ff
print cin_132_ff
print dcin_ff
.endc
.end
