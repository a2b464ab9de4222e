iref_pin: IREF pin voltage and head current against the supply (design bench)
* ---------------------------------------------------------------------------------------------------
* iref_pin.sp : IREF pin compliance over 1.08 to 1.32 V
* ---------------------------------------------------------------------------------------------------
* The head source alone (schematic leaf), its outputs held at 0.58 V (the cores' head node), IREF from
* the benches' 50 uA NMOS mirror. This bench sweeps the supply itself and ignores {vdd}.

* supplies
vdd_src vdd  0 1.2
vref    vddr 0 1.2

* reference sink, as benches/macro_fixture.spice
iref_src vddr nref 50u
xmr0 nref nref 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1
xmr1 iref nref 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1

* enable through a kit buffer from the same supply
xenb en vdd vdd 0 sg13g2_buf_1

* head source, outputs held
xhs vdd 0 iref en headi headq idet headsrc
vhi headi 0 0.58
vhq headq 0 0.58
vdt idet 0 0.3

.control
dc vdd_src 1.08 1.32 0.24
let i_head = i(vhi)*1e3
meas dc iref_pin_108_v find v(iref) at=1.08
meas dc iref_pin_132_v find v(iref) at=1.32
meas dc head_i_108_ma find i_head at=1.08
meas dc head_i_132_ma find i_head at=1.32
let head_rise_pct = 100*(head_i_132_ma/head_i_108_ma - 1)
let iref_pin_range_v = iref_pin_132_v - iref_pin_108_v
print head_rise_pct iref_pin_range_v
.endc
