op: extracted core, buffers and detector at the operating point, coupling transfer at the tank frequency
* ---------------------------------------------------------------------------------------------------
* op.sp : pair and coupling small-signal figures at the balanced operating point
* ---------------------------------------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@
.param en_core=1 en_buf=1 code=@CODE@ vtune=@VTUNE@

.include @BLOCKS@

* tank nodes held at 0 V, one AC drive at a time
vdr_ip tip 0 dc 0 ac 0
vdr_in tin 0 dc 0 ac 0
vdr_qp tqp 0 dc 0 ac 0
vdr_qn tqn 0 dc 0 ac 0

.control
op
let head_v = v(xqvco.head_i)
let well_v = v(xqvco.@WELL@)
print head_v well_v
@OPPRINT@

* tank Q differential: QP drives the well of core I's device on IP, QN reaches IP back through the
* junction of core Q's device on QN and the coupling capacitor from IP
alter @vdr_qp[acmag] = 1
alter @vdr_qn[acmag] = 1
alter @vdr_qn[acphase] = 180
ac lin 1 @FD@ @FD@
let y = i(vdr_ip)
let kw = v(xqvco.@WELL@)
let yq_re = real(y)
let yq_im = imag(y)
let kw_re = real(kw)
let kw_im = imag(kw)
print yq_re yq_im kw_re kw_im

* differential drive of tank I
alter @vdr_qp[acmag] = 0
alter @vdr_qn[acmag] = 0
alter @vdr_ip[acmag] = 1
alter @vdr_in[acmag] = 1
alter @vdr_in[acphase] = 180
ac lin 1 @FD@ @FD@
let ys = -i(vdr_ip)
let ys_re = real(ys)
let ys_im = imag(ys)
print ys_re ys_im
.endc
.end
