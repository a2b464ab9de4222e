core: qvco_core alone with its two ind_q10 and stand-in tank loads; start and steady I tank swing
* ---------------------------------------------------------------------------------------------------
* core.sp : the drawn core alone, start and steady swing
* ---------------------------------------------------------------------------------------------------
* row core_oscillates (vi_pp) of signoff/qvco_core.toml; vq_pp, i_dd_ma (12 to 16 ns), vi_8ns and f_mhz for review
* band code 4, Vtune 0.6 V, EN high from the operating point (the head source start-up is the wake row's)
.param vtune=0.6
vdd_src  vdd  0 {vdd}
vref_src vddr 0 {vdd}
* reference: 50 uA mirrored 1:1 into IREF by an NMOS sink (as benches/macro_fixture.spice)
iref_src vddr nref 50u
xmr0 nref nref 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1
xmr1 iref nref 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1
* VTUNE from its loop filter (10 kOhm, 10 pF)
vtune_src vts 0 {vtune}
rlf vts vtune 10k
clf vtune 0 10p
* enable and band code 4 through 1 kOhm
ven en_s 0 {vdd}
rs_en en_s en 1k
vb2 b2_s 0 {vdd}
vb1 b1_s 0 0
vb0 b0_s 0 0
rs_b2 b2_s b2 1k
rs_b1 b1_s b1 1k
rs_b0 b0_s b0 1k
* the core and its inductors, centre taps at VSS
xdut vdd 0 iref en b0 b1 b2 vtune ip in qp qn idet qvco_core
xli ip in 0 ind_q10
xlq qp qn 0 ind_q10
* stand-in loads a tank node: buffer input and detector rectifier, about 16 fF (9 um2 at 1.5 fF/um2, 12 um at 0.19 fF/um)
xcl_ip ip 0 cap_cmim w=3u l=3u m=1
xcl_in in 0 cap_cmim w=3u l=3u m=1
xcl_qp qp 0 cap_cmim w=3u l=3u m=1
xcl_qn qn 0 cap_cmim w=3u l=3u m=1
* detector bias load: a diode-connected NMOS on IDET
xmdet idet idet 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
* start: decaying 2.44 GHz bursts (1 ns decay) into both tanks, Q 90 deg ahead (as benches/quad.sp)
iki in ip sin(0 3m 2.44g 0 1e9 0)
ikq qn qp sin(0 3m 2.44g 0 1e9 90)
.control
save v(ip) v(in) v(qp) v(qn) i(vdd_src)
tran 3p 16n 0 3p
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
* envelope for review: I tank peak over 8 to 10 ns (vi_8ns), against the last 4 ns
* (with the head biased from the operating point the swing settles within about 10 ns)
meas tran vi_8ns max vi from=8n to=10n
meas tran vi_max max vi from=12n to=16n
meas tran vi_min min vi from=12n to=16n
meas tran vq_max max vq from=12n to=16n
meas tran vq_min min vq from=12n to=16n
let vi_pp = vi_max - vi_min
let vq_pp = vq_max - vq_min
print vi_pp vq_pp
meas tran i_dd_avg avg i(vdd_src) from=12n to=16n
let i_dd_ma = -i_dd_avg*1e3
print i_dd_ma
* frequency from eight periods of the I tank after 12 ns
meas tran t_a when vi=0 rise=1 td=12n
meas tran t_b when vi=0 rise=9 td=12n
let f_mhz = 8 / (t_b - t_a) / 1e6
print f_mhz
.endc
.end
