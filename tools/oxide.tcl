# Gate oxide voltage of every kit MOS

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval oxide {
    variable kinds {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
    variable ground {0 gnd}
    variable shown 5
    variable wired {}
    variable timed 0
    variable last {}
    variable held {}
    variable results {}
}

# Read the kit MOS of an expanded listing as device -> {kind drain gate source}
# ngspice names the kit's inner device n.PATH.nsg13_hv_nmos, with the terminals in the order d g s b.
# The listing cuts long lines, so a card too short to hold its model fails rather than drop a device.
proc oxide::devices {path} {
    variable kinds
    set text [wrdata::filled $path listing]
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*\d+\s*:\s*(\S.*)$} $line -> card]} {
            continue
        }
        set words [regexp -all -inline {\S+} [string tolower $card]]
        if {![regexp {^n\.(.+)\.n(sg13_[a-z]+_[a-z]+)$} [lindex $words 0] -> device kind] || $kind ni $kinds} {
            continue
        }
        if {[llength $words] < 6} {
            error "$path cuts the card of $device short: '[string trim $card]'"
        }
        lassign [lrange $words 1 5] drain gate source body model
        set family [string map {sg13_ sg13g2_} $kind]
        if {![regexp "(?:^|:)${family}_psp(?:_rf)?\$" $model]} {
            error "$path gives $device ($kind) the model '$model'"
        }
        if {[dict exists $found $device]} {
            error "$path lists $device twice"
        }
        dict set found $device [list $kind $drain $gate $source]
    }
    if {[dict size $found] == 0} {
        error "$path holds no MOS of the kit ([join $kinds {, }])"
    }
    return $found
}

# Convert a time such as 3m, 2.5e-3 or 300u to seconds
proc oxide::seconds {word} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 s 1}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnums]?)$} $word -> number unit]} {
        error "'$word' is not a time"
    }
    set unit [string tolower $unit]
    return [expr {$number * ($unit eq "" ? 1 : [dict get $scale $unit])}]
}

# Read a figure list such as oxide_v=end oxide_v_noref=3m peak=all
proc oxide::figures {words} {
    set found {}
    foreach word $words {
        if {![regexp {^([a-z_]\w*)=(\S+)$} $word -> name where]} {
            error "'$word' is not NAME=end, NAME=all or NAME=TIME"
        }
        if {$where ni {end all}} {
            set where [seconds $where]
        }
        lappend found $name $where
    }
    if {![llength $found]} {
        error "no figure asked for"
    }
    return $found
}

# Stream an ASCII raw file and call back with each point's values (time first when there is one)
proc oxide::points {path header callback} {
    if {![file readable $path]} {
        error "raw file $path is missing"
    }
    set fh [open $path]
    try {
        set count ""
        set expected ""
        set names {}
        set section head
        set point {}
        set seen 0
        while {[gets $fh line] >= 0} {
            switch -- $section {
                head {
                    if {[regexp {^Flags:\s*(\S+)} $line -> flags] && $flags ne "real"} {
                        error "$path holds $flags data, not a real transient or operating point"
                    }
                    regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count
                    regexp {^No\. Points:\s*(\d+)\s*$} $line -> expected
                    if {[string trim $line] eq "Variables:"} {
                        set section names
                    } elseif {[string trim $line] eq "Binary:"} {
                        error "$path is a binary raw file, write it with filetype=ascii"
                    }
                }
                names {
                    if {[string trim $line] eq "Values:"} {
                        if {$count eq "" || [llength $names] != $count} {
                            error "$path lists [llength $names] variables against $count"
                        }
                        {*}$header $names
                        set section values
                        continue
                    }
                    if {[llength $line] < 3 || [lindex $line 0] != [llength $names]} {
                        error "$path has a garbled variable line '$line'"
                    }
                    lappend names [list [string tolower [lindex $line 1]] [lindex $line 2]]
                }
                values {
                    set line [string trim $line]
                    if {$line eq ""} {
                        continue
                    }
                    set words [split $line \t]
                    if {[llength $words] == 2} {
                        if {[llength $point]} {
                            error "$path point $seen has [llength $point] values against $count"
                        }
                        if {[lindex $words 0] != $seen} {
                            error "$path has point '[lindex $words 0]' where point $seen was due"
                        }
                        set words [lrange $words 1 end]
                    } elseif {![llength $point] || [llength $words] != 1} {
                        error "$path has a garbled value line '$line'"
                    }
                    set value [lindex $words 0]
                    if {![string is double -strict $value]} {
                        error "$path has a garbled value '$value' in point $seen"
                    }
                    lappend point $value
                    if {[llength $point] == $count} {
                        {*}$callback $point
                        set point {}
                        incr seen
                    }
                }
            }
        }
    } finally {
        close $fh
    }
    if {$section ne "values"} {
        error "$path is not an ASCII raw file"
    }
    if {[llength $point]} {
        error "$path ends inside point $seen"
    }
    if {$seen == 0} {
        error "$path holds no point"
    }
    if {$expected ne "" && $seen != $expected} {
        error "$path holds $seen points against the $expected of its header"
    }
    return $seen
}

