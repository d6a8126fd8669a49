# Core 1 layout

# unit device
set unit_w 0.9
set unit_l 3

# Take these offsets from the generator's own cell for the unit device, and measure
# them again if the unit changes: they place straps on its contacts and gate pads.
set pitch [expr {$unit_l + 0.38}]
set device_half 0.725
set row_overhang 0.19
set contact_inner 0.3
set gate_pad 0.5
set pad_low 0.2
set pad_high 0.72

# wiring grid
set rail_width 0.5
set rail_gap 0.4
set rail_clear 0.3
set contact_strap 0.3
set gate_strap 0.4
set trunk_clear 0.6
set via_size 0.3
set ring_gap 0.8
set ring_width 0.6

# quad rows of two units a position, by contact and by gate, with a dummy at each end
# Each dummy gate takes its row's end net rather than vss, because the dummy shares that
# diffusion and LVS drops a dummy only when its drain, gate and source are one net.
set row_nets(first) {x1 x1 p x2 n x1 n x2 p x1 x1}
set row_nets(second) {x2 x2 n x1 p x2 p x1 n x2 x2}
set row_gates(first) {x1 va vb va vb vb va vb va x1}
set row_gates(second) {x2 va vb va vb vb va vb va x2}
set rail_order(first) {x1 x2 p n}
set rail_order(second) {x2 x1 n p}

