# Core 1 layout

# unit device
set unit_w 1.8
set unit_l 6

# Take these offsets from the generator's own cell for the unit device, and measure
# them again if the unit changes: they place straps on its contacts and gate pads.
set pitch [expr {$unit_l + 0.38}]
set device_half 1.175
set row_overhang 0.19
set contact_inner 0.3
set gate_pad 0.95
set pad_low 0.65
set pad_high 1.17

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

# Gate straps are as wide as the generator's via1 pad and start inside it, because a wider
# strap leaves a 0.02 um step at the pad (M2.b) and one starting lower comes within
# 0.21 um of the contact metal at l = 0.5 um.
set pad_strap 0.28

# second n-well tie over the gate pads
set tie_reach 19
set upper_tap_gap 1.2

# core rows and trunk fields
set row_gap 1.5
set field_clear 3.0
set finger_max 10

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
    paint_via $via $x $rail [expr {min($::via_size, $width)}]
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
        set ::quad_trunk($net) [expr {$side * ($trunk + $place * $step)}]
        draw_trunk $net $::quad_trunk($net) 0 $top
    }
    set ::quad_top($name) $top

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

# Generate a kit device alone and return its width
proc cell_width {device args} {
    lassign [place_cell $device 0 0 {*}$args] left - right
    delete
    expr {$right - $left}
}

# Queue a strap to the rail of its net in the channel below (low) or above (high) the row
proc strap_to {side net x width from {metal m2} {via via2}} {
    lappend ::straps [list $side $net $x $width $from $metal $via]
}

# Draw an hv MOS above a tap strip, gates strapped up and the rest down
# The footprint starts at the n-well edge for both types, so the rows line up. The tap is
# 1 um tall, the least that the kit's ntap1 may be (NBL.a), and a PMOS well is tied to b.
proc draw_mos {type x base finger l nf nets} {
    global diffusion_margin contact_offset tap_gap tap_height tap_reach
    set pitch [expr {$l + 0.38}]
    set margin [expr {$type eq "pmos" ? $diffusion_margin : 0}]

    # device above its tap
    set tap_low [expr {$base + $diffusion_margin}]
    set tap_high [expr {$tap_low + $tap_height}]
    set bottom [expr {$tap_high + $tap_gap}]
    set diffusion_left [expr {$x + $diffusion_margin}]
    lassign [place_cell sg13_hv_$type [expr {$diffusion_left - $margin}] [expr {$bottom - $margin}] \
        w $finger l $l nf $nf topc 1 botc 0 guard 0 viagate 100 viasrc 100 viadrn 100] - - right top
    set edge [expr {$right - $margin}]
    set diffusion_top [expr {$bottom + $finger}]

    # tap strip, an n-well tie for PMOS and a substrate tie for NMOS
    set tap_right [expr {$edge + $tap_reach}]
    lassign [expr {$type eq "pmos" ? {hvnsd hvnsc} : {hvpsd hvpsc}}] diffusion contact
    paint_rect $diffusion $diffusion_left $tap_low $tap_right $tap_high
    paint_rect m1 $diffusion_left $tap_low $tap_right $tap_high
    paint_rect $contact [expr {$diffusion_left + 0.2}] [expr {$tap_low + 0.35}] \
        [expr {$tap_right - 0.2}] [expr {$tap_high - 0.35}]
    if {$type eq "pmos"} {
        paint_rect nwell $x $base [expr {$tap_right + $diffusion_margin}] [expr {$bottom + $finger / 2.0}]
    }
    set tie [expr {$tap_right - 0.35}]
    paint_via via1 $tie [expr {($tap_low + $tap_high) / 2.0}]
    strap_to low [dict get $nets b] $tie $::contact_strap [expr {$tap_high - 0.2}]

    # A wide PMOS finger reaches past 20 um from its tie (LU.a), so it gets a second
    # strip over its gate pads, joined to the first in metal2 beside the last contact.
    if {$type eq "pmos" && $finger + $tap_gap > $::tie_reach} {
        set upper_low [expr {$diffusion_top + $::upper_tap_gap}]
        set upper_high [expr {$upper_low + $tap_height}]
        paint_rect hvnsd $diffusion_left $upper_low $tap_right $upper_high
        paint_rect m1 $diffusion_left $upper_low $tap_right $upper_high
        paint_rect hvnsc [expr {$diffusion_left + 0.2}] [expr {$upper_low + 0.35}] \
            [expr {$tap_right - 0.2}] [expr {$upper_high - 0.35}]
        paint_rect nwell $x $bottom [expr {$tap_right + $diffusion_margin}] [expr {$upper_high + $diffusion_margin}]
        paint_via via1 $tie [expr {($upper_low + $upper_high) / 2.0}]
        set half [expr {$::contact_strap / 2.0}]
        paint_rect m2 [expr {$tie - $half}] [expr {($tap_low + $tap_high) / 2.0}] \
            [expr {$tie + $half}] [expr {($upper_low + $upper_high) / 2.0 + 0.2}]
        set top [expr {max($top, $upper_high + $diffusion_margin)}]
    }

    # sources on even contacts, drains on odd ones
    set start [expr {$diffusion_left + $contact_offset}]
    for {set index 0} {$index <= $nf} {incr index} {
        set net [dict get $nets [expr {$index % 2 ? "d" : "s"}]]
        strap_to low $net [expr {$start + $index * $pitch}] $::contact_strap [expr {$bottom + 0.3}]
    }
    for {set index 0} {$index < $nf} {incr index} {
        strap_to high [dict get $nets g] [expr {$start + ($index + 0.5) * $pitch}] $::pad_strap \
            [expr {$diffusion_top + 0.3}]
    }
    list [expr {$tap_right + $diffusion_margin}] $top
}

