# Magic layout of core (mux, trimdac, amp); run from build/layout, writes core.mag and core.gds

# Device sizes from the schematics, um: kind, W, L, and the number of equal parts
# that W is drawn in (LVS merges them back)
array set size {
    unit  {sg13_lv_pmos 0.3 80 1}
    sw    {sg13_lv_pmos 0.5 0.5 1}
    swn   {sg13_lv_nmos 0.5 0.5 1}
    M1    {sg13_lv_nmos 20 2 4}
    MT    {sg13_lv_nmos 5.5 10 1}
    MF    {sg13_lv_pmos 7 10 2}
    MC    {sg13_lv_pmos 4 2 1}
    MNC   {sg13_lv_nmos 2 4 1}
    MN    {sg13_lv_nmos 2 10 1}
    M5    {sg13_lv_nmos 0.5 40 1}
    M6    {sg13_lv_pmos 1.5 10 1}
    MPR   {sg13_lv_nmos 0.5 0.5 1}
    CX    {cap_cmim 9 9 1}
}
# unit: trimdac U*; sw: trimdac SA*, SB*, SHB, SHD and mux S1, S2, SC, SN;
# swn: mux S2N, SCN, SNN; M1: amp M1 and M2; MF: MFA and MFB; MC: MCA and MCB;
# MNC: MNCA and MNCB; MN: MNA and MNB; M5: M5 and M5R; M6: M6 and M6R; the rest as in amp

set ports {VDDA VSSA VC1 VC2 VBE1 SEL1B SEL2B SEL2 SELCB HALF HALFB T0 T1 T2 T3 T4 T5
    T0B T1B T2B T3B T4B T5B PRE VBP VBPC VBN VBD AOUT}

# Rows from top to bottom: name, well, devices as {size left gate right}
# N2 and N3 start with a substrate tie. Each part of N+ diffusion must lie within 20 um of a
# tie (rule LU.b), and the ring alone is 20.4 um from the left end of N2; N3 takes the same
# tie so that both rows of the input pair see the same surroundings.
set rows {
    P2 p {
        {tie VDDA} {sw D5 T5B FA} {sw D5 T5 FB} {sw D4 T4B FA} {sw D4 T4 FB}
        {sw D3 T3B FA} {sw D3 T3 FB} {sw D2 T2B FA} {sw D2 T2 FB}
        {sw D1 T1B FA} {sw D1 T1 FB} {tie VDDA} {sw D0 T0B FA} {sw D0 T0 FB}
        {sw DH HALFB FB} {sw DH HALF VSSA}
        {sw VC1 SEL1B INP} {sw VC2 SEL2B INP} {sw VBE1 SELCB INP} {sw VBE1 VSSA INN} {tie VDDA}
    }
    P3 p {
        {tie VDDA} {MF VDDA VBP FA} {MF VDDA VBP FB} {tie VDDA} {MF FB VBP VDDA} {MF FA VBP VDDA}
        {tie VDDA} {MC FA VBPC X1} {MC FB VBPC X2} {M6 AOUT VBP VDDA} {M6 VDDA VBP VREF} {tie VDDA}
    }
    N1 n {
        {MNC X1 X1 NA} {MN NA NA VSSA} {MN VSSA NA NB} {MNC NB X1 X2}
        {swn INP SEL2 VC2} {swn INP HALF VBE1} {swn INN VDDA VBE1} {MPR X2 PRE VREF}
    }
    N5 n {
        {M5 AOUT X2 VSSA} {M5 VSSA VREF VREF}
    }
    N2 n {
        {tie VSSA} {M1 VSSA VSSA VSSA} {M1 FA INP TAIL} {M1 FB INN TAIL} {M1 TAIL INN FB} {M1 TAIL INP FA} {M1 VSSA VSSA VSSA}
    }
    N3 n {
        {tie VSSA} {M1 VSSA VSSA VSSA} {M1 FB INN TAIL} {M1 FA INP TAIL} {M1 TAIL INP FA} {M1 TAIL INN FB} {M1 VSSA VSSA VSSA}
    }
    N4 n {
        {MT TAIL VBN VSSA}
    }
}

