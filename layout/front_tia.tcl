# TIA
# One channel of metal4 trunks runs between the NMOS mirror row in the
# south and the row of PMOS devices, input pair, Cc and Rz above it. Rf and
# Cf sit at the east edge, where the ALC's copy of Rf meets them.

# Row of one-finger units in the order of roles (D for a dummy). Sources are
# strapped on m2 at cy + ds (point tag.s), every drain has its own pad at
# cy + dd (points listed in tia_drains(tag.ROLE)), and the gates of the
# active units are joined on m1 on side gside.
proc tia_row {tag gen x y w l roles gside ds dd} {
    global geo tia_drains
    set active {}
    set k 0
    foreach role $roles {
        set name tia_$tag$k
        set x [mos $name $gen $x $y $w $l 1]
        if {$role eq "D"} {
            mos_dummy $name
        } else {
            lappend active $name
            mos_sd $tag.$k $name 1 $dd
            lappend tia_drains($tag.$role) $tag.$k 0
        }
        incr k
    }
    set first [lindex $active 0]
    set last [lindex $active end]
    lassign $geo($first) cx cy hw hh w pitch nf gate
    set ys [expr {$cy + $ds}]
    foreach name $active {
        via_at m1 m2 [mos_col $name 0] $ys 0.5
    }
    set x0 [mos_col $first 0]
    set x1 [mos_col $last 0]
    rect m2 [expr {$x0 - 0.25}] [expr {$ys - 0.25}] [expr {$x1 + 0.25}] [expr {$ys + 0.25}]
    set ::pt($tag.s) [list m2 $x0 $x1 $ys]
    set yg [expr {$cy + $gside * ($w / 2.0 + $gate)}]
    rect m1 [expr {[mos_col $first 0] + 0.165}] [expr {min($yg, $yg + $gside * 0.23)}] \
        [expr {[mos_col $last 1] - 0.165}] [expr {max($yg, $yg + $gside * 0.23)}]
    return $x
}

# m2 bar through the named pads, registered as point tag
proc tia_bar {tag points} {
    set xs {}
    foreach p $points {
        lassign $::pt($p) layer x0 x1 y
        lappend xs $x0 $x1
    }
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    rect m2 [expr {$x0 - 0.25}] [expr {$y - 0.25}] [expr {$x1 + 0.25}] [expr {$y + 0.25}]
    set ::pt($tag) [list m2 $x0 $x1 $y]
}

# A trunk whose m3 drops are also kept in tia_drops, so that drops of
# different nets that would touch are caught before the GDS is written.
proc tia_net {net track args} {
    foreach {point dx} $args {
        if {[info exists ::pt($point)]} {
            set point $::pt($point)
        }
        lassign $point layer x0 x1 y
        set x [expr {$x0 + $dx}]
        set y0 [expr {min($y, $track) - 0.25}]
        set y1 [expr {max($y, $track) + 0.25}]
        foreach drop $::tia_drops {
            lassign $drop other xo yo0 yo1
            if {$other ne $net && abs($x - $xo) < 0.81 && $y0 < $yo1 + 0.3 && $yo0 < $y1 + 0.3} {
                error "$net drop at $x meets $other at $xo"
            }
        }
        lappend ::tia_drops [list $net $x $y0 $y1]
    }
    trunk $net $track {*}$args
}