# Split a poly resistor into an even number of straight segments of at most 50 um
proc segments {l} {
    set count [expr {max(2, 2 * int(ceil(double($l) / $::segment_max / 2.0)))}]
    list $count [expr {round(100.0 * $l / $count) / 100.0}]
}

# Draw an rppd or rhigh as straight segments in series, both ends down
# Magic's snake geometry leaves its last head off the body, so the segments are joined
# in metal2 instead. LVS adds up a string of equal-width segments into one resistor.
proc draw_resistor {type x base w l nets} {
    global head_low head_high head_inset segment_space
    lassign [segments $l] count piece
    lassign [place_cell $type $x $base w $w l $piece nx $count bar 0 guard 0] left bottom right top
    set step [expr {$w + $segment_space}]
    set half [expr {$w / 2.0 - $head_inset}]

    # bridge the heads, odd pairs at the top and even pairs at the bottom
    for {set index 0} {$index < $count - 1} {incr index} {
        set from [expr {$left + $w / 2.0 + $index * $step - $half}]
        set to [expr {$from + $step + 2 * $half}]
        if {$index % 2} {
            paint_rect m2 $from [expr {$bottom + $head_low}] $to [expr {$bottom + $head_high}]
        } else {
            paint_rect m2 $from [expr {$top - $head_high}] $to [expr {$top - $head_low}]
        }
    }

    # strap the end segments to their rails
    foreach index [list 0 [expr {$count - 1}]] net [list [dict get $nets a] [dict get $nets b]] {
        strap_to low $net [expr {$left + $w / 2.0 + $index * $step}] $::contact_strap \
            [expr {$bottom + $head_high - 0.05}]
    }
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
    strap_to low [dict get $nets bottom] $plate $drop_strap [expr {$via4_y + 0.3}] m4 via3

    # top plate: TopMetal1 down to a metal5 island clear of the plate
    set cover [expr {$middle + $w / 4.0}]
    set island [expr {$bottom - 1.5}]
    paint_rect m5 [expr {$cover - $half}] $low [expr {$cover + $half}] $island
    paint_rect m6 [expr {$cover - $half}] [expr {$island - 2.2}] [expr {$cover + $half}] [expr {$bottom + 3.0}]
    paint_via via5 $cover [expr {$island - 1.1}] $top_via
    paint_via via4 $cover $via4_y
    strap_to low [dict get $nets top] $cover $drop_strap [expr {$via4_y + 0.3}] m4 via3
    list $right $top
}

