drive: extracted core, buffers and detector driven at the tank nodes by the steady-state swing
* ---------------------------------------------------------------------------------------------------
* drive.sp : tank-node admittance of the blocks under a large-signal drive
* ---------------------------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.param en_core=1 en_buf=1 code=@CODE@ vtune=@VTUNE@ amp=@AMP@ fd=@FD@

.include @BLOCKS@

* drive
* Core I's tank swings differentially; core Q's is held at 0 V, so its pair drives no well of core I
* and the coupling enters the model through its own equation.
vdr_ip tip 0 dc 0 sin(0 {amp} {fd} 0 0 0)
vdr_in tin 0 dc 0 sin(0 {amp} {fd} 0 0 180)
vdr_qp tqp 0 dc 0
vdr_qn tqn 0 dc 0

.control
save v(tip) i(vdr_ip) i(vac_ip) i(vab_ip) i(vad_ip) i(vdr_in) i(vac_in)
tran 1p @TSTOP@ 0 2p
set wr_singlescale
set wr_vecnames
let i_total = -i(vdr_ip)
let i_core = i(vac_ip)
let i_buffer = i(vab_ip)
let i_detector = i(vad_ip)
let i_total_n = -i(vdr_in)
wrdata @OUT@ v(tip) i_total i_core i_buffer i_detector i_total_n
.endc
.end
