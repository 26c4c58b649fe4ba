source [file join [file dirname [info script]] draw.tcl]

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

# A trunk whose m3 drops are also kept in block_drops, so that drops of
# different nets that would touch are caught before the GDS is written.
# Each block that uses it empties the list first.
proc block_net {net track args} {
    foreach {point dx} $args {
        if {[info exists ::pt($point)]} {
            set point $::pt($point)
        }
        lassign $point layer x0 x1 y
        set x [expr {$x0 + $dx}]
        set y0 [expr {min($y, $track) - 0.25}]
        set y1 [expr {max($y, $track) + 0.25}]
        foreach drop $::block_drops {
            lassign $drop other xo yo0 yo1
            if {$other ne $net && abs($x - $xo) < 0.81 && $y0 < $yo1 + 0.3 && $yo0 < $y1 + 0.3} {
                error "$net drop at $x meets $other at $xo"
            }
        }
        lappend ::block_drops [list $net $x $y0 $y1]
    }
    trunk $net $track {*}$args
}

# Pins in port order along the north edge, each at the x that pins gives
# it. The front places every block by its bounding box, so the cell must
# start at the origin and end at the pins.
proc north_pins {cell north pins nets} {
    set index 1
    foreach net $nets {
        set x0 [dict get $pins $net]
        set width [expr {$net in {VDD VSS} ? 5.0 : 2.0}]
        pin $net m4 $x0 [expr {$north - 4.0}] [expr {$x0 + $width}] $north $index
        incr index
    }
    select top cell
    set b [box values]
    select clear
    if {[lindex $b 0] != 0 || [lindex $b 1] != 0 || [lindex $b 3] != round($north * 200)} {
        error "$cell: bounding box $b is not at the origin or not up to the pins"
    }
}

proc draw_tia {} {
    global geo pt tia_drains
    cellname create tia
    load tia
    array unset geo
    array unset pt
    array unset tia_drains
    set ::block_drops {}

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
    block_net VSS $track(VSS) n.s 0 n.vss 0 tia_q0.ring 0 rz.vss 0 rf.vss 0 $riser(VSS) 0
    block_net VDD $track(VDD) p.s 0 p.vdd 0 m.s 0 m.vdd 0 mp6.s 0 $riser(VDD) 0
    block_net OUT $track(OUT) {*}$tia_drains(n.O) mp6.d 0 rz.b 0 $riser(OUT) 0
    block_net TAIL $track(TAIL) {*}$tia_drains(n.T) q.tail 0
    block_net NB $track(NB) {*}$tia_drains(n.N) n.g 0 {*}$tia_drains(p.B)
    block_net IB $track(IB) {*}$tia_drains(p.A) p.g 0 $riser(IB) 0
    block_net CZ $track(CZ) tia_cc.bot 0 rz.a 0
    block_net N1 $track(N1) {*}$tia_drains(m.B) mp6.g 0 tia_cc.top 0 q.n1 2.0
    block_net MIR $track(MIR) {*}$tia_drains(m.A) m.g 0 q.mir 2.0
    block_net IN $track(IN) q.in 1.0
    rect m4 [lindex $pt(q.in) 1] [expr {$track(IN) - 0.25}] [expr {$xcf + 1.0}] [expr {$track(IN) + 0.25}]
    block_net VREF $pin_y q.vref 2.0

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
    north_pins tia $north $pins {IN OUT FB VREF IB VDD VSS}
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

proc draw_bias {} {
    global geo pt bias_pads
    cellname create bias
    load bias
    array unset geo
    array unset pt
    array unset bias_pads
    set ::block_drops {}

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
    block_net VSS $track(VSS) n.s 0 n.vss 0 bias_c0.ring 0 m5.s 0 m5.vss 0 $riser(VSS) 0
    block_net VDD $track(VDD) p.s 0 p.vdd 0 $riser(VDD) 0
    block_net IREF $track(IREF) n.g 0 {*}$bias_pads(c.0.d) $riser(IREF) 0
    block_net P1 $track(P1) {*}$bias_pads(n.4.d) {*}$bias_pads(p.A.d) p.g 0
    block_net VC $track(VC) c.g 0 {*}$bias_pads(p.B.d) m5.d 0 m5.g 0
    foreach {net index port} {D0 0 IREF D1 1 IB_TIA D2 2 IB_CORE D3 3 IB_REF D6 6 IB_ALC} {
        block_net $net $track($net) {*}$bias_pads(n.$index.d) {*}$bias_pads(c.$index.s)
        if {$port ne "IREF"} {
            block_net $port $track($port) {*}$bias_pads(c.$index.d) $riser($port) 0
        }
    }

    # NET NAMES
    foreach {net point} {D0 n.d1 D1 n.d2 D2 n.d3 D3 n.d4 D6 n.d5 P1 n.d6 VC m5.d} {
        lassign $pt($point) layer x0 x1 y
        box [grid $x0]um [grid $y]um [grid $x0]um [grid $y]um
        label $net FreeSans 0.3um 0 0 0 c $layer
    }

    # PINS
    north_pins bias $north $pins {IREF IB_TIA IB_CORE IB_REF IB_ALC VDD VSS}
    save bias
}

# ALC
# MIM units fill the south band over the poly resistors, and five device
# rows stack above them. Nets run on m4 trunks in the channels between the
# rows and climb between channels on m3 risers east of the rows, IN on one
# at the west edge.

# CHANNELS
proc alc_track {channel net} {
    array set base {c 61.5 d 78.2 e 87.6 f 96.4 g 102.3 h 127.6}
    array set order {
        c {VSS INT VDD SF NF SS SR ND SEN SD}
        d {IN DM1 DM2 TM DS1 DS2 TS}
        e {NU K1 K2 VSS PU}
        f {N3 INT}
        g {DM1 DM2 ND TM NU PU K1 K2 DS1 DS2}
        h {VSS VDD IN IB INT GATE}
    }
    set k [lsearch -exact $order($channel) $net]
    if {$k < 0} {
        error "alc: no track for $net in channel $channel"
    }
    return [expr {$base($channel) + $k}]
}

# Terminal of a net in a channel, a named point or a literal {layer x0 x1 y}
proc alc_to {channel net point {dx 0}} {
    lappend ::alc_terms($channel,$net) $point $dx
}

proc alc_wire {} {
    global alc_terms
    array set riser {
        IN 2.4 VSS 166.5 VDD 167.5 INT 168.5 ND 169.5 NU 170.5 DM1 171.5 DM2 172.5
        TM 173.5 DS1 174.5 DS2 175.5 K1 176.5 K2 177.5 PU 178.5
    }
    set ports {SENSE IN IB INT GATE VDD VSS}
    foreach key [lsort [array names alc_terms]] {
        lassign [split $key ,] channel net
        lappend channels($net) $channel
    }
    foreach net [array names channels] {
        set tracks {}
        foreach channel $channels($net) {
            lappend tracks [alc_track $channel $net]
        }
        if {[llength $tracks] > 1} {
            set x $riser($net)
            foreach channel $channels($net) track $tracks {
                alc_to $channel $net [list m4 $x $x $track]
            }
            rect m3 [expr {$x - 0.15}] [tcl::mathfunc::min {*}$tracks] \
                [expr {$x + 0.15}] [tcl::mathfunc::max {*}$tracks]
        }
    }
    foreach key [lsort [array names alc_terms]] {
        lassign [split $key ,] channel net
        set track [alc_track $channel $net]
        trunk $net $track {*}$alc_terms($key)
        if {$net ni $ports && ![info exists labelled($net)]} {
            set point [lindex $alc_terms($key) 0]
            if {[info exists ::pt($point)]} {
                set point $::pt($point)
            }
            set x [expr {[lindex $point 1] + [lindex $alc_terms($key) 1]}]
            alc_label $net m4 $x $track
            set labelled($net) 1
        }
    }
}

proc alc_label {net layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net FreeSans 0.3um 0 0 0 c $layer
}

# DEVICE ROWS
# One-finger units butted in the order of roles, x for a dummy
proc alc_row {tag gen x y w l roles} {
    set names {}
    foreach role $roles {
        set name alc_${tag}[llength $names]
        set x [mos $name $gen $x $y $w $l 1]
        if {$role eq "x"} {
            mos_dummy $name
        }
        lappend names $name
    }
    set ::alc_names($tag) $names
    return $x
}

# Source (s), drain (d) or gate (g, tapped on side) of a one-finger unit
proc alc_term {name what {side 1}} {
    switch $what {
        s {mos_sd $name.s $name 0 0}
        d {mos_sd $name.d $name 1 0}
        g {mos_gate $name.g $name $side [lindex $::geo($name) 0]}
    }
    return $name.$what
}

# Source column tied to the unit's own ring
proc alc_tie {name side} {
    lassign $::geo($name) cx cy hw hh
    set x [mos_col $name 0]
    set y [expr {$cy + $side * ($hh + 0.415)}]
    mos_sd tie $name 0 0
    mos_ring tie $name $side $x
    rect m2 [expr {$x - 0.25}] [expr {min($cy, $y)}] [expr {$x + 0.25}] [expr {max($cy, $y)}]
}

# Units of a row wired by role, with a channel and net each for s, g and d.
# A gate is tapped towards its channel, "tie side" ties the source to the
# ring and "- -" leaves a gate on the row's shared gate line.
proc alc_connect {tag roles nets} {
    foreach name $::alc_names($tag) role $roles {
        if {![dict exists $nets $role]} {
            continue
        }
        lassign $::geo($name) cx cy
        foreach what {s g d} {channel net} [dict get $nets $role] {
            if {$channel eq "tie"} {
                alc_tie $name $net
                continue
            }
            if {$channel eq "-"} {
                continue
            }
            set side [expr {[alc_track $channel $net] > $cy ? 1 : -1}]
            alc_to $channel $net [alc_term $name $what $side]
        }
    }
}

# POLY RESISTORS
# Same footprint as poly_res for either body
proc alc_res {gen name x y l nx} {
    device sky130_fd_pr__$gen $name $x $y l $l nx $nx
    set hw [expr {($nx - 1) * 0.415 + 0.74}]
    set hh [expr {$l / 2.0 + 2.645}]
    set ::geo($name) [list [expr {$x + $hw}] [expr {$y + $hh}] $hw $hh $l $nx]
}

# Ends of a row and the row north of it joined on m1
proc alc_hlink {name row side} {
    lassign [turned_end $name $row $side] x y
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.125}] [expr {$x + 0.25}] [expr {$y + 0.955}]
}

