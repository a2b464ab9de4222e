buf_cin: input capacitance and loss of one buffer at IN, 2.44 GHz, VDD 1.08 and 1.32 V (design bench)
* Two copies of the buffer (cell buffer, from xschem/buffer.sch), one on 1.08 V and one on 1.32 V (the
* specification's supply range; this bench does not use {vdd}), each with EN high through a kit buffer cell
* and OUT into the mixer load. IN is driven at 0 V DC with a 1 V AC source; Y = I(IN)/V(IN) at 2.44 GHz.
* Figures: cin_108_ff and cin_132_ff (Im(Y)/w), dcin_ff = cin_132_ff - cin_108_ff (the pushing budget is
* 0.3 fF a tank node), rin_kohm (1/Re(Y) at 1.32 V, the parallel loss the buffer puts on the tank).
* Small-signal at the operating point; the load under the full tank swing is taken from a transient.

VDDL vddl 0 1.08
VDDH vddh 0 1.32
VENL enal 0 1.08
VENH enah 0 1.32
XENL enl enal vddl 0 sg13g2_buf_1
XENH enh enah vddh 0 sg13g2_buf_1

VINL inl 0 dc 0 ac 1
VINH inh 0 dc 0 ac 1

XBL vddl 0 inl enl outl fbl fbl buffer
XBH vddh 0 inh enh outh fbh fbh buffer

* mixer loads: one switch gate (6u/0.13u, 3 fingers) at 0 V, plus 10 fF of wire
XMIXL 0 outl 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XCWL outl 0 cparasitic C=10f
XMIXH 0 outh 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XCWH outh 0 cparasitic C=10f

.control
ac lin 1 2.44g 2.44g
let w0 = 2*pi*2.44e9
let yl = -i(vinl)
let yh = -i(vinh)
let cin_108_ff = imag(yl)/w0*1e15
let cin_132_ff = imag(yh)/w0*1e15
let dcin_ff = cin_132_ff - cin_108_ff
let rin_kohm = 1/real(yh)/1e3
print cin_108_ff
print cin_132_ff
print dcin_ff
print rin_kohm
.endc
.end
