source [file join [file dirname [info script]] draw.tcl]

# MACRO
# The front end lies south of the core, with its pins along its north edge
# facing the core's south edge. A channel of metal4 tracks between them
# carries the nets that join them, the joins that close the front's loops
# (FB to OUT, INT to GATE, DRV to SNS) and the nets that leave the macro on
# its west edge. Metal5 risers climb from the front's pins and drop from the
# core's. The supplies climb straight from the front's pins to the core's
# west straps, and the macro's supply pins are the core's north buses.

# Tracks, south to north. Nets of the front alone lie lowest, so that no
# riser from the core crosses a riser from the front.
set macro_tracks {IN IREF ALC_GATE VCM_DRV TIA_OUT VCM IB_CORE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4}

# Pins of the blocks on each track's net
set macro_nets {
    IN {front IN}
    IREF {front IREF}
    ALC_GATE {front INT front GATE}
    VCM_DRV {front DRV front SNS}
    TIA_OUT {front OUT front FB core TIN}
    VCM {front VCM core VCM}
    IB_CORE {front IB_CORE core IB}
    TRIM0 {core T0}
    TRIM1 {core T1}
    TRIM2 {core T2}
    TRIM3 {core T3}
    TRIM4 {core T4}
}

# Ports of hoappg, in order, and where each is pinned: the west end of its
# track, the core's OUT led to the east edge, or the core's north bus.
set macro_ports {VDD bus VSS bus IN west OUT east VCM west IREF west
    TRIM0 west TRIM1 west TRIM2 west TRIM3 west TRIM4 west}

set macro_pitch 3.6
set macro_track 2.0
set macro_pin 3.0           ;# length of a pin along the edge it stands on

proc draw_hoappg {} {
    global macro_tracks macro_nets macro_ports macro_pitch macro_track macro_pin
    gds read ../front.gds
    gds read ../bpcore.gds
    set front [block_pins front {IN OUT FB VCM IREF IB_CORE INT GATE DRV SNS VDD VSS}]
    set core [block_pins bpcore {TIN OUT VCM IB T0 T1 T2 T3 T4 VDD VSS}]

    # FLOORPLAN
    lassign [dict get $front box] fx0 fy0 fx1 fy1
    lassign [dict get $core box] cx0 cy0 cx1 cy1
    set base [expr {$fy1 - $fy0 + 3.0}]
    set index 0
    foreach net $macro_tracks {
        set track($net) [expr {$base + $index * $macro_pitch}]
        incr index
    }
    set core_y [expr {$base + ($index - 1) * $macro_pitch + $macro_track + 3.0}]
    set east [expr {max($fx1 - $fx0, $cx1 - $cx0)}]

    cellname create hoappg
    load hoappg
    set map(front) [place_block $front xfront 0 0 0]
    set map(core) [place_block $core xcore 0 $core_y 0]

    # RISERS AND TRACKS
    # A front pin is entered through its top 2 um, a core pin through the
    # whole of its 3 um square.
    foreach {net ends} $macro_nets {
        set y0 $track($net)
        set y1 [expr {$y0 + $macro_track}]
        set xs {}
        foreach {block name} $ends {
            lassign [placed_pin $name $map($block)] px0 py0 px1 py1
            if {$block eq "front"} {
                vias m4 m5 $px0 [expr {$py1 - 2.0}] $px1 $py1
                rect m5 $px0 $py1 $px1 $y1
            } else {
                vias m4 m5 $px0 $py0 $px1 $py1
                rect m5 $px0 $y0 $px1 $py0
            }
            vias m4 m5 $px0 $y0 $px1 $y1
            lappend xs $px0 $px1
        }
        if {[dict exists $macro_ports $net] && [dict get $macro_ports $net] eq "west"} {
            lappend xs 0.0
        }
        rect m4 [tcl::mathfunc::min {*}$xs] $y0 [tcl::mathfunc::max {*}$xs] $y1
    }

    # SUPPLIES
    # The core's west straps start 4 um (VDD) and 56.4 um (VSS) above its
    # south edge; each is carried down to the front's pin of its net.
    foreach {net overlap} {VDD 6.0 VSS 58.4} {
        lassign [placed_pin $net $map(front)] px0 py0 px1 py1
        vias m4 m5 $px0 [expr {$py1 - 2.0}] $px1 $py1
        rect m5 $px0 $py1 $px1 [expr {$core_y + $overlap}]
    }

    # PINS
    set index 1
    foreach {net side} $macro_ports {
        switch $side {
            west {
                set y0 $track($net)
                pin $net m4 0 $y0 $macro_pin [expr {$y0 + $macro_track}] $index
            }
            east {
                lassign [placed_pin OUT $map(core)] px0 py0 px1 py1
                rect m4 $px1 $py0 $east $py1
                pin $net m4 [expr {$east - $macro_pin}] $py0 $east $py1 $index
            }
            bus {
                lassign [placed_pin $net $map(core)] px0 py0 px1 py1
                pin $net m4 0 $py0 $macro_pin $py1 $index
            }
        }
        incr index
    }
    save hoappg
}

# BUILD
# Run by `make layout` in build/layout/hoappg, after bpcore.tcl and
# front.tcl have written their GDS into build/layout. Any error stops the
# script before the GDS is written. The LEF abstract keeps the pins and
# covers the rest of every layer with obstructions.
if {[catch {draw_hoappg} message]} {
    puts stderr "hoappg: $message"
    exit 1
}
load hoappg
gds write hoappg.gds
lef write hoappg -hide
quit -noprompt