# End of a row led out along the row on m1 to an m2 via at x
proc alc_hout {name row side x} {
    lassign [turned_end $name $row $side] x0 y
    rect m1 [expr {min($x0, $x) - 0.125}] [expr {$y - 0.125}] [expr {max($x0, $x) + 0.125}] [expr {$y + 0.125}]
    via_at m1 m2 $x $y 0.5
    return $y
}

# End of a row tied to the guard ring beyond it
proc alc_htie {name row side} {
    lassign $::geo($name) cx cy hw
    lassign [turned_end $name $row $side] x0 y
    set xr [expr {$cx + $side * $hw}]
    rect m1 [expr {min($x0, $xr) - 0.125}] [expr {$y - 0.125}] [expr {max($x0, $xr) + 0.125}] [expr {$y + 0.125}]
    via_at li m1 $xr $y 0.5
}

# m2 path from a via at (x0, y0) north to yh, across to x1 and north to y,
# ending at point pt
proc alc_hlead {pt x0 y0 yh x1 y} {
    rect m2 [expr {$x0 - 0.25}] $y0 [expr {$x0 + 0.25}] [expr {$yh + 0.25}]
    rect m2 [expr {min($x0, $x1) - 0.25}] [expr {$yh - 0.25}] [expr {max($x0, $x1) + 0.25}] [expr {$yh + 0.25}]
    rect m2 [expr {$x1 - 0.25}] [expr {$yh - 0.25}] [expr {$x1 + 0.25}] $y
    set ::pt($pt) [list m2 $x1 $x1 $y]
}

# Ring tap on the top side led north on m1 to an m2 point at y
proc alc_ring_lead {pt name x y} {
    lassign $::geo($name) cx cy hw hh
    set yr [expr {$cy + $hh}]
    via_at li m1 $x $yr 0.5
    rect m1 [expr {$x - 0.125}] $yr [expr {$x + 0.125}] $y
    via_at m1 m2 $x $y 0.5
    set ::pt($pt) [list m2 $x $x $y]
}

# MIM UNITS
# Square units of one capacitor in a 2 x 2 block at (x, y). The m3 bottom
# plates are merged into one sheet, and each column's top plates are joined
# by an m4 lead from the lower unit's centre to a via3 north of the block.
# The top-plate contacts cover a fifth of each unit, because Magic extracts
# all top-plate m4 as coupling to the bottom plate. The lead's via3 keeps
# its m3 1.75 um from the sheet (capm.2b, capm.11).
proc alc_mim {name x y w} {
    set width [expr {$w + 1.86}]
    set height [expr {$w + 0.4}]
    set lead_y [expr {$y + 2 * $height + 2.75}]
    set points {}
    foreach column {0 1} suffix {{A C} {B D}} {
        set x0 [expr {$x + $column * ($width + 1.0)}]
        foreach row {0 1} {
            set y0 [expr {$y + $row * ($height + 1.0)}]
            device sky130_fd_pr__cap_mim_m3_1 ${name}[lindex $suffix $row] $x0 $y0 \
                w $w l $w ccov 20
        }
        set xl [expr {$x0 + 0.2 + $w / 2.0}]
        rect m4 [expr {$xl - 0.25}] [expr {$y + $height / 2.0}] [expr {$xl + 0.25}] [expr {$lead_y + 0.25}]
        lappend points [list m4 $xl $xl $lead_y]
    }
    set x1 [expr {$x + 2 * $width + 1.0}]
    set y1 [expr {$y + 2 * $height + 1.0}]
    rect m3 $x $y $x1 $y1
    return [list $x1 $y1 $points]
}

