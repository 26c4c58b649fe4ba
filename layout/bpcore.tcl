source [file join [file dirname [info script]] draw.tcl]

# CAPACITOR ARRAY

# One dummy at capacitor corner (x, y), both plates tied to VCM
proc caps_dummy {name x y width length} {
    device sky130_fd_pr__cap_mim_m3_1 $name [expr {$x - 0.2}] [expr {$y - 0.2}] \
        w $width l $length
    set right [expr {$x + $width}]
    set middle [expr {$y + $length / 2.0}]

    # The generator's bottom-plate contact ends 1.64 um east of the cap
    rect m4 [expr {$right - 1.0}] [expr {$middle - 1.0}] [expr {$right + 1.64}] [expr {$middle + 1.0}]
}

proc draw_bpcore_caps {} {
    load bpcore_caps

    # UNIT MAP
    # Top row first. Point-symmetric about the centre unit, with Y and Z
    # close to 2:1 in every row and column, and X and W in the inner square.
    set map {
        ZYYZYYZYY
        YZYYZYYZY
        YYZYYZYYZ
        ZYYYXWZYY
        YZYXZXYZY
        YYZWXYYYZ
        ZYYZYYZYY
        YZYYZYYZY
        YYZYYZYYZ
    }

    # GRID
    set unit 24.65
    set pitch_x 27.0        ;# the bottom-plate contact sits in this gap
    set pitch_y 26.2
    set strip 6.0           ;# dummy depth
    set track 1.9
    set gap_x [expr {$pitch_x - $unit}]
    set gap_y [expr {$pitch_y - $unit}]
    set x0 [expr {0.2 + $strip + $gap_x}]      ;# lower-left active unit
    set y0 [expr {8.0 + $strip + $gap_y}]      ;# two buses below the south dummies

    # Dummy columns and rows, lower-left corners
    set west [expr {$x0 - $gap_x - $strip}]
    set east [expr {$x0 + 8 * $pitch_x + $unit + $gap_x}]
    set south [expr {$y0 - $gap_y - $strip}]
    set north [expr {$y0 + 8 * $pitch_y + $unit + $gap_y}]
    set right [expr {$east + $strip + 1.66}]   ;# the east dummies' bottom-plate contact

    # TRACK SLOTS AND BUSES
    # The mimcc contact covers only the west fifth of each unit, because via4
    # cannot stack on it and because Magic extracts every um2 of top-plate
    # metal4 as coupling to the bottom plate. A metal4 bar across the middle
    # of every unit reaches the via4 under its own net's track.
    set slots {Y 10.5 Z 14.0 X 17.5 W 21.0}      ;# offsets from a unit's left edge
    set top [expr {$north + $strip}]
    set buses [dict create \
        Y [list [expr {$top + 1.2}] [expr {$top + 4.2}] north] \
        X [list [expr {$top + 5.0}] [expr {$top + 8.0}] north] \
        Z [list [expr {$south - 4.2}] [expr {$south - 1.2}] south] \
        W [list [expr {$south - 8.0}] [expr {$south - 5.0}] south]]    ;# bottom, top, side

    # ACTIVE UNITS
    for {set row 0} {$row < 9} {incr row} {
        for {set column 0} {$column < 9} {incr column} {
            set net [string index [lindex $map $row] $column]
            set x [expr {$x0 + $column * $pitch_x}]
            set y [expr {$y0 + (8 - $row) * $pitch_y}]
            device sky130_fd_pr__cap_mim_m3_1 caps_c${row}_${column} \
                [expr {$x - 0.2}] [expr {$y - 0.2}] w $unit l $unit ccov +20
            rect m4 [expr {$x + 4.5}] [expr {$y + 11.55}] [expr {$x + $unit - 0.195}] [expr {$y + 13.45}]
            set tx [expr {$x + [dict get $slots $net]}]
            vias m4 m5 $tx [expr {$y + 11.55}] [expr {$tx + $track}] [expr {$y + 13.45}]
            lappend landings($net,$tx) [expr {$y + 12.5}]
        }
    }

    # DUMMY RING
    for {set i -1} {$i <= 9} {incr i} {
        for {set j -1} {$j <= 9} {incr j} {
            if {$i >= 0 && $i <= 8 && $j >= 0 && $j <= 8} continue
            set width $unit
            set length $unit
            set x [expr {$x0 + $i * $pitch_x}]
            set y [expr {$y0 + $j * $pitch_y}]
            if {$i < 0} {set x $west}
            if {$i > 8} {set x $east}
            if {$i < 0 || $i > 8} {set width $strip}
            if {$j < 0} {set y $south}
            if {$j > 8} {set y $north}
            if {$j < 0 || $j > 8} {set length $strip}
            caps_dummy caps_dummy[expr {$i + 1}]_[expr {$j + 1}] $x $y $width $length
        }
    }

    # BOTTOM-PLATE SHEET
    rect m3 [expr {$west - 0.2}] [expr {$south - 0.2}] $right [expr {$top + 0.2}]

    # TOP-PLATE TRACKS AND BUSES
    # Each net's metal5 track runs from its bus to the farthest unit of that
    # net in the column.
    foreach key [lsort [array names landings]] {
        lassign [split $key ,] net tx
        lassign [dict get $buses $net] low high side
        set centres [lsort -real $landings($key)]
        if {$side eq "north"} {
            set y_start [expr {[lindex $centres 0] - 0.95}]
            set y_end $high
        } else {
            set y_start $low
            set y_end [expr {[lindex $centres end] + 0.95}]
        }
        rect m5 $tx $y_start [expr {$tx + $track}] $y_end
        vias m4 m5 $tx $low [expr {$tx + $track}] $high
        lappend bus_start($net) $tx
    }
    foreach net {Y X Z W} {
        lassign [dict get $buses $net] low high side
        rect m4 [tcl::mathfunc::min {*}$bus_start($net)] $low $right $high
    }

    # PINS
    set index 1
    foreach net {X Y Z W} {
        lassign [dict get $buses $net] low high side
        pin $net m4 [expr {$right - 3.0}] $low $right $high $index
        incr index
    }
    set middle [expr {$y0 + 4 * $pitch_y + $unit / 2.0}]
    pin VCM m3 [expr {$right - 3.0}] [expr {$middle - 1.5}] $right [expr {$middle + 1.5}] $index

    # Save the generated units too, so that the .mag reloads on its own
    writeall force {*}[cellname list children bpcore_caps]
    save bpcore_caps
}

# TRIM BLOCK OF BPCORE
# Resistor arrays G1, G2A, G2B and G3 in one common-centroid row of
# horizontal units, their switches in five rows at the south-east (the core
# mirrors the block), and the trim inverters at the south edge. Each unit is
# a res_xhigh_po piece at the west end of its line in series with a
# res_high_po piece east of it. The capacitor array lies over the row, so
# the row and the channel below it use li, m1 and m2 only, and an m3 sheet
# on VCM covers the row.

