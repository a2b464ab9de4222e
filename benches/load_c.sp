load_c: small-signal C of each tank load at 2.44 GHz, VDD 1.08 and 1.32 V (design bench)
* One set of the tank's loads on each supply (the specification's range; this bench does not use {vdd}),
* each load on tank nodes of its own held at 0 V DC by a source, so that each admittance is read alone.
* Two-terminal loads (bank, varactor, pair) are driven differentially (TP at +1, TN at -1): the tank's
* mode, with the Miller charge of the pair's C_gd counted. The detector and the buffer are driven at one
* input, the other inputs held at 0 V. The wells' coupling inputs CP CN sit at 0 V (the other core's
* tank, at DC). C = Im(I)/w a tank node; figures c<load>_108_ff, c<load>_132_ff and dc<load>_ff
* (1.32 V less 1.08 V); the budget is 0.3 fF a node for each load. For the loaded Q and the start-up
* margin, g<load>_132_us = Re(I) a node at 1.32 V (the pair's is negative: its -gm).
*   bank      capbank at code 4 (B2 high), off switches biased from its core's head node
*   var       varactor at Vtune 0.6 V
*   pair      xcore (pair, wells, well bias, coupling) fed by the head source as in the core
*   det       detector input (one rectifier gate), biased from the head source's IDET, enabled
*   buf       one buffer (cell buffer), enabled, into the mixer load

.subckt loadset vdd tbp tbn tvp tvn tcp tcn tdet tbuf
* bench reference: 50 uA mirrored by an NMOS sink, as benches/macro_fixture.spice
iref vdd nref 50u
xmr0 nref nref 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1
xmr1 iref nref 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1
* enables and band code through kit buffers from the same supply
xenb en vdd vdd 0 sg13g2_buf_1
xb2 b2 vdd vdd 0 sg13g2_buf_1
xb1 b1 0 vdd 0 sg13g2_buf_1
xb0 b0 0 vdd 0 sg13g2_buf_1
* head source into two cores: core I measured, core Q held at 0 V on all four of its nodes
xhs vdd 0 iref en headi headq idet headsrc
xci headi tcp tcn 0 0 0 xcore
xcq headq 0 0 0 0 0 xcore
* bank: switch nodes off at the head node of its core
xbk tbp tbn b0 b1 b2 headi vdd 0 capbank
* varactor at 0.6 V
vtu vt 0 dc 0.6
xvr tvp tvn vt 0 varactor
* detector: one input measured, the other three at 0 V
xdt vdd 0 tdet 0 0 0 idet en ampok detector
* buffer and its mixer load
xbf vdd 0 tbuf en en out fb fb bn bp buffer
xmx 0 out 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xcw out 0 cparasitic C=10f
.ends loadset

VDDL vddl 0 1.08
VDDH vddh 0 1.32

VBPL bpl 0 dc 0 ac 1
VBNL bnl 0 dc 0 ac 1 180
VVPL vpl 0 dc 0 ac 1
VVNL vnl 0 dc 0 ac 1 180
VCPL cpl 0 dc 0 ac 1
VCNL cnl 0 dc 0 ac 1 180
VDTL dtl 0 dc 0 ac 1
VBFL bfl 0 dc 0 ac 1
XL vddl bpl bnl vpl vnl cpl cnl dtl bfl loadset

VBPH bph 0 dc 0 ac 1
VBNH bnh 0 dc 0 ac 1 180
VVPH vph 0 dc 0 ac 1
VVNH vnh 0 dc 0 ac 1 180
VCPH cph 0 dc 0 ac 1
VCNH cnh 0 dc 0 ac 1 180
VDTH dth 0 dc 0 ac 1
VBFH bfh 0 dc 0 ac 1
XH vddh bph bnh vph vnh cph cnh dth bfh loadset

.control
op
let vhead_108 = v(xl.headi)
let vhead_132 = v(xh.headi)
ac lin 1 2.44g 2.44g
let w0 = 2*pi*2.44e9
let cbank_108_ff = imag(-i(vbpl))/w0*1e15
let cbank_132_ff = imag(-i(vbph))/w0*1e15
let cvar_108_ff  = imag(-i(vvpl))/w0*1e15
let cvar_132_ff  = imag(-i(vvph))/w0*1e15
let cpair_108_ff = imag(-i(vcpl))/w0*1e15
let cpair_132_ff = imag(-i(vcph))/w0*1e15
let cdet_108_ff  = imag(-i(vdtl))/w0*1e15
let cdet_132_ff  = imag(-i(vdth))/w0*1e15
let cbuf_108_ff  = imag(-i(vbfl))/w0*1e15
let cbuf_132_ff  = imag(-i(vbfh))/w0*1e15
let dcbank_ff = cbank_132_ff - cbank_108_ff
let dcvar_ff  = cvar_132_ff - cvar_108_ff
let dcpair_ff = cpair_132_ff - cpair_108_ff
let dcdet_ff  = cdet_132_ff - cdet_108_ff
let dcbuf_ff  = cbuf_132_ff - cbuf_108_ff
let gbank_132_us = real(-i(vbph))*1e6
let gvar_132_us  = real(-i(vvph))*1e6
let gpair_132_us = real(-i(vcph))*1e6
let gdet_132_us  = real(-i(vdth))*1e6
let gbuf_132_us  = real(-i(vbfh))*1e6
print gbank_132_us gvar_132_us gpair_132_us gdet_132_us gbuf_132_us
print cbank_108_ff cbank_132_ff dcbank_ff
print cvar_108_ff cvar_132_ff dcvar_ff
print cpair_108_ff cpair_132_ff dcpair_ff
print cdet_108_ff cdet_132_ff dcdet_ff
print cbuf_108_ff cbuf_132_ff dcbuf_ff
* head node of the pair's core at the operating point, for review
print op1.vhead_108 op1.vhead_132
.endc
.end