proc draw_alc {} {
    global geo pt alc_names alc_terms
    cellname create alc
    load alc
    array unset geo
    array unset pt
    array unset alc_terms
    set ::unit_prefix alc_

    # MIM CAPACITORS
    # Each capacitor is four equal units of its full area
    lassign [alc_mim alc_ci 4.0 0.265 28.3] ci_x ci_y ci_top
    foreach point $ci_top {
        alc_to c VDD $point
    }
    alc_to c INT [list m3 60.0 60.0 $ci_y]
    lassign [alc_mim alc_csf 67.32 0.265 22.35] csf_x csf_y csf_top
    foreach point $csf_top {
        alc_to c SF $point
    }
    lassign [alc_mim alc_cnf 118.74 0.265 15.8] cnf_x cnf_y cnf_top
    foreach point $cnf_top {
        alc_to c NF $point
    }
    rect m3 $csf_x 0.265 118.74 $cnf_y
    alc_to c VSS [list m3 100.0 100.0 $csf_y]

    # MIRROR RESISTORS
    # One 75 um finger a unit, turned east-west so that the row fits under
    # the MIM band. The diode's eight units, the sink's five and the
    # replica's eight are interleaved with a dummy unit at each end.
    # Successive units of a chain run in opposite directions, so their
    # joints alternate between the two ends, on one m2 column per chain
    # and end.
    set units {x d r s d r d r s d r s r d r s d r d r s d x}
    turned_res res_high_po_0p35 alc_rm 16.0 0.265 75 23
    foreach row {0 22} {
        alc_htie alc_rm $row -1
        alc_htie alc_rm $row 1
    }
    array set column {
        -1 {d 14.66 r 13.83 s 13.0}
        1 {d 97.3 r 98.13 s 98.96}
    }

    # Leads meet channel c at x positions clear of the drops from row 1
    foreach chain {d s r} top {SD SS SR} stem {RD RS RR} lead {8.4 11.72 10.06} {
        set rows [lsearch -all $units $chain]
        set y [alc_hout alc_rm [lindex $rows 0] -1 $lead]
        alc_hlead rm.$chain $lead $y 60.5 $lead 60.5
        alc_to c $top rm.$chain
        set side -1
        set k 1
        foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
            set side [expr {-$side}]
            set x [dict get $column($side) $chain]
            set ya [alc_hout alc_rm $a $side $x]
            set yb [alc_hout alc_rm $b $side $x]
            rect m2 [expr {$x - 0.25}] $ya [expr {$x + 0.25}] $yb
            alc_label $stem$k m2 $x [expr {($ya + $yb) / 2.0}]
            incr k
        }
        alc_htie alc_rm [lindex $rows end] [expr {-$side}]
    }

    # FILTER RESISTORS
    # Each 271.3 um resistor is two fingers of 135.65 um, laid east-west
    # because the MIM band is under 60 um tall. The gate line's five come
    # first from the south, then the signal filter's four. A resistor's own
    # joint is at the west end, and the terminals and the joints between
    # resistors are at the east end.
    turned_res res_xhigh_po_0p35 alc_rf 16.0 24.0 135.65 18
    foreach first {0 10} count {10 8} stem {RF RI} {
        for {set i 0} {$i < $count - 1} {incr i} {
            set row [expr {$first + $i}]
            set side [expr {$i % 2 ? 1 : -1}]
            alc_hlink alc_rf $row $side
            if {$side == 1} {
                lassign [turned_end alc_rf $row 1] x y
                alc_label $stem[expr {$i / 2 + 1}] m1 $x [expr {$y + 0.415}]
            }
        }
    }

    # Terminals go out east and then back west above the array to the same
    # channel c slots. Lower paths reach further west, so none of them cross.
    set xr [expr {[lindex $geo(alc_rf) 0] + [lindex $geo(alc_rf) 2]}]
    foreach row {0 9 10 17} net {ND NF SEN SF} k {1 2 3 4} lead {68.74 101.11 101.94 127.67} {
        set x [expr {$xr + $k}]
        set y [alc_hout alc_rf $row 1 $x]
        alc_hlead rf.$net $x $y [expr {41.0 + $k}] $lead 60.5
        alc_to c $net rf.$net
    }
    alc_ring_lead rf.vss alc_rf 69.57 60.5
    alc_to c VSS rf.vss

    # RF COPY
    # One straight finger at the west edge, its lower contact level with
    # the TIA's Rf across the boundary. SENSE leaves north at the top end.
    alc_res res_xhigh_po_0p35 alc_rrep 0.265 8.355 13.59 1
    lassign [res_end alc_rrep 0 1] x y_sense
    lassign [res_end alc_rrep 0 -1] x y_sen
    via_at m1 m3 $x $y_sense 0.5
    set sense_x $x
    via_at m1 m2 $x $y_sen 0.5
    rect m2 $x [expr {$y_sen - 0.25}] 2.4 [expr {$y_sen + 0.25}]
    via_at m2 m3 2.4 $y_sen 0.5
    alc_to c SEN [list m3 2.4 2.4 $y_sen]
    lassign $geo(alc_rrep) cx cy hw hh
    rect li [expr {$cx + $hw - 0.085}] 14.0 [expr {16.0 + 0.085}] 14.3

    # Both rings to VSS
    via_at li m2 6.74 14.15 0.5
    alc_hlead rm.vss 6.74 14.15 60.5 6.74 60.5
    alc_to c VSS rm.vss

    # ROW 1: DEGENERATED MIRROR AND BOTH PAIRS
    # Diode (d), standing sink (s) and replica sink (r) units interleaved
    # with a dummy at each end. The pairs are ABBA with dummies.
    set roles {x d s r s r d s d s s r s r d s r s d x}
    set x [alc_row m nfet_01v8 4.0 71.6 2 4 $roles]
    alc_connect m $roles {
        d {c SD c ND c ND}
        s {c SS c NF d IN}
        r {c SR c ND c SEN}
    }
    set name [lindex $alc_names(m) end]
    mos_ring m.vss $name -1 [lindex $geo($name) 0]
    alc_to c VSS m.vss

    set roles {x a b b a x}
    set x [alc_row xm nfet_01v8_lvt [expr {$x + 0.5}] 71.6 2 4 $roles]
    mos_bridge [lindex $alc_names(m) end] [lindex $alc_names(xm) 0]
    alc_connect xm $roles {
        a {d TM c SF d DM1}
        b {d TM d IN d DM2}
    }

    set x [alc_row xs nfet_01v8_lvt [expr {$x + 0.5}] 71.6 4 1 $roles]
    mos_bridge [lindex $alc_names(xm) end] [lindex $alc_names(xs) 0]
    lassign $geo([lindex $alc_names(xs) 1]) cx cy
    foreach name $alc_names(xs) role $roles {
        if {$role eq "x"} {
            continue
        }
        alc_to [expr {$role eq "a" ? "c" : "d"}] [expr {$role eq "a" ? "SF" : "IN"}] \
            [alc_term $name g [expr {$role eq "a" ? -1 : 1}]]
        lappend cols(TS) [mos_col $name 0]
        lappend cols([expr {$role eq "a" ? "DS1" : "DS2"}]) [mos_col $name 1]
    }
    # The straps end over the east A unit, where DS2 drops clear of the B gates
    set a1 [lindex $alc_names(xs) 1]
    set a4 [lindex $alc_names(xs) 4]
    foreach net {TS DS1 DS2} dy {-1.2 0 1.2} drop [list [mos_col $a1 0] [mos_col $a1 1] [mos_col $a4 1]] {
        set y [expr {$cy + $dy}]
        foreach col $cols($net) {
            via_at m1 m2 $col $y 0.5
        }
        set xs [concat $cols($net) $drop]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.25}]
        alc_to d $net [list m2 $drop $drop $y]
    }

    # ROW 2: TAIL LINE
    # Diodes (u), slew tails (t) and the slew sinks (k, m) share one gate
    # line on m1.
    set roles {D k t u k m t u u u t m k u t m D}
    mos_units nu nfet_01v8 4.0 84.0 1 8 $roles 1 {}
    set alc_names(nu) {}
    for {set i 0} {$i < [llength $roles]} {incr i} {
        lappend alc_names(nu) alc_nu$i
    }
    alc_connect nu $roles {
        u {tie -1 - - e NU}
        t {tie -1 - - d TS}
        k {tie -1 - - e K1}
        m {tie -1 - - e K2}
    }
    mos_gate nu.g alc_nu8 1 [lindex $geo(alc_nu8) 0]
    alc_to e NU nu.g
    alc_to e VSS alc_nu0.ring

    # ROW 3: INTEGRATOR MIRROR AND SLEW DIODES
    set roles {D n n n n n o n n n n n D}
    set x [mos_units n3 nfet_01v8 4.0 92.6 1 8 $roles 1 {}]
    set alc_names(n3) {}
    for {set i 0} {$i < [llength $roles]} {incr i} {
        lappend alc_names(n3) alc_n3$i
    }
    alc_connect n3 $roles {
        n {tie -1 - - f N3}
        o {tie -1 - - f INT}
    }
    mos_gate n3.g alc_n36 1 [lindex $geo(alc_n36) 0]
    alc_to f N3 n3.g
    mos_ring n3.vss alc_n30 -1 [lindex $geo(alc_n30) 0]
    alc_to e VSS n3.vss

    set x [alc_row nd nfet_01v8 [expr {$x + 0.5}] 92.6 2 2 {6 7 7o}]
    mos_bridge alc_n312 alc_nd0
    mos alc_nd3 nfet_01v8 [expr {$x + 0.5}] 92.6 1 2 1
    mos_bridge alc_nd2 alc_nd3
    lappend alc_names(nd) alc_nd3
    alc_connect nd {6 7 7o 6o} {
        6 {tie 1 e K1 e K1}
        7 {tie 1 e K2 e K2}
        7o {tie 1 e K2 e PU}
        6o {tie 1 e K1 f INT}
    }

    # ROW 4: INTEGRATOR LOADS AND BIAS
    # The ten diode units (b) and the output unit (o) of one side around
    # the other side's diode (a) and copy (c).
    set roles {x b b b b b a o c b b b b b x}
    set x [alc_row p pfet_01v8_lvt 4.0 97.6 1 8 $roles]
    alc_connect p $roles {
        a {tie -1 g DM1 g DM1}
        b {tie -1 g DM2 g DM2}
        c {tie -1 g DM1 f N3}
        o {tie -1 g DM2 f INT}
    }
    alc_to h VDD [lindex $alc_names(p) end].ring
    set x [alc_row pb pfet_01v8_lvt [expr {$x + 0.5}] 97.6 2 4 {b d}]
    mos_bridge [lindex $alc_names(p) end] alc_pb0
    alc_connect pb {b d} {
        b {tie -1 h IB h IB}
        d {tie -1 h IB g ND}
    }

    # ROW 5: SOURCE, SLEW LOADS AND TAIL STACK
    # XMSRC is eight 10 um fingers in one ring. XRSRC lies turned over it,
    # placed by the centre of its bounding box, with its west end on the
    # source strap.
    set msrc alc_msrc
    set x [mos $msrc pfet_01v8_lvt 4.0 112.4 10 4 8]
    lassign $geo($msrc) cx cy hw hh
    mos_sd msrc.src $msrc 0 -3
    mos_sd msrc.in $msrc 1 3
    mos_gate msrc.g $msrc 1 [expr {$cx + 2.145}]
    mos_ring msrc.vdd $msrc 1 [expr {$cx - 6.435}]
    alc_to h IN msrc.in [expr {[mos_col $msrc 3] - [mos_col $msrc 1]}]
    alc_to h GATE msrc.g
    alc_to h VDD msrc.vdd

    set yr [expr {$cy + $hh + 1.75}]
    place_centred sky130_fd_pr__res_high_po_0p35 alc_rsrc $cx $yr turn l 30 nx 1
    set xw [expr {$cx - 16.0}]
    set xe [expr {$cx + 16.0}]
    via_at m1 m2 $xw $yr 0.5
    rect m2 [expr {$xw - 0.25}] [expr {$cy - 3.25}] [expr {$xw + 0.25}] $yr
    alc_label SRC m2 $xw [expr {$cy - 3}]
    via_at m1 m2 $xe $yr 0.5
    alc_to h VDD [list m2 $xe $xe $yr]
    via_at li m2 [expr {$cx + 8.27}] [expr {$yr + 0.74}] 0.5
    alc_to h VSS [list m2 [expr {$cx + 8.27}] [expr {$cx + 8.27}] [expr {$yr + 0.74}]]

    set roles {c1 p1 p2 c2}
    set x [alc_row ps pfet_01v8_lvt [expr {$x + 0.5}] 112.4 8 8 $roles]
    mos_bridge $msrc alc_ps0
    alc_connect ps $roles {
        c1 {tie 1 g DS1 g K1}
        p1 {tie 1 g DS1 g DS1}
        p2 {tie 1 g DS2 g DS2}
        c2 {tie 1 g DS2 g K2}
    }
    mos_ring ps.vdd alc_ps1 1 [lindex $geo(alc_ps1) 0]
    alc_to h VDD ps.vdd

    set x [alc_row pu pfet_01v8_lvt [expr {$x + 0.5}] 112.4 2 16 {bu}]
    mos_bridge alc_ps3 alc_pu0
    set x [alc_row pu2 pfet_01v8_lvt [expr {$x + 0.5}] 112.4 2 2 {pu}]
    mos_bridge alc_pu0 alc_pu20
    set x [alc_row pu3 pfet_01v8_lvt [expr {$x + 0.5}] 112.4 1 2 {puo}]
    mos_bridge alc_pu20 alc_pu30
    alc_connect pu {bu} {bu {tie 1 h IB g NU}}
    alc_connect pu2 {pu} {pu {tie 1 g PU g PU}}
    alc_connect pu3 {puo} {puo {tie 1 g PU h INT}}

    # XNT2 then XNT1, so that TA is one strap between neighbouring columns
    set x [alc_row nt nfet_01v8 [expr {$x + 2.0}] 112.4 1 20 {t2 t1}]
    lassign $alc_names(nt) nt2 nt1
    alc_tie $nt2 1
    alc_to g TM [alc_term $nt1 d]
    lassign $geo($nt2) cx cy
    set x0 [mos_col $nt2 1]
    set x1 [mos_col $nt1 0]
    via_at m1 m2 $x0 $cy 0.5
    via_at m1 m2 $x1 $cy 0.5
    rect m2 [expr {$x0 - 0.25}] [expr {$cy - 0.25}] [expr {$x1 + 0.25}] [expr {$cy + 0.25}]
    alc_label TA m2 $x0 $cy
    set yg [expr {$cy - 0.66}]
    rect m1 [expr {[mos_col $nt2 0] + 0.165}] [expr {$yg - 0.23}] [expr {[mos_col $nt1 1] - 0.165}] $yg
    mos_gate nt.g $nt1 -1 [expr {[lindex $geo($nt1) 0] - 3.0}]
    alc_to g NU nt.g
    mos_ring nt.vss $nt2 1 [lindex $geo($nt2) 0]
    alc_to h VSS nt.vss

    # PINS
    # Each pin sits over a via3 just under the strip that only pins may
    # touch. SENSE climbs straight from the copy of Rf.
    set north 137.2
    set yv [expr {$north - 3.5}]
    foreach {net x0 x1} {SENSE 0.0 2.5 IN 6.5 9.0 GATE 13.0 15.5 IB 19.5 22.0
            INT 26.0 28.5 VDD 32.5 37.5 VSS 41.5 46.5} {
        set xc [expr {$net eq "SENSE" ? $sense_x : ($x0 + $x1) / 2.0}]
        if {$net eq "SENSE"} {
            rect m3 [expr {$xc - 0.15}] $y_sense [expr {$xc + 0.15}] $yv
        } else {
            alc_to h $net [list m3 $xc $xc $yv]
        }
        via_at m3 m4 $xc $yv 0.5
        pin $net m4 $x0 [expr {$north - 4.0}] $x1 $north \
            [expr {[lsearch {SENSE IN IB INT GATE VDD VSS} $net] + 1}]
    }

    alc_wire
    save alc
}

