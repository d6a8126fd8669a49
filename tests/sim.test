# Limits and verdicts of make sim

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set argv0 ""
source [file join $root tools bench.tcl]

set rows [simlib::limits [file join $cases limits_rows.toml]]

proc row {name} {
    global rows
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

# Limits file
test limits-1.1 {rows read with their limits, unit, corners and stretch flag} -body {
    list [llength $rows] [dict get [row f0] figure] [dict get [row f0] min] [dict get [row f0] max] \
        [dict get [row f0] unit] [dict get [row passband] corners] [dict get [row noise_stretch] stretch] \
        [dict exists [row noise] stretch]
} -result {6 ac.f0_khz 95 105 kHz tt 1 0}

test limits-1.2 {the locked limits file gives the f0 window and the noise ceiling} -body {
    set found {}
    foreach row [simlib::limits] {
        if {[dict get $row name] in {f0 noise}} {
            lappend found [dict get $row name] [dict get $row figure] \
                [expr {[dict exists $row min] ? [dict get $row min] : "-"}] [dict get $row max]
        }
    }
    set found
} -result {f0 ac.f0_khz 95 105 noise noise.noise_uv - 120}

test limits-2.1 {missing limits file} -body {
    simlib::limits [file join $cases no_such_limits.toml]
} -returnCodes error -match glob -result {limits file * is missing}

test limits-2.2 {a line that is not key = value} -body {
    simlib::limits [file join $cases limits_garbled.toml]
} -returnCodes error -match glob -result {*line 8 is not a table or 'key = value': 'max 105'}

test limits-2.3 {a limit that is not a number} -body {
    simlib::limits [file join $cases limits_value.toml]
} -returnCodes error -match glob -result {*line 8 has a value that is not *: 'max = 1o5'}

test limits-2.4 {a row without a figure} -body {
    simlib::limits [file join $cases limits_nofigure.toml]
} -returnCodes error -match glob -result {*row without figure*}

test limits-2.5 {a file without rows} -body {
    simlib::limits [file join $cases limits_none.toml]
} -returnCodes error -match glob -result {*holds no \[\[spec\]\] row}

test limits-2.6 {an empty file} -body {
    simlib::limits [file join $cases empty.txt]
} -returnCodes error -match glob -result {*holds no \[\[spec\]\] row}

# Verdicts
test verdict-1.1 {inside, on both edges and outside a window} -body {
    lmap value {94.99 95 100 105 105.01} {bench::verdict [row f0] $value ss}
} -result {missed met met met missed}

test verdict-1.2 {a lone max and a lone min} -body {
    list [bench::verdict [row noise] 118.0 ff] [bench::verdict [row noise] 120.5 ff] \
        [bench::verdict [row stopband] 39.5 ff] [bench::verdict [row stopband] 34.9 ff]
} -result {met missed met missed}

test verdict-1.3 {a stretch row says so} -body {
    list [bench::verdict [row noise_stretch] 77.8 ss] [bench::verdict [row noise_stretch] 118.0 ff]
} -result {{met (stretch)} {missed (stretch)}}

test verdict-1.4 {a row of other corners or of mismatch samples is not judged} -body {
    list [bench::verdict [row passband] 3.0 ss] [bench::verdict [row passband] 3.0 tt] [bench::verdict [row offset] 1.0 tt]
} -result {{not judged, the row holds at tt only} missed {not judged, the row holds over 30 mismatch samples}}

test verdict-1.5 {a garbled figure fails} -body {
    bench::verdict [row f0] abc ss
} -returnCodes error -match glob -result {figure ac.f0_khz is 'abc', not a number}

test verdict-2.1 {85 kHz at ss is missed, every figure beside each of its rows} -body {
    bench::verdicts [dict create ac.f0_khz 85.0123 ac.dc_gain_db 0.0100 noise.noise_uv 77.8] $rows ss
} -result {{ac.f0_khz 85.0123 {at least 95, at most 105 kHz} f0 missed} {ac.dc_gain_db 0.0100 {} {} {no row}} {noise.noise_uv 77.8 {at most 120 uV} noise met} {noise.noise_uv 77.8 {at most 80 uV} noise_stretch {met (stretch)}}}

test verdict-2.2 {limit wording} -body {
    list [bench::limit [row f0]] [bench::limit [row noise]] [bench::limit [row stopband]]
} -result {{at least 95, at most 105 kHz} {at most 120 uV} {at least 35 dB}}

cleanupTests