# Read the subcircuits of a netlist: ports, parameters and instance lines
proc read_netlist {path} {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set cells {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set cell [lindex $words 1]
                set ports [lsearch -all -inline -not -regexp [lrange $words 2 end] {=|:}]
                dict set cells $cell ports $ports
                dict set cells $cell params [parameters [lrange $words 2 end] {}]
                dict set cells $cell instances {}
            }
            x* {
                set model [lindex [lsearch -all -inline -not [lrange $words 1 end] *=*] end]
                set nets [lrange $words 1 [lsearch $words $model]-1]
                dict set cells $cell instances [lindex $words 0] \
                    [list $model $nets [parameters [lrange $words 2 end] {}]]
            }
        }
    }
    return $cells
}

# Pick the name=value words, values in um where they carry a u
proc parameters {words known} {
    set values {}
    foreach word $words {
        if {[regexp {^(\w+)=(.+)$} $word - name text]} {
            dict set values $name [evaluate $text $known]
        }
    }
    return $values
}

proc evaluate {text known} {
    set text [string trim $text "{}"]
    dict for {name value} $known {
        set text [regsub -all "\\m$name\\M" $text $value]
    }
    set text [regsub -all {([0-9.]+)u\M} $text {(\1)}]
    if {[catch {expr $text} value]} {
        return $text
    }
    return $value
}

# Read every DCVC1 device with its nets in core1's names and its sizes in um
proc read_devices {} {
    set core [dict get [read_netlist ../../circuits/core1.spice] core1 instances]
    set cells [read_netlist ../../circuits/dcvc.spice]
    set dcvc [dict get $cells dcvc]
    lassign [dict get $core Xdcvc1] - outer given
    set known [dict merge [dict get $dcvc params] $given]
    set names [dict create]
    foreach port [dict get $dcvc ports] net $outer {
        dict set names $port $net
    }
    set ::quads {}
    dict for {name instance} $core {
        lassign $instance model nets
        if {$model eq "quad"} {
            lappend ::quads $name $nets
        }
    }
    array unset ::device
    dict for {name instance} [dict get $dcvc instances] {
        lassign $instance model nets
        if {$model eq "cparasitic"} continue
        set nets [lmap net $nets {expr {[dict exists $names $net] ? [dict get $names $net] : $net}}]
        set sizes [dict create ng 0]
        dict for {key text} [lindex $instance 2] {
            dict set sizes $key [evaluate $text $known]
        }
        switch -glob $model {
            *_nmos - *_pmos {set terminals {d g s b}}
            cap_cmim {set terminals {top bottom}}
            default {set terminals {a b body}}
        }
        set map {}
        foreach terminal $terminals net $nets {
            dict set map $terminal $net
        }
        set ::device($name) [list $model $map $sizes]
    }
    puts "read_devices: [array size ::device] DCVC1 devices, quads [dict keys $::quads]"
}

# Return the generator call for one of parts equal parts of a device
proc part_shape {entry} {
    lassign [split $entry /] name parts
    if {$parts eq ""} {
        set parts 1
    }
    lassign $::device($name) model nets sizes
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    switch -glob $model {
        *_nmos - *_pmos {
            set fingers [dict get $sizes ng]
            if {$fingers == 0} {
                set fingers [expr {int(ceil(double($w) / $::finger_max - 1e-9))}]
            }
            set fingers [expr {$parts * int(ceil(double($fingers) / $parts))}]
            set finger [expr {round(100.0 * $w / $fingers) / 100.0}]
            set type [expr {[string match *pmos $model] ? "pmos" : "nmos"}]
            if {$type eq "nmos"} {
                dict set nets b vss
            }
            return [list mos $type $finger $l [expr {$fingers / $parts}] $nets]
        }
        cap_cmim {
            return [list mim [expr {round(100.0 * $w / $parts) / 100.0}] $l $nets]
        }
        default {
            if {$parts != 1} {
                error "part_shape: $name is a resistor and can't be split"
            }
            return [list resistor $model $w $l $nets]
        }
    }
}