# WIRING OF VCM_BUF
# Every net is one m4 trunk on its own track, and every terminal drops to it
# on m3. A drop takes the first x along its terminal that is clear of the
# drops already drawn, so m3 carries nothing but these drops.
array set vcm_buf_tracks {
    CS 19.0
    VSS 27.5 RF 28.7 NSF 29.9 NS 31.1 IB 32.3 IBF 33.5 V5 34.7 VR0 35.9
    VREF 37.1 CZ 38.3 VCM 39.5
    VDD 49.0 DRV 50.2 V1 51.4 V2 52.6 NT 53.8 V3 55.0 V4 56.2 G2 57.4
}

proc vcm_buf_clear {net x ylo yhi} {
    foreach used $::vcm_buf_used {
        lassign $used other x0 y0 x1 y1
        if {$other eq $net && abs($x0 + 0.25 - $x) < 0.001} {
            continue
        }
        if {$x + 0.55 > $x0 && $x - 0.55 < $x1 && $yhi + 0.3 > $y0 && $ylo - 0.3 < $y1} {
            return 0
        }
    }
    return 1
}

proc vcm_buf_block {net x0 y0 x1 y1} {
    lappend ::vcm_buf_used [list $net $x0 $y0 $x1 $y1]
}

# First clear x from x0 to x1 for a drop from y to the net's track.
proc vcm_buf_pick {net x0 x1 y} {
    set track $::vcm_buf_tracks($net)
    set ylo [expr {min($y, $track) - 0.25}]
    set yhi [expr {max($y, $track) + 0.25}]
    set n [expr {int(round(($x1 - $x0) / 0.05))}]
    for {set i 0} {$i <= $n} {incr i} {
        set x [grid [expr {$x0 + 0.05 * $i}]]
        if {[vcm_buf_clear $net $x $ylo $yhi]} {
            return $x
        }
    }
    error "$net: no clear drop between $x0 and $x1 from $y"
}

