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
    if {$layer eq "m2"} {
        via_at m2 m3 $x $y 0.5
    }
    if {$layer eq "m4"} {
        via_at m3 m4 $x $y 0.5
    }
    rect m3 [expr {$x - 0.15}] [expr {min($y, $track)}] [expr {$x + 0.15}] [expr {max($y, $track)}]
    via_at m3 m4 $x $track 0.5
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

# res_xhigh_po fingers, with the geometry of poly_res
proc vcm_buf_xres {name x y l nx} {
    device sky130_fd_pr__res_xhigh_po_0p35 $name $x $y l $l nx $nx
    set hw [expr {($nx - 1) * 0.415 + 0.74}]
    set hh [expr {$l / 2.0 + 2.645}]
    set ::geo($name) [list [expr {$x + $hw}] [expr {$y + $hh}] $hw $hh $l $nx]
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
# The bank is one generated row of 17.8 um fingers, eight to a resistor,
# with a dummy finger at each end. Every resistor has both ends at the bottom.
# The rings of the row are bridged on li, so the bank and the two short
# resistors reach VSS through the capacitors' rings.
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
    vcm_buf_xres $bank [expr {$x + 0.5}] $y 17.8 186
    mos_bridge vcm_buf_cf2 $bank
    foreach side {1 -1} {
        res_tie dummy $bank 0 $side
        res_tie dummy $bank 185 $side
    }
    foreach {first nets} {
        1 {IB RI1 RI2 RI3 RI4 IBF}
        41 {NS RN1 RN2 RN3 RN4 NSF}
        81 {V5 RF1 RF2 RF3 RF4 RF}
        121 {VR0 RV1 RV2 RV3 RV4 RV5 RV6 RV7 VREF}} {
        set count [expr {8 * ([llength $nets] - 1)}]
        res_chain $bank $first $count
        for {set k 1} {$k < [llength $nets] - 1} {incr k} {
            lassign [res_end $bank [expr {$first + 8 * $k - 1}] -1] xe ye
            vcm_buf_label [lindex $nets $k] m1 [expr {$xe + 0.415}] $ye
        }
        res_term end $bank $first -1
        vcm_buf_point [lindex $nets 0] end
        res_term end $bank [expr {$first + $count - 1}] -1
        vcm_buf_point [lindex $nets end] end
    }
    lassign $geo($bank) cx cy hw
    set x [expr {$cx + $hw}]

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
