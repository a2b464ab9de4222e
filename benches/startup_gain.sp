startup_gain: small-signal loop gain of one core's pair against its tank, code 0, Vtune 1.0 V
* ---------------------------------------------------------------------------------------------------
* startup_gain.sp : pair's start-up loop gain at the operating point
* ---------------------------------------------------------------------------------------------------
* Each load sits on tank nodes of its own, held at 0 V DC by sources driven in the tank's differential
* mode (P at +1, N at -1); every admittance is read a node at P. The loop gain is the pair's negative
* conductance over the sum of every other load's, at the frequency where the summed susceptance is 0.
* Code 0 and Vtune 1.0 V give the least varactor C and the highest frequency, where the pair's gm
* falls furthest behind the tank's loss.
* At slow the operating point comes from ngspice's transient fallback (gmin and source stepping
* fail there, -20 C); op1.vhead is printed to check the pair's bias.
.param vtune_start=1.0

* bench reference
iref vdd nref 50u
xmr0 nref nref 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1
xmr1 irf nref 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1
vdd_src vdd 0 {vdd}

* enables and band code 0
xenb en vdd vdd 0 sg13g2_buf_1
xb2 b2 0 vdd 0 sg13g2_buf_1
xb1 b1 0 vdd 0 sg13g2_buf_1
xb0 b0 0 vdd 0 sg13g2_buf_1

* pair
* Core Q is held at 0 V on all four nodes; core I's coupling inputs sit at 0 V, the other tank at DC.
xhs vdd 0 irf en headi headq idet headsrc
xci headi pp pn 0 0 0 xcore
xcq headq 0 0 0 0 0 xcore
vpp pp 0 dc 0 ac 1
vpn pn 0 dc 0 ac 1 180

* inductor and wire
xl lp ln 0 ind_q10
xwp lp 0 cparasitic C=7.5f
xwn ln 0 cparasitic C=7.5f
vlp lp 0 dc 0 ac 1
vln ln 0 dc 0 ac 1 180

* bank, switches off at the head node
xbk bp bn b0 b1 b2 headi vdd 0 capbank
vbp bp 0 dc 0 ac 1
vbn bn 0 dc 0 ac 1 180

* varactor
vtu vt 0 dc {vtune_start}
xvr vp vn vt 0 varactor
vvp vp 0 dc 0 ac 1
vvn vn 0 dc 0 ac 1 180

* detector, core I's two inputs
xdt vdd 0 dp dn 0 0 idet en ampok detector
vdp dp 0 dc 0 ac 1
vdn dn 0 dc 0 ac 1 180

* buffer on P with its mixer load
xbf vdd 0 up en en out fb fb bn_b bp_b buffer
xmx 0 out 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xcw out 0 cparasitic C=10f
vup up 0 dc 0 ac 1

.control
op
let vhead = v(headi)
ac lin 401 1.8g 3.4g
let y_pair = -i(vpp)
let y_rest = -i(vlp) - i(vbp) - i(vvp) - i(vdp) - i(vup)
let b_all = imag(y_pair + y_rest)
let g_pair = real(y_pair)
let g_ind = real(-i(vlp))
let g_bank = real(-i(vbp))
let g_var = real(-i(vvp))
let g_det = real(-i(vdp))
let g_buf = real(-i(vup))
let g_rest = real(y_rest)

* resonance
meas ac f0 when b_all=0 cross=1
meas ac gp find g_pair at=$&f0
meas ac gr find g_rest at=$&f0
meas ac gi find g_ind at=$&f0
meas ac gb find g_bank at=$&f0
meas ac gv find g_var at=$&f0
meas ac gd find g_det at=$&f0
meas ac gu find g_buf at=$&f0
if gr <= 0
  echo "error: the tank's loss is not positive"
  quit 1
end
let f0_mhz = f0/1e6
let g_pair_ms = gp*1e3
let g_loss_ms = gr*1e3
let g_ind_ms = gi*1e3
let g_bank_ms = gb*1e3
let g_var_ms = gv*1e3
let g_det_ms = gd*1e3
let g_buf_ms = gu*1e3
let loop_gain = -gp/gr
print f0_mhz loop_gain g_pair_ms g_loss_ms
print g_ind_ms g_bank_ms g_var_ms g_det_ms g_buf_ms
print op1.vhead
.endc
