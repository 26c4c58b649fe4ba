# DRAWING HELPERS
# Coordinates are in microns, rounded to the 5 nm grid. A contact is painted
# over the overlap less its metal enclosure, and Magic writes the cut arrays
# itself.
proc grid {v} {
    return [expr {round($v * 200) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

set metal_stack {li m1 m2 m3 m4 m5}
set contact_stack {viali 0.08 via1 0.09 via2 0.09 via3 0.09 via4 0.32}

proc vias {from to x0 y0 x1 y1} {
    global metal_stack contact_stack
    set i [lsearch $metal_stack $from]
    set j [lsearch $metal_stack $to]
    for {set k $i} {$k <= $j} {incr k} {
        rect [lindex $metal_stack $k] $x0 $y0 $x1 $y1
    }
    for {set k $i} {$k < $j} {incr k} {
        set cut [lindex $contact_stack [expr {2 * $k}]]
        set inset [lindex $contact_stack [expr {2 * $k + 1}]]
        rect $cut [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
            [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# Square via stack of the given size centred on a point.
proc via_at {from to x y size} {
    set h [expr {$size / 2.0}]
    vias $from $to [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pin {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.3um 0 0 0 c $layer
    port $name make $index
}

proc device {gen name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$gen $name {*}$args
    select clear
    edit
}

# Prefix of the instances that mos_units names
set unit_prefix ""

# DEVICE HELPERS
# Generator cells are placed by their lower-left corner. The geometry kept in
# geo follows the generators' own arithmetic, so terminals can be found
# without reading the cells back.
proc mos {name gen x y w l nf} {
    global geo
    if {[string match *pfet* $gen]} {
        set edge 0.83
        set gate 0.205
    } else {
        set edge 0.785
        set gate 0.16
    }
    set pitch [expr {$l + 0.29}]
    set hw [expr {$nf * $pitch / 2.0 + 0.57}]
    set hh [expr {$w / 2.0 + $edge}]
    device sky130_fd_pr__$gen $name $x $y w $w l $l nf $nf
    set cx [expr {$x + $hw}]
    set cy [expr {$y + $hh}]
    set geo($name) [list $cx $cy $hw $hh $w $pitch $nf $gate]

    # gate contacts joined on m1
    set x0 [expr {$cx - $nf * $pitch / 2.0 + 0.165}]
    set x1 [expr {$cx + $nf * $pitch / 2.0 - 0.165}]
    set y0 [expr {$w / 2.0 + $gate}]
    rect m1 $x0 [expr {$cy + $y0}] $x1 [expr {$cy + $y0 + 0.23}]
    rect m1 $x0 [expr {$cy - $y0 - 0.23}] $x1 [expr {$cy - $y0}]
    return [expr {$x + 2 * $hw}]
}

proc mos_col {name k} {
    lassign $::geo($name) cx cy hw hh w pitch nf
    return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
}

# Source or drain columns of one parity, strapped on m2 at cy + dy.
proc mos_sd {pt name parity dy} {
    lassign $::geo($name) cx cy hw hh w pitch nf
    set y [expr {$cy + $dy}]
    set xs {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [mos_col $name $k]
        via_at m1 m2 $x $y 0.5
        lappend xs $x
    }
    rect m2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] \
        [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.25}]
    set ::pt($pt) [list m2 [lindex $xs 0] [lindex $xs end] $y]
}

# Gate tap above (side 1) or below (side -1) the gate contacts.
proc mos_gate {pt name side x} {
    lassign $::geo($name) cx cy hw hh w pitch nf gate
    set y0 [expr {$cy + $side * ($w / 2.0 + $gate)}]
    set y1 [expr {$y0 + $side * 0.9}]
    set ym [expr {$y0 + $side * 0.65}]
    rect m1 [expr {$x - 0.25}] [expr {min($y0, $y1)}] [expr {$x + 0.25}] [expr {max($y0, $y1)}]
    via_at m1 m2 $x $ym 0.5
    set ::pt($pt) [list m2 $x $x $ym]
}

# Guard ring tap, drawn outward from the top or bottom side of the ring.
proc mos_ring {pt name side x} {
    lassign $::geo($name) cx cy hw hh
    set y0 [expr {$cy + $side * ($hh - 0.085)}]
    set y1 [expr {$cy + $side * ($hh + 0.415)}]
    vias li m2 [expr {$x - 0.25}] [expr {min($y0, $y1)}] [expr {$x + 0.25}] [expr {max($y0, $y1)}]
    set ::pt($pt) [list m2 $x $x [expr {($y0 + $y1) / 2.0}]]
}

# Dummy finger with source, drain and gate on its own ring.
proc mos_dummy {name} {
    lassign $::geo($name) cx cy hw hh
    mos_sd strap $name 0 0
    mos_sd strap $name 1 0
    rect m2 [expr {[mos_col $name 0] - 0.25}] [expr {$cy - 0.25}] \
        [expr {[mos_col $name 1] + 0.25}] [expr {$cy + 0.25}]
    mos_gate strap $name 1 $cx
    mos_ring ${name}.ring $name 1 $cx
    rect m2 [expr {$cx - 0.25}] $cy [expr {$cx + 0.25}] [expr {$cy + $hh + 0.415}]
}

# Row of one-finger units in the order given by roles (D for a dummy, else
# the device it belongs to). The left and right columns of each device are
# strapped on m2 at cy plus the offsets in dys (points tag.A0, tag.A1), and
# the gates of all active units are joined on m1 across the rings between
# them.
proc mos_units {tag gen x y w l roles gside dys} {
    global geo
    set names {}
    foreach role $roles {
        set name ${::unit_prefix}${tag}[llength $names]
        set x [mos $name $gen $x $y $w $l 1]
        if {$role eq "D"} {
            mos_dummy $name
        } else {
            lappend units($role) $name
        }
        lappend names $name
    }
    foreach {role offsets} $dys {
        foreach parity {0 1} dy $offsets {
            set xs {}
            foreach name $units($role) {
                mos_sd strap $name $parity $dy
                lappend xs [mos_col $name $parity]
            }
            set yb [expr {[lindex $geo($name) 1] + $dy}]
            rect m2 [expr {[lindex $xs 0] - 0.25}] [expr {$yb - 0.25}] \
                [expr {[lindex $xs end] + 0.25}] [expr {$yb + 0.25}]
            set ::pt(${tag}.$role$parity) [list m2 [lindex $xs 0] [lindex $xs end] $yb]
        }
    }
    set active [lsearch -all -not $roles D]
    set first [lindex $names [lindex $active 0]]
    set last [lindex $names [lindex $active end]]
    lassign $geo($first) cx cy hw hh w pitch nf gate
    set yg [expr {$cy + $gside * ($w / 2.0 + $gate)}]
    rect m1 [expr {[mos_col $first 0] + 0.165}] [expr {min($yg, $yg + $gside * 0.23)}] \
        [expr {[mos_col $last 1] - 0.165}] [expr {max($yg, $yg + $gside * 0.23)}]
    return $x
}

# Bridge between the bottom ring sides of two devices placed a gap apart.
proc mos_bridge {left right} {
    lassign $::geo($left) cx cy hw hh
    set x0 [expr {$cx + $hw}]
    set y [expr {$cy - $hh}]
    lassign $::geo($right) cx cy hw hh
    rect li [expr {$x0 - 0.085}] [expr {$y - 0.085}] [expr {$cx - $hw + 0.085}] [expr {$y + 0.085}]
}

# RESISTOR HELPERS
# Resistors are straight fingers from the generator, chained in series by
# m1 links between neighbouring end contacts.
proc poly_res {name x y l nx} {
    device sky130_fd_pr__res_high_po_0p35 $name $x $y l $l nx $nx
    set hw [expr {($nx - 1) * 0.415 + 0.74}]
    set hh [expr {$l / 2.0 + 2.645}]
    set ::geo($name) [list [expr {$x + $hw}] [expr {$y + $hh}] $hw $hh $l $nx]
}

proc res_end {name f side} {
    lassign $::geo($name) cx cy hw hh l nx
    list [expr {$cx + ($f - ($nx - 1) / 2.0) * 0.83}] [expr {$cy + $side * ($l / 2.0 + 1.0)}]
}

proc res_link {name f side} {
    lassign [res_end $name $f $side] x0 y
    rect m1 [expr {$x0 - 0.125}] [expr {$y - 0.25}] [expr {$x0 + 0.955}] [expr {$y + 0.25}]
}

# Chain of n fingers from finger s, both ends at the bottom (n even).
proc res_chain {name s n} {
    for {set i 0} {$i < $n - 1} {incr i} {
        res_link $name [expr {$s + $i}] [expr {$i % 2 ? -1 : 1}]
    }
}

proc res_term {pt name f side} {
    lassign [res_end $name $f $side] x y
    via_at m1 m2 $x $y 0.5
    set ::pt($pt) [list m2 $x $x $y]
}

# End contact tied to the guard ring, which is then tapped up to m2.
proc res_tie {pt name f side} {
    lassign $::geo($name) cx cy hw hh
    lassign [res_end $name $f $side] x y
    set yr [expr {$cy + $side * $hh}]
    rect m1 [expr {$x - 0.125}] [expr {min($y, $yr)}] [expr {$x + 0.125}] [expr {max($y, $yr)}]
    via_at li m2 $x $yr 0.5
    set ::pt($pt) [list m2 $x $x $yr]
}

# Guard ring tap on the left side, led out on m2.
proc res_side {pt name} {
    lassign $::geo($name) cx cy hw hh
    set xr [expr {$cx - $hw}]
    vias li m2 [expr {$xr - 0.415}] [expr {$cy - 0.25}] [expr {$xr + 0.085}] [expr {$cy + 0.25}]
    rect m2 [expr {$xr - 1.4}] [expr {$cy - 0.25}] $xr [expr {$cy + 0.25}]
    set ::pt($pt) [list m2 [expr {$xr - 1.15}] [expr {$xr - 1.15}] $cy]
}

# MIM unit: bottom plate tapped on m3 at its lower edge, top plate led down
# on m4 past that edge and dropped to m3.
proc mim {name x y w top bottom} {
    device sky130_fd_pr__cap_mim_m3_1 $name $x $y w $w l $w
    set cx [expr {$x + $w / 2.0 + 0.93}]
    set cy [expr {$y + $w / 2.0 + 0.2}]
    if {$top ne ""} {
        set xt [expr {$cx + $top}]
        rect m4 [expr {$xt - 0.25}] [expr {$y - 2.05}] [expr {$xt + 0.25}] $cy
        via_at m3 m4 $xt [expr {$y - 1.8}] 0.5
        set ::pt(${name}.top) [list m3 $xt $xt [expr {$y - 1.8}]]
    }
    set xb [expr {$cx + $bottom}]
    set ::pt(${name}.bot) [list m3 $xb $xb [expr {$y + 0.3}]]
}

# WIRING
# An m3 drop from a terminal on layer at (x, y) to an m4 trunk at y = track
proc trunk_drop {layer x y track} {
    if {$layer eq "m2"} {
        via_at m2 m3 $x $y 0.5
    }
    if {$layer eq "m4"} {
        via_at m3 m4 $x $y 0.5
    }
    rect m3 [expr {$x - 0.15}] [expr {min($y, $track)}] [expr {$x + 0.15}] [expr {max($y, $track)}]
    via_at m3 m4 $x $track 0.5
}

# A net runs as one m4 trunk at y = track, reached by m3 drops from its
# terminals. A terminal is a named m2 or m3 point, or a literal
# {layer x0 x1 y}, taken at dx from its left end.
proc trunk {net track args} {
    set xs {}
    foreach {point dx} $args {
        if {[info exists ::pt($point)]} {
            set point $::pt($point)
        }
        lassign $point layer x0 x1 y
        set x [expr {$x0 + $dx}]
        if {$x > $x1 + 0.001} {
            error "$net: terminal {$point} has no room at $dx"
        }
        trunk_drop $layer $x $y $track
        lappend xs $x
    }
    rect m4 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$track - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$track + 0.25}]
}

# BLOCKS
# A drawn cell placed in a cell above it, and its pins there.
proc block_pin {cell name} {
    load $cell
    select clear
    findlabel $name
    set result {}
    foreach value [box values] {
        lappend result [expr {$value * 0.005}]
    }
    return $result
}

proc block_box {cell} {
    load $cell
    select top cell
    set result {}
    foreach value [box values] {
        lappend result [expr {$value * 0.005}]
    }
    return $result
}

# Pins and bounding boxes are read from each block before the top cell
# exists, because Magic's findlabel no longer moves the box once the block is
# placed.
proc block_pins {cell names} {
    set pins [dict create cell $cell box [block_box $cell]]
    foreach name $names {
        dict set pins $name [block_pin $cell $name]
    }
    return $pins
}

# Places a cell with its bounding box's lower-left corner at (x, y), mirrored
# east-west when flip is 1, and returns what placed_pin needs.
proc place_block {pins name x y flip} {
    lassign [dict get $pins box] x0 y0 x1 y1
    box ${x}um ${y}um ${x}um ${y}um
    getcell [dict get $pins cell] child ll
    identify $name
    if {$flip} {
        select cell $name
        sideways
    }
    select clear
    return [list $x $y $x0 $y0 $x1 $flip $pins]
}

proc placed_pin {name map} {
    lassign $map x y x0 y0 x1 flip pins
    lassign [dict get $pins $name] px0 py0 px1 py1
    if {$flip} {
        return [list [expr {$x + $x1 - $px1}] [expr {$y + $py0 - $y0}] \
            [expr {$x + $x1 - $px0}] [expr {$y + $py1 - $y0}]]
    }
    return [list [expr {$x + $px0 - $x0}] [expr {$y + $py0 - $y0}] \
        [expr {$x + $px1 - $x0}] [expr {$y + $py1 - $y0}]]
}

# Metal4 from a pin to a vertical metal5 track or strap, with the via there.
proc top_stub {pin track width} {
    lassign $pin x0 y0 x1 y1
    rect m4 [expr {min($x0, $track)}] $y0 [expr {max($x1, $track + $width)}] $y1
    vias m4 m5 $track $y0 [expr {$track + $width}] $y1
    return [list $y0 $y1]
}

proc top_track {x width spans} {
    rect m5 $x [tcl::mathfunc::min {*}$spans] [expr {$x + $width}] [tcl::mathfunc::max {*}$spans]
}

# Generated devices are symmetric about their own origin, so the instance is
# turned a quarter clockwise when the first argument is "turn", then moved
# until its bounding box is centred on the point asked for.
proc place_centred {gen name x y args} {
    set turn [expr {[lindex $args 0] eq "turn"}]
    if {$turn} {set args [lrange $args 1 end]}
    device $gen $name 0 0 {*}$args
    select cell $name
    if {$turn} {
        clockwise 90
        select cell $name
    }
    set b [box values]
    set dx [expr {round($x * 200) - ([lindex $b 0] + [lindex $b 2]) / 2}]
    set dy [expr {round($y * 200) - ([lindex $b 1] + [lindex $b 3]) / 2}]
    if {$dx != 0} {move e ${dx}i}
    if {$dy != 0} {move n ${dy}i}
    select clear
    edit
}

# Resistor fingers turned to run east-west, rows counted from the south, with
# the guard ring's lower-left corner at (x, y)
proc turned_res {gen name x y l nx} {
    set hw [expr {$l / 2.0 + 2.645}]
    set hh [expr {($nx - 1) * 0.415 + 0.74}]
    set cx [expr {$x + $hw}]
    set cy [expr {$y + $hh}]
    place_centred sky130_fd_pr__$gen $name $cx $cy turn l $l nx $nx
    set ::geo($name) [list $cx $cy $hw $hh $l $nx]
}

# End contact of finger k of turned_res, counted from the south, at its west
# (side -1) or east (side 1) end
proc turned_end {name k side} {
    lassign $::geo($name) cx cy hw hh l nx
    list [expr {$cx + $side * ($l / 2.0 + 1.0)}] [expr {$cy + ($k - ($nx - 1) / 2.0) * 0.83}]
}
