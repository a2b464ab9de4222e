wake: berthquad woken by wake_seq running in the deck (d_cosim, Icarus), from noise, WAKE at the worst clock phase
* Rows wake_time (t_wake_ns), function (swing_ratio), function_typ (f_mhz); for review t_head90_ns,
* t_flag_ns, amp_at_flag. Figures by benches/measure.py wake from wake.txt, written into the run folder.
* Transistor level (schematic leaves, estimated wire loads); the sequencer is the RTL in Icarus.
* Needs build/wake_seq.vvp: iverilog -g2012 -o build/wake_seq.vvp rtl/wake_seq.sv
*
* Time line (typical): reset released at 5 ns; the node's flip-flop takes the wake request at the
* clock edge of 33.25 ns, so WAKE rises about 0.1 ns after that edge and the sequencer sees it only
* at the next edge, 31.25 ns later (the worst phase, budget line "en_core 31"). The run ends at 330 ns,
* about 300 ns after WAKE: the last 50 ns (frequency, final amplitude, swing) start some 250 ns after
* WAKE. A start slower than that finds no settled window, and the measurement fails rather than passes.
* swing_ratio is the differential buffer output's peak-to-peak over 2 VDD (the smaller of I and Q).
* t_head90_ns is read from the macro's supply current before EN_BUF rises (benches/measure.py says how).

.param vtune=0.6
* Supplies, the bench's reference on IREF, VTUNE from its loop filter, the macro (xdut) and the mixer
* loads on its outputs: benches/macro_fixture.spice, shared with the other decks of the whole macro.
.include macro_fixture.spice

* Band code 4 (B2 high, B1 and B0 low) from the kit's tie cells.
xl_b2 b2 vddl 0 sg13g2_tiehi
xl_b1 b1 vddl 0 sg13g2_tielo
xl_b0 b0 vddl 0 sg13g2_tielo

* Clock: 32 MHz (31.25 ns), 100 ps edges, through 1 kOhm into a buffer cell; first edge at 2 ns.
vclk clk_s 0 pulse(0 {vdd} 2n 100p 100p 15.525n 31.25n)
rs_clk clk_s clk_a 1k
xl_clk clk clk_a vddl 0 sg13g2_buf_1
* Reset of the node's logic: low until 5 ns.
vrst rst_s 0 pwl(0 0 5n 0 5.1n {vdd})
rs_rst rst_s rst_a 1k
xl_rst rst_n rst_a vddl 0 sg13g2_buf_1
* WAKE from the node's own flip-flop on the same clock: the request (20 ns, mid-cycle) is taken at the
* 33.25 ns edge and WAKE rises one clock-to-Q after it.
vwreq wreq_s 0 pwl(0 0 20n 0 20.1n {vdd})
rs_wreq wreq_s wreq_a 1k
xl_wff wake clk wreq_a rst_n vddl 0 sg13g2_dfrbpq_1
* The detector's flag AMP_OK into one buffer cell, then into the sequencer's synchroniser.
xl_amp amp_ok_l amp_ok vddl 0 sg13g2_buf_1

* wake_seq (rtl/wake_seq.sv) in Icarus: one input vector (clk, rst_n, wake, amp_ok) and one output
* vector (en_core, en_buf, ready, timeout), in the module's port order. Bridge delays are set here
* (XSPICE's default is 1 ns): 10 ps into the logic, 10 ps through it, 100 ps edges out of it; every
* edge that reaches the macro comes from a standard cell at transistor level.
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
* READY and TIMEOUT go to the node's logic: 5 fF of wire each.
xcw_ready ready 0 cparasitic C=5f
xcw_timeout timeout 0 cparasitic C=5f

* Start from noise. ngspice's devices are silent in transient, so each tank gets the equivalent noise
* current of the running core as a seeded Gaussian current across it (trrandom repeats; trnoise can't be
* seeded). Size: benches/wake_noise.sp, a .noise analysis at the running core's balanced operating
* point, input-referred to a current across tank I: i_n = 11.8 pA/sqrt(Hz) at 2.45 GHz (signoff sim,
* schematic, the whole macro with its buffers off). Before the buffer's first inverter was widened it
* was 11.0 at typ, flat within 6% over 2.0 to 2.9 GHz, 10.0 at slow and 12.1 at fast; those corners
* were not run again. A held Gaussian of standard deviation sigma and hold time ts has the one-sided density
* 2 sigma^2 ts sinc^2(f ts), so sigma = i_n / sqrt(2 ts) = 11.8p / sqrt(2 * 20p) = 1.87 uA with
* ts = 20 ps (sinc^2 = 0.99 at 2.44 GHz). The typical size serves every corner: 10% more or less noise
* moves a start-up by ln(1.1) growth time constants, under 1 ns. The two sources draw
* independent sequences; the phase sequence is left to the coupling (DR-1).
in_i xdut.in xdut.ip trrandom(2 20p 0 1.87u 0)
in_q xdut.qn xdut.qp trrandom(2 20p 0 1.87u 0)

.control
save v(vdd) v(clk) v(wake) v(amp_ok) v(en_core) v(en_buf) v(ready) v(timeout) i(vdd_src)
+ v(oip) v(oin) v(oqp) v(oqn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
* Max step 3.99 ps (about 100 points a period; the rows want 90% amplitude and 5 deg of phase), not a
* round 4 ps: with a step that divides the sources' breakpoints (the wake request at 20 ns, the
* flip-flop's edge) ngspice was left a 2.5e-24 s step and stopped with 'timestep too small' at the
* kit's flip-flop.
tran 2p 330n 0 3.99p
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vdd) v(clk) v(wake) v(amp_ok) v(en_core) v(en_buf) v(ready) v(timeout) i(vdd_src)
+ v(oip) v(oin) v(oqp) v(oqn) v(xdut.ip) v(xdut.in) v(xdut.qp) v(xdut.qn)
.endc
.end
