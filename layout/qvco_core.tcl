#==================================================================================================
# qvco_core.tcl: the drawn core of berthquad, Magic Tcl
#==================================================================================================

# ---- device sizes (build/xschem/*.spice, spice/qvco_core.spice) ----------------------------------
# pmos: w a finger, nf fingers; a group of parallel instances is one device of their fingers
set PAIR_W      2.0     ;# xcore M1_k, M2_k: 4u/0.2u ng=2
set PAIR_L      0.2
set PAIR_NF     32      ;# 16 instances x ng 2, one n-well a drain
set VAR_LW      7.5     ;# varactor thin part: 8 x 15u/0.2u ng=2 a side, drawn 16 fingers of 7.5u
set VAR_LL      0.2
set VAR_LNF     16
set VAR_HW      6.0     ;# varactor thick part: 4 x 42u/0.45u ng=7 sg13_hv_pmos a side, drawn 28 fingers of 6u
set VAR_HL      0.45
set VAR_HNF     28
set CC_W        15.0    ;# xcore XCC1/2 cap_cmim coupling, 15 x 15 um
set CC_ASPECT   2.0     ;# drawn 30 x 7.5 um, the same area (perimeter +0.7% of C), to keep the pair rows low
set RS_W        2.0     ;# xcore XRS1/2 rppd series
set RS_L        8.4
set RB_W        0.5     ;# xcore XRB1/2 rhigh well bias
set RB_L        11.8
set RXN         2       ;# RS and RB drawn as two pieces in series
set BANK_C      {6.5 9.19 13.0}  ;# capbank XCA/XCB unit side, bits 0 1 2
set BANK_NF     {6 12 24}        ;# capbank XS switch fingers, 2u/0.13u each
set BANK_SW_W   2.0
set BANK_RW     0.5     ;# capbank XRA/XRB rhigh
set BANK_RL     17.0
set BANK_RN     2       ;# drawn as two pieces in series
set BANK_INV_W  0.5     ;# capbank XIP/XIN inverter, l 0.13
set BANK_CF     13.6    ;# capbank XCF fixed cap_cmim, four a bank
set CF_ASPECT   1.25    ;# drawn 17.0 x 10.88 um, the same area, to keep the row low
set HS_M3_W     8.0     ;# headsrc XM3/XM5 320u/0.2u ng=40
set HS_M3_NF    40
set HS_M4_W     12.0    ;# headsrc XM4/XM6 480u/0.2u ng=40
set HS_M4_NF    40
set HS_L        0.2
set HS_M1_W     8.0     ;# headsrc XM1 (reference)
set HS_M2_W     12.0    ;# headsrc XM2 (reference cascode)
set HS_M7_W     1.6     ;# headsrc XM7 (detector bias)
set HS_M8_W     2.4     ;# headsrc XM8
set HS_M9_W     4.0     ;# headsrc XM9 nmos enable, l 0.13
set HS_R1       {0.5 4.0}   ;# headsrc XR1 rppd w l
set HS_R2       {0.5 36.0}  ;# headsrc XR2 rsil w l (gate filter)
set HS_R2N      2           ;# drawn as two pieces in series
set HS_C1       16.0    ;# headsrc XC1 cap_cmim (gate filter)
set HS_C2       30.0    ;# headsrc XC2 cap_cmim (kick)
set HS_C2N      2       ;# drawn as two parallel plates, HS_C2 by HS_C2/2, one each side
set HS_SW_P     1.0     ;# headsrc XM10 XM11 XM13, l 0.13
set HS_SW_N     0.5     ;# headsrc XM12 XM14 XM15, l 0.13
set HS_KICK_W   4.0     ;# headsrc XM16 XM17, l 0.13
set LMIN        0.13

# ---- rules drawn by (the kit's KLayout deck measures them) -----------------------------------------
set LU_B        20.0    ;# LU.b: N+ outside a well within 20 um of a substrate tie: each nmos has its own ring
set M1_E        0.22    ;# M1.e: space beside Metal1 wider than 0.3 um over a run above 1 um
set M1_F        0.6     ;# M1.f: space where Metal1 width and run pass 10 um
set M1_TAB      0.3     ;# gate tab, the script's one Metal1 line: not wide, so M1_E and M1_F stay unused
set MX_E        0.24    ;# M2.e..M5.e: space beside Metal2..5 wider than 0.39 um
set MX_F        0.6     ;# M2.f..M5.f: space where width and run pass 10 um (cap plates)
set TM2_BR      5.0     ;# TM2.bR: TopMetal2 space beside lines wider than 5 um
set V_BOX       0.2     ;# Via1..Via4 cut 0.19 with 5 nm border
set V5_BOX      0.9     ;# TopVia1
set V6_BOX      2.0     ;# TopVia2
set RING_Y      0.9     ;# gate end to guard ring: pSD.i, pSD.j (0.3 um of select beyond the gate), room for the gate via
set STRAP_MIN   5       ;# strips from which a device's drains and sources are strapped on Metal3 over it
set STRAP_LEN   1.5     ;# strip length that holds two straps
set STRAP_W     0.38    ;# strap, narrow line
set VIA_SD      90      ;# % of a source or drain strip under Via1: M2.b to the gate bar

