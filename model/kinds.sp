kinds: one instance of each tank device kind, C moved by one sigma of the kit's draws
* ---------------------------------------------------------------------------------------------------
* kinds.sp : instance capacitance against the kit's mismatch draws
* ---------------------------------------------------------------------------------------------------
.include @HEADER@
.param vh=@VHEAD@ vw=@VWELL@ vt=@VTUNE@

* bias rails
vh sh 0 dc {vh}
vw bw 0 dc {vw}
vt tu 0 dc {vt}
vz dz 0 dc 0

@INSTANCES@

.control
ac lin 1 @FD@ @FD@
@PRINTS@
.endc
.end
