# Trim search tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools trim.tcl]

set tclsh [info nameofexecutable]
set script [file join $root tools trim.tcl]
set linearProbe [file join $root tests cases linear_probe.tcl]

# Rising f0 with unequal steps, 88.0 kHz at code 0 to 115.0 kHz at code 15
proc rising {code} {
    global calls
    if {[dict exists $calls $code]} {
        error "code $code probed twice"
    }
    dict set calls $code 1
    expr {88e3 + 1.5e3 * $code + 20.0 * $code * $code}
}

# Search with a fresh call record
proc search {target args} {
    global calls
    set calls [dict create]
    trim::search rising $target {*}$args
}

proc pick {result} {
    dict with result {
        list $code $end
    }
}

# Codes 7 and 8 sit at 99.48 and 101.28 kHz
test trim-1.1 {target nearer the lower code} -body {
    pick [search 100.2e3]
} -result {7 0}

test trim-1.2 {target nearer the upper code} -body {
    pick [search 100.6e3]
} -result {8 0}

test trim-1.3 {target on a code} -body {
    pick [search 101.28e3]
} -result {8 0}

test trim-1.4 {target nearer the lower code, low in the range} -body {
    pick [search 89.6e3]
} -result {1 0}

test trim-1.5 {target nearer the upper code, high in the range} -body {
    pick [search 114.8e3]
} -result {15 1}

test trim-1.6 {f0 of the chosen code} -body {
    dict get [search 100.2e3] f0
} -result 99480.0

test trim-1.7 {target below code 0} -body {
    set result [search 80e3]
    list {*}[pick $result] [dict get $result probes]
} -result {0 1 2}

test trim-1.8 {target above the last code} -body {
    set result [search 120e3]
    list {*}[pick $result] [dict get $result probes]
} -result {15 1 2}

test trim-1.9 {probe count over the whole range} -body {
    set worst 0
    set wrong {}
    for {set target 87e3} {$target < 116e3} {set target [expr {$target + 137.0}]} {
        set result [search $target]
        set worst [expr {max($worst, [dict get $result probes])}]
        if {[dict get $result code] != [nearest $target]} {
            lappend wrong $target
        }
    }
    list $worst $wrong
} -setup {
    proc rising_value {code} {expr {88e3 + 1.5e3 * $code + 20.0 * $code * $code}}
    proc nearest {target} {
        set best 0
        for {set code 1} {$code < 16} {incr code} {
            if {abs([rising_value $code] - $target) < abs([rising_value $best] - $target)} {
                set best $code
            }
        }
        return $best
    }
} -result {4 {}}

test trim-1.10 {four codes} -body {
    pick [search 91.3e3 4]
} -result {2 0}

# Probes in the order they ran
proc ordered {target} {
    global order
    set order {}
    trim::search {apply {{code} {lappend ::order $code; expr {88e3 + 1.5e3 * $code + 20.0 * $code * $code}}}} $target
    return $order
}

test trim-1.11 {middle code first, then the end below the target} -body {
    lrange [ordered 92e3] 0 1
} -result {8 0}

test trim-1.12 {middle code first, then the end above the target} -body {
    lrange [ordered 110e3] 0 1
} -result {8 15}

test trim-1.13 {linear f0 takes at most four probes anywhere in the range} -body {
    set worst 0
    set wrong {}
    for {set target 90e3} {$target < 112.5e3} {set target [expr {$target + 97.0}]} {
        set result [trim::search {apply {{code} {expr {90e3 + 1.5e3 * $code}}}} $target]
        set worst [expr {max($worst, [dict get $result probes])}]
        set best [expr {min(15, max(0, round(($target - 90e3) / 1.5e3)))}]
        if {[dict get $result code] != $best} {
            lappend wrong $target
        }
    }
    list $worst $wrong
} -result {4 {}}

test trim-1.14 {two codes, target above both} -body {
    pick [trim::search {apply {{code} {expr {95e3 + 3e3 * $code}}}} 99e3 2]
} -result {1 1}

test trim-1.15 {two codes, target between, nearer code 0} -body {
    pick [trim::search {apply {{code} {expr {95e3 + 3e3 * $code}}}} 96e3 2]
} -result {0 1}

test trim-1.16 {bisection after two interpolations that each failed to halve the bracket} -body {
    set ::order {}
    set result [trim::search {apply {{code} {
        lappend ::order $code
        expr {$code == 15 ? 1e6 : 90e3 + 1e3 * $code}
    }}} 103.4e3]
    list [dict get $result code] $::order
} -result {13 {8 15 9 10 12 13 14}}

test trim-2.7 {f0 falling inside the bracket} -body {
    trim::search {apply {{code} {expr {$code == 3 ? 80e3 : 90e3 + 1e3 * $code}}}} 93.2e3
} -returnCodes error -match glob -result {f0 does not rise*code 3*}

test trim-2.1 {falling f0} -body {
    trim::search {apply {{code} {expr {100e3 - 1e3 * $code}}}} 95e3
} -returnCodes error -match glob -result {f0 does not rise*}

test trim-2.2 {flat f0} -body {
    trim::search {apply {{code} {expr {100e3}}}} 95e3
} -returnCodes error -match glob -result {f0 does not rise*}

test trim-2.3 {probe returning text} -body {
    trim::search {apply {{code} {return "no convergence"}}} 95e3
} -returnCodes error -match glob -result {probe returned 'no convergence' for code 8*}

test trim-2.4 {probe returning nothing} -body {
    trim::search {apply {{code} {return ""}}} 95e3
} -returnCodes error -match glob -result {probe returned '' *}

test trim-2.5 {probe returning garbage in the middle} -body {
    trim::search {apply {{code} {expr {$code == 7 ? "NaN" : 90e3 + 1e3 * $code}}}} 97.5e3
} -returnCodes error -match glob -result {probe returned 'NaN' for code 7*}

test trim-2.6 {one code} -body {
    trim::search rising 95e3 1
} -returnCodes error -match glob -result {code count must be*}

test trim-3.1 {command line with a probe script} -body {
    exec $tclsh $script 101e3 16 $tclsh $linearProbe
} -result "code = 7\nbits = 0111\nf0 = 100500.0\nend = 0\nprobes = 3"

test trim-3.2 {command line with a probe that prints no number} -body {
    list [catch {exec $tclsh $script 101e3 16 echo converged 2>@1} output] \
        [string match {trim: probe returned*} $output]
} -result {1 1}

test trim-3.3 {command line with a failing probe} -body {
    list [catch {exec $tclsh $script 101e3 16 false 2>@1} output] \
        [string match {trim: *} $output]
} -result {1 1}

cleanupTests