# ---- floorplan ------------------------------------------------------------------------------------
set DEV_GAP     2.0     ;# beside a pmos (n-wells of different nets, NW.b)
set DEV_GAP_S   1.0     ;# between caps, resistors and nmos (M5 plates: MX_F)
set TRK_W       0.38    ;# Metal3 track, narrow line
set TRK_TANK    0.6     ;# tank and head tracks, wide line
set TRUNK_W     0.38    ;# Metal4 trunk in the spine
set TRUNK_TANK  1.0
set TRUNK_GAP   [expr {$MX_E + 0.06}]
set TRUNK_GAP_TANK 1.6  ;# beside a tank trunk: less coupling into the tank
set TRK_GAP_TANK 0.7    ;# beside a tank track
set TRK_PN      3.5     ;# P's tank tracks longer than N's: N's tracks cross the P and head trunks to their own
set CH_GAP      0.3     ;# row edge to first track
set PAD_V       0.4     ;# metal pad around a Via1..Via4
set CAP_TAB     1.2     ;# cap plate edge to its bottom-plate pin
set TM_W        2.0     ;# TopMetal1 tab of a cap's top plate
set PIN_TM2     4.0     ;# tank pin on TopMetal2, under the wide-line width
set WIDE_NETS   {IP IN QP QN HEAD_I HEAD_Q VDD VSS}
set TANK_NETS   {IP IN QP QN}

units microns
snap internal
set TOP qvco_core
load $TOP -silent
box values 0 0 0 0

proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
set DEFER 0
set DEFERRED {}
proc rect {layer x1 y1 x2 y2} {
    global DEFER DEFERRED
    if {$DEFER} { lappend DEFERRED [list $layer $x1 $y1 $x2 $y2]; return }
    box values [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]
    paint $layer
}
proc sq {layer x y s} { set h [expr {$s / 2.0}]; rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

# via stack at (x, y) between metal levels lo and hi (1..7)
proc stack {x y lo hi} {
    global V_BOX PAD_V V5_BOX V6_BOX
    for {set k $lo} {$k < $hi} {incr k} {
        if {$k <= 4} {
            sq metal$k $x $y $PAD_V; sq metal[expr {$k+1}] $x $y $PAD_V; sq via$k $x $y $V_BOX
        } elseif {$k == 5} {
            sq metal5 $x $y [expr {$V5_BOX + 0.2}]; sq metal6 $x $y 2.0; sq via5 $x $y $V5_BOX
        } else {
            sq metal6 $x $y 3.0; sq metal7 $x $y 3.0; sq via6 $x $y $V6_BOX
        }
    }
}

# ---- a generated device: its paint read back from the cell Magic wrote ----------------------------
proc readmag {cell} {
    set f [open $cell.mag]; set txt [read $f]; close $f
    set scale 0.01; set layer ""; set geo [dict create]
    foreach line [split $txt "\n"] {
        if {[regexp {^magscale 1 2} $line]} { set scale 0.005 }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d] && $layer ne "checkpaint"} {
            dict lappend geo $layer [list [expr {$a*$scale}] [expr {$b*$scale}] [expr {$c*$scale}] [expr {$d*$scale}]]
        }
    }
    return $geo
}
proc bbox {rs} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rs { lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]; set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}] }
    return [list $x1 $y1 $x2 $y2]
}
proc layers {geo names} { set rs {}; foreach n $names { if {[dict exists $geo $n]} { lappend rs {*}[dict get $geo $n] } }; return $rs }

set NDEV 0
set GEO [dict create]
# place a generated device, its lower left at (x, y) or its lower right with anchor R, mirrored in x by
# flip and in y by flipy: returns {paint transform x2 y2}
proc place {kind params x y flip anchor {flipy 0}} {
    global NDEV GEO
    set inst d[incr NDEV]
    select clear
    box values 0 0 0 0
    magic::gencell sg13g2::$kind $inst {*}$params
    set cell [instance list celldef $inst]
    if {![dict exists $GEO $cell]} { writeall force $cell; dict set GEO $cell [readmag $cell] }
    set geo [dict get $GEO $cell]
    set all {}; dict for {k v} $geo { lappend all {*}$v }
    lassign [bbox $all] cx1 cy1 cx2 cy2
    select cell $inst
    if {$flip} { sideways }
    if {$flipy} { upsidedown }
    if {$anchor eq "R"} { set x [expr {$x - ($cx2 - $cx1)}] }
    set x [g $x]; set y [g $y]
    move to $x $y
    set tx [list $x $y $cx1 $cx2 $cy1 $flip $cy2 $flipy]
    return [list $geo $tx [expr {$x + $cx2 - $cx1}] [expr {$y + $cy2 - $cy1}]]
}
proc tx {t px py} {
    lassign $t x y cx1 cx2 cy1 flip cy2 flipy
    if {$flip} { set X [expr {$x + $cx2 - $px}] } else { set X [expr {$x + $px - $cx1}] }
    if {$flipy} { set Y [expr {$y + $cy2 - $py}] } else { set Y [expr {$y + $py - $cy1}] }
    return [list [g $X] [g $Y]]
}

