idle: berthquad disabled, supply current from a transient, the bench's reference connected and powered
* Row idle_current at the fast corner (ff, 1.32 V, 85 C). EN_CORE and EN_BUF are held low through kit
* standard cells; the reference mirror sinks from IREF as in every other bench (DR-6). The current is
* taken from a 400 ns transient, not from an operating point (a failed operating point silently turns
* into a transient one), averaged over its last 200 ns.
.param en_core=0 en_buf=0 code=4 vtune=0.6
.include macro_fixture.spice
.include held_pins.spice
.control
save i(vdd_src) v(iref) v(amp_ok) v(oip)
tran 0.5n 400n 0 0.5n
meas tran i_off_avg avg i(vdd_src) from=200n to=400n
let i_off_ua = -i_off_avg*1e6
print i_off_ua
meas tran v_iref_max max v(iref) from=200n to=400n
meas tran v_amp_ok_max max v(amp_ok) from=200n to=400n
.endc