proc vcm_buf_drop {net layer x y} {
    set track $::vcm_buf_tracks($net)
    trunk_drop $layer $x $y $track
    vcm_buf_block $net [expr {$x - 0.25}] [expr {min($y, $track) - 0.25}] \
        [expr {$x + 0.25}] [expr {max($y, $track) + 0.25}]
    lappend ::vcm_buf_xs($net) $x
}

# Terminal on layer at height y, free along x0 to x1
proc vcm_buf_term {net layer x0 x1 y} {
    set x [vcm_buf_pick $net $x0 $x1 $y]
    vcm_buf_drop $net $layer $x $y
    return $x
}

# Named m2 point, as left by mos_sd, mos_ring or res_term
proc vcm_buf_point {net point {inset 0}} {
    lassign $::pt($point) layer x0 x1 y
    vcm_buf_term $net $layer [expr {$x0 + $inset}] [expr {$x1 - $inset}] $y
}

# Gate tap placed where its drop is clear
proc vcm_buf_gate {net name side x0 x1} {
    lassign $::geo($name) cx cy hw hh w pitch nf gate
    set y [expr {$cy + $side * ($w / 2.0 + $gate + 0.65)}]
    set x [vcm_buf_pick $net $x0 $x1 $y]
    mos_gate $name.g $name $side $x
    vcm_buf_drop $net m2 $x $y
    return $x
}

proc vcm_buf_trunks {} {
    foreach net [array names ::vcm_buf_xs] {
        set y $::vcm_buf_tracks($net)
        set xs $::vcm_buf_xs($net)
        rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.25}]
    }
}

proc vcm_buf_label {net layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $net FreeSans 0.3um 0 0 0 c $layer
}

# DEVICE HELPERS
# Source and drain columns of every finger strapped together, the strap tied
# to the ring at x (MOS capacitors and the compensation capacitor).
proc vcm_buf_plates {name x} {
    mos_sd $name.sd $name 0 0
    mos_sd $name.sd $name 1 0
    lassign $::geo($name) cx cy hw hh w pitch nf
    set x0 [mos_col $name 0]
    set x1 [mos_col $name $nf]
    rect m2 [expr {$x0 - 0.25}] [expr {$cy - 0.25}] [expr {$x1 + 0.25}] [expr {$cy + 0.25}]
    set ::pt($name.sd) [list m2 $x0 $x1 $cy]
    mos_ring $name.tie $name 1 $x
    rect m2 [expr {$x - 0.25}] $cy [expr {$x + 0.25}] [expr {$cy + $hh}]
}

# Ring tapped below and strapped up to the source strap at dy
proc vcm_buf_body {name x dy} {
    lassign $::geo($name) cx cy hw hh
    mos_ring $name.body $name -1 $x
    rect m2 [expr {$x - 0.25}] [expr {$cy - $hh - 0.415}] [expr {$x + 0.25}] [expr {$cy + $dy}]
}

# RESISTOR BANK HELPERS
# m1 link from finger k to finger k + 1
proc vcm_buf_link {name k side} {
    lassign [turned_end $name $k $side] x y
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.125}] [expr {$x + 0.25}] [expr {$y + 0.955}]
}

# End contact led inward along its finger on m2, so that its drop can move
# clear of the drops passing over the bank
proc vcm_buf_lead {net name k side} {
    lassign [turned_end $name $k $side] x y
    set inner [expr {$x - $side * 12.0}]
    set x0 [expr {min($x, $inner)}]
    set x1 [expr {max($x, $inner)}]
    via_at m1 m2 $x $y 0.5
    rect m2 [expr {$x0 - 0.25}] [expr {$y - 0.25}] [expr {$x1 + 0.25}] [expr {$y + 0.25}]
    vcm_buf_term $net m2 $x0 $x1 $y
}

# End contact of an outer finger tied to the ring's south or north side. On
# the west side the contact would come too close to the ring of XCF2.
proc vcm_buf_tie {name k side} {
    lassign $::geo($name) cx cy hw hh
    lassign [turned_end $name $k $side] x y
    set yr [expr {$cy + ($k > 0 ? $hh : -$hh)}]
    rect m1 [expr {$x - 0.125}] [expr {min($y, $yr)}] [expr {$x + 0.125}] [expr {max($y, $yr)}]
    via_at li m1 $x $yr 0.5
}

# ROW 1: SNUBBER AND FILTER GATE CAPACITORS
proc vcm_buf_row1 {y} {
    set x 0.265
    foreach {tag gen l nf net} {
        cs0 nfet_01v8_lvt 5 10 CS  cs1 nfet_01v8_lvt 5 10 CS
        cs2 nfet_01v8_lvt 5 10 CS  cs3 nfet_01v8_lvt 5 10 CS
        cf0 nfet_01v8 20 2 RF} {
        set name vcm_buf_$tag
        set x0 $x
        set x [mos $name $gen $x $y 20 $l $nf]
        vcm_buf_plates $name [expr {$x0 + 1.5}]
        vcm_buf_gate $net $name 1 [expr {$x0 + 3.0}] [expr {$x - 1.0}]
        vcm_buf_point VSS $name.sd 0.3
    }
    return $x
}

