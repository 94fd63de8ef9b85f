# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/integ1.tcl
# writes build/layout/integ1.gds, or into $OUT

set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/layout"}]
file mkdir $out
namespace import ::tcl::mathop::*
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x0 y0 x1 y1} {
    box values [g $x0] [g $y0] [g $x1] [g $y1]
    paint $layer
}
# a square cut of via type t with pads on the two metals it joins
proc cut {t x y {pw 0.3} {ph 0.5}} {
    set lo [dict get {via1 m1 via2 m2 via3 m3 via4 m4 via5 m5} $t]
    set hi [dict get {via1 m2 via2 m3 via3 m4 via4 m5 via5 m6} $t]
    set s [expr {$t eq "via5" ? 0.31 : 0.1}]
    if {$t eq "via1"} { rect m1 [- $x 0.15] [- $y 0.15] [+ $x 0.15] [+ $y 0.15] } \
    else { rect $lo [- $x [/ $pw 2]] [- $y [/ $ph 2]] [+ $x [/ $pw 2]] [+ $y [/ $ph 2]] }
    rect $hi [- $x [/ $pw 2]] [- $y [/ $ph 2]] [+ $x [/ $pw 2]] [+ $y [/ $ph 2]]
    rect $t [- $x $s] [- $y $s] [+ $x $s] [+ $y $s]
}

# ---------------------------------------------------------------- device cells, made once
# pin points (um, cell origin at the device centre) as the generator draws one finger:
# D and S contacts at -/+ (l/2 + 0.19), the gate contact above; narrower than a contact, a dogbone
load _gen -silent
array set CELL {}
set KEYS {cap/25.77/25.77 n/3/8 n/10/2 n/8/8 n/0.15/15 n/0.3/0.13 n/1/0.13
    p/6/3 p/6/1 p/0.15/3 p/0.15/5 p/1/0.13}
foreach key $KEYS {
    lassign [split $key /] t w l
    set before [cellname list children _gen]
    box values 0 0 0 0
    if {$t eq "cap"} {
        magic::gencell sg13g2::cap_cmim c[llength $before] w $w l $l doports 0
        set pins {}
    } else {
        magic::gencell sg13g2::sg13_lv_${t}mos d[llength $before] w $w l $l nf 1 guard 0 \
            topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
        if {$w < 0.3} {
            set dx [expr {$l / 2.0 + 0.22}]; set dy -0.1; set gy 0.205
        } else {
            set dx [expr {$l / 2.0 + 0.19}]; set dy -0.095; set gy [expr {$w / 2.0 + 0.125}]
        }
        set pins [dict create D [list [expr {-$dx}] $dy] S [list $dx $dy] G [list 0 $gy]]
    }
    foreach c [cellname list children _gen] { if {$c ni $before} { set cn $c } }
    set CELL($key) [list $cn {} $pins]
}
foreach key $KEYS {
    lassign $CELL($key) cn bb pins
    load $cn
    select top cell
    set CELL($key) [list $cn [box values] $pins]
}
proc devcell {key} { global CELL; return $CELL($key) }
load integ1 -silent

# ---------------------------------------------------------------- nets
# high-impedance nets between quiet ones; switched nets last
set NETS {VSS SUMP VDD SUMN VCM TP REFP TN REFN CMC VBP RC VBN IB1 VBNC FP OUTP FBP TAIL FBN
    OUTN FN VBPC BP BN RP RN INP INN P1 P1B P1D P1DB P2 P2B DP DPB DN DNB RST RSTB SP SN
    nb0 nla nlb nk1 nk2}
set PORTS {VDD VSS INP INN REFP REFN VCM IB1 P1 P1B P1D P1DB P2 P2B DP DPB DN DNB RST RSTB
    OUTP OUTN FBP FBN SUMP SUMN CMC}

# ---------------------------------------------------------------- transistor segments
# item: {type w l D G S}; dummies have every terminal on their rail
proc useq {seq map} {
    set out {}
    foreach s $seq { lappend out [dict get $map $s] }
    return $out
}
# NMOS mirror 3/8: MBN at the centre, MT, MNSP, MNSN interdigitated about it, dummies at the ends
set nm {D {n 3 8 VSS VSS VSS} T {n 3 8 TAIL VBN VSS} P {n 3 8 SP VBN VSS}
        N {n 3 8 SN VBN VSS} B {n 3 8 VBN VBN VSS}}
