# THD helper tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tools thd.tcl]

set tclsh [info nameofexecutable]
set script [file join $root tools thd.tcl]

# Check a figure against its expected value
proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

# First signal of an analysis
proc first {path args} {
    lindex [dict get [thd::analyze $path {*}$args] signals] 0
}

# Run the command-line entry
proc command {args} {
    global tclsh script
    set status [catch {exec $tclsh $script {*}$args 2>@1} output]
    list $status $output
}

# Tone of the generated cases: 0.2 V, hd2 4 mV, hd3 1.2 mV
set expectedThd [expr {20 * log10(hypot(0.004, 0.0012) / 0.2)}]
set expectedHd2 [expr {20 * log10(0.004 / 0.2)}]
set expectedHd3 [expr {20 * log10(0.0012 / 0.2)}]
set tone [file join $cases thd_tone.txt]

test thd-1.1 {THD of a two-harmonic sine} -body {
    within [dict get [first $tone 10e3 2] thd_dbc] $expectedThd 0.1
} -result ok

test thd-1.2 {second and third harmonic levels} -body {
    set levels [dict get [first $tone 10e3 2] hd_dbc]
    list [within [dict get $levels 2] $expectedHd2 0.1] [within [dict get $levels 3] $expectedHd3 0.1] \
        [expr {[dict get $levels 4] < -80}] [dict keys $levels]
} -result {ok ok 1 {2 3 4 5 6 7 8 9}}

test thd-1.3 {fundamental amplitude and phase} -body {
    set signal [first $tone 10e3 2]
    list [within [dict get $signal amplitude] 0.2 2e-4] [within [dict get $signal phase_deg] 30 0.1]
} -result {ok ok}

test thd-1.4 {DC offset leaves the THD alone} -body {
    set plain [dict get [first $tone 10e3 2] thd_dbc]
    set offset [dict get [first [file join $cases thd_offset.txt] 10e3 2] thd_dbc]
    list [within $offset $plain 0.01] [within $offset $expectedThd 0.1]
} -result {ok ok}

test thd-1.5 {gain of output over input} -body {
    set result [thd::analyze [file join $cases thd_gain.txt] 10e3 2]
    list [within [dict get $result gain_db] [expr {20 * log10(4)}] 0.01] \
        [within [dict get $result thd_dbc] $expectedThd 0.1]
} -result {ok ok}

test thd-1.6 {gain and phase of an RC pole from ngspice} -body {
    set result [thd::analyze [file join $cases spice_sine.txt] 10e3 2]
    set ratio [expr {10e3 * 2 * acos(-1) * 10e3 * 1e-9}]
    lassign [dict get $result signals] out in
    list [within [dict get $result gain_db] [expr {-10 * log10(1 + $ratio ** 2)}] 0.01] \
        [within [expr {[dict get $out phase_deg] - [dict get $in phase_deg]}] \
            [expr {-atan($ratio) * 180 / acos(-1)}] 0.1] \
        [within [dict get $in amplitude] 0.1 1e-4]
} -result {ok ok ok}

test thd-1.7 {window covering the whole record} -body {
    set whole [dict get [first $tone 10e3 3] thd_dbc]
    expr {abs($whole - $expectedThd) > 1}
} -result 1

test thd-1.8 {window starting part way into a period} -body {
    set signal [first [file join $cases thd_short.txt] 10e3 1]
    list [within [dict get $signal phase_deg] 30 0.1] [within [dict get $signal thd_dbc] $expectedThd 0.1]
} -result {ok ok}

test thd-1.9 {ngspice single time column with vector names} -body {
    set result [thd::analyze [file join $cases spice_sine_named.txt] 10e3 1]
    set ratio [expr {10e3 * 2 * acos(-1) * 10e3 * 1e-9}]
    list [within [dict get $result gain_db] [expr {-10 * log10(1 + $ratio ** 2)}] 0.01] \
        [lmap signal [dict get $result signals] {dict get $signal name}]
} -result {ok {v(lag) v(in)}}

test thd-1.10 {highest harmonic set lower} -body {
    dict keys [dict get [first $tone 10e3 2 3] hd_dbc]
} -result {2 3}

test thd-2.1 {record shorter than the periods asked for} -body {
    thd::analyze [file join $cases thd_short.txt] 10e3 2
} -returnCodes error -match glob -result {*shorter than 2 periods*}

test thd-2.2 {missing file} -body {
    thd::analyze [file join $cases no_such_transient.txt] 10e3 2
} -returnCodes error -match glob -result {*missing*}

test thd-2.3 {file with a comment and no data} -body {
    thd::analyze [file join $cases empty.txt] 10e3 2
} -returnCodes error -match glob -result {*fewer than two*}

test thd-2.4 {line with a missing column} -body {
    thd::analyze [file join $cases thd_garbled.txt] 10e3 2
} -returnCodes error -match glob -result {*line 4: expected time and value*}

test thd-2.5 {line with a word in place of a value} -body {
    thd::analyze [file join $cases noise_garbled.txt] 10e3 2
} -returnCodes error -match glob -result {*line 4: 'n/a' is not a number*}

test thd-2.6 {DC and no fundamental} -body {
    thd::analyze [file join $cases thd_dc.txt] 10e3 2
} -returnCodes error -match glob -result {*no component at*}

test thd-2.7 {zero signal} -body {
    thd::analyze [file join $cases thd_zero.txt] 10e3 2
} -returnCodes error -match glob -result {*no component at*}

test thd-2.8 {time running backwards} -body {
    thd::analyze [file join $cases thd_backwards.txt] 10e3 2
} -returnCodes error -match glob -result {*steps backwards*}

test thd-2.9 {zero frequency} -body {
    thd::analyze $tone 0 2
} -returnCodes error -match glob -result {*positive number*}

test thd-2.10 {fractional period count} -body {
    thd::analyze $tone 10e3 1.5
} -returnCodes error -match glob -result {*positive integer*}

test thd-3.1 {command line, one signal} -body {
    command $tone 10e3 2
} -result [list 0 [format "thd_dbc = %.2f" $expectedThd]]

test thd-3.2 {command line, output and input} -body {
    lassign [command [file join $cases thd_gain.txt] 10e3 2] status output
    list $status [lindex [split $output \n] 1]
} -result [list 0 [format "gain_db = %.3f" [expr {20 * log10(4)}]]]

test thd-3.3 {command line, short record} -body {
    lassign [command [file join $cases thd_short.txt] 10e3 2] status output
    list $status [string match {thd: *shorter*} $output]
} -result {1 1}

cleanupTests
