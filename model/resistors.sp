resistors: lone kit poly resistors, .noise against 4kT/R
* ---------------------------------------------------------------------------------------------------
* resistors.sp : thermal noise of rhigh, rppd and rsil
* ---------------------------------------------------------------------------------------------------
.include @HEADER@
.option sparse

* resistors, 1 uA each for R
xrh nh 0 0 rhigh w=0.5u l=5.9u m=1 b=0
xrp np 0 0 rppd w=2u l=4.2u m=1 b=0
xrs ns 0 0 rsil w=0.5u l=18u m=1 b=0
ih 0 nh dc 1u ac 1
ip 0 np dc 1u ac 1
is 0 ns dc 1u ac 1

.control
op
let r_rhigh = v(nh) / 1u
let r_rppd = v(np) / 1u
let r_rsil = v(ns) / 1u
print r_rhigh r_rppd r_rsil
noise v(nh) ih lin 2 2.44g 2.45g
setplot noise1
let in_rhigh = inoise_spectrum[0]
print in_rhigh
noise v(np) ip lin 2 2.44g 2.45g
setplot noise3
let in_rppd = inoise_spectrum[0]
print in_rppd
noise v(ns) is lin 2 2.44g 2.45g
setplot noise5
let in_rsil = inoise_spectrum[0]
print in_rsil
.endc
.end