# UNIT MAP
# North half of the resistor row, from the north dummy to the centre. The
# south half is its mirror image, where s1 s2 z1 z2 o1 become s4 s3 z4 z3 o2
# and the odd units swap (B for 2, 2 for B), so every array's centroid is the
# centre. Roles: b and B base units, s1..s4 base string, 4 3 2 bit units, o1
# o2 bit-1 string, z1..z4 bit-0 string.
set trim_map {
    G1.b  G2A.b  G2B.b  G3.b
    G1.s1 G1.s2  G2A.s1 G2A.s2 G2B.s1 G2B.s2 G3.s1 G3.s2
    G1.4  G2A.4  G2B.4  G3.4
    G1.b  G2A.b  G2B.b  G3.b
    G1.z1 G1.z2  G2A.z1 G2A.z2 G2B.z1 G2B.z2 G3.z1 G3.z2
    G1.3  G2A.3  G2B.3  G3.3
    G1.o1 G2A.o1 G2B.o1 G3.o1
    G1.4  G2A.4  G2B.4  G3.4
    G1.b  G2A.b  G2B.b  G3.b
    G3.B  G1.2   G2B.B  G2A.2
}
set trim_mirror {s1 s4 s2 s3 z1 z4 z2 z3 o1 o2 B 2 2 B b b 4 4 3 3}

# Unit ends: the net at the xhigh piece, the net at the high_po piece.
# garray_tg has its xhigh pieces on the switch side, so G3 takes each pair
# the other way round. Every second unit of a string is turned, so that each
# joint of a string stays at one end of the row. A joint drawn from end to
# end ran the whole channel with about 100 fF, which at 100 kHz made the
# bit-0 string's step 10 % too large.
set trim_ends {
    b {SIG NB} B {SIG NB} s1 {SIG NB1} s2 {NB2 NB1} s3 {NB2 NB3} s4 {NB NB3}
    4 {SIG N4} 3 {SIG N3} 2 {SIG N2} o1 {SIG N11} o2 {N1 N11}
    z1 {SIG N01} z2 {N02 N01} z3 {N02 N03} z4 {N0 N03}
}

set trim_arrays {G1 G2A G2B G3}
set trim_signal {G1 W G2A X G2B X G3 Z}
set trim_switch_nets {NB N4 N3 N2 N1 N0}

# UNIT PIECES
# Lengths of the xhigh_po and high_po pieces of a 525 kohm unit, x = 0.45
# in xhigh_po, from the effective widths of the kit's cards. A piece's cell
# reaches L/2 + 3.175 from its centre, its end pads L/2 + 0.975.
set trim_unit_l {xhigh 32.05 high 289.25}

# SWITCH SLOTS
# Bit, NMOS fingers and finger width, PMOS fingers and finger width, gate of
# the NMOS rows, gate of the PMOS row.
set trim_slots {
    B 4 6.09 8 6.09 VDD VSS
    4 2 6.72 4 6.72 S4 SB4
    3 1 6.72 2 6.72 S3 SB3
    2 1 3.36 1 6.72 S2 SB2
    1 1 1.68 1 3.36 S1 SB1
    0 1 0.84 1 1.68 S0 SB0
}
set trim_buses {VDD VSS S0 S1 S2 S3 S4 SB0 SB1 SB2 SB3 SB4}
set trim_ports {TIN 1 X 2 Z 3 W 4 VCM 5 T0 6 T1 7 T2 8 T3 9 T4 10 VDD 11 VSS 12}

# Single via1 on a source or drain stripe, enclosed lengthwise.
proc trim_v1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc trim_pin {name layer x0 y0 x1 y1} {
    global trim_ports
    pin $name $layer [grid $x0] [grid $y0] [grid $x1] [grid $y1] [dict get $trim_ports $name]
}

proc trim_vwire {layer x y0 y1 w} {
    set h [expr {$w / 2.0}]
    if {$y0 > $y1} {set t $y0; set y0 $y1; set y1 $t}
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

proc trim_hwire {layer y x0 x1 w} {
    set h [expr {$w / 2.0}]
    if {$x0 > $x1} {set t $x0; set x0 $x1; set x1 $t}
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

# One switch with its fingers joined: even columns to the upper bar, odd
# columns to the lower bar, gates to a via stack west of the guard ring.
# The ring's lower edge sits at yb whatever the finger width, so the devices
# of a row share one strap and one lower bar. Returns the east edge of the
# guard ring, the gate via's centre and the upper bar's height. At L = 0.15
# the generator alternates the gate contacts between top and bottom, so the
# NMOS gets two gate bars joined at the west end.
proc trim_switch {gen name xs yb nf w} {
    set h [expr {$w / 2.0}]
    if {[string match *pfet* $gen]} {
        set pitch 0.64
        set x0 [expr {$xs + 1.8}]
        set xg [expr {$xs + 1.25}]
        set y [expr {$yb + $h + 0.91}]
        set ysd [expr {$y - 0.18}]
        set ylow [expr {$yb - 0.22}]
        set yhigh [expr {$y + $h + 1.13}]
        set cx [expr {$x0 + $nf * 0.32 + 0.655}]
        place_centred $gen $name $cx $y w $w l 0.35 nf $nf botc 0
        set gates [list [list [expr {$h + 0.025}] [expr {$h + 0.255}]]]
        set interleaved 0
    } else {
        # a single finger has its contacts 0.44 apart
        set pitch [expr {$nf == 1 ? 0.44 : 0.48}]
        set x0 [expr {$xs + 1.0}]
        set xg [expr {$xs + 0.45}]
        set y [expr {$yb + $h + 1.04}]
        set ysd $y
        set ylow [expr {$yb - 0.2}]
        set yhigh [expr {$y + $h + 1.24}]
        set cx [expr {$x0 + $nf * 0.24 + 0.655}]
        place_centred $gen $name $cx $y w $w l 0.15 nf $nf
        set gates [list [list [expr {-$h - 0.39}] [expr {-$h - 0.16}]] \
            [list [expr {$h + 0.16}] [expr {$h + 0.39}]]]
        set interleaved 1
    }
    set xc0 [expr {$cx - $nf * $pitch / 2.0}]

    # source and drain
    for {set c 0} {$c <= $nf} {incr c} {
        set xc [expr {$xc0 + $c * $pitch}]
        trim_v1 $xc $ysd
        if {$c % 2 == 0} {
            trim_vwire m2 $xc $ysd $yhigh 0.26
        } else {
            trim_vwire m2 $xc $ysd $ylow 0.26
        }
    }

    # gates
    set xend [expr {$xc0 + ($nf - 0.5) * $pitch + 0.145}]
    foreach g $gates {
        rect m1 [expr {$xg - 0.25}] [expr {$y + [lindex $g 0]}] $xend [expr {$y + [lindex $g 1]}]
    }
    if {$interleaved} {
        trim_vwire m1 $xg [expr {$y - $h - 0.39}] [expr {$y + $h + 0.39}] 0.5
        via_at m1 m3 $xg $y 0.5
        return [list [expr {$cx + $nf * 0.24 + 0.655}] $xg $y $yhigh]
    }
    via_at m1 m3 $xg [expr {$y + $h + 0.14}] 0.5
    return [list [expr {$cx + $nf * 0.32 + 0.655}] $xg [expr {$y + $h + 0.14}] $yhigh]
}

# One inverter: NMOS at y, PMOS at yp, sources tied to the guard rings.
proc trim_inverter {name x y yp} {
    place_centred sky130_fd_pr__nfet_01v8 ${name}n $x $y w 0.42 l 0.15 nf 1
    place_centred sky130_fd_pr__pfet_01v8 ${name}p $x $yp w 0.84 l 0.15 nf 1
    rect li [expr {$x - 0.8}] [expr {$y - 0.1}] [expr {$x - 0.2}] [expr {$y + 0.1}]
    rect li [expr {$x - 0.8}] [expr {$yp - 0.1}] [expr {$x - 0.2}] [expr {$yp + 0.1}]
    trim_vwire m1 $x [expr {$y + 0.37}] [expr {$yp - 0.625}] 0.29
    trim_v1 [expr {$x + 0.22}] $y
    trim_v1 [expr {$x + 0.22}] $yp
    trim_vwire m2 [expr {$x + 0.22}] $y [expr {$yp + 1.8}] 0.26

    # unused gate pads grown to the minimum metal1 area
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.67}] [expr {$x + 0.145}] [expr {$y - 0.37}]
    rect m1 [expr {$x - 0.145}] [expr {$yp + 0.625}] [expr {$x + 0.145}] [expr {$yp + 0.925}]
    via_at m2 m3 [expr {$x + 0.22}] [expr {$yp + 1.8}] 0.5
}

