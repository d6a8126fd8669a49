# Harmonic distortion from a transient

package provide thd 1.0

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval thd {
    variable pi [expr {acos(-1)}]
    namespace import ::wrdata::finite
}

# Read a wrdata transient as a time list and one value list per signal
# Two layouts are accepted: time and value pairs (the default) and one time
# column followed by the values (wr_singlescale).
proc thd::load {path} {
    set names {}
    set rows {}
    foreach {number words} [wrdata::lines $path transient] {
        set line [join $words]

        # Keep the vector names that wr_vecnames puts on top
        if {$rows eq "" && $names eq "" && [lindex $words 0] eq "time"} {
            set names $words
            continue
        }

        if {[llength $words] < 2} {
            error "$path line $number: expected time and value columns, got '$line'"
        }
        if {$rows ne "" && [llength $words] != [llength [lindex $rows 0]]} {
            error "$path line $number: column count changes to [llength $words]"
        }
        foreach word $words {
            if {![finite $word]} {
                error "$path line $number: '$word' is not a number"
            }
        }
        lappend rows $words
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two time points"
    }
    if {$names ne "" && [llength $names] != [llength [lindex $rows 0]]} {
        error "$path: [llength $names] names for [llength [lindex $rows 0]] columns"
    }

    # Find the layout from the time columns
    set columns [llength [lindex $rows 0]]
    set paired [expr {$columns % 2 == 0}]
    foreach row $rows {
        for {set i 2} {$paired && $i < $columns} {incr i 2} {
            if {[lindex $row $i] != [lindex $row 0]} {
                set paired 0
            }
        }
    }
    set valueColumns {}
    for {set i 1} {$i < $columns} {incr i [expr {$paired ? 2 : 1}]} {
        lappend valueColumns $i
    }

    set times {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$times ne "" && $time < [lindex $times end]} {
            error "$path: time $time steps backwards"
        }
        lappend times $time
    }
    set signals {}
    foreach column $valueColumns {
        set name [expr {$names eq "" ? "signal [incr count]" : [lindex $names $column]}]
        set values {}
        foreach row $rows {
            lappend values [lindex $row $column]
        }
        lappend signals $name $values
    }
    return [list $times $signals]
}

# Resample one signal at count uniform points from start, step apart
proc thd::resample {times values start step count} {
    set samples {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k * $step}]
        while {$index < $last - 1 && [lindex $times $index+1] <= $t} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        if {$t1 > $t0} {
            lappend samples [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        } else {
            lappend samples $v1
        }
    }
    return $samples
}

# Take amplitude and sine phase of harmonic m over whole periods
proc thd::bin {samples periods m} {
    variable pi
    set count [llength $samples]
    set re 0.0
    set im 0.0
    set k 0
    foreach x $samples {
        set angle [expr {2 * $pi * $m * $periods * $k / $count}]
        set re [expr {$re + $x * cos($angle)}]
        set im [expr {$im - $x * sin($angle)}]
        incr k
    }
    list [expr {2 * hypot($re, $im) / $count}] [expr {atan2($im, $re) + $pi / 2}]
}

# Analyze every signal of a transient over its last whole periods
proc thd::analyze {path frequency periods {harmonics 9}} {
    variable pi
    if {![finite $frequency] || $frequency <= 0} {
        error "fundamental frequency must be a positive number, got '$frequency'"
    }
    if {![string is integer -strict $periods] || $periods < 1} {
        error "period count must be a positive integer, got '$periods'"
    }
    if {![string is integer -strict $harmonics] || $harmonics < 2} {
        error "highest harmonic must be an integer of at least 2, got '$harmonics'"
    }
    lassign [load $path] times signals

    # Place the window on the last whole periods
    set length [expr {$periods / double($frequency)}]
    set stop [lindex $times end]
    set start [expr {$stop - $length}]
    if {$start < [lindex $times 0] - 1e-9 * $length} {
        error "$path covers [expr {$stop - [lindex $times 0]}] s, shorter than $periods periods of $frequency Hz"
    }
    set count [expr {$periods * max(256, 4 * $harmonics)}]
    set step [expr {$length / $count}]

    set results {}
    foreach {name values} $signals {
        set samples [resample $times $values $start $step $count]
        set peak 0.0
        foreach x $samples {
            set peak [expr {max($peak, abs($x))}]
        }
        lassign [bin $samples $periods 1] amplitude phase
        if {$amplitude == 0 || $amplitude < 1e-9 * $peak} {
            error "$name has no component at $frequency Hz"
        }

        # Refer the phase to t = 0 rather than to the window start
        set phase [expr {$phase - 2 * $pi * $frequency * $start}]
        set phase [expr {atan2(sin($phase), cos($phase)) * 180 / $pi}]

        set levels {}
        set power 0.0
        for {set m 2} {$m <= $harmonics} {incr m} {
            set level [lindex [bin $samples $periods $m] 0]
            set power [expr {$power + $level * $level}]
            dict set levels $m [expr {$level > 0 ? 20 * log10($level / $amplitude) : -Inf}]
        }
        set thd [expr {$power > 0 ? 10 * log10($power) - 20 * log10($amplitude) : -Inf}]
        lappend results [dict create name $name amplitude $amplitude phase_deg $phase \
            hd_dbc $levels thd_dbc $thd]
    }

    set result [dict create thd_dbc [dict get [lindex $results 0] thd_dbc] signals $results]
    if {[llength $results] > 1} {
        set out [dict get [lindex $results 0] amplitude]
        set in [dict get [lindex $results 1] amplitude]
        dict set result gain_db [expr {20 * log10($out / $in)}]
    }
    return $result
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh thd.tcl FILE FREQ PERIODS"
        exit 2
    }
    if {[catch {thd::analyze {*}$::argv} result]} {
        puts stderr "thd: $result"
        exit 1
    }
    puts [format "thd_dbc = %.2f" [dict get $result thd_dbc]]
    if {[dict exists $result gain_db]} {
        puts [format "gain_db = %.3f" [dict get $result gain_db]]
    }
}