# ROW 2: FILTER GATE CAPACITORS, RESISTOR BANK, XCN, XRZ, XRS
# Every 142.4 um resistor is one finger, because the extraction gives each
# finger an instance of its own and those dominate the simulation time. Such
# a finger standing upright would not fit in the block's height limit of
# 150 um, so the bank of 25 fingers (a dummy at each end) lies turned, its
# fingers running east-west. The rings of the row are bridged on li, so the
# bank and the two short resistors reach VSS through the capacitors' rings.
proc vcm_buf_row2 {y} {
    global geo
    set x 0.265
    foreach tag {cf1 cf2} {
        set name vcm_buf_$tag
        set x0 $x
        set x [mos $name nfet_01v8 $x $y 20 20 2]
        vcm_buf_plates $name [expr {$x0 + 1.5}]
        vcm_buf_gate RF $name 1 [expr {$x0 + 3.0}] [expr {$x - 1.0}]
        vcm_buf_point VSS $name.sd 0.3
    }

    set bank vcm_buf_bank
    set west [expr {$x + 0.5}]
    turned_res res_xhigh_po_0p35 $bank $west $y 142.4 25
    mos_bridge vcm_buf_cf2 $bank
    foreach side {-1 1} {
        vcm_buf_tie $bank 0 $side
        vcm_buf_tie $bank 24 $side
    }

    # chains from the west end, links alternating east and west
    foreach {first nets} {
        1 {IB RI1 RI2 RI3 RI4 IBF}
        6 {NS RN1 RN2 RN3 RN4 NSF}
        11 {V5 RF1 RF2 RF3 RF4 RF}
        16 {VR0 RV1 RV2 RV3 RV4 RV5 RV6 RV7 VREF}} {
        set count [expr {[llength $nets] - 1}]
        for {set k 1} {$k < $count} {incr k} {
            set side [expr {$k % 2 ? 1 : -1}]
            set finger [expr {$first + $k - 1}]
            vcm_buf_link $bank $finger $side
            lassign [turned_end $bank $finger $side] xe ye
            vcm_buf_label [lindex $nets $k] m1 $xe [expr {$ye + 0.415}]
        }
        vcm_buf_lead [lindex $nets 0] $bank $first -1
        vcm_buf_lead [lindex $nets end] $bank [expr {$first + $count - 1}] \
            [expr {$count % 2 ? 1 : -1}]
    }

    # XCN, XRZ and XRS stand 155 um east of the bank's west side, so that the
    # drops from the VREF units pass clear of the terminals of XRS.
    set x [expr {$west + 155.03}]

    set name vcm_buf_cn
    set x0 [expr {$x + 0.5}]
    set x [mos $name nfet_01v8_lvt $x0 $y 20 20 1]
    mos_bridge $bank $name
    vcm_buf_plates $name [expr {$x0 + 1.5}]
    vcm_buf_gate NSF $name 1 [expr {$x0 + 3.0}] [expr {$x - 1.0}]
    vcm_buf_point VSS $name.sd 0.3

    poly_res vcm_buf_rz [expr {$x + 0.5}] $y 9.2 1
    mos_bridge $name vcm_buf_rz
    res_term end vcm_buf_rz 0 1
    vcm_buf_point CZ end
    res_tie vss vcm_buf_rz 0 -1
    lassign $geo(vcm_buf_rz) cx cy hw
    set x [expr {$cx + $hw}]

    poly_res vcm_buf_rs [expr {$x + 0.5}] $y 1.6 1
    mos_bridge vcm_buf_rz vcm_buf_rs
    res_term end vcm_buf_rs 0 1
    vcm_buf_point VCM end
    res_term end vcm_buf_rs 0 -1
    vcm_buf_point CS end
    lassign $geo(vcm_buf_rs) cx cy hw
    return [expr {$cx + $hw}]
}

# CURRENT MIRROR
# One array of W = 2, L = 16 units on the gate line IBF (XP0 on IB), seven
# rows of thirteen between dummies, rows of one pattern mirrored about the
# middle row, which holds the four single outputs. Every run of one device
# has its own drain strap and every run of one gate net its own gate bar.
set vcm_buf_rows {
    {6 6 6 6 0 7 0 7 0 6 6 6 6}
    {6 0 6 7 6 6 0 6 6 7 6 0 6}
    {6 6 6 6 0 7 0 7 0 6 6 6 6}
    {6 0 7 7 1 2 D 3 5 7 7 0 6}
    {6 6 6 6 0 7 0 7 0 6 6 6 6}
    {6 0 6 7 6 6 0 6 6 7 6 0 6}
    {6 6 6 6 0 7 0 7 0 6 6 6 6}
}
array set vcm_buf_drain {0 IB 1 V1 2 V2 3 V5 5 NT 6 DRV 7 VR0}

proc vcm_buf_mirror {y} {
    global geo vcm_buf_rows vcm_buf_drain
    set pitch 17.43
    set r 0
    foreach row $vcm_buf_rows {
        set yr [expr {$y + 4.36 * $r}]
        set roles [concat D $row D]
        set names {}
        set x 0.265
        foreach role $roles {
            set name vcm_buf_p${r}_[llength $names]
            set x [mos $name pfet_01v8_lvt $x $yr 2 16 1]
            if {$role eq "D"} {
                mos_dummy $name
            } else {
                via_at m1 m2 [mos_col $name 0] [expr {$yr + 1.33}] 0.5
                via_at m1 m2 [mos_col $name 1] [expr {$yr + 2.33}] 0.5
            }
            lappend names $name
        }
        set cy [expr {$yr + 1.83}]
        rect m2 0.585 [expr {$cy - 0.75}] [expr {$x - 0.32}] [expr {$cy - 0.25}]
        vcm_buf_term VDD m2 1.0 16.0 [expr {$cy - 0.5}]
        vcm_buf_term VDD m2 [expr {$x - 16.0}] [expr {$x - 1.0}] [expr {$cy - 0.5}]

        # drain runs
        set s 1
        while {$s <= 13} {
            set role [lindex $roles $s]
            set e $s
            while {[lindex $roles [expr {$e + 1}]] eq $role} {
                incr e
            }
            if {$role ne "D"} {
                set x0 [expr {0.265 + $pitch * $s + 0.5}]
                set x1 [expr {0.265 + $pitch * ($e + 1) - 0.3}]
                rect m2 [expr {$x0 - 0.25}] [expr {$cy + 0.25}] [expr {$x1 + 0.25}] [expr {$cy + 0.75}]
                vcm_buf_term $vcm_buf_drain($role) m2 $x0 $x1 [expr {$cy + 0.5}]
            }
            set s [expr {$e + 1}]
        }

        # gate runs, XP0 apart
        set s 1
        while {$s <= 13} {
            set role [lindex $roles $s]
            set gate [expr {$role eq "0" ? "IB" : "IBF"}]
            set e $s
            while {$role ne "D" && $e < 13} {
                set next [lindex $roles [expr {$e + 1}]]
                if {$next eq "D" || ($next eq "0") != ($role eq "0")} {
                    break
                }
                incr e
            }
            if {$role ne "D"} {
                set first [lindex $names $s]
                set last [lindex $names $e]
                set yg [expr {$cy + 1.205}]
                rect m1 [expr {[mos_col $first 0] + 0.165}] $yg \
                    [expr {[mos_col $last 1] - 0.165}] [expr {$yg + 0.23}]
                vcm_buf_gate $gate $first 1 [expr {[mos_col $first 0] + 0.6}] \
                    [expr {[mos_col $last 1] - 0.6}]
            }
            set s [expr {$e + 1}]
        }
        incr r
    }

    # one n-well over the rows and the gaps between them
    rect nwell 0.0 [expr {$y - 0.2}] [expr {$x + 0.265}] [expr {$y + 4.36 * 7 - 0.5}]
}

# SINKS
# XN0 to XN3 as W = 2, L = 16 units between dummies, XN0 in the middle.
proc vcm_buf_sinks {y} {
    global geo
    set roles {D 3 2 3 1 0 3 2 3 D}
    array set drain {0 NS 1 V3 2 V4 3 G2}
    set x 0.265
    set names {}
    foreach role $roles {
        set name vcm_buf_s[llength $names]
        set x [mos $name nfet_01v8 $x $y 2 16 1]
        if {$role eq "D"} {
            mos_dummy $name
        } else {
            via_at m1 m2 [mos_col $name 0] [expr {$y + 1.285}] 0.5
        }
        lappend names $name
    }
    set cy [expr {$y + 1.785}]
    rect m2 0.585 [expr {$cy - 0.75}] [expr {$x - 0.32}] [expr {$cy - 0.25}]
    vcm_buf_term VSS m2 1.0 16.0 [expr {$cy - 0.5}]
    vcm_buf_term VSS m2 [expr {$x - 16.0}] [expr {$x - 1.0}] [expr {$cy - 0.5}]
    for {set s 1} {$s <= 8} {incr s} {
        set name [lindex $names $s]
        set role [lindex $roles $s]
        set x0 [mos_col $name 0]
        set x1 [mos_col $name 1]
        via_at m1 m2 $x1 [expr {$cy + 0.5}] 0.5
        rect m2 [expr {$x0 + 0.25}] [expr {$cy + 0.25}] [expr {$x1 + 0.25}] [expr {$cy + 0.75}]
        vcm_buf_term $drain($role) m2 [expr {$x0 + 0.5}] $x1 [expr {$cy + 0.5}]
    }
    # NSF bars on both sides of XN0, NS on XN0 alone
    set yg [expr {$cy + 1.16}]
    foreach {s e net} {1 4 NSF 5 5 NS 6 8 NSF} {
        set first [lindex $names $s]
        set last [lindex $names $e]
        rect m1 [expr {[mos_col $first 0] + 0.165}] $yg [expr {[mos_col $last 1] - 0.165}] [expr {$yg + 0.23}]
        vcm_buf_gate $net $first 1 [expr {[mos_col $first 0] + 0.6}] [expr {[mos_col $last 1] - 0.6}]
    }
    return $x
}

