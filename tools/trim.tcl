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

# Find the code whose f0 is nearest the target
proc trim::search {probe target {codes 16}} {
    if {![string is double -strict $target]} {
        error "target '$target' is not a number"
    }
    if {![string is integer -strict $codes] || $codes < 2} {
        error "code count must be an integer of at least 2, got '$codes'"
    }
    set cache [dict create]

    # Probe the end codes
    set low 0
    set high [expr {$codes - 1}]
    set fLow [measure $probe $low cache]
    set fHigh [measure $probe $high cache]
    if {$fHigh <= $fLow} {
        error "f0 does not rise with code: $fLow at code 0, $fHigh at code $high"
    }

    if {$target <= $fLow} {
        set code $low
    } elseif {$target >= $fHigh} {
        set code $high
    } else {
        # Bisect, keeping f0(low) < target <= f0(high)
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[measure $probe $middle cache] < $target} {
                set low $middle
            } else {
                set high $middle
            }
        }

        # Pick the nearer neighbor of the crossing
        set below [expr {$target - [dict get $cache $low]}]
        set above [expr {[dict get $cache $high] - $target}]
        set code [expr {$above < $below ? $high : $low}]
    }

    dict create code $code f0 [dict get $cache $code] \
        end [expr {$code == 0 || $code == $codes - 1}] probes [dict size $cache]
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
