source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] front_tia.tcl]
source [file join [file dirname [info script]] front_alc.tcl]
source [file join [file dirname [info script]] front_buf.tcl]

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