proc paint_rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc paint_via {layer x y} {
    set half [expr {$::via_size / 2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc channel_span {count} {
    expr {$::rail_clear + $count * $::rail_width + ($count - 1) * $::rail_gap}
}

# Generate one hv NMOS row with its gate contacts up (side 1) or down (side -1)
proc place_device {fingers side y} {
    set contacts [expr {$side > 0 ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set cell [magic::gencell_makecell sg13g2::sg13_hv_nmos w $::unit_w l $::unit_l nf $fingers \
        {*}$contacts viagate 100 viasrc 100 viadrn 100 guard 0 doports 0]
    box values 0 $y 0 $y
    getcell $cell child 0 0 parent 0 $y
}

# Draw metal3 rails outwards from a row edge and return their places
proc draw_channel {nets edge direction} {
    set half [expr {$::rail_width / 2.0}]
    set y [expr {$edge + $direction * ($::rail_clear + $half)}]
    set places {}
    foreach net $nets {
        paint_rect m3 [expr {-$::block_half}] [expr {$y - $half}] $::block_half [expr {$y + $half}]
        lappend ::rails($net) $y
        dict set places $net $y
        set y [expr {$y + $direction * ($::rail_width + $::rail_gap)}]
    }
    return $places
}

# Strap a device terminal to its rail in metal2 and drop a via2 on the rail
proc route_strap {x width from rail} {
    set half [expr {$width / 2.0}]
    set reach [expr {$rail + ($rail > $from ? 1 : -1) * $::rail_width / 2.0}]
    paint_rect m2 [expr {$x - $half}] $from [expr {$x + $half}] $reach
    paint_via via2 $x $rail
}

# Place one row and strap its contacts, gates and dummies
proc draw_row {type side y diffusion_rails gate_rails} {
    global pitch
    set gates $::row_gates($type)
    set fingers [llength $gates]
    place_device $fingers $side $y
    set start [expr {-$fingers / 2.0 * $pitch}]

    set index 0
    foreach net $::row_nets($type) {
        set x [expr {$start + $index * $pitch}]
        route_strap $x $::contact_strap [expr {$y - $side * $::contact_inner}] [dict get $diffusion_rails $net]
        incr index
    }

    set index 0
    foreach net $gates {
        set x [expr {$start + ($index + 0.5) * $pitch}]
        if {[dict exists $gate_rails $net]} {
            route_strap $x $::gate_strap [expr {$y + $side * $::gate_pad}] [dict get $gate_rails $net]
        }
        incr index
    }

    # tie each dummy gate to its outer contact
    foreach end {-1 1} {
        set outer [expr {$end * (-$start + 0.1)}]
        set inner [expr {$end * (-$start - 0.5)}]
        paint_rect m2 $outer [expr {$y + $side * $::pad_low}] $inner [expr {$y + $side * $::pad_high}]
    }
}

# Join the rails of a net with a metal4 trunk and make it a port
proc draw_trunk {net x bottom top} {
    set half [expr {$::rail_width / 2.0}]
    paint_rect m4 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    foreach y $::rails($net) {
        paint_via via3 $x $y
    }
    box values [expr {$x - $half}] [expr {$top - $::rail_width}] [expr {$x + $half}] $top
    label $net c m4
    port make
}

# Surround the block with a substrate tap ring on vss
proc draw_ring {x1 y1 x2 y2} {
    set width $::ring_width
    set inset [expr {($width - 0.3) / 2.0}]
    foreach {layer grow} [list hvpsd 0 m1 0 hvpsc $inset] {
        set left [expr {$x1 - $width + $grow}]
        set right [expr {$x2 + $width - $grow}]
        set low [expr {$y1 - $width + $grow}]
        set high [expr {$y2 + $width - $grow}]
        paint_rect $layer $left $low $right [expr {$y1 - $grow}]
        paint_rect $layer $left [expr {$y2 + $grow}] $right $high
        paint_rect $layer $left $low [expr {$x1 - $grow}] $high
        paint_rect $layer [expr {$x2 + $grow}] $low $right $high
    }
    box values [expr {$x1 - $width}] $y1 $x1 [expr {$y1 + $width}]
    label vss c m1
    port make
}

# Draw a Czarnul quad of a given number of units a position as its own cell
proc draw_quad {name units} {
    global device_half rail_width rail_gap
    if {$units % 2} {
        error "draw_quad: $name needs an even number of units, two a position in each row"
    }
    puts "draw_quad: $name, $units units a position"
    array unset ::rails
    file delete -force $name.mag
    load $name -silent

    # size the block from its row and trunks
    set step [expr {$rail_width + $rail_gap}]
    set row_end [expr {[llength $::row_gates(first)] / 2.0 * $::pitch + $::row_overhang}]
    set trunk [expr {$row_end + $::trunk_clear + $rail_width / 2.0}]
    set ::block_half [expr {$trunk + 2 * $step + $rail_width / 2.0}]

    # stack the rows in pairs that share a gate channel
    set top 0
    set gate_rails {}
    for {set row 0} {$row < $units / 2} {incr row} {
        set type [expr {$row % 2 ? "second" : "first"}]
        if {$row % 2 == 0} {
            set side 1
            set y [expr {$top + ($row > 0) * $rail_gap + [channel_span 4] + $device_half}]
            set diffusion_rails [draw_channel $::rail_order($type) [expr {$y - $device_half}] -1]
            set gate_rails [draw_channel {va vb} [expr {$y + $device_half}] 1]
            set top [expr {$y + $device_half + [channel_span 2]}]
        } else {
            set side -1
            set y [expr {$top + $::rail_clear + $device_half}]
            set diffusion_rails [draw_channel $::rail_order($type) [expr {$y + $device_half}] 1]
            set top [expr {$y + $device_half + [channel_span 4]}]
        }
        draw_row $type $side $y $diffusion_rails $gate_rails
    }

    # join the rails, the x1 side on the left and the x2 side on the right
    foreach {net side place} {p -1 1 n 1 1 x1 -1 0 x2 1 0 va -1 2 vb 1 2} {
        draw_trunk $net [expr {$side * ($trunk + $place * $step)}] 0 $top
    }

    # ring the block and check it
    draw_ring [expr {-$::block_half - $::ring_gap}] [expr {-$::ring_gap}] \
        [expr {$::block_half + $::ring_gap}] [expr {$top + $::ring_gap}]
    select top cell
    set size [box size]
    puts [format "draw_quad: %s is %.2f x %.2f um" $name {*}$size]
    drc check
    drc catchup
    puts "draw_quad: Magic DRC finds [drc listall count total] errors in $name"
    gds write $name
}

# Draw the cells, then save them with their device cells
# Magic in batch exits with 0 after a script error, so catch it and exit 1 to stop make.
if {[catch {
    draw_quad quad 4
    draw_quad quad4 6
    writeall force {*}[lsearch -all -inline -not [cellname list allcells] "(UNNAMED)"]
} message]} {
    puts stderr "core1.tcl: $message"
    exit 1
}
quit -noprompt
