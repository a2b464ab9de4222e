* macro_fixture: the surroundings of berthquad shared by the quad, band, push and idle decks.
* .included by those decks after they set .param en_core, en_buf and code (and vtune where no row does).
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
xmr0 nref nref 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
xmr1 iref nref 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1
* VTUNE from a loop filter: 10 kOhm and 10 pF (a 1.6 MHz pole), from the loop's charge pump level.
vtune_src vts 0 {vtune}
rlf vts vtune 10k
clf vtune 0 10p
* Enables and band code: held by sources through kit standard cells at transistor level, each source
* through 1 kOhm, so every level reaching the macro is a real gate's.
ven_core en_core_s 0 {vdd*en_core}
ven_buf en_buf_s 0 {vdd*en_buf}
vb0 b0_s 0 {vdd*(code-2*floor(code/2))}
vb1 b1_s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2_s 0 {vdd*floor(code/4)}
rs_en_core en_core_s en_core_a 1k
rs_en_buf en_buf_s en_buf_a 1k
rs_b0 b0_s b0_a 1k
rs_b1 b1_s b1_a 1k
rs_b2 b2_s b2_a 1k
xl_en_core en_core en_core_a vddl 0 sg13g2_buf_1
xl_en_buf en_buf en_buf_a vddl 0 sg13g2_buf_1
xl_b0 b0 b0_a vddl 0 sg13g2_buf_1
xl_b1 b1 b1_a vddl 0 sg13g2_buf_1
xl_b2 b2 b2_a vddl 0 sg13g2_buf_1
* AMP_OK into one standard-cell input, as the sequencer's synchroniser would load it.
xl_amp amp_ok_l amp_ok vddl 0 sg13g2_buf_1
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
