varactor_cv: C and Q of each varactor side at 2.44 GHz, Vtune 0.2, 0.6, 1.0 V (design bench)
* Two copies of the leaf (cell varactor, from xschem/varactor.sch): copy A is driven at TP, copy B at TN,
* the other tank node of each held at 0 V DC, as the centre-tapped inductor holds it. VTUNE from a source.
* Y = I/V at 2.44 GHz: c_vXX_ff = Im(Y)/w, q_vXX = Im(Y)/Re(Y) for side TP; cn_, qn_ for side TN.
* The step of the C-V curve and its slope over the tune range read from c_v02, c_v06 and c_v10.

VTU vt 0 dc 0.6
VPA tpa 0 dc 0 ac 1
VNA tna 0 dc 0
VPB tpb 0 dc 0
VNB tnb 0 dc 0 ac 1

XA tpa tna vt 0 varactor
XB tpb tnb vt 0 varactor

.control
let w0 = 2*pi*2.44e9
foreach vt 0.2 0.6 1.0
  alter vtu dc = $vt
  ac lin 1 2.44g 2.44g
  let ya = -i(vpa)
  let yb = -i(vnb)
  let c_ff = imag(ya)/w0*1e15
  let q = imag(ya)/real(ya)
  let cn_ff = imag(yb)/w0*1e15
  let qn = imag(yb)/real(yb)
  set tag = v0{$vt}
  if $vt = 1.0
    set tag = v10
  end
  if $vt = 0.2
    set tag = v02
  end
  if $vt = 0.6
    set tag = v06
  end
  echo c_{$tag}_ff = $&c_ff
  echo q_{$tag} = $&q
  echo cn_{$tag}_ff = $&cn_ff
  echo qn_{$tag} = $&qn
  destroy
end
.endc
.end
