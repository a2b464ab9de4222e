* macro_fixture: the surroundings of berthquad shared by the quad, band, push and idle decks.
* .included by every deck of the whole macro (quad, band, push, idle, wake), which set .param vtune where
* no row does; the pins EN_CORE, EN_BUF, B0..B2 are driven by benches/held_pins.spice or by the sequencer.
* The macro's own supply is VDD (source vdd_src, its current is the macro's); the logic cells that drive
* the pins and the bench's reference have supplies of their own (vddl_src, vref_src), so that the
* macro's current is measured alone.
* The upper levels, hand-written SPICE; signoff adds the leaf cells and the inductor model.
.include ../spice/qvco_core.spice
.include ../spice/berthquad.spice
vdd_src vdd 0 {vdd}
vddl_src vddl 0 {vdd}
vref_src vddr 0 {vdd}
* The bench's reference: 50 uA into a diode-connected NMOS, mirrored 1:1 by an NMOS whose drain is the
* IREF pin, so its compliance ends at VSS (DR-6). The 50 uA source stands for the node's bias generator.
iref_src vddr nref 50u
* L 4u: the sink's own output resistance keeps the IREF pin's voltage out of the pushing figure.
xmr0 nref nref 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1
xmr1 iref nref 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1
* VTUNE from a loop filter: 10 kOhm and 10 pF (a 1.6 MHz pole), from the loop's charge pump level.
vtune_src vts 0 {vtune}
rlf vts vtune 10k
clf vtune 0 10p
* The macro
xdut vdd 0 iref en_core en_buf b0 b1 b2 vtune oip oin oqp oqn amp_ok berthquad
* Mixer loads: one NMOS switch gate on each output (W 6u L 0.13u, drain, source and bulk at 0 V),
* with 10 fF of wire.
xmx_ip 0 oip 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xmx_in 0 oin 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xmx_qp 0 oqp 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xmx_qn 0 oqn 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xcw_ip oip 0 cparasitic C=10f
xcw_in oin 0 cparasitic C=10f
xcw_qp oqp 0 cparasitic C=10f
xcw_qn oqn 0 cparasitic C=10f