# Width of a part before it is drawn
proc part_width {entry} {
    if {$entry eq "-"} {
        return 0
    }
    set shape [part_shape $entry]
    switch [lindex $shape 0] {
        mos {
            lassign $shape - type finger l nf
            set margin [expr {$type eq "pmos" ? 0 : $::diffusion_margin}]
            set width [cell_width sg13_hv_$type w $finger l $l nf $nf topc 1 botc 0 guard 0 \
                viagate 100 viasrc 100 viadrn 100]
            expr {$width + 2 * $margin + $::tap_reach}
        }
        resistor {
            lassign $shape - type w l
            lassign [segments $l] count piece
            cell_width $type w $w l $piece nx $count bar 0 guard 0
        }
        mim {
            lassign $shape - w l
            cell_width cap_cmim w $w l $l guard 0 wmax 0 lmax 0
        }
    }
}

# Draw one part with its lower left corner at (x, base); return its right and top
proc draw_part {entry x base} {
    dict incr ::drawn [lindex [split $entry /] 0]
    set shape [part_shape $entry]
    set nets [lindex $shape end]
    switch [lindex $shape 0] {
        mos {draw_mos [lindex $shape 1] $x $base {*}[lrange $shape 2 end]}
        resistor {draw_resistor [lindex $shape 1] $x $base {*}[lrange $shape 2 end-1] $nets}
        mim {draw_mim $x $base {*}[lrange $shape 1 end-1] $nets}
    }
}

# Nets strapped down and up from a part, known before it is drawn
proc part_nets {entry} {
    if {$entry eq "-"} {
        return {{} {}}
    }
    set shape [part_shape $entry]
    set nets [lindex $shape end]
    if {[lindex $shape 0] eq "mos"} {
        return [list [dict values [dict remove $nets g]] [list [dict get $nets g]]]
    }
    list [dict values [dict remove $nets body]] {}
}

# Order a channel's nets: X1 and X2 twins side by side nearest the row, then the shared ones
proc channel_order {nets} {
    set nets [lsort -unique $nets]
    set order {}
    foreach {left right} $::net_pairs {
        foreach net [list $left $right] {
            if {$net in $nets} {
                lappend order $net
            }
        }
    }
    concat $order [lsort [lmap net $nets {expr {$net in $order ? [continue] : $net}}]]
}

# Give each net a rail, outwards from a channel edge, and return the far edge
proc plan_rails {nets edge direction} {
    set half [expr {$::rail_width / 2.0}]
    set y [expr {$edge + $direction * ($::rail_clear + $half)}]
    array unset ::rail_at
    foreach net $nets {
        set ::rail_at($net) $y
        set y [expr {$y + $direction * ($::rail_width + $::rail_gap)}]
    }
    if {$nets eq ""} {
        return $edge
    }
    expr {$y - $direction * ($::rail_gap + $half)}
}

# Route the queued straps of one side to their rails and note where each rail is met
proc route_straps {side} {
    set rest {}
    foreach strap $::straps {
        lassign $strap strap_side net x width from metal via
        if {$strap_side ne $side} {
            lappend rest $strap
            continue
        }
        set y $::rail_at($net)
        route_strap $x $width $from $y $metal $via
        dict lappend ::core_rails $net [list $y $x]
    }
    set ::straps $rest
}

# Draw one row of pairs outwards from the axis with a rail channel below and above it
# The right part of a pair starts at the cursor and the left one ends at its mirror image.
proc draw_core_row {y pairs gap {extra {}}} {
    set low {}
    set high {}
    foreach pair $pairs {
        foreach entry $pair {
            lassign [part_nets $entry] down up
            lappend low {*}$down
            lappend high {*}$up
        }
    }
    foreach strap $extra {
        lappend low [lindex $strap 1]
    }
    set low [channel_order $low]
    set high [channel_order $high]
    set base [expr {$y + [channel_span [llength $low]] + $::row_gap}]
    plan_rails $low $base -1

    set cursor [expr {$gap / 2.0}]
    set top $base
    foreach pair $pairs {
        lassign $pair left right
        set width [expr {max([part_width $left], [part_width $right])}]
        foreach entry [list $left $right] x [list [expr {-$cursor - $width}] $cursor] {
            if {$entry ne "-"} {
                lassign [draw_part $entry $x $base] - part_top
                set top [expr {max($top, $part_top)}]
            }
        }
        set cursor [expr {$cursor + $width + $gap}]
    }
    set ::core_half [expr {max($::core_half, $cursor - $gap)}]
    lappend ::straps {*}$extra
    route_straps low

    set far [plan_rails $high $top 1]
    route_straps high
    puts [format "draw_core_row: %d pairs, %.1f um wide, from y = %.1f to %.1f, %d rails below and %d above" \
        [llength $pairs] [expr {2 * ($cursor - $gap)}] $y $far [llength $low] [llength $high]]
    expr {$far + $::row_gap}
}

