* ---------------------------------------------------------------------------------------------------
* held_pins.spice : enables and band code through kit logic cells
* ---------------------------------------------------------------------------------------------------
* The deck sets .param en_core, en_buf (1 or 0) and code (0 to 7).

* levels
ven_core en_core_s 0 {vdd*en_core}
ven_buf  en_buf_s  0 {vdd*en_buf}
vb0      b0_s      0 {vdd*(code-2*floor(code/2))}
vb1      b1_s      0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2      b2_s      0 {vdd*floor(code/4)}

* source impedance
rs_en_core en_core_s en_core_a 1k
rs_en_buf  en_buf_s  en_buf_a  1k
rs_b0      b0_s      b0_a      1k
rs_b1      b1_s      b1_a      1k
rs_b2      b2_s      b2_a      1k

* drivers
xl_en_core en_core en_core_a vddl 0 sg13g2_buf_1
xl_en_buf  en_buf  en_buf_a  vddl 0 sg13g2_buf_1
xl_b0      b0      b0_a      vddl 0 sg13g2_buf_1
xl_b1      b1      b1_a      vddl 0 sg13g2_buf_1
xl_b2      b2      b2_a      vddl 0 sg13g2_buf_1

* AMP_OK load, as the synchroniser's input
xl_amp amp_ok_l amp_ok vddl 0 sg13g2_buf_1