# COMPENSATION CAPACITOR, SHUNT, XU1
# XCD0 and XCD1 are one generated device of four 10 um fingers in an n-well
# of their own on DRV.
proc vcm_buf_small {y} {
    global geo
    set name vcm_buf_cd
    set x [mos $name pfet_01v8_lvt 0.265 $y 10 16 4]
    vcm_buf_plates $name 1.765
    vcm_buf_gate CZ $name -1 3.0 [expr {$x - 1.0}]
    vcm_buf_point DRV $name.sd 0.3

    set name vcm_buf_m2
    set x0 [expr {$x + 2.0}]
    set x [mos $name nfet_01v8 $x0 $y 5 0.5 4]
    mos_sd m2.s $name 0 -1.5
    mos_sd m2.d $name 1 1.5
    vcm_buf_body $name [expr {$x0 + 0.9}] -1.5
    vcm_buf_point VSS m2.s
    vcm_buf_point VCM m2.d
    lassign $geo($name) cx
    vcm_buf_gate G2 $name 1 [expr {$cx - 1.0}] [expr {$cx + 1.0}]

    set name vcm_buf_u1
    set x0 [expr {$x + 0.5}]
    set x [mos $name nfet_01v8 $x0 $y 2 8 2]
    mos_bridge vcm_buf_m2 $name
    mos_sd u1.s $name 0 -0.5
    mos_sd u1.d $name 1 0.5
    lassign $geo($name) cx cy
    set xa [expr {[mos_col $name 0] + 0.5}]
    set xb [expr {[mos_col $name 2] - 0.5}]
    rect m2 [expr {$xa - 0.25}] [expr {$cy + 0.25}] [expr {$xb + 0.25}] [expr {$cy + 0.75}]
    set ::pt(u1.d) [list m2 $xa $xb [expr {$cy + 0.5}]]
    vcm_buf_body $name [expr {$x0 + 3.0}] -0.5
    vcm_buf_point VSS u1.s
    vcm_buf_point V1 u1.d
    vcm_buf_gate V1 $name 1 [expr {$x0 + 1.5}] [expr {$x - 1.5}]

    return $x
}

# BODY-ON-SOURCE DEVICES
# Each device sits in its own hole in one n-well over one deep n-well, with
# its ring strapped to its source. The holes are drawn from the same numbers
# as the devices, never read back from Magic. Device tops are aligned, so
# that XMR sits as far north as the row allows.
set vcm_buf_iso {
    u2 nfet_01v8     1 11  1 {V2 V2 V1}
    d1 nfet_01v8    10  8  4 {VDD V2 V3}
    d2 nfet_01v8_lvt 2  8  1 {VDD V3 V4}
    u3 nfet_01v8     2  8  1 {V5 V5 V4}
    n4 nfet_01v8     2  8  1 {NT NT NS}
    mc nfet_01v8_lvt 10 1 10 {DRV V2 K}
    m1 nfet_01v8_lvt 10 2 20 {K RF VCM}
    mr nfet_01v8_lvt 5  1  2 {VR0 VR0 VCM}
    ls nfet_01v8_lvt 2  1  1 {VDD SNS G2}
}

proc vcm_buf_deep {top} {
    global geo vcm_buf_iso
    set x 2.7
    set holes {}
    foreach {tag gen w l nf nets} $vcm_buf_iso {
        lassign $nets drain gate source
        set name vcm_buf_i$tag
        set y [expr {$top - $w - 1.57}]
        set x0 $x
        set x [mos $name $gen $x $y $w $l $nf]
        lappend holes [expr {$x0 - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$top + 0.4}]
        lassign $geo($name) cx cy
        if {$nf == 1} {
            mos_sd $tag.s $name 0 0
            mos_sd $tag.d $name 1 0
            vcm_buf_body $name [mos_col $name 0] 0
        } else {
            set dy [expr {$w / 4.0}]
            mos_sd $tag.s $name 0 [expr {-$dy}]
            mos_sd $tag.d $name 1 $dy
            vcm_buf_body $name [expr {[mos_col $name 1] + 0.3}] [expr {-$dy}]
        }
        if {$tag eq "mr"} {
            # gate joined to the drain over its column
            set xd [mos_col $name 1]
            mos_gate mr.g $name 1 $xd
            rect m2 [expr {$xd - 0.25}] [expr {$cy + $dy}] [expr {$xd + 0.25}] [expr {$cy + $w / 2.0 + 0.81}]
            vcm_buf_point $drain $tag.d
            vcm_buf_point $source $tag.s
        } else {
            vcm_buf_point $drain $tag.d
            vcm_buf_point $source $tag.s
            vcm_buf_gate $gate $name 1 [expr {[mos_col $name 0] + 0.6}] \
                [expr {[mos_col $name $nf] - 0.6}]
        }
        set x [expr {$x + 2.8}]
    }

    set left [expr {[lindex $holes 0] - 1.5}]
    set right [expr {[lindex $holes end-1] + 1.5}]
    set bottom [expr {[tcl::mathfunc::min {*}[lmap {a b c d} $holes {set b}]] - 1.5}]
    set ceiling [expr {$top + 1.9}]
    rect dnwell $left $bottom $right $ceiling
    rect nwell [expr {$left - 0.7}] [expr {$bottom - 0.7}] [expr {$right + 0.7}] [expr {$ceiling + 0.7}]
    foreach {x0 y0 x1 y1} $holes {
        box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
        erase nwell
    }
    set y0 [expr {$top + 1.13}]
    rect nsubdiff [expr {$left + 0.9}] $y0 [expr {$right - 0.6}] [expr {$y0 + 0.7}]
    rect nsubdiffcont [expr {$left + 1.03}] [expr {$y0 + 0.13}] [expr {$right - 0.73}] [expr {$y0 + 0.57}]
    rect li [expr {$left + 0.9}] $y0 [expr {$right - 0.6}] [expr {$y0 + 0.7}]
    set y [expr {$y0 + 0.35}]
    set x [vcm_buf_pick VDD [expr {$right - 8.0}] [expr {$right - 1.5}] $y]
    via_at li m2 $x $y 0.5
    vcm_buf_drop VDD m2 $x $y
    return [expr {$right + 0.7}]
}

# VREF CAPACITOR
# Four 22.5 um units in a row on one m3 bottom plate. Each top plate drops to
# the VREF trunk on its own, because an m4 bar across the units would cross
# the bottom plate's m4 contact at their sides.
proc vcm_buf_mim {x y} {
    set pitch 27.0
    set east [expr {$x + 3 * $pitch + 24.36}]
    for {set k 0} {$k < 4} {incr k} {
        mim vcm_buf_cv$k [expr {$x + $k * $pitch}] $y 22.5 -7 4
        vcm_buf_point VREF vcm_buf_cv$k.top
    }
    rect m3 $x $y $east [expr {$y + 22.9}]
    lassign $::pt(vcm_buf_cv3.bot) layer xb xb y0
    vcm_buf_term VSS m3 $xb [expr {$east - 0.5}] $y0
    vcm_buf_block MIM $x $y $east [expr {$y + 22.9}]
    return $east
}