# Pairs of interleaved units, centre outwards, each device centred on the axis
proc interleave {devices} {
    set left {}
    set remaining {}
    foreach {name units} $devices {
        dict set remaining $name [expr {$units / 2}]
    }
    while {[::tcl::mathop::+ {*}[dict values $remaining]] > 0} {
        dict for {name count} $remaining {
            if {$count > 0} {
                lappend left $name/[dict get $devices $name]
                dict incr remaining $name -1
            }
        }
    }
    lmap entry [lreverse $left] {list $entry $entry}
}

# Paint every rail out to its net's trunks, paint the trunks and label the ports
# X1-side nets run to a trunk in the left field, X2-side nets to the right one, and
# shared nets to both. A net met in a single channel needs no trunk unless it is a port.
proc draw_fields {ports} {
    global rail_width rail_gap
    set half [expr {$rail_width / 2.0}]
    set step [expr {$rail_width + $rail_gap}]
    set left_nets [dict keys $::net_pairs]
    set right_nets [dict values $::net_pairs]

    # trunk slots, a twin pair or a shared net each
    set needed {}
    dict for {net places} $::core_rails {
        set heights [lsort -unique -real [lmap place $places {lindex $place 0}]]
        if {[llength $heights] > 1 || $net in $ports} {
            lappend needed $net
        }
    }
    set slots {}
    foreach net $needed {
        if {$net in $right_nets} {
            set twin [lindex $left_nets [lsearch $right_nets $net]]
            if {$twin ni $needed} {
                lappend slots [list {} $net]
            }
        } elseif {$net in $left_nets} {
            set twin [dict get $::net_pairs $net]
            lappend slots [list $net [expr {$twin in $needed ? $twin : ""}]]
        } else {
            lappend slots [list $net $net]
        }
    }
    set field [expr {$::core_half + $::field_clear}]
    set trunks {}
    set index 0
    foreach slot $slots {
        lassign $slot left right
        set x [expr {$field + $index * $step}]
        if {$left ne ""} {
            dict lappend trunks $left [expr {-$x}]
        }
        if {$right ne ""} {
            dict lappend trunks $right $x
        }
        incr index
    }
    set ::field_half [expr {$field + $index * $step}]
    puts [format "draw_fields: %d trunk slots a side from x = %.1f to %.1f" $index $field $::field_half]

    # rails, each out to its trunks
    dict for {net places} $::core_rails {
        set reach [expr {[dict exists $trunks $net] ? [dict get $trunks $net] : {}}]
        foreach y [lsort -unique -real [lmap place $places {lindex $place 0}]] {
            set xs $reach
            foreach place $places {
                if {[lindex $place 0] == $y} {
                    lappend xs [lindex $place 1]
                }
            }
            set xs [lsort -real $xs]
            paint_rect m3 [expr {[lindex $xs 0] - $half}] [expr {$y - $half}] \
                [expr {[lindex $xs end] + $half}] [expr {$y + $half}]
        }
    }

    # trunks, labelled at the top of the first when the net is a port
    dict for {net xs} $trunks {
        set heights [lsort -real [lmap place [dict get $::core_rails $net] {lindex $place 0}]]
        set low [lindex $heights 0]
        set high [lindex $heights end]
        foreach x $xs {
            paint_rect m4 [expr {$x - $half}] [expr {$low - $half}] [expr {$x + $half}] [expr {$high + $half}]
            foreach y $heights {
                paint_via via3 $x $y
            }
        }
        if {$net in $ports} {
            set x [lindex $xs 0]
            box values [expr {$x - $half}] [expr {$high - $half}] [expr {$x + $half}] [expr {$high + $half}]
            label $net c m4
            port make
        }
    }
}