set half {T P T N T P T N T P T N}
set S_nmirror [useq [concat D $half B [lreverse $half] D] $nm]
# input pair 10/2, ABBAABBA with dummies
set S_pair [useq {D A B B A A B B A D} {D {n 10 2 VSS VSS VSS} A {n 10 2 FP SUMP TAIL} B {n 10 2 FN SUMN TAIL}}]
# NMOS cascodes 8/8, ABBAABBA with dummies
set S_ncasc [useq {D A B B A A B B A D} {D {n 8 8 VSS VSS VSS} A {n 8 8 OUTP VBNC SP} B {n 8 8 OUTN VBNC SN}}]
# PMOS mirror 6/3: bias units at the centre, MPSP/MPSN interleaved about them
set pm {D {p 6 3 VDD VDD VDD} A {p 6 3 FP CMC VDD} B {p 6 3 FN CMC VDD} Q {p 6 3 VBP VBP VDD}
        C {p 6 3 VBN VBP VDD} E {p 6 3 VBNC VBP VDD}}
set S_pmirror [useq [concat D A B A B A B A B A B A B A C Q Q E B A B A B A B A B A B A B D] $pm]
# PMOS cascodes 6/1, ABBAABBA with dummies; the PMOS cascode bias diode and the keeper beside them
set S_pcasc [concat [useq {D A B B A A B B A D} {D {p 6 1 VDD VDD VDD} A {p 6 1 OUTP VBPC FP} B {p 6 1 OUTN VBPC FN}}] \
    [list {p 0.15 3 VBPC VBPC VDD} {p 0.15 5 nk1 P1 VDD} {p 0.15 5 nk2 P2 nk1} {p 0.15 5 CMC RSTB nk2}]]
# transmission gates {a b gate gate_bar}
set TG {
    S1P {BP INP P1D P1DB} S3P {BP REFP DP DPB} S4P {BP REFN DN DNB} S2P {TP VCM P1 P1B}
    S5P {TP SUMP P2 P2B} S1N {BN INN P1D P1DB} S3N {BN REFN DP DPB} S4N {BN REFP DN DNB}
    S2N {TN VCM P1 P1B} S5N {TN SUMN P2 P2B} R1P {RP FBP P1 P1B} R1N {RN FBN P1 P1B}
    R2P {RP VCM P2 P2B} R2N {RN VCM P2 P2B} T1P {SUMP FBP RST RSTB} T1N {SUMN FBN RST RSTB}
    T2P {RP FBP RST RSTB} T2N {RN FBN RST RSTB} T3P {TP SUMP RST RSTB} T3N {TN SUMN RST RSTB}
}
set S_psw [list {p 1 0.13 RC P1B CMC} {p 1 0.13 RC P2B VBP} {p 1 0.13 CMC RSTB VBP}]
dict for {n v} $TG { lassign $v a b gn gp; lappend S_psw [list p 1 0.13 $a $gp $b] }
# NMOS bias devices and switch halves
set S_nsw [list {n 0.15 15 VBNC VBNC VSS} {n 0.3 0.13 IB1 IB1 nb0} {n 0.3 0.13 IB1 IB1 nb0} \
    {n 0.3 0.13 nb0 IB1 VSS} {n 0.3 0.13 nb0 IB1 VSS} {n 0.3 0.13 VBP IB1 nla} \
    {n 0.3 0.13 nla IB1 VSS} {n 0.3 0.13 VBPC IB1 nlb} {n 0.3 0.13 nlb IB1 VSS}]
dict for {n v} $TG { lassign $v a b gn gp; lappend S_nsw [list n 1 0.13 $a $gn $b] }

# rows: {channel side kind items}; channel 1 holds the mirrors, channel 2 the rest
set SEGS [list [list 1 b n $S_nmirror] [list 1 t p $S_pmirror] [list 1 t p $S_pcasc] \
    [list 2 b n $S_pair] [list 2 b n $S_ncasc] [list 2 b n $S_nsw] [list 2 t p $S_psw]]

