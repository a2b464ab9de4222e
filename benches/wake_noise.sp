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
* typical size at every corner. After the buffer's first inverter was widened, typical gave
* 11.8 pA/sqrt(Hz), sigma 1.87 uA, the size now in wake.sp.

.param en_core=1 en_buf=0 code=4 vtune=0.6
* The whole macro in the state from en_core until the release: EN_CORE high, EN_BUF low, code 4.
.include macro_fixture.spice
.include held_pins.spice
* KLU breaks .noise: the Sparse solver.
.option sparse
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
