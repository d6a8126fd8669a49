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

# generator offsets for the PMOS, rppd and MIM cells, measured on their own cells
set diffusion_margin 0.62
set contact_offset 0.15
set head_low 0.005
set head_high 0.375
set head_inset 0.07
set segment_space 0.48

# n-well tap and MIM drop
set tap_gap 0.6
set tap_height 1.0
set tap_reach 0.8
set segment_max 50
set drop_depth 5.0
set drop_width 2.0
set top_via 1.2
set drop_strap 1.0
set test_margin 2.0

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

proc paint_via {layer x y {size 0}} {
    set half [expr {($size > 0 ? $size : $::via_size) / 2.0}]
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

# Strap a device terminal to its rail, in metal2 with a via2 unless told otherwise
proc route_strap {x width from rail {metal m2} {via via2}} {
    set half [expr {$width / 2.0}]
    set reach [expr {$rail + ($rail > $from ? 1 : -1) * $::rail_width / 2.0}]
    paint_rect $metal [expr {$x - $half}] $from [expr {$x + $half}] $reach
    paint_via $via $x $rail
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

# Generate a kit device and place its lower left corner at (x, y); return its box
proc place_cell {device x y args} {
    set cell [magic::gencell_makecell sg13g2::$device {*}$args doports 0]
    box values $x $y $x $y
    getcell $cell child ll parent $x $y
    return [box values]
}

# Reserve one rail a net, outwards from a channel edge, and return the far edge
proc plan_rails {nets edge direction} {
    set half [expr {$::rail_width / 2.0}]
    set y [expr {$edge + $direction * ($::rail_clear + $half)}]
    foreach net $nets {
        set ::rail_at($net) $y
        set y [expr {$y + $direction * ($::rail_width + $::rail_gap)}]
    }
    expr {$y - $direction * ($::rail_gap + $half)}
}

# Queue a strap until its net has a rail
proc strap_to {net x width from {metal m2} {via via2}} {
    lappend ::straps [list $net $x $width $from $metal $via]
}

# Route the queued straps to their rails
proc route_straps {} {
    foreach strap $::straps {
        lassign $strap net x width from metal via
        route_strap $x $width $from $::rail_at($net) $metal $via
    }
    set ::straps {}
}

# Paint the reserved rails and label each as a port at its left end
proc paint_rails {nets left right} {
    set half [expr {$::rail_width / 2.0}]
    foreach net $nets {
        set y $::rail_at($net)
        paint_rect m3 $left [expr {$y - $half}] $right [expr {$y + $half}]
        box values $left [expr {$y - $half}] [expr {$left + $::rail_width}] [expr {$y + $half}]
        label $net c m3
        port make
    }
}

# Draw an hv PMOS in its own n-well with the gates strapped up and the rest down
# Nets are a dict of d, g, s and b; the b rail ties the well and may be the source's.
# The tap is 1 um tall, the least that the kit's ntap1 may be (NBL.a).
proc draw_pmos {x base w l nf nets} {
    global diffusion_margin contact_offset tap_gap tap_height tap_reach
    set finger [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.38}]

    # device above its tap
    set tap_low [expr {$base + $diffusion_margin}]
    set tap_high [expr {$tap_low + $tap_height}]
    set bottom [expr {$tap_high + $tap_gap}]
    lassign [place_cell sg13_hv_pmos $x [expr {$bottom - $diffusion_margin}] w $finger l $l nf $nf \
        topc 1 botc 0 guard 0 viagate 100 viasrc 100 viadrn 100] left - right top
    set start [expr {$left + $diffusion_margin + $contact_offset}]
    set edge [expr {$right - $diffusion_margin}]
    set diffusion_top [expr {$bottom + $finger}]

    # tie the well through a tap strip under the device
    set tap_right [expr {$edge + $tap_reach}]
    paint_rect hvnsd [expr {$left + $diffusion_margin}] $tap_low $tap_right $tap_high
    paint_rect m1 [expr {$left + $diffusion_margin}] $tap_low $tap_right $tap_high
    paint_rect hvnsc [expr {$left + $diffusion_margin + 0.2}] [expr {$tap_low + 0.35}] \
        [expr {$tap_right - 0.2}] [expr {$tap_high - 0.35}]
    paint_rect nwell $left $base [expr {$tap_right + $diffusion_margin}] [expr {$bottom + $finger / 2.0}]
    set tie [expr {$tap_right - 0.35}]
    paint_via via1 $tie [expr {($tap_low + $tap_high) / 2.0}]
    strap_to [dict get $nets b] $tie $::contact_strap [expr {$tap_high - 0.2}]

    # sources on even contacts, drains on odd ones
    for {set index 0} {$index <= $nf} {incr index} {
        set net [dict get $nets [expr {$index % 2 ? "d" : "s"}]]
        strap_to $net [expr {$start + $index * $pitch}] $::contact_strap [expr {$bottom + 0.3}]
    }
    for {set index 0} {$index < $nf} {incr index} {
        strap_to [dict get $nets g] [expr {$start + ($index + 0.5) * $pitch}] $::contact_strap \
            [expr {$diffusion_top + 0.2}]
    }
    list [expr {$tap_right + $diffusion_margin}] $top
}

# Draw an rppd as an even number of straight segments in series, both ends down
# Magic's snake geometry leaves its last head off the body, so the segments are joined
# in metal2 instead. LVS adds up a string of equal-width segments into one resistor.
proc draw_rppd {x base w l nets} {
    global head_low head_high head_inset segment_space
    set segments [expr {max(2, 2 * int(ceil(double($l) / $::segment_max / 2.0)))}]
    set piece [expr {round(100.0 * $l / $segments) / 100.0}]
    lassign [place_cell rppd $x $base w $w l $piece nx $segments bar 0 guard 0] left bottom right top
    set step [expr {$w + $segment_space}]
    set half [expr {$w / 2.0 - $head_inset}]

    # bridge the heads, odd pairs at the top and even pairs at the bottom
    for {set index 0} {$index < $segments - 1} {incr index} {
        set from [expr {$left + $w / 2.0 + $index * $step - $half}]
        set to [expr {$from + $step + 2 * $half}]
        if {$index % 2} {
            paint_rect m2 $from [expr {$bottom + $head_low}] $to [expr {$bottom + $head_high}]
        } else {
            paint_rect m2 $from [expr {$top - $head_high}] $to [expr {$top - $head_low}]
        }
    }

    # strap the end segments to their rails
    foreach index [list 0 [expr {$segments - 1}]] net [list [dict get $nets a] [dict get $nets b]] {
        strap_to $net [expr {$left + $w / 2.0 + $index * $step}] $::contact_strap \
            [expr {$bottom + $head_high - 0.05}]
    }
    puts "draw_rppd: l = $l um as $segments segments of $piece um"
    list $right $top
}

# Draw a cap_cmim over two metal drops that reach the rails in metal4
# A guard ring would make it a cap_rfcmim, so the cell has none. The generator cuts a side
# over 30 um back to 30 um without a word unless wmax and lmax are lifted.
proc draw_mim {x base w l nets} {
    global drop_depth drop_width top_via drop_strap
    lassign [place_cell cap_cmim $x [expr {$base + $drop_depth}] w $w l $l guard 0 wmax 0 lmax 0] \
        left bottom right top
    set middle [expr {($left + $right) / 2.0}]
    set half [expr {$drop_width / 2.0}]
    set low [expr {$bottom - $drop_depth}]
    set via4_y [expr {$low + 0.8}]

    # bottom plate: a metal5 tab
    set plate [expr {$middle - $w / 4.0}]
    paint_rect m5 [expr {$plate - $half}] $low [expr {$plate + $half}] $bottom
    paint_via via4 $plate $via4_y
    strap_to [dict get $nets bottom] $plate $drop_strap [expr {$via4_y + 0.3}] m4 via3

    # top plate: TopMetal1 down to a metal5 island clear of the plate
    set cover [expr {$middle + $w / 4.0}]
    set island [expr {$bottom - 1.5}]
    paint_rect m5 [expr {$cover - $half}] $low [expr {$cover + $half}] $island
    paint_rect m6 [expr {$cover - $half}] [expr {$island - 2.2}] [expr {$cover + $half}] [expr {$bottom + 3.0}]
    paint_via via5 $cover [expr {$island - 1.1}] $top_via
    paint_via via4 $cover $via4_y
    strap_to [dict get $nets top] $cover $drop_strap [expr {$via4_y + 0.3}] m4 via3
    list $right $top
}

# Draw the test cell: two PMOS, a long rppd and a MIM over one channel, ringed on vss
proc draw_layout_test {} {
    set name layout_test
    puts "draw_layout_test: $name"
    array unset ::rail_at
    set ::straps {}
    file delete -force $name.mag
    load $name -silent

    # devices left to right, the PMOS under their gate rails
    set gap 3.0
    set x 0
    set height 0
    foreach {kind size nets} {
        pmos {10 0.5 2} {d d1 g g1 s s1 b s1}
        pmos {24 2 4} {d d2 g g2 s s2 b vdd}
        rppd {2 346} {a ra b rb}
        mim {36 36} {top ct bottom cb}
    } {
        lassign [draw_$kind $x 0 {*}$size $nets] right top
        if {$kind eq "pmos"} {
            set pmos_right $right
            set pmos_top [expr {max($height, $top)}]
        }
        set height [expr {max($height, $top)}]
        set x [expr {$right + $gap}]
    }
    set right [expr {$x - $gap}]

    # rails, gates above the PMOS and the rest below everything
    set low_nets {s1 d1 s2 d2 vdd ra rb ct cb}
    set high_nets {g1 g2}
    set bottom [plan_rails $low_nets 0 -1]
    plan_rails $high_nets $pmos_top 1
    route_straps
    paint_rails $low_nets 0 $right
    paint_rails $high_nets 0 $pmos_right
    set margin $::test_margin
    draw_ring -$margin [expr {$bottom - $margin}] [expr {$right + $margin}] [expr {$height + $margin}]

    select top cell
    puts [format "draw_layout_test: %s is %.2f x %.2f um" $name {*}[box size]]
    drc check
    drc catchup
    puts "draw_layout_test: Magic DRC finds [drc listall count total] errors in $name"
    gds write $name
}

# Interleave the units of matched devices so that every device is centred on the row
# Each device puts half its units in the left half in turn, and the right half mirrors it.
proc unit_order {devices} {
    set left {}
    set remaining {}
    foreach {name units} $devices {
        if {$units % 2} {
            error "unit_order: $name has $units units; a common centroid needs an even count"
        }
        dict set remaining $name [expr {$units / 2}]
    }
    while {[::tcl::mathop::+ {*}[dict values $remaining]] > 0} {
        dict for {name count} $remaining {
            if {$count > 0} {
                lappend left $name
                dict incr remaining $name -1
            }
        }
    }
    concat $left [lreverse $left]
}

# Place an interleaved row centred on the quads' axis (x = 0); return name x y triples
proc plan_row {devices y pitch} {
    set order [unit_order $devices]
    set start [expr {-([llength $order] - 1) / 2.0 * $pitch}]
    set places {}
    foreach name $order {
        lappend places [list $name $start $y]
        set start [expr {$start + $pitch}]
    }
    return $places
}

# Place the X1 side out from the axis on the left and its X2 twins mirrored on the right
# Pairs are name, twin and units; the two halves then match as X1/X2 and Z+/Z- do in the quads.
proc plan_mirrored {pairs y pitch gap} {
    set places {}
    set x [expr {$gap / 2.0 + $pitch / 2.0}]
    foreach {name twin units} $pairs {
        for {set unit 0} {$unit < $units} {incr unit} {
            lappend places [list $name [expr {-$x}] $y] [list $twin $x $y]
            set x [expr {$x + $pitch}]
        }
    }
    return $places
}

# Plan the DCVC's matched groups as rows above the quads and report them
# Followers whose wells sit on their sources (XM1A on x1, XM1B on x2) can't share a well,
# so their units are separate wells that draw_pmos ties one by one.
proc plan_dcvc {rows} {
    set places {}
    foreach row $rows {
        lassign $row kind y pitch devices gap
        if {$kind eq "interleaved"} {
            set row_places [plan_row $devices $y $pitch]
        } else {
            set row_places [plan_mirrored $devices $y $pitch $gap]
        }
        puts "plan_dcvc: $kind row at y = $y: [join [lmap place $row_places {format %s@%.0f {*}[lrange $place 0 1]}]]"
        lappend places {*}$row_places
    }
    return $places
}

# Draw the cells, then save them with their device cells
# Magic in batch exits with 0 after a script error, so catch it and exit 1 to stop make.
if {[catch {
    draw_quad quad 4
    draw_quad quad4 6
    draw_layout_test
    plan_dcvc {
        {interleaved 40 30 {XM1A 4 XM1B 4}}
        {interleaved 70 12 {XMZA 2 XMZB 2 XMSA 2 XMSB 2}}
        {mirrored 90 12 {XM1AS XM1BS 2 XM1AB XM1BB 2 XM2A XM2B 2} 8}
    }
    writeall force {*}[lsearch -all -inline -not [cellname list allcells] "(UNNAMED)"]
} message]} {
    puts stderr "core1.tcl: $message"
    exit 1
}
quit -noprompt