# ---------------------------------------------------------------- cap array data
# 6 x 4 active units, common centroid (each unit's mirror through the centre is its partner),
# one ring of dummies; top plate net / bottom plate net per unit;
# Metal4 buses in the gaps between rows, dropped onto Metal2 spines left of the array
set CAPW 25.77
set PX 30.0
set CAPH 26.97
set GAP 16.4
set PY [expr {$CAPH + $GAP}]
set U(CIP) {SUMP FBP}; set U(CIN) {SUMN FBN}; set U(CSP) {TP BP}; set U(CSN) {TN BN}
set U(CCP) {CMC FBP}; set U(CCN) {CMC FBN}; set U(CRP) {RC RP}; set U(CRN) {RC RN}; set U(D) {VSS VSS}
set ROWS {
    {CIP CIN CSP CCP CIP CIN}
    {CIN CIP CRP D   CIN CIP}
    {CIP CIN D   CRN CIP CIN}
    {CIN CIP CCN CSN CIN CIP}
}
proc unitat {c r} {
    global ROWS
    if {$c < 0 || $c > 5 || $r < 0 || $r > 3} { return D }
    return [lindex $ROWS $r $c]
}
proc rowy {r} { global PY GAP; expr {($r + 1) * $PY + $GAP} }
proc gapy {gp} { global PY; expr {($gp + 2) * $PY} }
# gap gp lies below row gp+1: top nets of row gp, bottom nets of row gp+1
for {set gp -2} {$gp <= 4} {incr gp} {
    set ns {}
    for {set c -1} {$c <= 6} {incr c} {
        if {$gp >= -1} { lappend ns [lindex $U([unitat $c $gp]) 0] }
        if {$gp <= 3} { lappend ns [lindex $U([unitat $c [expr {$gp + 1}]]) 1] }
    }
    # a VSS bus beside every signal bus
    set GN($gp) VSS
    foreach n [lsort -unique $ns] { if {$n ne "VSS"} { lappend GN($gp) $n VSS } }
}
proc gtrack {gp net} {
    global GN
    expr {[gapy $gp] + 1.0 + 1.0 * [lsearch $GN($gp) $net]}
}
set TRUNKS {VSS SUMP SUMN FBP FBN CMC TP TN BP BN RC RP RN}

# ---------------------------------------------------------------- channels and spines
# each channel has a Metal3 track for each net it serves; a net in more than one of the array and
# the two channels has a Metal2 spine on the left, joining its buses and tracks
foreach seg $SEGS {
    lassign $seg ch side kind items
    dict set CHN($ch) [expr {$kind eq "n" ? "VSS" : "VDD"}] 1
    foreach it $items { foreach n [lrange $it 3 5] { dict set CHN($ch) $n 1 } }
}
foreach n $TRUNKS { dict set CHN(1) $n 1 }
foreach n $PORTS { if {![dict exists $CHN(2) $n]} { dict set CHN(1) $n 1 } }
foreach ch {1 2} {
    set TRK($ch) {}
    foreach n $NETS { if {[dict exists $CHN($ch) $n]} { lappend TRK($ch) $n } }
}
# a VSS shield between every two spines but beside the supplies
set SPINES {}
foreach n $NETS {
    set k [expr {[dict exists $CHN(1) $n] + [dict exists $CHN(2) $n] + ($n in $TRUNKS)}]
    if {$k < 2} continue
    if {[llength $SPINES] && $n ni {VSS VDD} && [lindex $SPINES end] ni {VSS VDD}} { lappend SPINES VSS }
    lappend SPINES $n
}
proc trunkx {net} { global SPINES; expr {1.5 + 0.8 * [lsearch $SPINES $net]} }
set XR0 [expr {[trunkx [lindex $SPINES end]] + 2.0}]
set XA [expr {$XR0 - 1.0}]
set XARR1 [expr {$XA + 8 * $PX}]


lassign [devcell cap/$CAPW/$CAPW] capcell
for {set r -1} {$r <= 4} {incr r} {
    for {set c -1} {$c <= 6} {incr c} {
        lassign $U([unitat $c $r]) tnet bnet
        set xc [expr {$XA + ($c + 1) * $PX + $PX / 2}]
        set yc [expr {[rowy $r] + $CAPH / 2}]
        getcell $capcell child 0 0 parent [g $xc]um [g $yc]um
        # top plate: TopMetal1 stub north to its bus in the gap above, down to Metal4
        set ty [gtrack $r $tnet]
        set x [expr {$xc - 8}]
        set XEND($r,$tnet) $x
        rect m6 [- $x 0.82] [+ $yc 12.0] [+ $x 0.82] [+ $ty 0.82]
        cut via5 $x $ty 1.0 1.0
        cut via4 $x $ty 1.0 0.6
        # bottom plate: Metal5 stub south to its bus in the gap below
        set by [gtrack [expr {$r - 1}] $bnet]
        set x [expr {$xc + 8}]
        set XEND([expr {$r - 1}],$bnet) $x
        rect m5 [- $x 0.5] [- $by 0.5] [+ $x 0.5] [- $yc 13.0]
        cut via4 $x $by 1.0 0.6
    }
}
# buses, and their drops onto the trunks
for {set gp -2} {$gp <= 4} {incr gp} {
    set i 0
    foreach net $GN($gp) {
        set y [expr {[gapy $gp] + 1.0 + 1.0 * $i}]
        incr i
        set xt [trunkx $net]
        # a bus ends at its last stub; shields run the array's width
        set xe [expr {[info exists XEND($gp,$net)] && $net ne "VSS" ? $XEND($gp,$net) + 0.5 : $XARR1 - 2}]
        rect m4 [- $xt 0.25] [- $y 0.25] $xe [+ $y 0.25]
        cut via3 $xt $y 0.5 0.5
        cut via2 $xt $y 0.5 0.5
        if {![info exists TLO($net)] || $y < $TLO($net)} { set TLO($net) $y }
    }
}
set YARR1 [expr {[gapy 4] + $GAP}]

