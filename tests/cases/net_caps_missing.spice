* qvco_core, extracted by Magic (typed: no capacitance on QN, must fail)
.subckt qvco_core VDD VSS IREF EN B0 B1 B2 VTUNE IP IN QP QN IDET
X0 head_i IP IN xci_wn sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.2u
X1 IP xcq_xn cap_cmim l=7.5u w=30u
Cw0 IP VSS 10f
Cw1 IP QP 2e-15
Cw2 IN 0 1.2e-14
Cw3 QP VSS 10.95f
Cw6 IP head_i 1f
Cw7 IN
+ head_i 1e-15
Cw8 xci_xp VSS 3f
Cw9 xci_xn VSS 3.2f
Cw10 xcq_xp VSS 3.1f
Cw11 xcq_xn VSS 3f
Cw12 head_q VSS 21f
Cw13 head_i VSS 20f
Cw14 VSS 0 5f
Rfloat0 net_a 0 1e15
.ends qvco_core
