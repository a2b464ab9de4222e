* ---------------------------------------------------------------------------------------------------
* macro_fixture.spice : supplies, reference, tune filter and loads of berthquad
* ---------------------------------------------------------------------------------------------------
.include ../spice/qvco_core.spice
.include ../spice/berthquad.spice

* solver pivots
* KLU accepts a pivot down to pivrel times its column's largest entry (1e-3 by default), with no
* absolute floor. At slow the macro has rows held by leakage alone (head nodes, wells and coupling
* nets in sleep, the kick node, the NQS rows of the rfmode=1 devices): at 1e-3 direct Newton, gmin
* and source stepping failed and the operating point fell to ngspice's transient fallback; at 3e-3
* it landed by gmin stepping. A tenth, for margin, lands every slow, typical and fast operating
* point by gmin stepping, at Sparse's solution (doc/design-notes.md, "KLU and the slow operating
* point").
.option pivrel=0.1

* supplies
* The macro's own supply is vdd_src; the pin logic (vddl) and the reference (vddr) have their own,
* so that i(vdd_src) is the macro's current alone.
vdd_src  vdd  0 {vdd}
vddl_src vddl 0 {vdd}
vref_src vddr 0 {vdd}

* reference sink, 50 uA
* A 1:1 NMOS mirror whose compliance ends at VSS (DR-6); L 4u keeps the IREF pin's voltage out of
* the pushing figure.
iref_src vddr nref 50u
xmr0 nref nref 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1
xmr1 iref nref 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1

* tune from a loop filter, 10 kOhm and 10 pF
vtune_src vts   0 {vtune}
rlf       vts   vtune 10k
clf       vtune 0     10p

* macro
xdut vdd 0 iref en_core en_buf b0 b1 b2 vtune oip oin oqp oqn amp_ok berthquad

* mixer loads, one switch gate and 10 fF of wire each
xmx_ip 0 oip 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xmx_in 0 oin 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xmx_qp 0 oqp 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xmx_qn 0 oqn 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xcw_ip oip 0 cparasitic C=10f
xcw_in oin 0 cparasitic C=10f
xcw_qp oqp 0 cparasitic C=10f
xcw_qn oqn 0 cparasitic C=10f