# DAC array: two dummies at each end, then unit rows paired about the centre.
# Pair j holds rows 31-j and 32+j; the lowest set bit of j picks the group, so
# bit 5 takes every other pair, bit 4 every fourth, and so on, and each group's
# centroid sits on the array centre. Pair 0 holds bit 0 and the half cell.
set dacrows {dummy dummy}
for {set r 0} {$r < 64} {incr r} {
    if {$r % 16 == 0} {lappend dacrows tap}
    set j [expr {$r < 32 ? 31 - $r : $r - 32}]
    if {$j == 0} {
        set group [expr {$r == 31 ? "D0" : "DH"}]
    } else {
        set bit 5
        while {($j & 1) == 0} {set j [expr {$j >> 1}]; incr bit -1}
        set group D$bit
    }
    lappend dacrows $group
}
lappend dacrows tap dummy dummy

# Every group must hold its binary weight of units, centred on the array
set index 0
foreach group $dacrows {
    if {[string match D* $group]} {
        incr count($group)
        set sum($group) [expr {[info exists sum($group)] ? $sum($group) + $index : $index}]
        incr index
    }
}
foreach {group weight} {D0 1 D1 2 D2 4 D3 8 D4 16 D5 32 DH 1} {
    if {$count($group) != $weight} {error "DAC group $group holds $count($group) units"}
    if {$weight > 1 && $sum($group) != $weight * 63 / 2.0} {error "DAC group $group is off centre"}
}

# Grid, um
set pitch_dac 1.2
set lane 0.6
set spine 0.6
set gap 0.6

# Spines right of the rings. Each matched pair has a quiet bias line between its two
# halves, which couples equally to both and keeps their mutual capacitance small.
set spine_order {VDDA INP VBPC INN VSSA FA VBN FB TAIL X1 NA X2 VREF AOUT VC1 VC2 VBE1 SEL1B SEL2B
    SEL2 SELCB HALF HALFB T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B T5 T5B PRE VBP}
set dac_spines {D0 D1 D2 D3 D4 D5 DH}
set matched {{INP INN} {FA FB}}

# ---- drawing helpers ----

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Via between metal n and n+1, pads of 0.3 um on both
proc via {n x y {pad 0.3}} {
    set h [expr {$pad / 2.0}]
    rect m$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect m[expr {$n + 1}] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Stacked vias; the metals in between get pads large enough for the minimum area
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {via $n $x $y 0.4}
}

# Well or substrate tie: diffusion, contact and first metal
proc tie {x1 y1 x2 y2 diff cont {inset 0.1}} {
    rect $diff $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
    rect $cont [expr {$x1 + $inset}] [expr {$y1 + 0.1}] [expr {$x2 - $inset}] [expr {$y2 - 0.1}]
}

# Kind, W and L of one drawn part
proc part {key} {
    global size
    lassign $size($key) kind w l parts
    return [list $kind [expr {$w / double($parts)}] $l]
}

# One cell for each device size, drawn by the kit's generator at its origin
proc devcell {key} {
    global made bbox
    lassign [part $key] kind w l
    set name [string map {. p} "${kind}_w${w}_l${l}"]
    if {![info exists made($name)]} {
        load $name
        box values 0 0 0 0
        if {$kind eq "cap_cmim"} {
            set params [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l doports 0]]
        } else {
            set params [dict merge [sg13g2::${kind}_defaults] \
                [list w $w l $l nf 1 m 1 topc 1 botc 0 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0]]
        }
        sg13g2::${kind}_draw $params
        select top cell
        set bbox($name) [box values]
        select clear
        load core
        set made($name) 1
    }
    return $name
}

proc place {key x y} {
    global bbox
    set name [devcell $key]
    lassign $bbox($name) x1 y1
    box [expr {$x + $x1}]um [expr {$y + $y1}]um [expr {$x + $x1}]um [expr {$y + $y1}]um
    getcell $name
}

# Terminals of a device at origin (x, y): drawn with its gate contact on top only,
# so the diffusion centre sits 0.095 um below the origin.
proc terminals {key x y} {
    lassign [part $key] kind w l
    set yd [expr {$y - 0.095}]
    set dx [expr {$l / 2.0 + 0.19}]
    return [list [expr {$x - $dx}] $yd $x [expr {$yd + $w / 2.0 + 0.22}] [expr {$x + $dx}] $yd]
}