# ---------------------------------------------------------------- transistor rows
proc track {net ch} {
    global TRK YC0
    set i [lsearch $TRK($ch) $net]
    if {$i < 0} { error "no track for $net in channel $ch" }
    expr {$YC0($ch) + 0.3 + 0.6 * $i}
}
# reach of a row beyond its gate line
proc reach_of {ch side} {
    global SEGS
    set h 0
    foreach seg $SEGS {
        lassign $seg c s kind items
        if {$c != $ch || $s ne $side} continue
        foreach it $items {
            lassign $it t w l
            lassign [devcell $t/$w/$l] cn bb pins
            set h [expr {max($h, [lindex [dict get $pins G] 1] - [lindex $bb 1])}]
        }
    }
    return $h
}
set y [expr {$YARR1 + 2.0}]
foreach ch {1 2} {
    set YGB($ch) [expr {$y + [reach_of $ch b] + 1.5}]
    set YC0($ch) [expr {$YGB($ch) + 2.5}]
    set YGT($ch) [expr {$YC0($ch) + 0.6 * [llength $TRK($ch)] + 2.5}]
    set y [expr {$YGT($ch) + [reach_of $ch t] + 3.0}]
}

# pins of one placed device: {x y net}
proc place {item x side ch} {
    global YGB YGT
    lassign $item t w l nd ng ns
    lassign [devcell $t/$w/$l] cn bb pins
    lassign [dict get $pins D] dx dy
    lassign [dict get $pins S] sx sy
    lassign [dict get $pins G] gx gy
    # S/D via below the gate pad's reach; gate via on the pad, or on an escape left of D
    set top [expr {$gy - 0.08 - 0.22 - 0.15}]
    set pl [list [list $dx [expr {min($dy, $top)}] $nd] [list $sx [expr {min($sy, $top)}] $ns]]
    set lx0 [lindex $bb 0]
    set esc {}
    if {$l < 1} {
        set ex [expr {$dx - 0.58}]
        set esc [list [- $ex 0.15] [- $gy 0.08] $gx [+ $gy 0.08]]
        lappend pl [list $ex $gy $ng]
        set lx0 [expr {min($lx0, $ex - 0.15)}]
    } else {
        lappend pl [list $gx $gy $ng]
    }
    set lx1 [lindex $bb 2]
    if {$side eq "b"} {
        set ox [expr {$x - $lx0}]
        set oy [expr {$YGB($ch) - $gy}]
        getcell $cn child 0 0 parent [g $ox]um [g $oy]um
        set sg 1; set next [expr {$ox + $lx1}]
        set ylo [expr {$oy + [lindex $bb 1]}]; set yhi [expr {$oy + [lindex $bb 3]}]
    } else {
        set ox [expr {$x + $lx1}]
        set oy [expr {$YGT($ch) + $gy}]
        getcell $cn 180 child 0 0 parent [g $ox]um [g $oy]um
        set sg -1; set next [expr {$ox - $lx0}]
        set ylo [expr {$oy - [lindex $bb 3]}]; set yhi [expr {$oy - [lindex $bb 1]}]
    }
    if {$esc ne ""} {
        lassign $esc a b c d
        rect m1 [expr {$ox + $sg * $a}] [expr {$oy + $sg * $b}] [expr {$ox + $sg * $c}] [expr {$oy + $sg * $d}]
    }
    set out {}
    foreach p $pl {
        lassign $p px py net
        lappend out [list [expr {$ox + $sg * $px}] [expr {$oy + $sg * $py}] $net]
    }
    return [list $next $ylo $yhi $out]
}

