idle: berthquad disabled, supply current from a transient, the bench's reference powered
* ---------------------------------------------------------------------------------------------------
* idle.sp : disabled supply current
* ---------------------------------------------------------------------------------------------------
.param en_core=0 en_buf=0 code=4 vtune=0.6
.include macro_fixture.spice
.include held_pins.spice

.control
save i(vdd_src) v(iref) v(amp_ok) v(oip)
* A failed operating point silently turns into a transient one: the current comes from a transient.
tran 0.5n 400n 0 0.5n
meas tran i_off_avg avg i(vdd_src) from=200n to=400n
let i_off_ua = -i_off_avg*1e6
print i_off_ua
meas tran v_iref_max max v(iref) from=200n to=400n
meas tran v_amp_ok_max max v(amp_ok) from=200n to=400n
.endc
