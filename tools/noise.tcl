# Output noise integrator

package provide noise 1.0

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval noise {
    namespace import ::wrdata::finite
}

# Read a wrdata spectrum as a flat list of frequency and density
proc noise::load {path} {
    set points {}
    foreach {number words} [wrdata::lines $path "noise spectrum"] {
        set line [join $words]

        # Skip the vector names that wr_vecnames puts on top
        if {$points eq "" && [llength $words] == 2 && [lindex $words 0] eq "frequency"} {
            continue
        }

        if {[llength $words] != 2 || ![finite [lindex $words 0]] || ![finite [lindex $words 1]]} {
            error "$path line $number: expected frequency and V/rtHz, got '$line'"
        }
        lassign $words frequency density
        if {$points ne "" && $frequency <= [lindex $points end-1]} {
            error "$path line $number: frequency $frequency does not increase"
        }
        if {$frequency <= 0} {
            error "$path line $number: frequency $frequency is not positive"
        }
        if {$density < 0} {
            error "$path line $number: negative noise density $density"
        }
        lappend points $frequency $density
    }
    if {[llength $points] < 4} {
        error "$path holds fewer than two spectrum points"
    }
    return $points
}

# Integrate S = v^2 over [low, high] inside one segment
# Between points S follows a power law, which is exact for log-spaced data of
# any slope. A zero density at either end falls back to a straight line.
proc noise::segment {f1 s1 f2 s2 low high} {
    if {$s1 == 0 || $s2 == 0} {
        set slope [expr {($s2 - $s1) / ($f2 - $f1)}]
        set start [expr {$s1 + $slope * ($low - $f1)}]
        set end [expr {$s1 + $slope * ($high - $f1)}]
        return [expr {($start + $end) / 2.0 * ($high - $low)}]
    }
    set exponent [expr {log($s2 / $s1) / log($f2 / $f1)}]
    set start [expr {$s1 * pow($low / $f1, $exponent)}]
    set span [expr {log($high / $low)}]
    set x [expr {($exponent + 1) * $span}]
    if {abs($x) < 1e-6} {
        return [expr {$start * $low * $span * (1 + $x / 2.0)}]
    }
    return [expr {$start * $low * (exp($x) - 1) / ($exponent + 1)}]
}

# Integrate a point list over the band, rms in V
proc noise::band {points fmin fmax} {
    if {![finite $fmin] || ![finite $fmax] || $fmin <= 0} {
        error "band edges must be positive numbers, got '$fmin' and '$fmax'"
    }
    if {$fmin >= $fmax} {
        error "lower band edge $fmin Hz is not below the upper edge $fmax Hz"
    }

    # Check coverage, allowing for the 9 digits that wrdata prints
    set first [lindex $points 0]
    set last [lindex $points end-1]
    if {$fmin < $first * (1 - 1e-8) || $fmax > $last * (1 + 1e-8)} {
        error "spectrum spans $first to $last Hz and does not cover $fmin to $fmax Hz"
    }
    set fmin [expr {max($fmin, $first)}]
    set fmax [expr {min($fmax, $last)}]

    set power 0.0
    foreach {f1 v1} [lrange $points 0 end-2] {f2 v2} [lrange $points 2 end] {
        set low [expr {max($f1, $fmin)}]
        set high [expr {min($f2, $fmax)}]
        if {$low < $high} {
            set power [expr {$power + [segment $f1 [expr {$v1 * $v1}] $f2 [expr {$v2 * $v2}] $low $high]}]
        }
    }
    return [expr {sqrt($power)}]
}

# Integrate a wrdata file, rms in uV
proc noise::integrate {path {fmin 100} {fmax 500e3}} {
    expr {1e6 * [band [load $path] $fmin $fmax]}
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[llength $::argv] ni {1 3}} {
        puts stderr "usage: tclsh noise.tcl FILE ?FMIN FMAX?"
        exit 2
    }
    if {[catch {noise::integrate {*}$::argv} result]} {
        puts stderr "noise: $result"
        exit 1
    }
    puts [format "noise_uv = %.3f" $result]
}
