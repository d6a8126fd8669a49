# Trim code search

package provide trim 1.0

namespace eval trim {}

# Run the probe once per code and check its answer
proc trim::measure {probe code cacheName} {
    upvar 1 $cacheName cache
    if {![dict exists $cache $code]} {
        set f0 [{*}$probe $code]
        if {![string is double -strict $f0] || $f0 != $f0 || abs($f0) == Inf} {
            error "probe returned '$f0' for code $code, not a frequency"
        }
        dict set cache $code $f0
    }
    dict get $cache $code
}

# Find the code whose f0 is nearest the target, for an f0 that rises with code.
# The middle code goes first (a bench seeds its operating point there), then the end
# code on the target's side, then codes interpolated inside the bracket. After two
# probes in a row that each failed to halve the bracket, the next one bisects it.
proc trim::search {probe target {codes 16}} {
    if {![string is double -strict $target]} {
        error "target '$target' is not a number"
    }
    if {![string is integer -strict $codes] || $codes < 2} {
        error "code count must be an integer of at least 2, got '$codes'"
    }
    set cache [dict create]
    set first [expr {$codes / 2}]
    set last [expr {$codes - 1}]
    set fFirst [measure $probe $first cache]

    # Bracket the target with the end code on its side
    if {$target <= $fFirst || $first == $last} {
        set low 0
        set high $first
        set fLow [measure $probe $low cache]
        set fHigh $fFirst
    } else {
        set low $first
        set high $last
        set fLow $fFirst
        set fHigh [measure $probe $high cache]
    }
    if {$fHigh <= $fLow} {
        error "f0 does not rise with code: [dict get $cache $low] at code $low,\
            [dict get $cache $high] at code $high"
    }

    if {$target <= $fLow} {
        set code $low
    } elseif {$target >= $fHigh} {
        set code $high
    } else {
        # Keep f0(low) < target <= f0(high)
        set slow 0
        while {$high - $low > 1} {
            set width [expr {$high - $low}]
            if {$slow >= 2} {
                set next [expr {($low + $high) / 2}]
            } else {
                set next [expr {$low + round(($target - $fLow) * $width / ($fHigh - $fLow))}]
                set next [expr {min(max($next, $low + 1), $high - 1)}]
            }
            set fNext [measure $probe $next cache]
            if {$fNext <= $fLow || $fNext >= $fHigh} {
                error "f0 does not rise with code: $fLow at code $low, $fNext at code $next, $fHigh at code $high"
            }
            if {$fNext < $target} {
                set low $next
                set fLow $fNext
            } else {
                set high $next
                set fHigh $fNext
            }
            set slow [expr {2 * ($high - $low) > $width ? $slow + 1 : 0}]
        }

        # Pick the nearer neighbor of the crossing
        set code [expr {$fHigh - $target < $target - $fLow ? $high : $low}]
    }

    dict create code $code f0 [dict get $cache $code] \
        end [expr {$code == 0 || $code == $last}] probes [dict size $cache]
}

# Run an external command with the code appended
# Its last line must be f0 alone or in the form "name = f0".
proc trim::program {command code} {
    set last [lindex [split [string trim [exec {*}$command $code]] \n] end]
    if {[regexp {^\s*(?:[\w.()]+\s*=\s*)?(\S+)\s*$} $last -> f0]} {
        return $f0
    }
    return $last
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[llength $::argv] < 3} {
        puts stderr "usage: tclsh trim.tcl TARGET NCODES COMMAND ?ARG ...?"
        exit 2
    }
    set arguments [lassign $::argv target codes]
    if {[catch {trim::search [list trim::program $arguments] $target $codes} result]} {
        puts stderr "trim: $result"
        exit 1
    }
    set width [string length [format %b [expr {max($codes - 1, 1)}]]]
    puts "code = [dict get $result code]"
    puts "bits = [format %0${width}b [dict get $result code]]"
    puts "f0 = [dict get $result f0]"
    puts "end = [dict get $result end]"
    puts "probes = [dict get $result probes]"
}
