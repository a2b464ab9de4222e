wake: berthquad woken by wake_seq in the run, from noise, WAKE at the worst clock phase
* ---------------------------------------------------------------------------------------------------
* wake.sp : wake-up of the whole macro with its sequencer
* ---------------------------------------------------------------------------------------------------
.param vtune=0.6
.include macro_fixture.spice

* band code 4 from tie cells
xl_b2 b2 vddl 0 sg13g2_tiehi
xl_b1 b1 vddl 0 sg13g2_tielo
xl_b0 b0 vddl 0 sg13g2_tielo

* clock, 32 MHz
vclk clk_s 0 pulse(0 {vdd} 2n 100p 100p 15.525n 31.25n)
rs_clk clk_s clk_a 1k
xl_clk clk clk_a vddl 0 sg13g2_buf_1
* node reset
vrst rst_s 0 pwl(0 0 5n 0 5.1n {vdd})
rs_rst rst_s rst_a 1k
xl_rst rst_n rst_a vddl 0 sg13g2_buf_1
* WAKE from the node's flip-flop
* The request (20 ns) is taken at the 33.25 ns edge, so WAKE rises just after an edge and the
* sequencer sees it a whole clock later: the worst phase (budget line "en_core 31").
vwreq wreq_s 0 pwl(0 0 20n 0 20.1n {vdd})
rs_wreq wreq_s wreq_a 1k
xl_wff wake clk wreq_a rst_n vddl 0 sg13g2_dfrbpq_1
* AMP_OK into the logic
xl_amp amp_ok_l amp_ok vddl 0 sg13g2_buf_1

* wake_seq in Icarus
* Bridge delays are set (XSPICE's default is 1 ns); every edge that reaches the macro comes from a
* standard cell at transistor level.
ain [clk rst_n wake amp_ok_l] [clk_d rst_d wake_d amp_d] bridge_in
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
aseq [clk_d rst_d wake_d amp_d] [en_core_d en_buf_d ready_d timeout_d] wake_seq_model
.model wake_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/wake_seq.vvp"] delay=10p
aout [en_core_d en_buf_d ready_d timeout_d] [en_core_a en_buf_a ready_a timeout_a] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
xl_en_core en_core en_core_a vddl 0 sg13g2_buf_1
xl_en_buf en_buf en_buf_a vddl 0 sg13g2_buf_1
xl_ready ready ready_a vddl 0 sg13g2_buf_1
xl_timeout timeout timeout_a vddl 0 sg13g2_buf_1
* READY and TIMEOUT wire
xcw_ready ready 0 cparasitic C=5f
xcw_timeout timeout 0 cparasitic C=5f

* start-up noise
* Devices are silent in transient, so each tank gets the running core's equivalent noise current as a
* seeded held Gaussian (trrandom repeats; trnoise can't be seeded). A hold of ts has the one-sided
* density 2 sigma^2 ts sinc^2(f ts), so sigma = i_n / sqrt(2 ts sinc^2) with i_n from
* benches/wake_noise.sp at typical. ts is 100 ps, not 20: every new value is a breakpoint, and the
* longer hold ran the bench 36% faster with the same figures (doc/design-notes.md).
in_i xdut.in xdut.ip trrandom(2 100p 0 0.922u 0)
in_q xdut.qn xdut.qp trrandom(2 100p 0 0.922u 0)

.control
save v(vdd) v(clk) v(wake) v(amp_ok) v(en_core) v(en_buf) v(ready) v(timeout) i(vdd_src)
+ v(oip) v(oin) v(oqp) v(oqn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
* A round maximum step that divides the sources' breakpoints left ngspice a 2.5e-24 s step ('timestep
* too small' at the kit's flip-flop): 7.99 ps. The run ends 187 ns after WAKE, its last 50 ns the final
* window: every figure within 0.002 of the 260 ns run, f_mhz within 0.8 MHz (doc/design-notes.md).
tran 2p 220n 0 7.99p
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vdd) v(clk) v(wake) v(amp_ok) v(en_core) v(en_buf) v(ready) v(timeout) i(vdd_src)
+ v(oip) v(oin) v(oqp) v(oqn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
.endc
.end
