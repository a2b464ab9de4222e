buf_loop: phase margin of the buffer's self-bias loop, broken at its feedback resistor
* One buffer (cell buffer, from xschem/buffer.sch) at the corner's supply {vdd}, EN_CORE and EN_BUF held high
* through a kit buffer cell, OUT into the mixer load, IN to 0 V through 200 ohm (about the tank's source impedance).
* The self-bias loop (stage 1 output FBO -> R1 -> X, the PMOS gate) is broken between FBO and FBI: a 1 kH inductor keeps
* the DC path closed (the operating point is the closed loop's), a 1 F capacitor injects the AC test signal
* into FBI. Loop gain T = -v(FBO)/v(FBI) (stage 1 inverts, so T is positive at DC).
* Figures: pm_deg (180 + phase of T where |T| = 1), ugf_mhz, dc_loop_gain_db (|T| at 1 kHz).
* Models, temperature and cell netlists come from signoff.

VDD vdd 0 {vdd}
* EN_BUF high: a logic level through a kit standard cell, as in the macro
VENA ena 0 {vdd}
XENB en ena vdd 0 sg13g2_buf_1

* tank side of IN: 200 ohm to 0 V
RS in 0 200

XDUT vdd 0 in en en out fbo fbi bn bp buffer

* mixer load: one switch gate (6u/0.13u, 3 fingers) with drain, source and bulk at 0 V, plus 10 fF of wire
XMIX 0 out 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
XCW out 0 cparasitic C=10f

* loop break: DC closed, AC open; AC injection into FBI
LBRK fbo fbi 1e3
CINJ fbi inj 1
VINJ inj 0 dc 0 ac 1

.control
ac dec 40 1k 100g
let t = -v(fbo)/v(fbi)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf_hz
meas ac t_lf find tdb at=1e3
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf_hz/1e6
let dc_loop_gain_db = t_lf
print pm_deg
print ugf_mhz
print dc_loop_gain_db
.endc
.end