proc draw_tia {} {
    global geo pt tia_drains
    cellname create tia
    load tia
    array unset geo
    array unset pt
    array unset tia_drains
    set ::tia_drops {}

    # FLOORPLAN
    set north 38.0
    set pin_y [expr {$north - 3.5}]
    set yp 19.0             ;# lower ring edge of the upper row
    set xcf 141.0           ;# Cf, lower-left of its plate
    set ycf 1.0
    set xrf [expr {$xcf + 27.5}]
    array set track {VSS 6.0 OUT 7.2 TAIL 8.4 NB 9.6 VDD 10.8 IB 12.0 CZ 13.2 N1 14.4 MIR 15.6 IN 16.8}
    set pins {VSS 0.5 VDD 9.5 IB 61.5 OUT 86.0}     ;# west edges

    # NMOS MIRROR ROW
    # XMN0 in the middle, the six tail units at mirrored places, the
    # fourteen sink units around them.
    set roles {D O O T O O T O O T O N O T O O T O O T O O D}
    tia_row n nfet_01v8 0.265 0.265 2 4 $roles 1 -0.45 0.45
    mos_gate n.g tia_n11 1 [lindex $geo(tia_n11) 0]
    mos_ring n.vss tia_n10 1 [lindex $geo(tia_n10) 0]

    # UPPER ROW: PMOS MIRROR
    # Five IB diode units with the NB unit among them.
    set x [tia_row p pfet_01v8_lvt 17.0 $yp 2 4 {D A A B A A A D} -1 0.45 -0.45]
    mos_gate p.g tia_p4 -1 [lindex $geo(tia_p4) 0]
    mos_ring p.vdd tia_p2 -1 [lindex $geo(tia_p2) 0]

    # UPPER ROW: MIRROR LOAD AND OUTPUT DEVICE
    set x [tia_row m pfet_01v8_lvt 65.0 $yp 3 2 {D A B D} -1 0.75 -0.75]
    mos_gate m.g tia_m1 -1 [lindex $geo(tia_m1) 0]
    mos_ring m.vdd tia_m0 -1 [lindex $geo(tia_m0) 0]
    mos tia_mp6 pfet_01v8_lvt [expr {$x + 0.5}] $yp 6 0.75 4
    mos_bridge tia_m3 tia_mp6
    mos_sd mp6.s tia_mp6 0 1.5
    mos_sd mp6.d tia_mp6 1 -1.5
    mos_gate mp6.g tia_mp6 -1 [lindex $geo(tia_mp6) 0]

    # UPPER ROW: CC AND RZ
    mim tia_cc 90.0 [expr {$yp + 1.0}] 13.3 -4 4
    poly_res tia_rz 107.0 $yp 10 4
    res_chain tia_rz 0 4
    res_term rz.a tia_rz 0 -1
    res_term rz.b tia_rz 3 -1
    res_side rz.vss tia_rz

    # INPUT PAIR
    # XMN1 (A, gate IN) and XMN2 (B, gate VREF) in four units each, ABBA
    # twice with a dummy at each end. IN joins its gates below the row,
    # VREF above it.
    set x 114.0
    set k 0
    foreach role {D A B B A A B B A D} {
        set name tia_q$k
        set x [mos $name nfet_01v8_lvt $x $yp 7.5 1 1]
        lassign $geo($name) cx cy
        switch $role {
            D {
                mos_dummy $name
            }
            A {
                mos_gate q.g$k $name -1 $cx
                mos_sd q.d$k $name 1 -2.0
                lappend gates(A) q.g$k
                lappend drains(A) q.d$k
            }
            B {
                mos_gate q.g$k $name 1 $cx
                mos_sd q.d$k $name 1 2.0
                lappend gates(B) q.g$k
                lappend drains(B) q.d$k
            }
        }
        if {$role ne "D"} {
            mos_sd q.s$k $name 0 0
            lappend sources q.s$k
        }
        incr k
    }
    tia_bar q.in $gates(A)
    tia_bar q.vref $gates(B)
    tia_bar q.mir $drains(A)
    tia_bar q.n1 $drains(B)
    tia_bar q.tail $sources

    # CF AND RF
    # The ALC draws its copy of Rf mirrored across the boundary, so the
    # centre of Rf's lower end contact must stay at y = 10. That end is FB
    # and meets Cf's bottom-plate contact on m4. The upper end is IN, led on
    # m3 over Cf's north edge to the IN strip that rises from the top plate.
    set lrf 13.59
    set yrf [expr {10.0 - 1.645}]
    device sky130_fd_pr__cap_mim_m3_1 tia_cf $xcf $ycf w 22.2 l 22.2
    device sky130_fd_pr__res_xhigh_po_0p35 tia_rf [expr {$xrf - 0.74}] $yrf l $lrf
    set geo(tia_rf) [list $xrf [expr {$yrf + $lrf / 2.0 + 2.645}] 0.74 [expr {$lrf / 2.0 + 2.645}] $lrf 1]
    lassign [res_end tia_rf 0 -1] x yfb
    lassign [res_end tia_rf 0 1] x yin
    set xfb [expr {$xcf + 23.56}]
    set xin [expr {$xcf + 15.0}]
    via_at m1 m4 $xrf $yfb 0.5
    rect m4 $xfb [expr {$yfb - 0.25}] [expr {$xrf + 0.25}] [expr {$yfb + 0.25}]
    rect m4 $xfb $yfb [expr {$xfb + 2.0}] [expr {$north - 4.0}]
    via_at m1 m3 $xrf $yin 0.5
    rect m3 [expr {$xin + 0.75}] [expr {$yin - 0.25}] [expr {$xrf + 0.25}] [expr {$yin + 0.25}]
    via_at m3 m4 [expr {$xin + 1.0}] $yin 0.5
    rect m4 $xin [expr {$ycf + 20.0}] [expr {$xin + 2.0}] [expr {$north - 4.0}]
    res_side rf.vss tia_rf
    lassign $pt(rf.vss) layer x0 x1 yvss
    rect m2 [expr {$xcf - 2.25}] [expr {$yvss - 0.25}] $x0 [expr {$yvss + 0.25}]
    set pt(rf.vss) [list m2 [expr {$xcf - 2.0}] [expr {$xcf - 2.0}] $yvss]

    # CHANNEL
    # Pins other than IN, FB and VREF rise from their trunks on m3.
    foreach net {VSS VDD IB OUT} {
        set x [expr {[dict get $pins $net] + ($net in {VDD VSS} ? 2.5 : 1.0)}]
        set riser($net) [list m4 $x $x $pin_y]
    }
    tia_net VSS $track(VSS) n.s 0 n.vss 0 tia_q0.ring 0 rz.vss 0 rf.vss 0 $riser(VSS) 0
    tia_net VDD $track(VDD) p.s 0 p.vdd 0 m.s 0 m.vdd 0 mp6.s 0 $riser(VDD) 0
    tia_net OUT $track(OUT) {*}$tia_drains(n.O) mp6.d 0 rz.b 0 $riser(OUT) 0
    tia_net TAIL $track(TAIL) {*}$tia_drains(n.T) q.tail 0
    tia_net NB $track(NB) {*}$tia_drains(n.N) n.g 0 {*}$tia_drains(p.B)
    tia_net IB $track(IB) {*}$tia_drains(p.A) p.g 0 $riser(IB) 0
    tia_net CZ $track(CZ) tia_cc.bot 0 rz.a 0
    tia_net N1 $track(N1) {*}$tia_drains(m.B) mp6.g 0 tia_cc.top 0 q.n1 2.0
    tia_net MIR $track(MIR) {*}$tia_drains(m.A) m.g 0 q.mir 2.0
    tia_net IN $track(IN) q.in 1.0
    rect m4 [lindex $pt(q.in) 1] [expr {$track(IN) - 0.25}] [expr {$xcf + 1.0}] [expr {$track(IN) + 0.25}]
    tia_net VREF $pin_y q.vref 2.0

    # NET NAMES
    foreach {net point} {NB n.g TAIL q.tail N1 q.n1 MIR q.mir CZ rz.a} {
        lassign $pt($point) layer x0 x1 y
        box [grid $x0]um [grid $y]um [grid $x0]um [grid $y]um
        label $net FreeSans 0.3um 0 0 0 c $layer
    }

    # PINS
    dict set pins IN $xin
    dict set pins FB $xfb
    dict set pins VREF [expr {[lindex $pt(q.vref) 1] + 1.0}]
    set index 1
    foreach net {IN OUT FB VREF IB VDD VSS} {
        set x0 [dict get $pins $net]
        set width [expr {$net in {VDD VSS} ? 5.0 : 2.0}]
        pin $net m4 $x0 [expr {$north - 4.0}] [expr {$x0 + $width}] $north $index
        incr index
    }

    # The front places the cell by its bounding box, so it must start at
    # the origin and end at the pins.
    select top cell
    set b [box values]
    select clear
    if {[lindex $b 0] != 0 || [lindex $b 1] != 0 || [lindex $b 3] != round($north * 200)} {
        error "tia: bounding box $b is not at the origin or not up to the pins"
    }
    save tia
}

