* mm_groups_cells_garbled.spice : mm_groups_cells.spice with the buffer's .ends cut out
.subckt qvco_core VDD VSS IREF EN B0 B1 B2 VTUNE IP IN QP QN IDET
XM1 VTUNE IP VTUNE VTUNE sg13_hv_pmos w=42u l=0.45u ng=7 rfmode=1
XM2 VTUNE IP VTUNE VTUNE sg13_lv_pmos w=15u l=0.2u ng=2 rfmode=1
XM3 IP IN head_i xci_wp sg13_lv_pmos w=16u l=0.2u ng=8 rfmode=1
XM4 xbi_a0 B0 xbi_k0 VSS sg13_lv_nmos w=12u l=0.13u ng=6
XM5 head_i xhs_cb xhs_si VDD sg13_lv_pmos w=480u l=0.2u ng=40
XM6 VDD xhs_go xhs_si VDD sg13_lv_pmos
+ w=320u l=0.2u ng=40
X7 IP VSS cap_cmim l=10.88u w=17u
X8 xhs_go VDD cap_cmim l=16u w=16u
X9 xci_wp net_1 VSS rppd l=4.2u w=2u
X10 xhs_go net_2 VSS rsil l=18u w=0.5u mm_ok=1
C11 IP VSS 1f
.ends qvco_core
.subckt buffer VDD VSS IN OUT
XMN1 OUT IN VSS VSS sg13_lv_nmos w=8u l=0.26u ng=4 m=1
XCO OUT VSS cparasitic C=5f
.subckt sg13g2_buf_1 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
.ends sg13g2_buf_1
xdut vdd 0 iref ip in qvco_core
xmx_ip 0 oip 0 0 sg13_lv_nmos w=6u l=0.13u ng=3 m=1
xmr0 nref nref 0 0 sg13_lv_nmos w=16u l=4u ng=2 m=1
.end