# Tap ring: diffusion 0.5 um, contact strip and first metal along its middle
proc ring {x1 y1 x2 y2 diff cont} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diff [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect m1 [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]
    }
    foreach {a b c d} [list [expr {$x1 + 0.4}] $y1 [expr {$x2 - 0.4}] $y1  [expr {$x1 + 0.4}] $y2 [expr {$x2 - 0.4}] $y2 \
                             $x1 [expr {$y1 + 0.4}] $x1 [expr {$y2 - 0.4}]  $x2 [expr {$y1 + 0.4}] $x2 [expr {$y2 - 0.4}]] {
        rect $cont [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]
    }
}

proc portlabel {name x y layer} {
    global ports labelled
    set labelled($name) 1
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

# ---- start ----

drc off
load core
box values 0 0 0 0

# DAC array, centred on x = 0, first row at the top
set dac_top 0.0
set ring_left -42.0
set dac_spine_x0 41.4
set ring_right [expr {$dac_spine_x0 + [llength $dac_spines] * $spine + 0.6}]
set i 0
foreach name $dac_spines {
    set spinex($name) [expr {$dac_spine_x0 + $i * $spine}]
    incr i
}

set r 0
foreach group $dacrows {
    set y [expr {$dac_top - 1.5 - $r * $pitch_dac}]
    if {$group eq "tap"} {
        # well ties across the array, for the latch-up distance
        tie $ring_left [expr {$y - 0.25}] $ring_right [expr {$y + 0.25}] nsd nsc 0.8
        incr r
        continue
    }
    place unit 0 $y
    lassign [terminals unit 0 $y] xs ys xg yg xd yd
    hwire m1 $ys $ring_left $xs 0.2
    if {$group eq "dummy"} {
        # all terminals on VDDA, gate tied to the drain, so that LVS drops the dummies
        hwire m1 $yd $xd $ring_right 0.2
        rect m1 [expr {$xd - 0.4}] [expr {$yd - 0.1}] [expr {$xd + 0.1}] [expr {$yg + 0.1}]
        incr r
        continue
    }
    hwire m1 $yd $xd $spinex($group) 0.2
    stack $spinex($group) $yd 1 3
    lappend taps($group) $yd
    via 1 0 $yg
    set gate_y $yg
    if {![info exists gate_top]} {set gate_top $yg}
    incr r
}
set dac_bottom [expr {$dac_top - 1.5 - ($r - 1) * $pitch_dac}]
vwire m2 0 $gate_top $gate_y
set vbd_y [expr {($gate_top + $gate_y) / 2.0}]

# Rows and their lanes
proc row_nets {devices which} {
    set nets {}
    foreach dev $devices {
        lassign $dev key left gate right
        if {$which eq "gate" && $key eq "tie"} continue
        if {$which eq "gate"} {
            if {[lsearch -exact $nets $gate] < 0} {lappend nets $gate}
        } else {
            if {$key eq "tie"} {set right $left}
            foreach net [list $left $right] {
                if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
            }
        }
    }
    return [lsort -command lane_rank $nets]
}

# Lane order in a channel: the second stage's nets first and the inputs last. Supply and
# tail lanes sit between FA and FB and between them and the inputs, to keep the folding
# nodes' mutual capacitance and their coupling to INP and INN small.
proc lane_rank {a b} {
    set order {AOUT VREF X2 X1 NA NB PRE}
    set last {FA VDDA TAIL FB VSSA INP INN}
    foreach net {a b} {
        set value [set $net]
        if {[lsearch -exact $order $value] >= 0} {
            set rank($net) [lsearch -exact $order $value]
        } elseif {[lsearch -exact $last $value] >= 0} {
            set rank($net) [expr {20 + [lsearch -exact $last $value]}]
        } else {
            set rank($net) 10
        }
    }
    return [expr {$rank(a) - $rank(b)}]
}

# Rows end at the right ring side, next to the spines
proc advance {dev} {
    global gap
    set key [lindex $dev 0]
    if {$key eq "tie"} {return [expr {0.6 + $gap}]}
    lassign [part $key] kind w l
    set step [expr {$l + 0.68 + $gap}]
    if {$kind eq "sg13_hv_nmos"} {set step [expr {$step + 2.0}]}
    return $step
}

set y [expr {$dac_bottom - 1.2}]
set previous_well p
set n_ring_left $ring_right
foreach {rowname well devices} $rows {
    set width 0
    foreach dev $devices {set width [expr {$width + [advance $dev]}]}
    set xstart [expr {$ring_right - 1.0 - $width}]
    if {$well eq "n"} {set n_ring_left [expr {min($n_ring_left, $xstart - 1.0)}]}

    if {$well ne $previous_well} {
        set p_ring_bottom [expr {$y + $lane - 0.9}]
        set n_ring_top [expr {$p_ring_bottom - 3.0}]
        set y [expr {$n_ring_top - 1.2}]
        set previous_well $well
    }

    foreach net [row_nets $devices gate] {
        set lanes($rowname,gate,$net) $y
        set y [expr {$y - $lane}]
    }

    set top_ext 0
    set bottom_ext 0
    foreach dev $devices {
        if {[lindex $dev 0] eq "tie"} continue
        lassign [part [lindex $dev 0]] kind w l
        set top_ext [expr {max($top_ext, $w / 2.0 + 0.45)}]
        set bottom_ext [expr {max($bottom_ext, $w / 2.0 + 0.55)}]
    }
    set rowy [expr {$y + $lane - 0.6 - $top_ext}]
    set x $xstart
    foreach dev $devices {
        lassign $dev key left gate right
        if {$key eq "tie"} {
            set x [expr {$x + 0.3}]
            if {$well eq "p"} {
                tie [expr {$x - 0.3}] [expr {$rowy - 0.6}] [expr {$x + 0.3}] [expr {$rowy + 0.4}] nsd nsc
            } else {
                tie [expr {$x - 0.3}] [expr {$rowy - 0.6}] [expr {$x + 0.3}] [expr {$rowy + 0.4}] psd psc
            }
            lappend drops($rowname,sd,$left) [list $x [expr {$rowy - 0.1}]]
            set x [expr {$x + 0.3 + $gap}]
            continue
        }
        lassign [part $key] kind w l
        set half [expr {$l / 2.0 + 0.34}]
        if {$kind eq "sg13_hv_nmos"} {set x [expr {$x + 2.0}]}
        set x [expr {$x + $half}]
        place $key $x $rowy
        lassign [terminals $key $x $rowy] xl yl xg yg xr yr
        lappend drops($rowname,sd,$left) [list $xl $yl]
        lappend drops($rowname,sd,$right) [list $xr $yr]
        lappend drops($rowname,gate,$gate) [list $xg $yg]
        set x [expr {$x + $half + $gap}]
    }
    set rowys($rowname) $rowy

    set y [expr {$rowy - $bottom_ext - 0.6}]
    foreach net [row_nets $devices sd] {
        set lanes($rowname,sd,$net) $y
        set y [expr {$y - $lane}]
    }
}
set n_ring_bottom [expr {$y + $lane - 0.9}]

# Rings, wells
set p_ring_top [expr {$dac_top + 0.3}]
ring $ring_left $p_ring_bottom $ring_right $p_ring_top nsd nsc
rect nwell [expr {$ring_left - 0.8}] [expr {$p_ring_bottom - 0.8}] [expr {$ring_right + 0.8}] [expr {$p_ring_top + 0.8}]
ring $n_ring_left $n_ring_bottom $ring_right $n_ring_top psd psc

# Spine x positions
set x0 [expr {$ring_right + 2.0}]
set i 0
foreach net $spine_order {
    set spinex($net) [expr {$x0 + $i * $spine}]
    incr i
}
set spine_end [expr {$x0 + $i * $spine}]

# Lanes: every terminal drops a vertical first-metal stub onto its lane
foreach key [array names lanes] {
    lassign [split $key ,] rowname kind net
    set ly $lanes($key)
    set xs {}
    foreach drop $drops($rowname,$kind,$net) {
        lassign $drop dx dy
        vwire m1 $dx $dy $ly
        via 1 $dx $ly
        lappend xs $dx
    }
    if {[info exists spinex($net)]} {
        lappend xs $spinex($net)
        via 2 $spinex($net) $ly
        lappend taps($net) $ly
    }
    set lane_x($key) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# A net on lanes in two channels needs a spine to join them
foreach key [array names lanes] {
    set net [lindex [split $key ,] 2]
    if {![info exists spinex($net)]} {lappend channels($net) $key}
}
foreach net [array names channels] {
    if {[llength $channels($net)] > 1} {error "net $net lies in [llength $channels($net)] channels and has no spine"}
}

# Matched pairs: both lanes of a row span the same length
foreach pair $matched {
    lassign $pair a b
    foreach key [array names lanes "*,$a"] {
        set other [string map [list ",$a" ",$b"] $key]
        if {![info exists lanes($other)]} continue
        set lo [expr {min([lindex $lane_x($key) 0], [lindex $lane_x($other) 0])}]
        set hi [expr {max([lindex $lane_x($key) 1], [lindex $lane_x($other) 1])}]
        set lane_x($key) [list $lo $hi]
        set lane_x($other) [list $lo $hi]
    }
}
foreach key [array names lanes] {
    hwire m2 $lanes($key) {*}$lane_x($key)
}

# Supplies: ring sides onto their spines at every row
foreach {rowname well devices} $rows {
    set ry $rowys($rowname)
    set net [expr {$well eq "p" ? "VDDA" : "VSSA"}]
    hwire m1 $ry $ring_right [expr {$ring_right + 0.6}]
    via 1 [expr {$ring_right + 0.5}] $ry
    hwire m2 $ry [expr {$ring_right + 0.5}] $spinex($net)
    via 2 $spinex($net) $ry
    lappend taps($net) $ry
}

# Cap on the second stage's gate, inside the NMOS ring left of the input pair; Metal4
# straps run over the rows to the spines. The top plate leaves on TopMetal1 to a Metal5 island.
set cap_x [expr {$n_ring_left + 7.0}]
set cap_y $rowys(N3)
place CX $cap_x $cap_y
set tab_y [expr {$cap_y - 3.5}]
rect m5 [expr {$cap_x + 5.0}] [expr {$tab_y - 0.3}] [expr {$cap_x + 8.0}] [expr {$tab_y + 0.3}]
stack [expr {$cap_x + 7.6}] $tab_y 4 5
hwire m4 $tab_y [expr {$cap_x + 7.6}] $spinex(VSSA)
via 3 $spinex(VSSA) $tab_y
lappend taps(VSSA) $tab_y
set top_y [expr {$cap_y + 3.0}]
rect m6 [expr {$cap_x - 4.3}] [expr {$cap_y - 4.3}] [expr {$cap_x + 4.3}] [expr {$cap_y + 4.3}]
rect m6 [expr {$cap_x + 4.3}] [expr {$top_y - 1.0}] [expr {$cap_x + 9.8}] [expr {$top_y + 1.0}]
set island_x [expr {$cap_x + 8.8}]
rect m5 [expr {$island_x - 0.5}] [expr {$top_y - 0.5}] [expr {$island_x + 0.5}] [expr {$top_y + 0.5}]
rect via5 [expr {$island_x - 0.31}] [expr {$top_y - 0.31}] [expr {$island_x + 0.31}] [expr {$top_y + 0.31}]
stack $island_x $top_y 4 5
hwire m4 $top_y $island_x $spinex(X2)
via 3 $spinex(X2) $top_y
lappend taps(X2) $top_y

# Spines; matched pairs get the same length
foreach net [concat $spine_order $dac_spines] {
    if {![info exists taps($net)]} {
        if {[lsearch -exact $ports $net] >= 0} {error "port $net has no connection"}
        continue
    }
    set span($net) [list [tcl::mathfunc::min {*}$taps($net)] [tcl::mathfunc::max {*}$taps($net)]]
}
foreach pair $matched {
    lassign $pair a b
    set lo [expr {min([lindex $span($a) 0], [lindex $span($b) 0])}]
    set hi [expr {max([lindex $span($a) 1], [lindex $span($b) 1])}]
    set span($a) [list $lo $hi]
    set span($b) [list $lo $hi]
}
foreach net [array names span] {
    lassign $span($net) lo hi
    if {$hi - $lo < 0.6} {set hi [expr {$lo + 0.6}]}
    vwire m3 $spinex($net) $lo $hi
    if {[lsearch -exact $ports $net] >= 0} {
        portlabel $net $spinex($net) [expr {($lo + $hi) / 2.0}] m3
    }
}
portlabel VBD 0 $vbd_y m2
foreach net $ports {
    if {![info exists labelled($net)]} {error "port $net has no label"}
}

# ---- write ----
select top cell
puts "core: [box values]"
save core
writeall force
gds write core.gds
quit -noprompt