# BIAS
# The mirror row lies along the south edge, the cascodes, the cascode-gate
# PMOS pair and XM5 in a row north of it, with one channel of metal4 trunks
# between the rows and the pins east of the upper row.

# Row of one-finger units in the order of roles (D for a dummy), each of the
# length that lengths gives its role (* for the rest). Every drain has a pad
# at cy + dd, and every source one at cy + ds unless strap is set, when the
# sources share one m2 strap there (point tag.s). Pads are listed in
# bias_pads(tag.ROLE.d) and bias_pads(tag.ROLE.s), and the gates of the
# active units are joined on m1 on side gside.
proc bias_row {tag gen x y w lengths roles gside ds dd strap} {
    global geo bias_pads
    set active {}
    set k 0
    foreach role $roles {
        set name bias_$tag$k
        set l [expr {[dict exists $lengths $role] ? [dict get $lengths $role] : [dict get $lengths *]}]
        set x [mos $name $gen $x $y $w $l 1]
        if {$role eq "D"} {
            mos_dummy $name
        } else {
            lappend active $name
            mos_sd $tag.d$k $name 1 $dd
            lappend bias_pads($tag.$role.d) $tag.d$k 0
            if {!$strap} {
                mos_sd $tag.s$k $name 0 $ds
                lappend bias_pads($tag.$role.s) $tag.s$k 0
            }
        }
        incr k
    }
    set first [lindex $active 0]
    set last [lindex $active end]
    lassign $geo($first) cx cy hw hh w pitch nf gate
    if {$strap} {
        set ys [expr {$cy + $ds}]
        foreach name $active {
            via_at m1 m2 [mos_col $name 0] $ys 0.5
        }
        set x0 [mos_col $first 0]
        set x1 [mos_col $last 0]
        rect m2 [expr {$x0 - 0.25}] [expr {$ys - 0.25}] [expr {$x1 + 0.25}] [expr {$ys + 0.25}]
        set ::pt($tag.s) [list m2 $x0 $x1 $ys]
    }
    set yg [expr {$cy + $gside * ($w / 2.0 + $gate)}]
    rect m1 [expr {[mos_col $first 0] + 0.165}] [expr {min($yg, $yg + $gside * 0.23)}] \
        [expr {[mos_col $last 1] - 0.165}] [expr {max($yg, $yg + $gside * 0.23)}]
    return $x
}

