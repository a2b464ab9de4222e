head_src: head current against the supply, bench sink against an ideal 50 uA (design bench)
* ---------------------------------------------------------------------------------------------------
* head_src.sp : head current and IREF over 1.08 to 1.32 V
* ---------------------------------------------------------------------------------------------------
* Two head sources (schematic leaf) on one supply, outputs held at vhead (the cores' head node: 0.58 V
* at typ, 0.73 V in the macro at slow), one fed by the benches' NMOS mirror sink
* (benches/macro_fixture.spice), one by an ideal 50 uA. The ideal copy's rise is the output's own
* share; the difference is the reference's. This bench sweeps the supply itself and ignores {vdd}.

* head node
.param vhead=0.58

* supply
vdd_src vdd 0 1.2

* enable through a kit buffer from the same supply
xenb en vdd vdd 0 sg13g2_buf_1

* bench sink, as benches/macro_fixture.spice
iref_src vdd  nref 50u
xmr0     nref nref 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1
xmr1     sk   nref 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1
vsk      irs  sk   0
xhs      vdd 0 irs en hsi hsq hsd headsrc
vhsi     hsi 0 {vhead}
vhsq     hsq 0 {vhead}
vhsd     hsd 0 0.3

* ideal sink
iid      iri  0 50u
xhi      vdd 0 iri en hii hiq hid headsrc
vhii     hii 0 {vhead}
vhiq     hiq 0 {vhead}
vhid     hid 0 0.3

.control
dc vdd_src 1.08 1.32 0.02
let sink_head_i_ma  = i(vhsi)*1e3
let sink_head_q_ma  = i(vhsq)*1e3
let sink_iref_ua    = i(vsk)*1e6
let ideal_head_i_ma = i(vhii)*1e3
let ideal_head_q_ma = i(vhiq)*1e3

* figures at both ends
meas dc sink_pin_108_v        find v(irs)           at=1.08
meas dc sink_pin_132_v        find v(irs)           at=1.32
meas dc ideal_pin_108_v       find v(iri)           at=1.08
meas dc ideal_pin_132_v       find v(iri)           at=1.32
meas dc sink_iref_108_ua      find sink_iref_ua     at=1.08
meas dc sink_iref_132_ua      find sink_iref_ua     at=1.32
meas dc sink_head_i_108_ma    find sink_head_i_ma   at=1.08
meas dc sink_head_i_132_ma    find sink_head_i_ma   at=1.32
meas dc sink_head_q_108_ma    find sink_head_q_ma   at=1.08
meas dc sink_head_q_132_ma    find sink_head_q_ma   at=1.32
meas dc ideal_head_i_108_ma   find ideal_head_i_ma  at=1.08
meas dc ideal_head_i_132_ma   find ideal_head_i_ma  at=1.32
meas dc ideal_head_q_108_ma   find ideal_head_q_ma  at=1.08
meas dc ideal_head_q_132_ma   find ideal_head_q_ma  at=1.32

* rises and their split
let sink_iref_rise_pct    = 100*(sink_iref_132_ua/sink_iref_108_ua - 1)
let sink_head_i_rise_pct  = 100*(sink_head_i_132_ma/sink_head_i_108_ma - 1)
let sink_head_q_rise_pct  = 100*(sink_head_q_132_ma/sink_head_q_108_ma - 1)
let ideal_head_i_rise_pct = 100*(ideal_head_i_132_ma/ideal_head_i_108_ma - 1)
let ideal_head_q_rise_pct = 100*(ideal_head_q_132_ma/ideal_head_q_108_ma - 1)
let reference_share_pct   = sink_head_i_rise_pct - ideal_head_i_rise_pct
let output_share_pct      = ideal_head_i_rise_pct
print sink_pin_108_v sink_pin_132_v ideal_pin_108_v ideal_pin_132_v
print sink_iref_108_ua sink_iref_132_ua sink_iref_rise_pct
print sink_head_i_108_ma sink_head_i_132_ma sink_head_i_rise_pct
print sink_head_q_108_ma sink_head_q_132_ma sink_head_q_rise_pct
print ideal_head_i_108_ma ideal_head_i_132_ma ideal_head_i_rise_pct
print ideal_head_q_108_ma ideal_head_q_132_ma ideal_head_q_rise_pct
print reference_share_pct output_share_pct
.endc
.end
