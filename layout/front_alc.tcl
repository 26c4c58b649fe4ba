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

# Top end of a finger led north on m1 to an m2 point at y
proc alc_lead {pt name f y} {
    lassign [res_end $name $f 1] x y0
    rect m1 [expr {$x - 0.125}] $y0 [expr {$x + 0.125}] $y
    via_at m1 m2 $x $y 0.5
    set ::pt($pt) [list m2 $x $x $y]
}

# Top ends of two fingers joined on m2 at y
proc alc_join {name f0 f1 y} {
    foreach f [list $f0 $f1] {
        alc_lead join $name $f $y
    }
    set x0 [lindex [res_end $name $f0 1] 0]
    set x1 [lindex [res_end $name $f1 1] 0]
    rect m2 [expr {min($x0, $x1) - 0.25}] [expr {$y - 0.25}] [expr {max($x0, $x1) + 0.25}] [expr {$y + 0.25}]
    return [expr {($x0 + $x1) / 2.0}]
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
    # Units of two 37.5 um fingers joined at the bottom, both ends at the
    # top. The diode's eight units, the sink's five and the replica's eight
    # are interleaved so that all three centroids sit on the row's centre,
    # with a dummy unit at each end.
    set units {d r s d r d r s d r s r d r s d r d r s d}
    alc_res res_high_po_0p35 alc_rm 6.0 0.265 37.5 46
    for {set u 0} {$u < 23} {incr u} {
        set f [expr {2 * $u}]
        if {$u == 0 || $u == 22} {
            foreach g [list $f [expr {$f + 1}]] {
                res_tie dummy alc_rm $g 1
                res_tie dummy alc_rm $g -1
            }
        } else {
            res_link alc_rm $f -1
        }
    }
    alc_ring_lead rm.vss alc_rm [lindex [res_end alc_rm 0 1] 0] 60.5
    alc_to c VSS rm.vss
    foreach chain {d s r} top {SD SS SR} stem {RD RS RR} y {44.3 45.3 46.3} {
        set members [lsearch -all $units $chain]
        set first [expr {2 * [lindex $members 0] + 2}]
        alc_lead rm.$chain alc_rm $first 60.5
        alc_to c $top rm.$chain
        set k 1
        foreach a [lrange $members 0 end-1] b [lrange $members 1 end] {
            set x [alc_join alc_rm [expr {2 * $a + 3}] [expr {2 * $b + 2}] $y]
            alc_label $stem$k m2 $x $y
            incr k
        }
        res_tie end alc_rm [expr {2 * [lindex $members end] + 3}] 1
    }

    # FILTER RESISTORS
    # Each 271.3 um resistor is eight fingers of 33.91 um in series. The
    # gate line's five come first, then the signal filter's four, and every
    # joint between two resistors is a top link.
    alc_res res_xhigh_po_0p35 alc_rf 68.0 0.265 33.91 72
    foreach first {0 40} count {40 32} stem {RF RI} {
        for {set i 0} {$i < $count - 1} {incr i} {
            set f [expr {$first + $i}]
            set side [expr {$i % 2 ? 1 : -1}]
            res_link alc_rf $f $side
            if {$i % 8 == 7} {
                lassign [res_end alc_rf $f 1] x y
                alc_label $stem[expr {$i / 8 + 1}] m1 [expr {$x + 0.415}] $y
            }
        }
    }
    foreach f {0 39 40 71} net {ND NF SEN SF} {
        alc_lead rf.$net alc_rf $f 60.5
        alc_to c $net rf.$net
    }
    alc_ring_lead rf.vss alc_rf [lindex [res_end alc_rf 1 1] 0] 60.5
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
    rect li [expr {$cx + $hw - 0.085}] 14.0 [expr {6.0 + 0.085}] 14.3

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
    device sky130_fd_pr__res_high_po_0p35 alc_rsrc 0 0 l 30 nx 1
    select cell alc_rsrc
    clockwise 90
    select cell alc_rsrc
    set b [box values]
    move e [expr {round($cx * 200) - ([lindex $b 0] + [lindex $b 2]) / 2}]i
    move n [expr {round($yr * 200) - ([lindex $b 1] + [lindex $b 3]) / 2}]i
    select clear
    edit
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
