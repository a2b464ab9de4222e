head_loop: IREF pin regulation loop, closed-loop step and response at its amplifier output (design bench)
* ---------------------------------------------------------------------------------------------------
* head_loop.sp : IREF pin loop, judged closed
* ---------------------------------------------------------------------------------------------------
* The loop (M19 senses the pin, M9 feeds it) closes inside the cell at IREF and cannot be broken at
* a port, so it is judged closed: a current into the pin moves the amplifier's output VG by
* T/(1 + T)/gm9, and the peaking of |v(VG)/i| over its low-frequency value is that of T/(1 + T). A
* two-pole loop peaks 0.3 dB at 60 deg of phase margin and 2.3 dB at 45 deg. The step run shows the
* same loop settling in the time domain. Outputs held at 0.58 V, supply {vdd}.

* supply
vdd_src vdd 0 {vdd}

* enable through a kit buffer from the same supply
xenb en vdd vdd 0 sg13g2_buf_1

* bench sink, as benches/macro_fixture.spice, with a 1 uA step and an ac probe
iref_src vdd  nref 50u
xmr0     nref nref 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1
xmr1     iref nref 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1
istep    iref 0    pulse(0 1u 100n 1n 1n 1 2) ac 1
xcw_pin  iref 0    cparasitic C=50f

* head source
xhs  vdd 0 iref en hsi hsq hsd headsrc
vhsi hsi 0 0.58
vhsq hsq 0 0.58
vhsd hsd 0 0.3

.control
* step of the sink current
tran 0.05n 300n 0 0.05n
meas tran vg_before avg v(xhs.vg) from=80n  to=100n
meas tran vg_after  avg v(xhs.vg) from=260n to=300n
meas tran vg_max    max v(xhs.vg) from=100n to=300n
meas tran t_settle  when v(xhs.vg)=vg_after cross=1
let vg_step_mv = 1e3*(vg_after - vg_before)
let vg_overshoot_pct = 100*(vg_max - vg_after)/(vg_after - vg_before)
print vg_step_mv vg_overshoot_pct

* closed-loop response at the amplifier output
op
ac dec 40 1e3 10e9
let hvg = abs(v(xhs.vg))
meas ac h_low  find hvg at=1e3
meas ac h_peak max hvg
let peaking_db = 20*log10(h_peak/h_low)
let h_half = h_low/sqrt(2)
meas ac f_3db_hz when hvg=h_half fall=1
print h_low h_peak peaking_db f_3db_hz
.endc
.end