# Label a port on a quad trunk with a patch of metal4 in the top cell
proc label_trunk {net x y} {
    set half [expr {$::rail_width / 2.0}]
    paint_rect m4 [expr {$x - $half}] [expr {$y - 1}] [expr {$x + $half}] $y
    box values [expr {$x - $half}] [expr {$y - 1}] [expr {$x + $half}] $y
    label $net c m4
    port make
}

# Draw core1: Q3 and Q1 on the axis, DCVC1 in rows above them, trunk fields at the sides
proc draw_core1 {} {
    global ring_gap ring_width rail_width
    set name core1
    puts "draw_core1: $name"
    set ::straps {}
    set ::core_rails {}
    set ::drawn {}
    set ::core_half 0
    read_devices
    file delete -force $name.mag
    load $name -silent

    # quads stacked with their rings abutting, Q3 below Q1
    set quad_top $::quad_top(quad)
    set band [expr {2 * ($ring_gap + $ring_width)}]
    set y 0
    foreach instance {Xq3 Xq1} {
        box values 0 $y 0 $y
        getcell quad child 0 0 parent 0 $y
        dict set offsets $instance $y
        set y [expr {$y + $quad_top + $band}]
    }
    set q3 [dict get $offsets Xq3]
    set q1 [dict get $offsets Xq1]
    set q1_top [expr {$q1 + $quad_top}]

    # join the shared trunks across the band and label the quad ports
    foreach port {p n x1 x2 va vb vss} net1 [dict get $::quads Xq1] net3 [dict get $::quads Xq3] {
        if {$port eq "vss"} continue
        set x $::quad_trunk($port)
        if {$net1 eq $net3} {
            paint_rect m4 [expr {$x - $rail_width / 2.0}] [expr {$q3 + $quad_top - 1}] \
                [expr {$x + $rail_width / 2.0}] [expr {$q1 + 1}]
        } else {
            label_trunk $net3 $x [expr {$q3 + $quad_top}]
        }
        if {$port in {x1 x2}} continue
        label_trunk $net1 $x $q1_top
    }

    # tie the bottom ring band to a vss rail
    set ring_y [expr {$q3 - $ring_gap - $ring_width / 2.0}]
    set ring_x [expr {$::block_half + $ring_gap + $ring_width / 2.0}]
    foreach x [list [expr {-$ring_x}] 0 $ring_x] {
        paint_rect m2 [expr {$x - 0.3}] [expr {$ring_y - 0.25}] [expr {$x + 0.3}] [expr {$ring_y + 0.25}]
        paint_via via1 $x $ring_y 0.5
        paint_via via2 $x $ring_y 0.5
        dict lappend ::core_rails vss [list $ring_y $x]
    }

    # DCVC1 rows; the first one takes the quads' X trunks into its channel
    set y [expr {$q1_top + $band}]
    set extra {}
    foreach net {x1 x2} {
        lappend extra [list low $net $::quad_trunk($net) $rail_width $q1_top m4 via3]
    }
    foreach row $::rows {
        lassign $row gap pairs
        set y [draw_core_row $y $pairs $gap $extra]
        set extra {}
    }

    # check that every device was drawn whole
    foreach device [array names ::device] {
        if {![dict exists $::drawn $device]} {
            error "draw_core1: $device is in the schematic but in no row"
        }
    }

    draw_fields {x1 x2 zp zn bpp bpn vcm ib vdd vss}
    select top cell
    set size [box size]
    puts [format "draw_core1: %s is %.2f x %.2f um, %.0f um2" $name {*}$size [expr [join $size *]]]
    drc check
    drc catchup
    puts "draw_core1: Magic DRC finds [drc listall count total] errors in $name"
    foreach {rule boxes} [drc listall why] {
        puts "draw_core1: [llength $boxes] x $rule, first at [lindex $boxes 0]"
    }
    gds write $name
}