proc draw_bpcore_trim {} {
    global trim_map trim_mirror trim_ends trim_arrays trim_signal trim_switch_nets
    global trim_slots trim_buses trim_unit_l

    load bpcore_trim
    box 0 0 0 0

    # FLOORPLAN
    set xs0 9.0
    set yn 6.0
    set yp 10.0
    set ymid 8.0
    set ybus0 13.0
    set y_rows {G3P 25.2 G3N 35.6 G2B 46.0 G2A 56.4 G1 66.8}   ;# lower ring edges
    set ych0 77.0
    set pitch 0.83
    set track 0.7           ;# channel tracks
    set side 0.6            ;# side tracks, whose vias are staggered by the unit pitch
    set xtin 6.5
    set xvcm 7.5

    # Each slot holds the PMOS of its bit, two gate columns and four node
    # columns, and every row places its device of that bit in the same slot.
    set slot_x {}
    set xs $xs0
    foreach {bit nn wn np wp gn gp} $trim_slots {
        set width [expr {max(1.8 + $np * 0.64 + 1.31, 5.0) + 0.6}]
        dict set slot_x $bit $xs
        set xs [grid [expr {$xs + $width}]]
    }
    set xe $xs
    set ybus {}
    set i 0
    foreach net $trim_buses {
        dict set ybus $net [expr {$ybus0 + ($net eq "VDD" ? 0 : 1.2 + 0.8 * $i)}]
        incr i
    }

    # The inverters sit east of the switch slots, because their outputs rise
    # to the buses where the gate columns come down.
    set xd0 [expr {$xe + 1.0}]
    set xd1 [expr {$xd0 + 6.4 * 5}]

    # UNIT NETS
    # One generated row of 98 units, a dummy at each end, numbered from the
    # north. The nets at the west (xhigh) and east (high_po) ends of the units
    # each get a track on their side of the row.
    set units {}
    foreach tok $trim_map {
        lappend units [split $tok .]
    }
    set south {}
    foreach u $units {
        set south [linsert $south 0 [list [lindex $u 0] [dict get $trim_mirror [lindex $u 1]]]]
    }
    set units [concat [list {D D}] $units $south [list {D D}]]
    set west_pads {}
    set east_pads {}
    set n 0
    foreach u $units {
        lassign $u a role
        if {$a ne "D"} {
            set ends [dict get $trim_ends $role]
            if {$a eq "G3"} {set ends [lreverse $ends]}
            foreach net $ends pads {west_pads east_pads} {
                set key [expr {$net eq "SIG" ? [dict get $trim_signal $a] : "$a.$net"}]
                dict lappend $pads $key $n
            }
        }
        incr n
    }

    # TRACKS
    # A net with pads at both ends, or pads and a switch, joins them on an m1
    # track of the channel below the row. G3's Z drops at the west side to
    # the array's bus, W drops and X rises there too.
    set channel {Z}
    foreach a $trim_arrays {
        foreach net $trim_switch_nets {
            lappend channel $a.$net
        }
    }
    foreach key [dict keys $west_pads] {
        if {[dict exists $east_pads $key]} {lappend channel $key}
    }
    set ych {}
    set i 0
    foreach key $channel {
        dict set ych $key [expr {$ych0 + $track * $i}]
        incr i
    }
    set ring_b [expr {$ych0 + $track * ($i - 1) + 0.8}]   ;# lower guard ring edge
    set yrow [expr {$ring_b + 48.5 * $pitch + 0.74}]
    set ring_t [expr {2 * $yrow - $ring_b}]

    # East tracks run over the inverters, clear of the switches' node
    # columns, and the last one ties the row's guard ring to VSS.
    set xvss [expr {$xd1 - 0.1}]
    set xvdd [expr {$xvss + 3.0}]
    set xright [expr {$xvdd + 5.0}]
    set xh0 [expr {$xvss + 1.0 - $side * [dict size $east_pads]}]
    set east_x {}
    set i 0
    foreach key [concat [dict keys $east_pads] VSS] {
        dict set east_x $key [expr {$xh0 + $side * $i}]
        incr i
    }

    # The xhigh piece shares the high_po piece's west guard ring edge.
    set lx [dict get $trim_unit_l xhigh]
    set lh [dict get $trim_unit_l high]
    set cxh [expr {$xh0 - $lh / 2 - 3.175}]
    set cxx [expr {$cxh - ($lh + $lx) / 2 - 5.29}]
    set xw0 [expr {$cxx - $lx / 2 - 3.175}]
    set reach_x [expr {$lx / 2 + 0.975}]
    set reach_h [expr {$lh / 2 + 0.975}]
    set west_x {}
    set i 0
    foreach key [dict keys $west_pads] {
        if {$key in {W X}} continue
        dict set west_x $key [expr {$xw0 - $side * $i}]
        incr i
    }
    set x [expr {$xw0 - $side * ($i - 1)}]
    foreach key {X Z W} {
        set x [expr {$x - 1.2}]
        dict set west_x $key $x
    }

    # RESISTOR ROW
    # Each unit's two pieces join on m1 across the guard ring edge they share.
    place_centred sky130_fd_pr__res_xhigh_po_0p35 trim_resx $cxx $yrow turn \
        w 0.35 l $lx nx [llength $units]
    place_centred sky130_fd_pr__res_high_po_0p35 trim_resh $cxh $yrow turn \
        w 0.35 l $lh nx [llength $units]
    rect m3 [expr {$cxx - $lx / 2 - 2.725}] $ring_b [expr {$cxh + $lh / 2 + 2.725}] $ring_t

    set n 0
    foreach u $units {
        set y [expr {$yrow + (48.5 - $n) * $pitch}]
        incr n
        if {[lindex $u 0] eq "D"} {
            # dummy ends to the guard ring
            set yr [expr {$y > $yrow ? $ring_t : $ring_b}]
            foreach x [list [expr {$cxx - $reach_x}] [expr {$cxx + $reach_x}] \
                    [expr {$cxh - $reach_h}] [expr {$cxh + $reach_h}]] {
                trim_vwire li $x $y $yr 0.3
            }
            continue
        }
        trim_hwire m1 $y [expr {$cxx + $reach_x}] [expr {$cxh - $reach_h}] 0.25
    }
    foreach end {west east} dir {-1 1} cx [list $cxx $cxh] reach [list $reach_x $reach_h] {
        dict for {key list} [set ${end}_pads] {
            set x [dict get [set ${end}_x] $key]
            set ys {}
            foreach n $list {
                set y [expr {$yrow + (48.5 - $n) * $pitch}]
                trim_hwire m1 $y [expr {$cx + $dir * $reach}] $x 0.25
                via_at m1 m2 $x $y 0.5
                lappend ys $y
            }
            if {[dict exists $ych $key]} {
                lappend ys [dict get $ych $key]
                via_at m1 m2 $x [dict get $ych $key] 0.5
            }
            trim_vwire m2 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
        }
    }

    # West pins: W and Z drop to the south edge, X rises to the north edge.
    set x [dict get $west_x Z]
    via_at m1 m2 $x [dict get $ych Z] 0.5
    trim_vwire m2 $x 0 [dict get $ych Z] 0.3
    set yw [expr {$yrow + (48.5 - [lindex [dict get $west_pads W] end]) * $pitch}]
    trim_vwire m2 [dict get $west_x W] 0 $yw 0.3
    set yx [expr {$yrow + (48.5 - [lindex [dict get $west_pads X] 0]) * $pitch}]
    trim_vwire m2 [dict get $west_x X] $yx [expr {$ring_t + 1.0}] 0.3
    foreach key {W Z} {
        set x [dict get $west_x $key]
        trim_pin $key m2 [expr {$x - 0.4}] 0 [expr {$x + 0.4}] 1.0
    }
    set x [dict get $west_x X]
    trim_pin X m2 [expr {$x - 0.4}] $ring_t [expr {$x + 0.4}] [expr {$ring_t + 1.0}]

    # SWITCH ROWS
    set rows {G1 {sky130_fd_pr__nfet_01v8 VCM} G2A {sky130_fd_pr__nfet_01v8 VCM}
        G2B {sky130_fd_pr__nfet_01v8 VCM} G3N {sky130_fd_pr__nfet_01v8_lvt TIN}
        G3P {sky130_fd_pr__pfet_01v8_lvt TIN}}
    set column {}
    set bars {}
    set node_x {}
    set wmax 0.0
    foreach {bit nn wn np wp gn gp} $trim_slots {
        set wmax [expr {max($wmax, $wp)}]
    }
    dict for {row spec} $rows {
        lassign $spec gen common
        set yb [dict get $y_rows $row]
        set pmos [string match *pfet* $gen]
        set a [expr {$row in {G3N G3P} ? "G3" : $row}]
        set k [lsearch $trim_arrays $a]
        foreach {bit nn wn np wp gn gp} $trim_slots {
            set xs [dict get $slot_x $bit]
            set nf [expr {$pmos ? $np : $nn}]
            set w [expr {$pmos ? $wp : $wn}]
            lassign [trim_switch $gen trim_${row}_$bit $xs $yb $nf $w] xr xg yg ynode
            set xbar [expr {max($xr, $xs + 2.05 + 0.8 * 3 + 0.25)}]
            trim_hwire m2 $ynode [expr {$xs + 1.0}] $xbar 0.5
            dict set bars $row.$bit $ynode

            # gate column down to its bus
            set gate [expr {$pmos ? $gp : $gn}]
            if {![dict exists $column $gate]} {
                dict set column $gate [list $xg $yg]
            } else {
                dict set column $gate [list $xg [lindex [dict get $column $gate] 1]]
            }

            # node column up to the channel, or for G3P up to the G3N bar
            set node [expr {$bit eq "B" ? "NB" : "N$bit"}]
            set xd [expr {$xs + 2.05 + 0.8 * $k}]
            via_at m2 m3 $xd $ynode 0.5
            if {$row eq "G3P"} {
                trim_vwire m3 $xd $ynode [dict get $bars G3N.$bit] 0.3
            } else {
                set yt [dict get $ych $a.$node]
                via_at m1 m3 $xd $yt 0.5
                trim_vwire m3 $xd $ynode $yt 0.3
                dict set node_x $a.$node $xd
            }
        }

        # common bar west to its column
        set ylow [expr {$yb - ($pmos ? 0.22 : 0.2)}]
        set xw [expr {$common eq "VCM" ? $xvcm : $xtin}]
        trim_hwire m2 $ylow [expr {$xw - 0.25}] $xe 0.3
        via_at m2 m3 $xw $ylow 0.5

        # guard rings joined along their lower edge
        vias li m1 [grid $xs0] [grid $yb] [grid [expr {$pmos ? $xvdd + 2 : $xvss + 2}]] \
            [grid [expr {$yb + 0.34}]]
        if {$pmos} {
            via_at m1 m4 [expr {$xvdd + 1.0}] [expr {$yb + 0.17}] 2.0
            rect nwell $xs0 [expr {$yb - 0.47}] $xe [expr {$yb + $wmax + 2.29}]
        } else {
            via_at m1 m4 [expr {$xvss + 1.0}] [expr {$yb + 0.17}] 2.0
        }
    }

    # CHANNEL
    dict for {key y} $ych {
        set xs {}
        foreach d [list $west_x $east_x $node_x] {
            if {[dict exists $d $key]} {lappend xs [dict get $d $key]}
        }
        trim_hwire m1 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.3
    }

    # gate columns run from the highest row down to the buses
    dict for {net spec} $column {
        lassign $spec x ytopg
        set yb [dict get $ybus $net]
        trim_vwire m3 $x $yb $ytopg 0.3
        via_at m2 m3 $x $yb 0.5
    }

    # VCM and TIN columns. VCM rises on to the row's sheet.
    set yg2b [expr {[dict get $y_rows G2B] - 0.2}]
    set yvcm [expr {[dict get $y_rows G2A] + 3.0}]
    trim_vwire m3 $xvcm $yg2b [expr {$ring_b + 0.5}] 0.3
    via_at m3 m4 $xvcm $yvcm 0.6
    trim_hwire m4 $yvcm 3.0 [expr {$xvcm + 0.3}] 0.6
    trim_pin VCM m4 0 [expr {$yvcm - 1.5}] 3 [expr {$yvcm + 1.5}]
    trim_vwire m3 $xtin 1.5 [expr {[dict get $y_rows G3N] - 0.2}] 0.3
    via_at m3 m4 $xtin 1.5 1.5
    trim_pin TIN m4 [expr {$xtin - 1.5}] 0 [expr {$xtin + 1.5}] 3

    # BUSES
    foreach net $trim_buses {
        set y [dict get $ybus $net]
        set x1 $xd1
        if {$net eq "VSS"} {set x1 [expr {$xvss + 1.0}]}
        if {$net eq "VDD"} {set x1 [expr {$xvdd + 1.0}]}
        trim_hwire m2 $y $xs0 $x1 0.3
    }
    via_at m2 m4 [expr {$xvss + 1.0}] [dict get $ybus VSS] 1.5
    via_at m2 m4 [expr {$xvdd + 1.0}] [dict get $ybus VDD] 1.5

    # TRIM INVERTERS
    # The first stage gives SB from T, the second gives S from SB.
    for {set b 0} {$b < 5} {incr b} {
        set x [expr {$xd0 + 6.4 * $b}]
        set xa [expr {$x + 1.2}]
        set xb [expr {$x + 4.4}]
        trim_inverter trim_drv${b}a $xa $yn $yp
        trim_inverter trim_drv${b}b $xb $yn $yp

        # T input from the pad below
        trim_vwire m1 $xa [expr {$yn - 1.7}] [expr {$yn - 0.37}] 0.29
        via_at m1 m3 $xa [expr {$yn - 1.7}] 0.5
        trim_vwire m3 $xa 1.5 [expr {$yn - 1.7}] 0.3
        via_at m3 m4 $xa 1.5 1.5
        trim_pin T$b m4 [expr {$xa - 1.5}] 0 [expr {$xa + 1.5}] 3

        # SB to the second stage
        trim_hwire m1 $ymid [expr {$xb - 1.05}] $xb 0.3
        via_at m1 m2 [expr {$xb - 0.8}] $ymid 0.5
        trim_hwire m2 $ymid [expr {$xa + 0.22}] [expr {$xb - 0.8}] 0.3

        # outputs up to the buses
        foreach {xo net} [list [expr {$xa + 0.22}] SB$b [expr {$xb + 0.22}] S$b] {
            set y [dict get $ybus $net]
            trim_vwire m3 $xo [expr {$yp + 1.8}] $y 0.3
            via_at m2 m3 $xo $y 0.5
        }
    }
    rect nwell [expr {$xd0 - 0.2}] [expr {$yp - 1.8}] $xd1 [expr {$yp + 1.8}]
    trim_hwire li [expr {$yn - 1.08}] [expr {$xd0 + 0.3}] [expr {$xd1 + 0.5}] 0.34
    via_at li m1 [expr {$xd1 + 0.5}] [expr {$yn - 1.08}] 0.5
    trim_hwire m1 [expr {$yn - 1.08}] [expr {$xd1 + 0.5}] [expr {$xvss + 1.0}] 0.3
    via_at m1 m4 [expr {$xvss + 1.0}] [expr {$yn - 1.08}] 2.0
    vias li m1 [grid [expr {$xd0 + 0.3}]] [grid [expr {$yp + 1.165}]] \
        [grid [expr {$xvdd + 2.0}]] [grid [expr {$yp + 1.5}]]
    via_at m1 m4 [expr {$xvdd + 1.0}] [expr {$yp + 1.33}] 2.0

    # SUPPLIES
    # The resistor guard ring ties to VSS on the last east track.
    set x [expr {$xvss + 1.0}]
    via_at li m1 [expr {$cxh + $lh / 2 + 1.375}] $ring_b 0.5
    trim_hwire m1 $ring_b [expr {$cxh + $lh / 2 + 1.375}] $x 0.3
    via_at m1 m2 $x $ring_b 0.5
    trim_vwire m2 $x [expr {$ych0 - 1.0}] $ring_b 0.3
    via_at m2 m4 $x [expr {$ych0 - 1.0}] 0.8
    rect m4 $xvss 3.5 [expr {$xvss + 2.0}] [expr {$ych0 - 0.5}]
    rect m4 $xvdd 3.5 $xright [expr {[dict get $y_rows G3P] + 2.3}]
    trim_pin VDD m4 $xvdd 4.0 $xright 9.0
    set yvss [expr {[dict get $y_rows G2A]}]
    rect m4 $xvss $yvss $xright [expr {$yvss + 5.0}]
    trim_pin VSS m4 $xvdd $yvss $xright [expr {$yvss + 5.0}]

    save bpcore_trim
}