# pins of a placed device: list of {net x y dir}, dir up or dn, on Metal2
proc pins {kind geo t nets} {
    global V_BOX STRAP_MIN STRAP_LEN STRAP_W M1_TAB
    set m2 [layers $geo {metal2 via1}]
    set out {}
    if {[string match *mos $kind]} {
        lassign $nets D G S B
        set sd [lsort -real -unique [lmap r [layers $geo {pdiffc ndiffc hvpdiffc hvndiffc}] { expr {([lindex $r 0] + [lindex $r 2]) / 2.0} }]]
        set dy1 [lindex [bbox [layers $geo {pdiffc ndiffc hvpdiffc hvndiffc}]] 1]
        # strips: x, net, Metal2 span
        set strips {}; set i 0
        foreach xc $sd {
            set top -1e9; set low 1e9
            foreach r $m2 { lassign $r a b c d; if {$a <= $xc && $c >= $xc && $d > $dy1} { set top [expr {max($top,$d)}]; set low [expr {min($low,$b)}] } }
            lappend strips [list $xc [expr {$i % 2 ? $S : $D}] $low $top]
            incr i
        }
        set xs [expr {[lindex $sd 0] - 0.15}]
        set ring {}
        foreach r $m2 { if {[lindex $r 2] < $xs} { lappend ring $r } }
        lassign [bbox $ring] ra rb rc rd
        lassign [lindex $strips 0] x0 n0 low top
        if {[llength $strips] >= $STRAP_MIN && $top - $low >= $STRAP_LEN} {
            # Metal3 straps over the device, drains high and sources low, one stub each beside it
            lassign [tx $t [expr {($ra+$rc)/2.0}] 0] XB
            set Xs [lmap q $strips { lindex [tx $t [lindex $q 0] 0] 0 }]
            set out_side [expr {$XB < [tcl::mathfunc::min {*}$Xs] ? 1 : -1}]
            set Xe [expr {$out_side > 0 ? [tcl::mathfunc::max {*}$Xs] : [tcl::mathfunc::min {*}$Xs]}]
            set k 0
            foreach n [expr {$D eq $S ? [list $D] : [list $D $S]}] {
                set yc [expr {$D eq $S ? ($low + $top) / 2.0 : ($n eq $D ? $top - $STRAP_W/2 - 0.05 : $low + $STRAP_W/2 + 0.05)}]
                lassign [tx $t 0 $yc] dummy Y
                set Xp [expr {$Xe + $out_side * (0.45 + 0.45 * $k)}]
                set xa $Xp; set xb $Xp
                foreach q $strips X $Xs { if {[lindex $q 1] eq $n} { sq via2 $X $Y $V_BOX; set xa [expr {min($xa,$X)}]; set xb [expr {max($xb,$X)}] } }
                rect metal3 [expr {$xa - 0.2}] [expr {$Y - $STRAP_W/2}] [expr {$xb + 0.2}] [expr {$Y + $STRAP_W/2}]
                rect metal2 [expr {$Xp - 0.1}] [expr {$Y - 0.2}] [expr {$Xp + 0.1}] [expr {$Y + 0.1}]
                sq via2 $Xp $Y $V_BOX
                lappend out [list $n $Xp $Y up]
                incr k
            }
        } else {
            foreach q $strips { lassign $q xc n low top; lappend out [list $n {*}[tx $t $xc $top] up] }
        }
        # gate: down from the Via1 pad of the gate contact nearest the middle
        set pcx [bbox [layers $geo polycont]]
        set mid [expr {([lindex $pcx 0] + [lindex $pcx 2]) / 2.0}]
        set gx 1e9
        foreach r [layers $geo polycont] {
            set xc [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
            if {abs($xc - $mid) < abs($gx - $mid)} { set gx $xc }
        }
        # Metal1 of that contact, a Metal1 tab down and a Via1 below it (the kit's gate via sits too close
        # to the drain vias of a narrow device)
        set bot 1e9
        foreach r [layers $geo {metal1 polycont}] { lassign $r a b c d; if {$d < $dy1 && $a <= $gx && $c >= $gx} { set bot [expr {min($bot,$b)}] } }
        lassign [tx $t $gx $bot] X Y
        rect metal1 [expr {$X - $M1_TAB/2}] [expr {$Y + 0.05}] [expr {$X + $M1_TAB/2}] [expr {$Y - 0.4}]
        rect metal2 [expr {$X - 0.1}] [expr {$Y - 0.1}] [expr {$X + 0.1}] [expr {$Y - 0.4}]
        sq via1 $X [expr {$Y - 0.25}] $V_BOX
        lappend out [list $G $X [expr {$Y - 0.4}] dn]
        lassign [bbox $ring] a b c d
        if {$B ne ""} { lappend out [list $B {*}[tx $t [expr {($a+$c)/2.0}] $d] up] }
    } elseif {$kind eq "cap_cmim"} {
        lassign $nets T Bn
        global CAP_TAB TM_W MX_F
        lassign [bbox [layers $geo metal5]] a b c d
        lassign [tx $t $a $d] X1 Y1
        lassign [tx $t $c $b] X2 Y0
        if {$X1 > $X2} { lassign [list $X2 $X1] X1 X2 }
        # bottom plate: Metal5 tab up at the outer edge (left, or right when mirrored)
        set fl [lindex $t 5]
        set bx [expr {$fl ? $X2 - 1.0 : $X1 + 1.0}]
        rect metal5 [expr {$bx-0.3}] [expr {$Y1-0.1}] [expr {$bx+0.3}] [expr {$Y1+$CAP_TAB}]
        stack $bx [expr {$Y1+$CAP_TAB-0.2}] 2 5
        lappend out [list $Bn $bx [expr {$Y1+$CAP_TAB}] up]
        # top plate: TopMetal1 tab up at the inner edge, TopVia1 onto a Metal5 island
        set tx2 [expr {$fl ? $X1 + 2.0 : $X2 - 2.0}]
        set ty [expr {$Y1 + $MX_F + 1.6}]
        lassign [bbox [layers $geo mimcapcontact]] ma mb mc md
        lassign [tx $t 0 $md] dummy MY
        rect metal6 [expr {$tx2-$TM_W/2}] [expr {$MY-$TM_W}] [expr {$tx2+$TM_W/2}] [expr {$ty+1.0}]
        stack $tx2 $ty 2 6
        lappend out [list $T $tx2 [expr {$ty+0.2}] up]
    } else {
        lassign $nets R1 R2
        set pc [lsort -real -index 1 [layers $geo polycont]]
        set lo [lindex $pc 0]; set hi [lindex $pc end]
        set x [expr {([lindex $hi 0] + [lindex $hi 2]) / 2.0}]
        set top -1e9; set bot 1e9
        foreach r $m2 { lassign $r a b c d; set top [expr {max($top,$d)}]; set bot [expr {min($bot,$b)}] }
        lassign [tx $t $x $top] X1 Y1
        lassign [tx $t $x $bot] X2 Y2
        lappend out [list $R1 $X1 $Y1 [expr {$Y1 > $Y2 ? "up" : "dn"}]]
        lappend out [list $R2 $X2 $Y2 [expr {$Y1 > $Y2 ? "dn" : "up"}]]
    }
    return $out
}

# ---- netlist of the core, as rows of devices -------------------------------------------------------
# A device: {kind params nets flags}, flags o (the other core's) and f (upside down); nets in the core's
# own names, resolved by core (I or Q):
# HEAD TP TN CP CN (xcore ports), SX (head branch source), the rest prefixed by the core's instance.
proc net {core n} {
    set map(I) {HEAD HEAD_I TP IP TN IN CP QP CN QN SX SI}
    set map(Q) {HEAD HEAD_Q TP QP TN QN CP IN CN IP SX SQ}
    set map(I) [concat $map(I) {XUP XCQ_XN XUN XCQ_XP}]
    set map(Q) [concat $map(Q) {XUP XCI_XP XUN XCI_XN}]
    if {[dict exists $map($core) $n]} { return [dict get $map($core) $n] }
    if {[regexp {^(WP|WN|XP|XN|HEAD.)} $n]} { return XC${core}_$n }
    if {[regexp {^(A|K|D)[0-9]} $n]} { return XB${core}_$n }
    return $n
}
# guard ring (well or substrate tie) with a Via1 column on its left; gates joined at the bottom
proc mosp {w l nf} { global RING_Y VIA_SD; return [list w $w l $l nf $nf guard 1 conn_gates 1 topc 0 botc 1 viagate 0 viagl 100 \
    viasrc $VIA_SD viadrn $VIA_SD set_y_to_guard $RING_Y] }
proc pmos {w l nf nets} { return [list sg13_lv_pmos [mosp $w $l $nf] $nets] }
proc hvpmos {w l nf nets} { return [list sg13_hv_pmos [mosp $w $l $nf] $nets] }
proc nmos {w l nf nets} { return [list sg13_lv_nmos [mosp $w $l $nf] $nets] }
proc cap  {s nets {o ""}} { return [list cap_cmim [list w $s l $s] $nets $o] }
proc res  {kind w l nets} { return [list $kind [list w $w l $l bar 0 guard 0] $nets] }
# a resistor as n equal pieces in series (LVS merges them), to keep a row low
proc ress {kind w l n nets} {
    lassign $nets a b
    set out {}
    for {set k 1} {$k <= $n} {incr k} {
        set p [expr {$k == 1 ? $a : "${a}${b}s[expr {$k-1}]"}]
        set q [expr {$k == $n ? $b : "${a}${b}s$k"}]
        lappend out [concat [res $kind $w [expr {$l / $n}] [list $p $q]] [expr {$k % 2 ? "" : "f"}]]
    }
    return $out
}

# bank bit b of a core: caps, switch, bias resistors, inverter
proc bankbit {b} {
    global BANK_C BANK_NF BANK_SW_W BANK_RW BANK_RL BANK_RN BANK_INV_W LMIN
    set c [lindex $BANK_C $b]
    return [list \
        [cap $c [list TP A$b]] \
        [nmos $BANK_SW_W $LMIN [lindex $BANK_NF $b] [list A$b B$b K$b VSS]] \
        [cap $c [list K$b TN]] \
        {*}[ress rhigh $BANK_RW $BANK_RL $BANK_RN [list A$b D$b]] \
        {*}[ress rhigh $BANK_RW $BANK_RL $BANK_RN [list K$b D$b]] \
        [pmos $BANK_INV_W $LMIN 1 [list D$b B$b HEAD VDD]] \
        [nmos $BANK_INV_W $LMIN 1 [list D$b B$b VSS VSS]] ]
}

# rows, top to bottom: {left-core devices} drawn left of the spine, mirrored right for the other core;
# core I left in every row, so that the tank nets stay on their core's side and each is the mirror
# image of its counterpart (IP of QP, IN of QN)
set ROWS {}
# pair devices with their series rppd and well bias, and a coupling cap whose top plate is one of this
# core's tank nodes (ct) and whose bottom plate is the other core's X net (xu), so that no tank net
# crosses the spine; the X nets cross instead. Row type M: core I left, core Q right, each side its
# own list. The caps are placed so that every X net runs from a cap in one pair row to its rppd in the
# other row on the other side: XCI_XP is then the mirror image of XCQ_XP and XCI_XN of XCQ_XN, so the
# four coupling paths carry equal wiring (the coupling's phase error goes about 1 deg per fF of X-net
# capacitance between the cores).
proc pairrow {ct tp tn x w xu} {
    global CC_W CC_ASPECT RS_W RS_L RB_W RB_L RXN PAIR_W PAIR_L PAIR_NF
    return [concat [list [list cap_cmim [list w [expr {$CC_W * $CC_ASPECT}] l [expr {$CC_W / $CC_ASPECT}]] [list $ct $xu] ""]] \
        [ress rppd $RS_W $RS_L $RXN [list $x $w]] [ress rhigh $RB_W $RB_L $RXN [list HEAD $w]] \
        [list [pmos $PAIR_W $PAIR_L $PAIR_NF [list $tp $tn HEAD $w]]]]
}
# row 0: IP -> XCQ_XN left, QN -> XCI_XN right; row 1: IN -> XCQ_XP left, QP -> XCI_XP right
lappend ROWS [list M [pairrow TP TP TN XP WP XUP] [pairrow TN TP TN XP WP XUN]]
lappend ROWS [list M [pairrow TN TN TP XN WN XUN] [pairrow TP TN TP XN WN XUP]]
set PAIRROWS {0 1}
# varactors, both nodes of a core, P's last device furthest out (its trunk is further out)
lappend ROWS [list I [list [pmos $VAR_LW $VAR_LL $VAR_LNF {VTUNE TP VTUNE VTUNE}] [pmos $VAR_LW $VAR_LL $VAR_LNF {VTUNE TN VTUNE VTUNE}] \
    [hvpmos $VAR_HW $VAR_HL $VAR_HNF {VTUNE TP VTUNE VTUNE}] [hvpmos $VAR_HW $VAR_HL $VAR_HNF {VTUNE TN VTUNE VTUNE}]]]
lappend ROWS [list I [concat [bankbit 0] [bankbit 1]]]
lappend ROWS [list I [bankbit 2]]
# fixed caps: P N N P, each core on its own side
proc capr {s a nets} { return [list cap_cmim [list w [expr {$s * $a}] l [expr {$s / $a}]] $nets ""] }
lappend ROWS [list I [list [capr $BANK_CF $CF_ASPECT {TP VSS}] [capr $BANK_CF $CF_ASPECT {TN VSS}] \
    [capr $BANK_CF $CF_ASPECT {TN VSS}] [capr $BANK_CF $CF_ASPECT {TP VSS}]]]
lappend ROWS [list I [list [pmos $HS_M3_W $HS_L $HS_M3_NF {SX GO VDD VDD}] [pmos $HS_M4_W $HS_L $HS_M4_NF {HEAD CB SX VDD}]]]
# head source reference, filter and enable: one row, drawn once (left then right of the spine)
lappend ROWS [list - [list [list cap_cmim [list w $HS_C2 l [expr {$HS_C2 / $HS_C2N}]] {KK VSS} ""] \
    [cap $HS_C1 {GO VDD}] {*}[ress rsil {*}$HS_R2 $HS_R2N {GR GO}] \
    [pmos $HS_M1_W $HS_L 1 {SR GR VDD VDD}] [pmos $HS_M2_W $HS_L 1 {GR CB SR VDD}] \
    [res rppd {*}$HS_R1 {GR CB}] [nmos $HS_M9_W $LMIN 1 {CB ENd IREF VSS}] \
    [pmos $HS_M7_W $HS_L 1 {SD GO VDD VDD}] [pmos $HS_M8_W $HS_L 1 {IDET CB SD VDD}]] [list \
    [pmos $HS_SW_P $LMIN 1 {GO ENd VDD VDD}] [pmos $HS_SW_P $LMIN 1 {ENB EN VDD VDD}] \
    [nmos $HS_SW_N $LMIN 1 {ENB EN VSS VSS}] [pmos $HS_SW_P $LMIN 1 {ENd ENB VDD VDD}] \
    [nmos $HS_SW_N $LMIN 1 {ENd ENB VSS VSS}] [nmos $HS_SW_N $LMIN 1 {KK ENB VSS VSS}] \
    [pmos $HS_KICK_W $LMIN 1 {KD ENB CB VDD}] [pmos $HS_KICK_W $LMIN 1 {KK KK KD VDD}] \
    [list cap_cmim [list w $HS_C2 l [expr {$HS_C2 / $HS_C2N}]] {KK VSS} ""]]]

set PORTS {VDD VSS IREF EN B0 B1 B2 VTUNE IP IN QP QN IDET}

# ---- nets: channels and trunks ---------------------------------------------------------------------
# row r (0 = top) has channel r.dn below and r.up above; a net in two channels, or a port, has a
# Metal4 trunk in the spine; paired I/Q nets sit at mirrored places, shared ones in the middle
proc other {c} { return [expr {$c eq "I" ? "Q" : "I"}] }
proc dirs {kind o} {
    if {[string match *mos $kind]} { return {up dn up up} }
    if {$kind eq "cap_cmim"} { return {up up} }
    if {[string match *f* $o]} { return {dn up} }
    return {up dn}
}
# sides of a row: {{L core devs} {R core devs}}
proc sides {row} {
    lassign $row core left right
    if {$core eq "-"} { return [list [list L I $left] [list R I $right]] }
    if {$core eq "M"} { return [list [list L I $left] [list R Q $right]] }
    return [list [list L $core $left] [list R [other $core] $left]]
}
set CHAN [dict create]
set r 0
foreach row $ROWS {
    foreach s [sides $row] {
        lassign $s side c devs
        foreach d $devs {
            set cc [expr {[string match *o* [lindex $d 3]] ? [other $c] : $c}]
            foreach n [lindex $d 2] dir [dirs [lindex $d 0] [lindex $d 3]] {
                set N [net $cc $n]
                if {![dict exists $CHAN $N] || [lsearch [dict get $CHAN $N] $r.$dir] < 0} { dict lappend CHAN $N $r.$dir }
            }
        }
    }
    incr r
}
# mirror image of a net across the spine: I and Q swapped
proc mu {n} {
    foreach {a b} {HEAD_I HEAD_Q SI SQ IP QP IN QN} {
        if {$n eq $a} { return $b }
        if {$n eq $b} { return $a }
    }
    if {[regexp {^X([CB])([IQ])_(.*)$} $n -> k c rest]} { return X${k}[other $c]_$rest }
    return $n
}
set SHARED {}; set PAIRS {{VDD VSS}}
foreach N [lsort [dict keys $CHAN]] {
    if {[llength [dict get $CHAN $N]] < 2 && [lsearch $PORTS $N] < 0} continue
    if {$N in {VDD VSS}} continue
    set M [mu $N]
    if {$M eq $N} { lappend SHARED $N; continue }
    # the left member first: core I's
    if {[regexp {^(HEAD_Q|SQ|QP|QN|X[CB]Q_.*)$} $N]} continue
    lappend PAIRS [list $N $M]
}
# from the spine's middle out: shared nets, then VDD | VSS (the same width and span each side), the
# tank trunks of a core apart with a head trunk between them (their coupling counts twice), the rest
set PAIRS [lsort -command {apply {{a b} {
    set o {VDD 0 IN 1 HEAD_I 2 IP 3}
    set ka [expr {[dict exists $o [lindex $a 0]] ? [dict get $o [lindex $a 0]] : 4}]
    set kb [expr {[dict exists $o [lindex $b 0]] ? [dict get $o [lindex $b 0]] : 4}]
    return [expr {$ka - $kb}]
}}} $PAIRS]
proc wide {n} { global WIDE_NETS; return [expr {[lsearch $WIDE_NETS $n] >= 0}] }
proc tw {n} { global TRUNK_W TRUNK_TANK; return [expr {[wide $n] ? $TRUNK_TANK : $TRUNK_W}] }
set TX [dict create]
# shared nets from the middle out, alternately right and left
set xr 0.0; set xl 0.0; set k 0
foreach N $SHARED {
    set w [tw $N]
    if {$k == 0} { dict set TX $N 0.0; set xr [expr {$w/2}]; set xl [expr {-$w/2}] } elseif {$k % 2} {
        dict set TX $N [expr {$xr + $TRUNK_GAP + $w/2}]; set xr [expr {$xr + $TRUNK_GAP + $w}]
    } else {
        dict set TX $N [expr {$xl - $TRUNK_GAP - $w/2}]; set xl [expr {$xl - $TRUNK_GAP - $w}]
    }
    incr k
}
set xo [expr {max($xr, -$xl)}]
set prev ""
foreach p $PAIRS {
    lassign $p a b
    set w [expr {max([tw $a], [tw $b])}]
    set gap [expr {[lsearch $TANK_NETS $a] >= 0 || [lsearch $TANK_NETS $prev] >= 0 ? $TRUNK_GAP_TANK : $TRUNK_GAP}]
    dict set TX $a [expr {-($xo + $gap + $w/2)}]
    dict set TX $b [expr {$xo + $gap + $w/2}]
    set xo [expr {$xo + $gap + $w}]
    set prev $a
}
set SPINE $xo
puts "qvco_core: [llength $SHARED] shared and [llength $PAIRS] paired trunks, spine half-width $SPINE"

# ---- rows, bottom up --------------------------------------------------------------------------------
proc tpitch {n} { global TRK_W TRK_TANK; return [expr {[wide $n] ? $TRK_TANK : $TRK_W}] }
set TRACKS {}   ;# {net x1 x2 y w}
set PIN {}      ;# {net x y ytrack}
# tracks of a channel: one a net, packed left edge first into shared slots; returns the height
proc route {pins base dir draw {sym 1} {pair 0}} {
    global TX TRACKS PIN MX_E TRK_PN
    set iv [dict create]
    foreach n [lsort -unique [lmap p $pins { lindex $p 0 }]] {
        set xs [lmap p $pins { if {[lindex $p 0] eq $n} { lindex $p 1 } else continue }]
        if {[dict exists $TX $n]} { lappend xs [dict get $TX $n] }
        dict set iv $n [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
    # a tank net with a pin on one side only (a pair row's coupling cap on its gate net) gets its
    # image's track too, so that each tank net carries the same tracks as its image
    global TANK_NETS
    if {$sym} {
        foreach n [dict keys $iv] {
            set m [mu $n]
            if {$m ne $n && $n in $TANK_NETS && ![dict exists $iv $m]} {
                lassign [dict get $iv $n] a b
                dict set iv $m [list [expr {-$b}] [expr {-$a}]]
            }
        }
    }
    # the P and N tracks of a core as long as each other, the shorter drawn on outward (the pair rows:
    # P's from a trunk further out, on the other row)
    foreach {p n} {IP IN QP QN} {
        set sg [expr {$p eq "IP" ? -1 : 1}]
        set dt [expr {abs([dict get $TX $p]) - abs([dict get $TX $n]) + $TRK_PN}]
        if {$pair && [dict exists $iv $p]} {
            lassign [dict get $iv $p] a b
            dict set iv $p [expr {$sg < 0 ? [list [expr {$a - $dt}] $b] : [list $a [expr {$b + $dt}]]}]
        }
        if {[dict exists $iv $p] && [dict exists $iv $n]} {
            set lp [expr {[lindex [dict get $iv $p] 1] - [lindex [dict get $iv $p] 0]}]
            set ln [expr {[lindex [dict get $iv $n] 1] - [lindex [dict get $iv $n] 0]}]
            set s [expr {$lp < $ln + $TRK_PN ? $p : $n}]
            lassign [dict get $iv $s] a b
            set d [expr {abs($lp - $ln - $TRK_PN)}]
            dict set iv $s [expr {$sg < 0 ? [list [expr {$a - $d}] $b] : [list $a [expr {$b + $d}]]}]
        }
    }
    # a mirrored row: each track spans at least its image's mirror, and shares its image's slot
    if {$sym} {
        set iv2 [dict create]
        dict for {n v} $iv {
            lassign $v a b
            set m [mu $n]
            if {[dict exists $iv $m]} { lassign [dict get $iv $m] c d; set a [expr {min($a,-$d)}]; set b [expr {max($b,-$c)}] }
            # across the spine: its own image
            if {$a < 0 && $b > 0} { set b [expr {max(-$a,$b)}]; set a [expr {-$b}] }
            dict set iv2 $n [list $a $b]
        }
        set iv $iv2
    }
    set units {}; set seen {}
    foreach n [lsort -command [list apply {{iv a b} { expr {[lindex [dict get $iv $a] 0] < [lindex [dict get $iv $b] 0] ? -1 : 1} }} $iv] [dict keys $iv]] {
        if {$n in $seen} continue
        lappend seen $n
        set u [list [list $n {*}[dict get $iv $n]]]
        set m [mu $n]
        if {$sym && $m ne $n && [dict exists $iv $m]} {
            lassign [dict get $iv $n] a b
            if {!($a < 0 && $b > 0)} { lappend u [list $m {*}[dict get $iv $m]]; lappend seen $m }
        }
        lappend units $u
    }
    set slots {}   ;# {width {tracks}}
    foreach u $units {
        set k 0; set done 0
        foreach s $slots {
            lassign $s w ns
            set ok 1
            foreach v $u { foreach q $ns { if {[lindex $v 1] <= [lindex $q 2] + 1.0 && [lindex $v 2] >= [lindex $q 1] - 1.0} { set ok 0 } } }
            if {$ok} {
                foreach v $u { set w [expr {max($w,[tpitch [lindex $v 0]])}] }
                lset slots $k [list $w [concat $ns $u]]; set done 1; break
            }
            incr k
        }
        if {!$done} {
            set w 0; foreach v $u { set w [expr {max($w,[tpitch [lindex $v 0]])}] }
            lappend slots [list $w $u]
        }
    }
    # an X net that crosses the spine runs between two VSS shields, so that the crossing X nets do not
    # couple into each other and each sees the same neighbours (XCI_XP as XCQ_XP)
    if {$sym} {
        set sh {}
        foreach s $slots {
            lassign $s w ns
            set m 0.0
            foreach v $ns { lassign $v n x1 x2; if {[regexp {^XC[IQ]_X[PN]$} $n] && $x1 < 0 && $x2 > 0} { set m [expr {max($m, $x2, -$x1)}] } }
            if {$m > 0} {
                set m [expr {$m + 1.0}]
                if {![llength $sh] || [lindex $sh end 1 0 0] ne "VSS"} { lappend sh [list [tpitch VSS] [list [list VSS -$m $m]]] }
                lappend sh $s
                lappend sh [list [tpitch VSS] [list [list VSS -$m $m]]]
            } else { lappend sh $s }
        }
        set slots $sh
    }
    global TANK_NETS TRK_GAP_TANK
    set y $base; set sg [expr {$dir eq "up" ? 1 : -1}]
    set prev 0
    foreach s $slots {
        lassign $s w ns
        set tk 0; foreach v $ns { if {[lindex $v 0] in $TANK_NETS} { set tk 1 } }
        if {$tk || $prev} { set y [expr {$y + $sg*($TRK_GAP_TANK - $MX_E - 0.1)}] }
        set prev $tk
        set yc [expr {$y + $sg*$w/2}]
        if {$draw} {
            foreach v $ns {
                lassign $v n x1 x2
                lappend TRACKS [list $n $x1 $x2 $yc [tpitch $n]]
                foreach p $pins { if {[lindex $p 0] eq $n} { lappend PIN [list $n [lindex $p 1] [lindex $p 2] $yc] } }
            }
        }
        set y [expr {$y + $sg*($w + $MX_E + 0.1)}]
    }
    return [expr {abs($y - $base)}]
}
set ycur 0.0
set nrow [llength $ROWS]
for {set r [expr {$nrow - 1}]} {$r >= 0} {incr r -1} {
    set row [lindex $ROWS $r]
    # placed first well above, then moved down onto its channel
    set yp [expr {$ycur + 400.0}]
    set pins_up {}; set pins_dn {}; set ytop $yp; set insts {}
    set DEFER 1; set DEFERRED {}
    foreach s [sides $row] {
        lassign $s side c devs
        set xe [expr {$side eq "L" ? -$SPINE : $SPINE}]
        set prev sg13_lv_pmos
        foreach d [lreverse $devs] {
            lassign $d kind params nets o
            set cc [expr {[string match *o* $o] ? [other $c] : $c}]
            set fy [string match *f* $o]
            set gap [expr {[string match *pmos $kind] || [string match *pmos $prev] ? $DEV_GAP : $DEV_GAP_S}]
            set prev $kind
            if {$side eq "L"} {
                lassign [place $kind $params [expr {$xe - $gap}] $yp 0 R $fy] geo t x2 y2
                set xe [lindex $t 0]
            } else {
                lassign [place $kind $params [expr {$xe + $gap}] $yp 1 L $fy] geo t x2 y2
                set xe $x2
            }
            lappend insts [list d$NDEV [lindex $t 0]]
            set ytop [expr {max($ytop, $y2)}]
            foreach p [pins $kind $geo $t [lmap n $nets { net $cc $n }]] {
                lassign $p n x y dir
                if {$dir eq "up"} { lappend pins_up [list $n $x $y] } else { lappend pins_dn [list $n $x $y] }
            }
        }
    }
    set DEFER 0
    foreach q $DEFERRED { set ytop [expr {max($ytop, [lindex $q 4])}] }
    set sym [expr {[lindex $row 0] ne "-"}]
    set pr [expr {$r in $PAIRROWS}]
    set hd [route $pins_dn 0 dn 0 $sym $pr]
    set y0 [expr {$ycur + $CH_GAP + $hd + $CH_GAP}]
    set dy [expr {$yp - $y0}]
    foreach i $insts { select cell [lindex $i 0]; move to [g [lindex $i 1]] [g $y0] }
    select clear
    foreach q $DEFERRED { lassign $q l x1 y1 x2 y2; rect $l $x1 [expr {$y1-$dy}] $x2 [expr {$y2-$dy}] }
    set pins_dn [lmap p $pins_dn { lreplace $p 2 2 [expr {[lindex $p 2] - $dy}] }]
    set pins_up [lmap p $pins_up { lreplace $p 2 2 [expr {[lindex $p 2] - $dy}] }]
    set ytop [expr {$ytop - $dy}]
    route $pins_dn [expr {$y0 - $CH_GAP}] dn 1 $sym $pr
    set hu [route $pins_up [expr {$ytop + $CH_GAP}] up 1 $sym $pr]
    set ycur [expr {$ytop + $CH_GAP + $hu}]
}
select clear

# ---- draw tracks, stubs and trunks ------------------------------------------------------------------
set TY [dict create]
foreach t $TRACKS {
    lassign $t n x1 x2 y w
    rect metal3 [expr {$x1 - 0.3}] [expr {$y - $w/2}] [expr {$x2 + 0.3}] [expr {$y + $w/2}]
    if {[dict exists $TX $n]} {
        set x [dict get $TX $n]; set tw [tw $n]
        sq via3 $x $y [expr {min($tw, $w) - 0.1}]
        dict lappend TY $n $y
    }
}
foreach p $PIN {
    lassign $p n x y yt
    set e [expr {$yt > $y ? 0.15 : -0.15}]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$yt + $e}]
    rect metal2 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
    sq via2 $x $yt $V_BOX
}
set YTOP [expr {$ycur + 2.0}]
set TANK {IP IN QN QP}
set YST [dict create]
set k 0
foreach n $TANK { dict set YST $n [expr {$YTOP + 1.5}] }
set YPIN [expr {$YTOP + 3.5}]
dict for {n ys} $TY {
    set x [dict get $TX $n]; set w [tw $n]
    set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
    if {[lsearch $PORTS $n] >= 0} { set y2 $YTOP }
    if {[dict exists $YST $n]} { set y2 [dict get $YST $n] }
    rect metal4 [expr {$x - $w/2}] [expr {$y1 - $w/2}] [expr {$x + $w/2}] [expr {$y2 + $w/2}]
}

# ---- ports: every port labelled on its trunk's top; tank nodes up to TopMetal2 pins on the edge ------
# tank trunk, Metal5 strap at its own height, TopVia1 and TopVia2 to a TopMetal2 pin
proc pinx {n} { global TANK PIN_TM2 TM2_BR; return [expr {([lsearch $TANK $n] - 1.5) * ($PIN_TM2 + $TM2_BR + 1.0)}] }
foreach n $TANK {
    set x [dict get $TX $n]; set px [pinx $n]; set yst [dict get $YST $n]
    stack $x $yst 4 5
    rect metal5 [expr {min($x,$px) - 0.5}] [expr {$yst - 0.5}] [expr {max($x,$px) + 0.5}] [expr {$yst + 0.5}]
    stack $px $yst 5 7
    rect metal7 [expr {$px - $PIN_TM2/2}] [expr {$yst - 1.5}] [expr {$px + $PIN_TM2/2}] [expr {$YPIN + 3.0}]
}
set i 1
foreach n $PORTS {
    set x [dict get $TX $n]
    if {[lsearch $TANK $n] >= 0} {
        set px [pinx $n]
        box values [g [expr {$px - 1.0}]] [g [expr {$YPIN + 1.0}]] [g [expr {$px + 1.0}]] [g [expr {$YPIN + 3.0}]]
        label $n c metal7
    } else {
        set w [tw $n]
        box values [g [expr {$x - $w/2}]] [g [expr {$YTOP - 0.6}]] [g [expr {$x + $w/2}]] [g [expr {$YTOP}]]
        label $n c metal4
    }
    port make $i
    incr i
}

# ---- write ------------------------------------------------------------------------------------------
select top cell
puts "qvco_core: bbox [box values]"
save $TOP
gds write $TOP
quit -noprompt
