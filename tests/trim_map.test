# Trim map tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 ""
source [file join $root tools trim_map.tcl]
set cases [file join $root tests cases]

# Build a map of code -> {f0 status reason} from f0 values in kHz
proc map {args} {
    set result [dict create]
    set code 0
    foreach f0 $args {
        if {$f0 eq "x"} {
            dict set result $code [list "" failed "test failure"]
        } else {
            dict set result $code [list $f0 [trim_map::window $f0] ""]
        }
        incr code
    }
    return $result
}

test sigma-known {sample sigma of a known set} -body {
    format %.5f [trim_map::sigma {0.1 -0.1 0.3 -0.3}]
} -result {0.25820}

test sigma-shift {a common offset leaves sigma alone} -body {
    list [format %.4f [trim_map::sigma {1.0 1.2}]] [format %.4f [trim_map::sigma {-5.0 -4.8}]]
} -result {0.1414 0.1414}

test sigma-order {sigma does not depend on the order of the samples} -body {
    expr {[trim_map::sigma {0.12 -0.31 0.05 0.2}] == [trim_map::sigma {0.2 0.05 -0.31 0.12}]}
} -result 1

test sigma-short {one sample gives no sigma} -body {
    trim_map::sigma {0.1}
} -returnCodes error -match glob -result {*at least two*}

test sigma-garbled {a garbled sample fails} -body {
    trim_map::sigma {0.1 abc 0.2}
} -returnCodes error -match glob -result {*not a number*}

test window-edges {the window edges count as inside} -body {
    lmap f0 {94.99 95.0 100.0 105.0 105.01} {trim_map::window $f0}
} -result {outside inside inside inside outside}

test window-garbled {a garbled f0 fails} -body {
    trim_map::window 1o0
} -returnCodes error -match glob -result {*not a number*}

test codes-read {a sweep log gives every code in kHz and a failure marker as failed} -body {
    set found [trim_map::codes [file join $cases trim_map_sweep.txt]]
    list [dict size $found] [dict get $found 0] [dict get $found 8] [dict get $found 10] \
        [lrange [dict get $found 12] 0 1] [trim_map::having $found outside]
} -result {16 {84.6938 outside {}} {100.966 inside {}} {105.018 outside {}} {{} failed} {0 1 2 3 4 5 10 11 13 14 15}}

test codes-reason {a failed code keeps the reason the run printed} -body {
    lindex [dict get [trim_map::codes [file join $cases trim_map_sweep.txt]] 12] 2
} -match glob -result {servo out of regulation*}

test codes-garbled {garbled, repeated, negative and missing values count as failed} -body {
    set found [trim_map::codes [file join $cases trim_map_garbled.txt]]
    list [trim_map::having $found failed] [lindex [dict get $found 2] 2] [lindex [dict get $found 15] 2]
} -result {{1 2 3 4 15} {the run printed 2 values of f0} {the run printed no f0}}

test codes-missing {a missing log fails} -body {
    trim_map::codes [file join $cases no_such_sweep.txt]
} -returnCodes error -match glob -result {*missing*}

test codes-empty {a log with no f0 lines gives every code failed} -body {
    llength [trim_map::having [trim_map::codes [file join $cases empty.txt]] failed]
} -result 16

test ranges-known {codes print as runs} -body {
    list [trim_map::ranges {0 1 2 3 4 11 12 13 14 15}] [trim_map::ranges {15 7 0 1}] [trim_map::ranges {}]
} -result {{0-4 11-15} {0-1 7 15} none}

test held-below {the closest code below 100 kHz wins over a farther one above} -body {
    trim_map::held [map 97.0 99.2 101.0 103.0]
} -result 1

test held-above {the closest code above 100 kHz wins over a farther one below} -body {
    trim_map::held [map 97.0 98.9 100.6 103.0]
} -result 2

test held-reversed {a falling map picks by distance, not by position} -body {
    list [trim_map::held [map 103.0 101.0 99.2 97.0]] [trim_map::held [map 103.0 100.6 98.9 97.0]]
} -result {2 1}

test held-failed {a failed code gives no choice} -body {
    trim_map::held [map 97.0 x 101.0]
} -returnCodes error -match glob -result {*code 1 failed*}

test held-empty {an empty map gives no choice} -body {
    trim_map::held {}
} -returnCodes error -match glob -result {*no codes*}

test held-garbled {a garbled f0 gives no choice} -body {
    trim_map::held {0 {9x.0 inside {}} 1 {101.0 inside {}}}
} -returnCodes error -match glob -result {*garbled*}

test production-kept {a code inside at both ends is kept} -body {
    set result [trim_map::production [map 96.0 99.5 103.0] [map 94.0 97.5 101.0] [map 98.0 101.5 104.5]]
    list [dict get $result code] [dict get $result f0] [dict get $result verdict]
} -result {1 {99.5 97.5 101.5} kept}

test production-cold {the held code falling out of the window cold is lost} -body {
    dict get [trim_map::production [map 96.0 99.5 103.0] [map 90.0 94.5 98.0] [map 98.0 101.5 104.5]] verdict
} -result lost

test production-hot {the held code rising out of the window hot is lost} -body {
    dict get [trim_map::production [map 96.0 99.5 103.0] [map 94.0 97.5 101.0] [map 101.0 105.5 109.0]] verdict
} -result lost

test production-failed {a failed run at the held code is reported, not judged} -body {
    dict get [trim_map::production [map 96.0 99.5 103.0] [map 94.0 x 101.0] [map 101.0 105.5 109.0]] verdict
} -result failed

test lost-every-code {a run that did not finish fails all 16 codes} -body {
    set found [trim_map::lost "ngspice stopped"]
    list [dict size $found] [dict get $found 15]
} -result {16 {{} failed {ngspice stopped}}}

test servo-copy {the offset source sits in series with the OTA inp, in volts} -body {
    set path [makeFile {} servo_copy.spice]
    trim_map::servo $path -0.42
    set fh [open $path]
    set text [read $fh]
    close $fh
    list [regexp -line -inline {^Voffset .*$} $text] [regexp -line -inline {^XOTA .*$} $text]
} -result {{{Voffset x2off x2 dc -0.00042}} {{XOTA x2off x1 vo ibo vdd vss ota}}}

cleanupTests