# Find the node of each terminal in the raw file's variables
proc oxide::wire {devices path names} {
    variable wired
    variable timed
    variable ground
    set index [dict create]
    set timed [expr {[lindex $names 0 1] eq "time"}]
    set position 0
    foreach entry $names {
        lassign $entry name type
        if {$type eq "voltage"} {
            regexp {^v\((.+)\)$} $name -> name
            dict set index $name $position
        }
        incr position
    }
    set wired {}
    dict for {device record} $devices {
        lassign $record kind drain gate source
        set places {}
        foreach node [list $drain $gate $source] terminal {drain gate source} {
            if {$node in $ground} {
                lappend places -1
            } elseif {[dict exists $index $node]} {
                lappend places [dict get $index $node]
            } else {
                error "$path has no voltage of node $node, the $terminal of $device"
            }
        }
        lappend wired [list $device {*}$places $drain $gate $source]
    }
}

proc oxide::volts {point place} {
    expr {$place < 0 ? 0.0 : [lindex $point $place]}
}

# Take the larger of |Vgs| and |Vgd| of every device at one point
proc oxide::stress {point} {
    variable wired
    set found {}
    foreach entry $wired {
        lassign $entry device drain gate source dnode gnode snode
        set vg [volts $point $gate]
        set vs [volts $point $source]
        set vd [volts $point $drain]
        if {abs($vg - $vd) > abs($vg - $vs)} {
            lappend found [list [expr {abs($vg - $vd)}] $device drain $vg $vd $gnode $dnode]
        } else {
            lappend found [list [expr {abs($vg - $vs)}] $device source $vg $vs $gnode $snode]
        }
    }
    return $found
}

# Keep the larger value of each device under a figure
proc oxide::keep {name point raw} {
    variable results
    variable timed
    set time [expr {$timed ? [lindex $point 0] : ""}]
    foreach entry [stress $point] {
        set device [lindex $entry 1]
        if {![dict exists $results $name $device] || [lindex $entry 0] > [lindex [dict get $results $name $device] 0]} {
            dict set results $name $device [list {*}$entry $time $raw]
        }
    }
}

# Hold the last point, and the last point at or before each time asked for
proc oxide::visit {figures raw point} {
    variable last
    variable held
    variable timed
    set last $point
    foreach {name where} $figures {
        if {$where eq "all"} {
            keep $name $point $raw
        } elseif {$where ne "end" && $timed && [lindex $point 0] <= $where * (1 + 1e-9)} {
            dict set held $name $point
        }
    }
}

# Evaluate the figures over one or more raw files
# Returns name -> list of {volts device terminal vg vother gatenode othernode time file},
# worst first, one entry a device.
proc oxide::evaluate {devices raws figures} {
    variable last
    variable held
    variable results
    variable timed
    set results [dict create]
    foreach raw $raws {
        set last {}
        set held [dict create]
        points $raw [list oxide::wire $devices $raw] [list oxide::visit $figures $raw]
        foreach {name where} $figures {
            if {$where eq "end"} {
                keep $name $last $raw
            } elseif {$where ne "all"} {
                if {!$timed} {
                    error "$raw has no time axis for [format %g $where] s"
                }
                if {![dict exists $held $name]} {
                    error "$raw has no point at or before [format %g $where] s"
                }
                set point [dict get $held $name]
                set time [lindex $point 0]
                if {$where - $time > 1e-3 * abs($where)} {
                    error "$raw has no point within 0.1 % of [format %g $where] s (the nearest before it is at [format %g $time] s)"
                }
                keep $name $point $raw
            }
        }
    }
    set ranked [dict create]
    foreach {name where} $figures {
        dict set ranked $name [lsort -real -decreasing -index 0 [dict values [dict get $results $name]]]
    }
    return $ranked
}

# Print each figure, then its worst devices on lines that are not figures
proc oxide::report {results} {
    variable shown
    set lines {}
    dict for {name ranked} $results {
        if {![llength $ranked]} {
            error "no value for $name"
        }
        lappend lines "$name = [format %.4f [lindex $ranked 0 0]]"
        set rank 0
        foreach entry [lrange $ranked 0 [expr {$shown - 1}]] {
            lassign $entry value device terminal vg vother gatenode othernode time raw
            set label [expr {$terminal eq "drain" ? "Vgd" : "Vgs"}]
            set where [expr {$time eq "" ? "" : " at [format %g $time] s"}]
            lappend lines [format "%s %s %s: %s %+.4f V, gate %s at %.4f V, %s %s at %.4f V%s in %s" \
                $name [expr {$rank == 0 ? "worst" : "next"}] $device $label [expr {$vg - $vother}] \
                $gatenode $vg $terminal $othernode $vother $where [file tail $raw]]
            incr rank
        }
    }
    return $lines
}

# Parse the command line, then print the figures
proc oxide::main {argv} {
    set listing ""
    set raws {}
    set words {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        switch -- $word {
            --listing { set listing [lindex $argv [incr i]] }
            --raw { lappend raws [lindex $argv [incr i]] }
            default {
                if {[string match -* $word]} {
                    error "unknown option $word"
                }
                lappend words $word
            }
        }
    }
    if {$listing eq "" || ![llength $raws]} {
        error "usage: oxide.tcl --listing FILE --raw FILE ?--raw FILE ...? NAME=end|all|TIME ..."
    }
    set figures [figures $words]
    set devices [devices $listing]
    puts "oxide: [dict size $devices] MOS of the kit in [file tail $listing]"
    foreach line [report [evaluate $devices $raws $figures]] {
        puts $line
    }
}

if {[info script] eq $::argv0} {
    if {[catch {oxide::main $argv} message]} {
        puts stderr "oxide: $message"
        exit 1
    }
}