# MCFOA
# Drawn flat, with the three followers of fvf.sp inside it.

# WIRING
# Every net runs as one m4 trunk in a channel between device rows. The
# sensitive trunks (X, W, Y and Z) lie between supplies, bias lines or their
# own copies.
proc mcfoa_net {net channel args} {
    trunk $net [mcfoa_track $channel $net] {*}$args
}

proc mcfoa_track {channel net} {
    array set base {ab 33.7 bc 85.9 cd 160.7 de 203.1}
    array set order {
        ab {VSS X CX S2X SN2 GX S2W W CW SN4 GW O S2O GO SN6}
        bc {VSS Y VDD NBF Z NB DX DW DO PY SN1 S4X S4W S4O}
        cd {VDD IBF IB SP0 SP1 SP2 SP3 SP4 S3X S3W S3O}
        de {VSS IB IBF NB NBF DX GX S4X DW GW S4W DO GO S4O SN1}
    }
    return [expr {$base($channel) + 1.2 * [lsearch -exact $order($channel) $net]}]
}

proc mcfoa_at {x channel net} {
    list m4 $x $x [mcfoa_track $channel $net]
}

proc draw_mcfoa {} {
    global geo pt
    cellname create mcfoa
    load mcfoa
    array unset geo
    array unset pt
    set index 0
    set ::unit_prefix mcfoa_

    # ROW A: X AND W SHUNTS WITH THEIR COPIES, O SHUNT
    set x [mos_units gx nfet_01v8 6 0.3 30 15 {D A B B A D} 1 {A {-12 6} B {-6 12}}]
    set x [mos_units gw nfet_01v8 $x 0.3 30 15 {D A B B A D} 1 {A {-12 6} B {-6 12}}]
    mos_units m2o nfet_01v8 $x 0.3 30 15 {A A} 1 {A {-12 6}}
    mos_gate gx.g mcfoa_gx3 1 64.0
    mos_gate gw.g mcfoa_gw3 1 162.58
    mos_gate m2o.g mcfoa_m2o0 1 206.5

    # ROW B: BODY-ON-SOURCE DEVICES IN DEEP N-WELL
    # Each device sits in its own hole in one n-well over one deep n-well,
    # and its ring (the isolated p-well tap) is strapped to its source.
    set holes {}
    set k 0
    foreach tag {x n3 w n5 o} {
        set name mcfoa_i$tag
        set x [expr {6 + 9.1 * $k}]
        mos $name nfet_01v8_lvt $x 53.5 5 1 4
        lassign $geo($name) cx cy
        mos_sd i${tag}.s $name 0 -1.5
        mos_sd i${tag}.d $name 1 1.5
        mos_gate i${tag}.g $name 1 [expr {$cx - 1.0}]
        mos_ring i${tag}.b $name -1 [expr {$cx - 2.0}]
        rect m2 [expr {$cx - 2.25}] [expr {$cy - 3.7}] [expr {$cx - 1.75}] [expr {$cy - 1.25}]
        set pt(i${tag}.s) [list m2 [expr {$cx - 2.0}] [expr {$cx - 2.0}] [expr {$cy - 1.5}]]
        lappend holes [expr {$x - 0.4}] [expr {$x + 6.7}]
        incr k
    }
    rect dnwell 4.1 51.6 50.6 61.97
    rect nwell 3.4 50.9 51.3 62.67
    foreach {x0 x1} $holes {
        box ${x0}um 53.1um ${x1}um 60.47um
        erase nwell
    }
    rect nsubdiff 5.0 61.2 50.0 61.9
    rect nsubdiffcont 5.13 61.33 49.87 61.77
    rect li 5.0 61.2 50.0 61.9
    via_at li m2 48.0 61.55 0.5
    set pt(iso.vdd) {m2 48.0 48.0 61.55}

    # ROW B: START-UP, SOURCE RESISTORS, XN6, BIAS SINKS
    foreach {tag x} {n7 54 n8 59.5} {
        set name mcfoa_$tag
        mos $name nfet_01v8 $x 55.3 0.5 1 1
        lassign $geo($name) cx cy
        mos_sd ${tag}.s $name 0 0
        mos_sd ${tag}.d $name 1 0
        rect m2 [expr {$cx - 2.25}] [expr {$cy - 0.25}] [expr {$cx - 0.5}] [expr {$cy + 0.25}]
        rect m2 [expr {$cx + 0.5}] [expr {$cy - 0.25}] [expr {$cx + 2.25}] [expr {$cy + 0.25}]
        set pt(${tag}.s) [list m2 [expr {$cx - 2.0}] [expr {$cx - 2.0}] $cy]
        set pt(${tag}.d) [list m2 [expr {$cx + 2.0}] [expr {$cx + 2.0}] $cy]
        mos_gate ${tag}.g $name 1 $cx
        mos_ring ${tag}.vss $name -1 [expr {$cx + 0.3}]
    }

    foreach {tag x nx} {rsx 70 2 rsw 76 2 rso 83 1} {
        set name mcfoa_$tag
        poly_res $name $x 53.3 6 $nx
        for {set f 0} {$f < $nx} {incr f} {
            res_term ${tag}.$f $name $f -1
            res_tie ${tag}.vss $name $f 1
        }
    }

    mos_units n6 nfet_01v8 88 52.8 30 15 {A A} 1 {A {-12 12}}
    mos_gate n6.g mcfoa_n61 1 110
    mos_ring n6.vss mcfoa_n60 -1 96
    poly_res mcfoa_rn6 123 53.3 18.25 2
    res_chain mcfoa_rn6 0 2
    res_term rn6.s mcfoa_rn6 0 -1
    res_tie rn6.vss mcfoa_rn6 1 -1

    set x 128.5
    foreach tag {m4x m4w m4o} gate {134.0 153.145 169.575} {
        set name mcfoa_$tag
        set x [mos $name nfet_01v8 $x 52.8 7.5 15 1]
        mos_sd ${tag}.s $name 0 0
        mos_sd ${tag}.d $name 1 0
        mos_gate ${tag}.g $name 1 $gate
    }
    mos_ring m4.vss mcfoa_m4x -1 133
    set x [expr {$x + 0.5}]
    mos mcfoa_n1 nfet_01v8 $x 52.8 15 15 1
    mos_bridge mcfoa_m4o mcfoa_n1
    lassign $geo(mcfoa_n1) cx cy
    set xd [mos_col mcfoa_n1 1]
    mos_sd n1.s mcfoa_n1 0 0
    mos_sd n1.d mcfoa_n1 1 0
    mos_gate n1.g mcfoa_n1 1 [expr {$xd - 0.75}]
    rect m2 [expr {$xd - 1.0}] [expr {$cy - 0.25}] $xd [expr {$cy + 0.25}]
    rect m2 [expr {$xd - 1.0}] $cy [expr {$xd - 0.5}] [expr {$cy + 8.31}]

    # ROW C: Y MIRROR, PMOS SOURCES
    # Devices are set 0.5 um apart, so that rings of unequal height do not
    # overlap, and bridged on li. Their n-wells still merge.
    set x [mos_units py pfet_01v8_lvt 6 103.3 25 4 {D A B B A D} -1 {A {10 -7} B {7 -10}}]
    mos_gate py.g mcfoa_py1 -1 13.5
    set left mcfoa_py5
    foreach {tag w nf gate} {p2 48 2 50.5 m3x 54 2 69.0 m3w 54 2 87.5 m3o 54 2 105.5 p0 30 2 123.5 p1 24 1 135.0} {
        set name mcfoa_$tag
        set x [mos $name pfet_01v8_lvt [expr {$x + 0.5}] 103.3 $w 8 $nf]
        mos_bridge $left $name
        set left $name
        mos_sd ${tag}.s $name 0 [expr {$w / 2.0 - 3}]
        mos_sd ${tag}.d $name 1 [expr {3 - $w / 2.0}]
        mos_gate ${tag}.g $name 1 $gate
    }
    mos_sd p0.d mcfoa_p0 1 5
    mos_ring pc.vdd1 mcfoa_p2 -1 43.5
    mos_ring pc.vdd2 mcfoa_m3o -1 99.0

    # PMOS source resistors, VDD at the bottom
    foreach {tag x l nx} {rp34 143 14 2 rp2 148.5 11.5 1 r3 153.5 10.1 3 rp0 160 19 1 rp1 164.5 24.5 2} {
        set name mcfoa_$tag
        poly_res $name $x 103.8 $l $nx
        res_side ${tag}.vss $name
    }
    foreach tag {rp34 rp2 r3 rp0} nx {2 1 3 1} {
        for {set f 0} {$f < $nx} {incr f} {
            res_term ${tag}.$f mcfoa_$tag $f 1
        }
        res_term ${tag}.vdd mcfoa_$tag 0 -1
        for {set f 0} {$f < $nx - 1} {incr f} {
            res_link mcfoa_$tag $f -1
        }
    }
    res_link mcfoa_rp1 0 -1
    res_term rp1.0 mcfoa_rp1 0 1
    res_term rp1.vdd mcfoa_rp1 1 1

    # ROW D: GATE LINE CAPACITORS
    # Fingers stay at 24 um so that no diffusion is more than 15 um from a
    # tap. The NMOS capacitor sits above the follower MIMs in row E and drops
    # its gate and ring between them.
    foreach {tag gen x y gside gate tie tap} {
        cfia pfet_01v8_lvt 6 175.8 -1 33.0 97 37.0
        cfib pfet_01v8_lvt 109.1 175.8 -1 140.0 200 138.0
        cfn nfet_01v8 144 247.3 -1 169.43 200 196.43} {
        set name mcfoa_$tag
        mos $name $gen $x $y 24 20 5
        lassign $geo($name) cx cy hw hh
        mos_sd ${tag}.sd $name 0 0
        mos_sd ${tag}.sd $name 1 0
        mos_ring ${tag}.tie $name 1 $tie
        rect m2 [expr {$tie - 0.25}] $cy [expr {$tie + 0.25}] [expr {$cy + $hh}]
        mos_gate ${tag}.g $name $gside $gate
        mos_ring ${tag}.tap $name -1 $tap
    }
    mos_bridge mcfoa_cfia mcfoa_cfib

    # ROW E: 1 MOHM AND 300 KOHM BANK
    # Every chain has an even number of fingers, so both of its ends are at
    # the bottom, next to the channel. Fingers of 49.85 um make the 300 kohm
    # chains 299.1 um and the 1 Mohm chains 997 um long, within 0.3 %.
    poly_res mcfoa_bank 6 222.8 49.85 76
    foreach {tag s n} {rfi 0 20 rfn 20 20 r1x 40 6 r4x 46 6 r1w 52 6 r4w 58 6 r1o 64 6 r4o 70 6} {
        res_chain mcfoa_bank $s $n
        res_term ${tag}.a mcfoa_bank $s -1
        if {[string match r4? $tag]} {
            res_tie ${tag}.b mcfoa_bank [expr {$s + $n - 1}] -1
        } else {
            res_term ${tag}.b mcfoa_bank [expr {$s + $n - 1}] -1
        }
    }
    poly_res mcfoa_rn1 75.5 222.8 37.25 4
    res_chain mcfoa_rn1 0 4
    res_term rn1.a mcfoa_rn1 0 -1
    res_tie rn1.b mcfoa_rn1 3 -1

    # ROW E: MIM CAPACITORS
    # The four output units share one m3 bottom plate, and their top plates
    # are joined up each column on m4.
    foreach {tag x y top} {co0 83 222.8 -8 co1 112.5 222.8 -8 co2 83 250.3 {} co3 112.5 250.3 {}} {
        mim mcfoa_$tag $x $y 25 $top 3.57
    }
    rect m3 83 222.8 139.36 275.7
    rect m4 87.43 235.5 89.43 263
    rect m4 116.93 235.5 118.93 263
    foreach {tag x top} {c1x 144 -6 c1w 171 -7 c1o 198 -6} {
        mim mcfoa_$tag $x 222.8 22 $top 4
    }

    # CHANNEL AB
    # Nets that also run in channel DE climb on m3 risers east of the rows,
    # and the power trunks of every channel meet on two m3 spines.
    array set riser {IB 221.0 IBF 222.2 NB 223.4 NBF 224.6 DX 225.8 GX 227.0 S4X 228.2
        DW 229.4 GW 230.6 S4W 231.8 DO 233.0 GO 234.2 S4O 235.4 SN1 236.6}
    array set spine {VSS 239 VDD 241}
    set right 250.0
    set pad 247.0
    mcfoa_net VSS ab mcfoa_gx0.ring 0 mcfoa_gw0.ring 0 n7.vss 0 n8.vss 0 n6.vss 0 \
        rn6.vss 0 m4.vss 0 [mcfoa_at $spine(VSS) ab VSS] 0 [mcfoa_at $pad ab VSS] 0
    mcfoa_net X ab [mcfoa_at 1.5 ab X] 0 ix.s 0 gx.A0 1.0
    mcfoa_net CX ab in3.s 0 gx.B1 5.28
    mcfoa_net S2X ab gx.A1 2.71 rsx.0 0
    mcfoa_net SN2 ab gx.B0 10.57 rsx.1 0
    mcfoa_net GX ab gx.g 0 m4x.d 0 [mcfoa_at $riser(GX) ab GX] 0
    mcfoa_net W ab [mcfoa_at 1.5 ab W] 0 iw.s 0 gw.A0 1.0
    mcfoa_net CW ab in5.s 0 gw.B1 5.28
    mcfoa_net S2W ab gw.A1 2.71 rsw.0 0
    mcfoa_net SN4 ab gw.B0 10.57 rsw.1 0
    mcfoa_net GW ab gw.g 0 m4w.d 0 [mcfoa_at $riser(GW) ab GW] 0
    mcfoa_net O ab io.s 0 m2o.A1 0 [mcfoa_at $pad ab O] 0
    mcfoa_net S2O ab m2o.A0 1.27 rso.0 0
    mcfoa_net GO ab m2o.g 0 m4o.d 0 [mcfoa_at $riser(GO) ab GO] 0
    mcfoa_net SN6 ab n6.A0 1.43 rn6.s 0

    # CHANNEL BC
    mcfoa_net VSS bc rsx.vss 0 rsw.vss 0 rso.vss 0 rp34.vss 0 rp2.vss 0 r3.vss 0 \
        rp0.vss 0 rp1.vss 0 [mcfoa_at $spine(VSS) bc VSS] 0
    mcfoa_net VDD bc iso.vdd 0 n7.d 0 n8.d 0 pc.vdd1 0 pc.vdd2 0 rp34.vdd 0 rp2.vdd 0 \
        r3.vdd 0 rp0.vdd 0 [mcfoa_at $spine(VDD) bc VDD] 0 [mcfoa_at $pad bc VDD] 0
    mcfoa_net Y bc [mcfoa_at 1.5 bc Y] 0 ix.g 0 in3.g 0 n7.s 0 n6.A1 0 py.B1 1.28
    mcfoa_net NBF bc n6.g 0 m4x.g 0 m4w.g 0 m4o.g 0 [mcfoa_at $riser(NBF) bc NBF] 0
    mcfoa_net Z bc [mcfoa_at 1.5 bc Z] 0 in3.d 2.29 iw.g 0 in5.g 0 io.g 0 n8.s 0 p2.d 0
    mcfoa_net NB bc n1.g 0 p1.d 0 [mcfoa_at $riser(NB) bc NB] 0
    mcfoa_net DX bc ix.d 2.29 n7.g 0 m3x.d 0 [mcfoa_at $riser(DX) bc DX] 0
    mcfoa_net DW bc iw.d 2.29 n8.g 0 m3w.d 0 [mcfoa_at $riser(DW) bc DW] 0
    mcfoa_net DO bc io.d 2.29 m3o.d 0 [mcfoa_at $riser(DO) bc DO] 0
    mcfoa_net PY bc in5.d 2.29 py.A1 14.71 py.g 0
    mcfoa_net SN1 bc n1.s 0 [mcfoa_at $riser(SN1) bc SN1] 0
    mcfoa_net S4X bc m4x.s 0 [mcfoa_at $riser(S4X) bc S4X] 0
    mcfoa_net S4W bc m4w.s 0 [mcfoa_at $riser(S4W) bc S4W] 0
    mcfoa_net S4O bc m4o.s 0 [mcfoa_at $riser(S4O) bc S4O] 0

    # CHANNEL CD
    mcfoa_net VDD cd cfia.tap 0 cfib.tap 0 rp1.vdd 0 [mcfoa_at $spine(VDD) cd VDD] 0
    mcfoa_net IBF cd cfia.g 0 cfib.g 0 p2.g 0 m3x.g 0 m3w.g 0 m3o.g 0 \
        [mcfoa_at $riser(IBF) cd IBF] 0
    mcfoa_net IB cd p0.d 0 p0.g 0 p1.g 0 [mcfoa_at $riser(IB) cd IB] 0 [mcfoa_at $pad cd IB] 0
    mcfoa_net SP0 cd p0.s 1.97 rp0.0 0
    mcfoa_net SP1 cd p1.s 0 rp1.0 0
    mcfoa_net SP2 cd p2.s 1.85 rp2.0 0
    mcfoa_net SP3 cd py.A0 15.0 rp34.0 0
    mcfoa_net SP4 cd py.B0 2.57 rp34.1 0
    mcfoa_net S3X cd m3x.s 1.13 r3.0 0
    mcfoa_net S3W cd m3w.s 1.41 r3.1 0
    mcfoa_net S3O cd m3o.s 1.69 r3.2 0

    # CHANNEL DE
    mcfoa_net VSS de cfn.tap 0 r4x.b 0 r4w.b 0 r4o.b 0 rn1.b 0 mcfoa_co0.bot 0 [mcfoa_at $spine(VSS) de VSS] 0
    mcfoa_net IB de rfi.a 0 [mcfoa_at $riser(IB) cd IB] 0
    mcfoa_net IBF de rfi.b 0 [mcfoa_at $riser(IBF) cd IBF] 0
    mcfoa_net NB de rfn.a 0 [mcfoa_at $riser(NB) bc NB] 0
    mcfoa_net NBF de rfn.b 0 cfn.g 0 [mcfoa_at $riser(NBF) bc NBF] 0
    mcfoa_net DX de r1x.a 0 mcfoa_c1x.top 0 [mcfoa_at $riser(DX) bc DX] 0
    mcfoa_net GX de r1x.b 0 mcfoa_c1x.bot 0 [mcfoa_at $riser(GX) ab GX] 0
    mcfoa_net S4X de r4x.a 0 [mcfoa_at $riser(S4X) bc S4X] 0
    mcfoa_net DW de r1w.a 0 mcfoa_c1w.top 0 [mcfoa_at $riser(DW) bc DW] 0
    mcfoa_net GW de r1w.b 0 mcfoa_c1w.bot 0 [mcfoa_at $riser(GW) ab GW] 0
    mcfoa_net S4W de r4w.a 0 [mcfoa_at $riser(S4W) bc S4W] 0
    mcfoa_net DO de r1o.a 0 mcfoa_c1o.top 0 [mcfoa_at $riser(DO) bc DO] 0
    mcfoa_net GO de r1o.b 0 mcfoa_c1o.bot 0 mcfoa_co0.top 0 mcfoa_co1.top 0 \
        [mcfoa_at $riser(GO) ab GO] 0
    mcfoa_net S4O de r4o.a 0 [mcfoa_at $riser(S4O) bc S4O] 0
    mcfoa_net SN1 de rn1.a 0 [mcfoa_at $riser(SN1) bc SN1] 0

    # POWER SPINES
    set y0 [mcfoa_track ab VSS]
    set y1 [mcfoa_track de VSS]
    rect m3 [expr {$spine(VSS) - 0.5}] $y0 [expr {$spine(VSS) + 0.5}] $y1
    set y0 [mcfoa_track bc VDD]
    set y1 [mcfoa_track cd VDD]
    rect m3 [expr {$spine(VDD) - 0.5}] $y0 [expr {$spine(VDD) + 0.5}] $y1

    # PINS
    # X, Y, Z and W on the west edge, the rest on the east edge, each on the
    # track of its own trunk
    foreach {name side channel half} {
        X west ab 1.5  Y west bc 1.5  Z west bc 1.5  W west ab 1.5
        O east ab 1.5  IB east cd 1.5  VDD east bc 3  VSS east ab 3} {
        set y [mcfoa_track $channel $name]
        set x0 [expr {$side eq "west" ? 0 : $right - 2 * $half}]
        pin $name m4 $x0 [expr {$y - $half}] [expr {$x0 + 2 * $half}] [expr {$y + $half}] \
            [incr index]
    }
    save mcfoa
}

