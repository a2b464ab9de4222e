* ---------------------------------------------------------------------------------------------------
* blocks.spice : the core, band drivers, buffers and detector, tank pins metered
* ---------------------------------------------------------------------------------------------------
* The deck that includes this sets .param en_core, en_buf, code and vtune, and drives tip, tin, tqp, tqn.
.include @PINS@

* solver pivots, as benches/macro_fixture.spice (the slow operating point lands by gmin stepping)
.option pivrel=0.1

* supplies, reference sink and tune, as the macro's fixture
vdd_src  vdd  0 {vdd}
vddl_src vddl 0 {vdd}
vref_src vddr 0 {vdd}
iref_src vddr nref 50u
xmr0 nref nref 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1
xmr1 iref nref 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1
vtune_src vtune 0 {vtune}

* blocks, each tank pin through its own ammeter
xbd vdd 0 en_core bp b0 b1 b2 g0 g1 g2 bankdrv
xqvco vdd 0 iref en_core g0 g1 g2 vtune cip cin cqp cqn idet qvco_core
xbip vdd 0 bip en_core en_buf oip fbip fbip bn bp buffer
xbin vdd 0 bin en_core en_buf oin fbin fbin bn bp buffer
xbqp vdd 0 bqp en_core en_buf oqp fbqp fbqp bn bp buffer
xbqn vdd 0 bqn en_core en_buf oqn fbqn fbqn bn bp buffer
xdet vdd 0 dip din dqp dqn idet en_core amp_ok detector
vac_ip tip cip 0
vac_in tin cin 0
vac_qp tqp cqp 0
vac_qn tqn cqn 0
vab_ip tip bip 0
vab_in tin bin 0
vab_qp tqp bqp 0
vab_qn tqn bqn 0
vad_ip tip dip 0
vad_in tin din 0
vad_qp tqp dqp 0
vad_qn tqn dqn 0

* mixer loads, one switch gate and 10 fF of wire each
xmx_ip 0 oip 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xmx_in 0 oin 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xmx_qp 0 oqp 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xmx_qn 0 oqn 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xcw_ip oip 0 cparasitic C=10f
xcw_in oin 0 cparasitic C=10f
xcw_qp oqp 0 cparasitic C=10f
xcw_qn oqn 0 cparasitic C=10f