# X1 and X2 twins, left and right of the axis; every other net is shared
set net_pairs {
    x1 x2 d1 d2 s1a s1b p1a p1b k1 k2 n2a n2b ks1 ks2 nsa nsb kq1 kq2 nqa nqb gq1 gq2
    rxa rxb kpa knb npa nnb kpb kna npb nna gp gn qpd qnd spd snd qpo qno spo sno zp zn
    tp tn np16 nn16 cpo cno upo uno lpo lno bpp bpn sjp sjn skp skn
}

# DCVC1 rows from the quads up: gap, then pairs centre outwards
# A part NAME/n is one of n equal parts of a device; "-" leaves a place empty.
set rows [list \
    [list 1.5 {{XM2AC XM2BC} {XM1AS XM1BS} {XMX1A XMX2B} {XMX2A XMX1B} {XMXAS XMXBS}}] \
    [list 1.5 [concat [interleave {XMSA 2 XMSB 2 XMPB 2 XMNA 2 XMNB 2 XMPA 2 XM2B 2 XM2A 2}] \
        {{XMQA XMQB}}]] \
    [list 1.5 {{XMPAC XMNBC} {XMPBC XMNAC} {XMSAC XMSBC} {XMQAC XMQBC}}] \
    [list 1.5 {{XMB2 XMB1} {XMB11 XMB7} {XMRS XMKS} {XMB8 XMB4} {XMDB XMDBS} {XMDN XMC3} {XMC4 -}}] \
    [list 1.5 {{XMP20 XMN20} {XMP21 XMN21} {XMPOB XMNOB} {XMPOBS XMNOBS} {XMPON XMNON} {XMJP XMJN}}] \
    [list 1.5 [concat [interleave {XM1A 4 XM1B 4}] {{XMR/2 XMR/2}}]] \
    [list 1.5 {{XMB10/2 XMB10/2} {XM1AB XM1BB} {XMB9 XMB3} {XMXA XMXB}}] \
    [list 1.5 {{XMPD/2 XMND/2} {XMPO/2 XMNO/2} {XMPO/2 XMNO/2} {XMPD/2 XMND/2}
        {XMPDC XMNDC} {XMPOC XMNOC}}] \
    [list 1.5 {{XMB5 XMB6} {XMSR XMDAB} {XMDA XMDP} {XMQAS XMQBS} {XMCT XMKD} {XMC1 XMC2}
        {XMKP XMKN}}] \
    [list 1.5 {{XMP16/2 XMN16/2} {XMP17/2 XMN17/2} {XMP17/2 XMN17/2} {XMP16/2 XMN16/2}
        {XMP18 XMN18} {XMPOA XMNOA} {XMPOAB XMNOAB} {XMPOP XMNOP}}] \
    [list 1.0 {{XRB8 XRB10} {XR1AS XR1BS} {XR1AB XR1BB} {XRR1 XRR2}}] \
    [list 1.0 {{XR2A XR2B} {XRPA XRNB} {XRNA XRPB} {XRSA XRSB} {XRPD XRND} {XRPO XRNO} {XRQA XRQB}}] \
    [list 1.0 {{XRCP XRCN} {XRJP XRJN} {XRKP XRKN} {XRC4 XRKD}}] \
    [list 3.0 {{XCZP/2 XCZN/2} {XCZP/2 XCZN/2}}] \
    [list 3.0 {{XCPD XCND}}] \
    [list 3.0 {{XCPO XCNO} {XCPC XCNC}}] \
    [list 3.0 {{XCG XCS} {XCQA XCQB}}] \
]

# Draw the cells, then save them with their device cells
# Magic in batch exits with 0 after a script error, so catch it and exit 1 to stop make.
if {[catch {
    draw_quad quad 4
    draw_quad quad4 6
    draw_core1
    writeall force {*}[lsearch -all -inline -not [cellname list allcells] "(UNNAMED)"]
} message]} {
    puts stderr "core1.tcl: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