proc reach {net ch x} {
    global XLO XHI
    if {![info exists XLO($ch,$net)] || $x < $XLO($ch,$net)} { set XLO($ch,$net) $x }
    if {![info exists XHI($ch,$net)] || $x > $XHI($ch,$net)} { set XHI($ch,$net) $x }
}
# Metal2 up from a row below its channel, Metal4 down from a row above
proc riser {x y net side ch} {
    reach $net $ch $x
    set ty [track $net $ch]
    if {$side eq "b"} {
        cut via1 $x $y
        rect m2 [- $x 0.15] [- $y 0.25] [+ $x 0.15] [+ $ty 0.15]
        cut via2 $x $ty 0.3 0.3
    } else {
        cut via1 $x $y
        cut via2 $x $y
        cut via3 $x $y
        rect m4 [- $x 0.15] [- $ty 0.15] [+ $x 0.15] [+ $y 0.25]
        cut via3 $x $ty 0.3 0.3
    }
}

# a segment: devices in one guard ring (ptap for n, n-well with ntap for p), tied to its rail
proc segment {ch side kind items x} {
    global YGB YGT
    set x0 $x
    set x [expr {$x + 2.0}]
    set ylo 1e9; set yhi -1e9
    set allpins {}
    foreach it $items {
        lassign [place $it $x $side $ch] x a b pins
        set x [expr {$x + 0.6}]
        set ylo [expr {min($ylo, $a)}]; set yhi [expr {max($yhi, $b)}]
        foreach p $pins { lappend allpins $p }
    }
    set x1 [expr {$x + 1.4}]
    if {$side eq "b"} { set r0 [expr {$ylo - 1.0}]; set r1 [expr {$YGB($ch) + 1.2}]; set ry $r1 } \
    else { set r0 [expr {$YGT($ch) - 1.2}]; set r1 [expr {$yhi + 1.0}]; set ry $r0 }
    box values [g $x0]um [g $r0]um [g $x1]um [g $r1]um
    if {$kind eq "n"} { sg13g2::subconn_guard_draw; set rail VSS } \
    else { sg13g2::nwell_draw; set rail VDD }
    lappend allpins [list [expr {$x0 + 0.6}] $ry $rail]
    foreach p $allpins {
        lassign $p px py net
        riser $px $py $net $side $ch
    }
    return [expr {$x1 + 4.0}]
}

foreach seg $SEGS {
    lassign $seg ch side kind items
    if {![info exists XNEXT($ch,$side)]} { set XNEXT($ch,$side) $XR0 }
    set XNEXT($ch,$side) [segment $ch $side $kind $items $XNEXT($ch,$side)]
}

# ---------------------------------------------------------------- tracks, spines, ports
foreach net $SPINES {
    foreach ch {1 2} { if {[dict exists $CHN($ch) $net]} { reach $net $ch [trunkx $net] } }
}
foreach net $PORTS {
    set ch [expr {[dict exists $CHN(1) $net] ? 1 : 2}]
    reach $net $ch 0.5
    set PCH($net) $ch
}
set YTOP [track [lindex $TRK(2) end] 2]
set i 0
foreach net $SPINES {
    set xt [expr {1.5 + 0.8 * $i}]
    incr i
    if {$net eq "VSS" && $xt != [trunkx VSS]} {
        # shield
        foreach ch {1 2} { reach VSS $ch $xt; cut via2 $xt [track VSS $ch] 0.3 0.3 }
        rect m2 [- $xt 0.15] [- $TLO(VSS) 0.25] [+ $xt 0.15] [+ $YTOP 0.25]
        continue
    }
    set ys {}
    if {[info exists TLO($net)]} { lappend ys $TLO($net) }
    foreach ch {1 2} {
        if {[dict exists $CHN($ch) $net]} {
            set y [track $net $ch]
            lappend ys $y
            cut via2 $xt $y 0.3 0.3
        }
    }
    set ys [lsort -real $ys]
    rect m2 [- $xt 0.15] [- [lindex $ys 0] 0.25] [+ $xt 0.15] [+ [lindex $ys end] 0.25]
}
# a track runs from its first connection to its last
foreach ch {1 2} {
    foreach net $TRK($ch) {
        set y [track $net $ch]
        rect m3 [- $XLO($ch,$net) 0.3] [- $y 0.15] [+ $XHI($ch,$net) 0.3] [+ $y 0.15]
    }
}
foreach port $PORTS {
    set y [track $port $PCH($port)]
    box values 0.6um [g [- $y 0.1]]um 0.8um [g [+ $y 0.1]]um
    label $port c m3
}

select top cell
puts "integ1 bbox [box values]"
gds write $out/integ1.gds
quit -noprompt