# A trunk whose m3 drops are also kept in bias_drops, so that drops of
# different nets that would touch are caught before the GDS is written.
proc bias_net {net track args} {
    foreach {point dx} $args {
        if {[info exists ::pt($point)]} {
            set point $::pt($point)
        }
        lassign $point layer x0 x1 y
        set x [expr {$x0 + $dx}]
        set y0 [expr {min($y, $track) - 0.25}]
        set y1 [expr {max($y, $track) + 0.25}]
        foreach drop $::bias_drops {
            lassign $drop other xo yo0 yo1
            if {$other ne $net && abs($x - $xo) < 0.81 && $y0 < $yo1 + 0.3 && $yo0 < $y1 + 0.3} {
                error "$net drop at $x meets $other at $xo"
            }
        }
        lappend ::bias_drops [list $net $x $y0 $y1]
    }
    trunk $net $track {*}$args
}

proc draw_bias {} {
    global geo pt bias_pads
    cellname create bias
    load bias
    array unset geo
    array unset pt
    array unset bias_pads
    set ::bias_drops {}

    # FLOORPLAN
    set north 35.0
    set pin_y [expr {$north - 3.5}]
    set yc 25.0             ;# lower ring edge of the upper row
    set names {VSS P1 D0 D1 D2 D3 D6 IREF VC VDD IB_TIA IB_CORE IB_REF IB_ALC}
    foreach net $names {
        set track($net) [expr {7.5 + 1.2 * [lsearch $names $net]}]
    }
    set pins {IREF 68.0 IB_TIA 74.0 IB_CORE 80.0 IB_REF 86.0 IB_ALC 92.0 VDD 98.0 VSS 107.0}     ;# west edges

    # MIRROR ROW
    # XM0 to XM3 in two 4/8 units each, mirrored about XM6 and XM4, so that
    # the four copies share one centroid.
    set roles {D 0 1 2 3 6 4 3 2 1 0 D}
    bias_row n nfet_01v8 0.265 0.265 4 {* 8 6 20} $roles 1 -1.0 1.0 1
    mos_gate n.g bias_n5 1 [lindex $geo(bias_n5) 0]
    mos_ring n.vss bias_n6 1 [lindex $geo(bias_n6) 0]

    # CASCODES
    # The gate is led on m2 under the west dummy and dropped beyond it,
    # because the one-finger units leave no room for a drop between their
    # own.
    set roles {D 0 0 1 1 2 2 3 3 6 D}
    bias_row c nfet_01v8_lvt 2.0 $yc 4 {* 1} $roles -1 1.0 -1.0 0
    mos_gate c.g bias_c1 -1 [lindex $geo(bias_c1) 0]
    lassign $pt(c.g) layer x0 x1 y
    rect m2 0.75 [expr {$y - 0.25}] $x0 [expr {$y + 0.25}]
    set pt(c.g) [list m2 1.0 1.0 $y]

    # CASCODE GATE
    bias_row p pfet_01v8 31.0 $yc 2 {* 4} {D A B D} -1 0.45 -0.45 1
    mos_gate p.g bias_p1 -1 [lindex $geo(bias_p1) 0]
    mos_ring p.vdd bias_p2 -1 [lindex $geo(bias_p2) 0]
    mos bias_m5 nfet_01v8 55.0 $yc 2 8 1
    lassign $geo(bias_m5) cx
    mos_sd m5.s bias_m5 0 0.45
    mos_sd m5.d bias_m5 1 -0.45
    mos_gate m5.g bias_m5 -1 [expr {$cx - 1.5}]
    mos_ring m5.vss bias_m5 -1 [expr {$cx + 1.5}]

    # CHANNEL
    foreach net {VSS VDD IREF IB_TIA IB_CORE IB_REF IB_ALC} {
        set x [expr {[dict get $pins $net] + ($net in {VDD VSS} ? 2.5 : 1.0)}]
        set riser($net) [list m4 $x $x $pin_y]
    }
    bias_net VSS $track(VSS) n.s 0 n.vss 0 bias_c0.ring 0 m5.s 0 m5.vss 0 $riser(VSS) 0
    bias_net VDD $track(VDD) p.s 0 p.vdd 0 $riser(VDD) 0
    bias_net IREF $track(IREF) n.g 0 {*}$bias_pads(c.0.d) $riser(IREF) 0
    bias_net P1 $track(P1) {*}$bias_pads(n.4.d) {*}$bias_pads(p.A.d) p.g 0
    bias_net VC $track(VC) c.g 0 {*}$bias_pads(p.B.d) m5.d 0 m5.g 0
    foreach {net index port} {D0 0 IREF D1 1 IB_TIA D2 2 IB_CORE D3 3 IB_REF D6 6 IB_ALC} {
        bias_net $net $track($net) {*}$bias_pads(n.$index.d) {*}$bias_pads(c.$index.s)
        if {$port ne "IREF"} {
            bias_net $port $track($port) {*}$bias_pads(c.$index.d) $riser($port) 0
        }
    }

    # NET NAMES
    foreach {net point} {D0 n.d1 D1 n.d2 D2 n.d3 D3 n.d4 D6 n.d5 P1 n.d6 VC m5.d} {
        lassign $pt($point) layer x0 x1 y
        box [grid $x0]um [grid $y]um [grid $x0]um [grid $y]um
        label $net FreeSans 0.3um 0 0 0 c $layer
    }

    # PINS
    set index 1
    foreach net {IREF IB_TIA IB_CORE IB_REF IB_ALC VDD VSS} {
        set x0 [dict get $pins $net]
        set width [expr {$net in {VDD VSS} ? 5.0 : 2.0}]
        pin $net m4 $x0 [expr {$north - 4.0}] [expr {$x0 + $width}] $north $index
        incr index
    }

    # The front places the cell by its bounding box, so it must start at
    # the origin and end at the pins.
    select top cell
    set b [box values]
    select clear
    if {[lindex $b 0] != 0 || [lindex $b 1] != 0 || [lindex $b 3] != round($north * 200)} {
        error "bias: bounding box $b is not at the origin or not up to the pins"
    }
    save bias
}
