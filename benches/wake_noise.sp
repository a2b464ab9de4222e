wake_noise: equivalent noise current across a tank of the running, not yet oscillating macro (sizes wake's trrandom)
* A design bench, judged by no row: it gives the size of the trrandom sources in benches/wake.sp.
* ngspice's devices are silent in transient, so the start-up from noise needs an equivalent source.
* Method: the operating point with EN_CORE high and EN_BUF low (the state from en_core until the
* release) is the cores' balanced equilibrium; .noise there, with the output across tank I and the
* input a test current across the same tank, gives the input-referred density i_n (A/sqrt(Hz)): the
* current across the tank that stands for every device's and resistor's noise, whatever the loop gain.
* A held Gaussian of standard deviation sigma and hold time ts has the one-sided density
* 2 sigma^2 ts sinc^2(f ts), so sigma = i_n / sqrt(2 ts); ts = 20 ps (sinc^2 = 0.99 at 2.44 GHz).
* Prints tank_noise_pa_rthz (i_n at 2.45 GHz) and trrandom_sigma_ua. The runs that sized wake.sp
* (signoff sim, schematic, the whole macro): typical 11.0 pA/sqrt(Hz) at 2.45 GHz, flat within 6% over
* 2.0 to 2.9 GHz, so sigma = 1.74 uA; slow 10.0 (1.59 uA); fast 12.1 (1.92 uA). wake.sp uses the
* typical size at every corner.

.include ../spice/qvco_core.spice
.include ../spice/berthquad.spice
* KLU breaks .noise: the Sparse solver.
.option sparse

vdd_src vdd 0 {vdd}
vddl_src vddl 0 {vdd}
vref_src vddr 0 {vdd}
* The bench's reference, as in benches/wake.sp.
iref_src vddr nref 50u
xmr0 nref nref 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xmr1 iref nref 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
vtune_src vts 0 0.6
rlf vts vtune 10k
clf vtune 0 10p
xl_b2 b2 vddl 0 sg13g2_tiehi
xl_b1 b1 vddl 0 sg13g2_tielo
xl_b0 b0 vddl 0 sg13g2_tielo
* EN_CORE high, EN_BUF low, each from a tie cell: the state during start-up.
xl_en_core en_core vddl 0 sg13g2_tiehi
xl_en_buf en_buf vddl 0 sg13g2_tielo
xl_amp amp_ok_l amp_ok vddl 0 sg13g2_buf_1
xdut vdd 0 iref en_core en_buf b0 b1 b2 vtune oip oin oqp oqn amp_ok berthquad
xmx_ip 0 oip 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xmx_in 0 oin 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xmx_qp 0 oqp 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xmx_qn 0 oqn 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xcw_ip oip 0 cparasitic C=10f
xcw_in oin 0 cparasitic C=10f
xcw_qp oqp 0 cparasitic C=10f
xcw_qn oqn 0 cparasitic C=10f
* The test current across tank I: the input of the noise analysis. It is 0 at DC.
itest xdut.in xdut.ip dc 0 ac 1

.control
noise v(xdut.ip, xdut.in) itest lin 21 2.0g 2.9g
setplot noise1
* point 10 of 21 is 2.45 GHz
let tank_noise_pa_rthz = inoise_spectrum[10] * 1e12
let trrandom_sigma_ua = inoise_spectrum[10] / sqrt(2 * 20e-12) * 1e6
print tank_noise_pa_rthz
print trrandom_sigma_ua
.endc
.end