proc draw_vcm_buf {} {
    global geo pt
    cellname create vcm_buf
    load vcm_buf
    array unset geo
    array unset pt
    set ::vcm_buf_used {}
    array unset ::vcm_buf_xs

    # ROWS
    # From south to north: snubber and filter capacitors, resistor bank,
    # mirror, sinks, compensation capacitor and shunt, and the deep n-well row
    # with the VREF units east of it. XMR is in the deep n-well row, next to
    # the north edge and so to the core. Rows with terminals at fixed places
    # are drawn first, so that the drops of the long straps make way for them.
    # The deep n-well keeps at least 4.5 um from the n-well of XCD (nwell.7).
    set deep_top 114.0
    set ::vcm_buf_tracks(K) [expr {$deep_top + 1.0}]
    set ::vcm_buf_tracks(SNS) [expr {$deep_top + 2.2}]
    vcm_buf_row2 22.835
    set deep_east [vcm_buf_deep $deep_top]
    vcm_buf_mim [expr {$deep_east + 1.0}] 84.6
    vcm_buf_small 83.92
    vcm_buf_sinks 78.82
    vcm_buf_mirror 47.5
    vcm_buf_row1 0.265

    # PINS
    set bottom [expr {$deep_top + 3.0}]
    set top [expr {$bottom + 4.0}]
    set index 0
    foreach {name half x0} {VCM 1 8 VREF 1 26 IB 1 44 DRV 1 62 SNS 1 80 VDD 2.5 98 VSS 2.5 120} {
        incr index
        set y [expr {$bottom + 0.5}]
        set x [vcm_buf_pick $name [expr {$x0 + $half}] [expr {$x0 + $half + 12}] $y]
        pin $name m4 [expr {$x - $half}] $bottom [expr {$x + $half}] $top $index
        vcm_buf_drop $name m4 $x $y
    }

    # TRUNKS AND NAMES
    vcm_buf_trunks
    foreach net {CS RF NSF NS IBF V5 VR0 CZ V1 V2 NT V3 V4 G2 K} {
        vcm_buf_label $net m4 [lindex $::vcm_buf_xs($net) 0] $::vcm_buf_tracks($net)
    }
    save vcm_buf
}

# TOP LEVEL
# The four blocks stand on one south edge, west to east: the TIA, the ALC
# (its copy of Rf faces Rf across the boundary), the bias block and the
# references. Every block has its pins on metal4 along its north edge. A
# channel of metal4 tracks runs north of the tallest block, and metal5
# risers join each pin to its net's track and each front pin to its track.
# The front's own pins stand on the channel's north edge, straight above a
# pin of the same net where one is there.

# Nets of the channel, south to north. VREF lies at the edge beside VSS, and
# IN between the supplies, away from OUT and FB.
set front_tracks {VREF VSS IN VDD OUT FB IB_TIA IB_ALC IB_REF IREF IB_CORE INT GATE DRV SNS VCM}

# Block pins on each net
set front_nets {
    IN {tia IN alc IN}
    OUT {tia OUT alc SENSE}
    FB {tia FB}
    VREF {tia VREF buf VREF}
    IB_TIA {tia IB bias IB_TIA}
    IB_ALC {alc IB bias IB_ALC}
    IB_REF {buf IB bias IB_REF}
    IB_CORE {bias IB_CORE}
    IREF {bias IREF}
    INT {alc INT}
    GATE {alc GATE}
    DRV {buf DRV}
    SNS {buf SNS}
    VCM {buf VCM}
    VDD {tia VDD alc VDD bias VDD buf VDD}
    VSS {tia VSS alc VSS bias VSS buf VSS}
}

# Front pins in port order, each above the block pin named, or at an x of
# its own
set front_ports {
    IN {tia IN}
    OUT {tia OUT}
    FB {tia FB}
    VCM {buf VCM}
    IREF {bias IREF}
    IB_CORE {bias IB_CORE}
    INT {alc INT}
    GATE {alc GATE}
    DRV {buf DRV}
    SNS {buf SNS}
    VDD {tia VDD}
    VSS {tia VSS}
}

set front_gap 2.0           ;# between blocks
set front_pitch 3.6         ;# of the channel's tracks
set front_track 2.0         ;# track and riser width, room for one via4

proc front_riser {x0 x1 y0 y1} {
    set middle [expr {($x0 + $x1) / 2.0}]
    set half [expr {max($::front_track, min($x1 - $x0, 3.0)) / 2.0}]
    rect m5 [expr {$middle - $half}] $y0 [expr {$middle + $half}] $y1
    return [list [expr {$middle - $half}] [expr {$middle + $half}]]
}

proc draw_front {} {
    global front_tracks front_nets front_ports front_gap front_pitch front_track
    draw_tia
    draw_alc
    draw_bias
    draw_vcm_buf
    set pins [dict create]
    foreach {block cell names} {
        tia tia {IN OUT FB VREF IB VDD VSS}
        alc alc {SENSE IN IB INT GATE VDD VSS}
        bias bias {IREF IB_TIA IB_CORE IB_REF IB_ALC VDD VSS}
        buf vcm_buf {VCM VREF IB DRV SNS VDD VSS}
    } {
        dict set pins $block [block_pins $cell $names]
    }

    # FLOORPLAN
    set x 0.0
    set north 0.0
    foreach block {tia alc bias buf} {
        lassign [dict get $pins $block box] x0 y0 x1 y1
        set origin($block) $x
        set x [expr {$x + $x1 - $x0 + $front_gap}]
        set north [expr {max($north, $y1 - $y0)}]
    }
    set east [expr {$x - $front_gap}]
    set base [expr {$north + 3.0}]
    set index 0
    foreach net $front_tracks {
        set track($net) [expr {$base + $index * $front_pitch}]
        incr index
    }
    set top [expr {$base + ($index - 1) * $front_pitch + $front_track + 3.0}]

    cellname create front
    load front
    foreach block {tia alc bias buf} {
        set map($block) [place_block [dict get $pins $block] x$block $origin($block) 0 0]
    }

    # RISERS FROM THE BLOCKS
    foreach {net ends} $front_nets {
        set y0 $track($net)
        set y1 [expr {$y0 + $front_track}]
        set xs {}
        foreach {block name} $ends {
            lassign [placed_pin $name $map($block)] px0 py0 px1 py1
            lassign [front_riser $px0 $px1 [expr {$py1 - 2.0}] $y1] rx0 rx1
            vias m4 m5 $rx0 [expr {$py1 - 2.0}] $rx1 $py1
            vias m4 m5 $rx0 $y0 $rx1 $y1
            lappend xs $rx0 $rx1
        }
        set spans($net) $xs
    }

    # FRONT PINS
    set index 1
    foreach {net end} $front_ports {
        lassign $end block name
        lassign [placed_pin $name $map($block)] px0 py0 px1 py1
        set y0 $track($net)
        lassign [front_riser $px0 $px1 $y0 $top] rx0 rx1
        vias m4 m5 $rx0 $y0 $rx1 [expr {$y0 + $front_track}]
        vias m4 m5 $rx0 [expr {$top - 2.0}] $rx1 $top
        pin $net m4 $rx0 [expr {$top - 2.0}] $rx1 $top $index
        lappend spans($net) $rx0 $rx1
        incr index
    }

    # TRACKS
    foreach net $front_tracks {
        set y0 $track($net)
        rect m4 [tcl::mathfunc::min {*}$spans($net)] $y0 [tcl::mathfunc::max {*}$spans($net)] \
            [expr {$y0 + $front_track}]
        box [grid [lindex $spans($net) 0]]um [grid $y0]um [grid [lindex $spans($net) 1]]um \
            [grid [expr {$y0 + $front_track}]]um
        if {[lsearch -exact [dict keys $front_ports] $net] < 0} {
            label $net FreeSans 0.3um 0 0 0 c m4
        }
    }
    save front
}

# BUILD
# Run by `make layout` in build/layout. Any error stops the script before the
# GDS is written.
if {[catch {draw_front} message]} {
    puts stderr "front: $message"
    exit 1
}
load front
gds write front.gds
quit -noprompt