# TOP LEVEL
# From west to east: the trim block (mirrored, so that its supply pins face
# the west straps), the capacitor array over the trim block's resistor row,
# and the MCFOA. The trim block's W, Z and X tracks climb to the array's own
# metal4 buses at its east end, and the trim block's VCM sheet over the row
# meets the array's bottom plate. X, Y, Z and W run on metal5 tracks in the
# east channel. The supplies climb on metal5 straps at both sides to two
# metal4 buses along the north edge.

proc draw_bpcore {} {
    draw_bpcore_caps
    draw_bpcore_trim
    draw_mcfoa
    set trim_pins [block_pins bpcore_trim {X Z W VCM TIN T0 T1 T2 T3 T4 VDD VSS}]
    set caps_pins [block_pins bpcore_caps {X Y Z W VCM}]
    set mcfoa_pins [block_pins mcfoa {X Y Z W O IB VDD VSS}]

    # FLOORPLAN
    # The array's east edge meets the trim block's, where its W, Z and X
    # tracks end, unless a short resistor row would put the array over the
    # switches and the TIN and VCM columns, which fill the block east of its
    # origin and use metal3 and metal4.
    set width {pins {lassign [dict get $pins box] x0 y0 x1 y1; expr {$x1 - $x0}}}
    set height {pins {lassign [dict get $pins box] x0 y0 x1 y1; expr {$y1 - $y0}}}
    set trim_x 13.0
    set switches [expr {[lindex [dict get $trim_pins box] 2] + 2.0}]
    set caps_x [expr {$trim_x + max([apply $width $trim_pins] - [apply $width $caps_pins], $switches)}]
    set east_x [expr {$caps_x + [apply $width $caps_pins] + 3.0}]
    set east_tracks [dict create X $east_x Y [expr {$east_x + 4.0}] Z [expr {$east_x + 8.0}] W [expr {$east_x + 12.0}]]
    set mcfoa_x [expr {$east_x + 17.0}]
    set east_edge [expr {$mcfoa_x + [apply $width $mcfoa_pins]}]
    set north 0.0
    foreach pins [list $trim_pins $caps_pins $mcfoa_pins] {
        set north [expr {max($north, [apply $height $pins])}]
    }

    cellname create bpcore
    load bpcore
    set trim [place_block $trim_pins trim $trim_x 0 1]
    set caps [place_block $caps_pins caps $caps_x 0 0]
    set mcfoa [place_block $mcfoa_pins mcfoa $mcfoa_x 0 0]

    # TRIM TRACKS TO THE ARRAY'S BUSES
    # The via stacks keep their metal3 1.34 um from the MIM plates.
    foreach net {W Z X} {
        lassign [placed_pin $net $trim] x0 y0 x1 y1
        lassign [placed_pin $net $caps] bx0 low bx1 high
        rect m2 $x0 [expr {min($y0, $low)}] $x1 [expr {max($y1, $high)}]
        vias m2 m4 $x0 $low $x1 [expr {$high - 0.6}]
    }

    # EAST CHANNEL
    # The filter nets are labelled here as well, so that benches can probe
    # them by name in any extraction.
    foreach net {X Y Z W} {
        set track [dict get $east_tracks $net]
        set spans [top_stub [placed_pin $net $caps] $track 2.0]
        lappend spans {*}[top_stub [placed_pin $net $mcfoa] $track 2.0]
        top_track $track 2.0 $spans
        lassign $spans low high
        box ${track}um ${low}um [expr {$track + 2.0}]um ${high}um
        label $net FreeSans 0.3um 0 0 0 c m5
    }

    # SUPPLIES
    # VDD on the lower bus and the inner straps, VSS on the upper bus and the
    # outer straps.
    set buses [dict create VDD [list [expr {$north + 3.0}] [expr {$north + 7.0}]] \
        VSS [list [expr {$north + 9.0}] [expr {$north + 13.0}]]]
    set straps [dict create VDD [list 7.0 [expr {$east_edge + 2.0}]] \
        VSS [list 0.0 [expr {$east_edge + 9.0}]]]
    foreach net {VDD VSS} {
        lassign [dict get $buses $net] low high
        rect m4 0 $low [expr {$east_edge + 14.0}] $high
        foreach strap [dict get $straps $net] map [list $trim $mcfoa] {
            set spans [top_stub [placed_pin $net $map] $strap 5.0]
            vias m4 m5 $strap $low [expr {$strap + 5.0}] $high
            top_track $strap 5.0 [concat $spans $low $high]
        }
    }

    # PORTS
    set index 1
    foreach {net name map} [list TIN TIN $trim OUT O $mcfoa VCM VCM $trim IB IB $mcfoa \
            T0 T0 $trim T1 T1 $trim T2 T2 $trim T3 T3 $trim T4 T4 $trim] {
        pin $net m4 {*}[placed_pin $name $map] $index
        incr index
    }
    foreach net {VDD VSS} {
        lassign [dict get $buses $net] low high
        set strap [lindex [dict get $straps $net] 0]
        pin $net m4 $strap $low [expr {$strap + 5.0}] $high $index
        incr index
    }
    save bpcore
}

# BUILD
# Run by `make layout` in build/layout. Any error stops the script before the
# GDS is written.
if {[catch {draw_bpcore} message]} {
    puts stderr "bpcore: $message"
    exit 1
}
load bpcore
gds write bpcore.gds
quit -noprompt
