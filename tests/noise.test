# Noise integrator tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tools noise.tcl]

set pi [expr {acos(-1)}]
set tclsh [info nameofexecutable]
set script [file join $root tools noise.tcl]

# Check a figure against its expected value
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected within [expr {100 * $tolerance}] %"
}

# Integrated kT/C-like noise of a one-pole RC, uV
proc onePole {v0sq fc f1 f2} {
    expr {1e6 * sqrt($v0sq * $fc * (atan($f2 / $fc) - atan($f1 / $fc)))}
}

# Run the command-line entry
proc command {args} {
    global tclsh script
    set status [catch {exec $tclsh $script {*}$args 2>@1} output]
    list $status $output
}

set rcDensity [expr {4 * 1.380649e-23 * 300.15 * 10e3}]
set rcCorner [expr {1 / (2 * $pi * 10e3 * 40e-12)}]

test noise-1.1 {RC spectrum over the default band} -body {
    near [noise::integrate [file join $cases noise_rc.txt]] [onePole $rcDensity $rcCorner 100 500e3] 0.005
} -result ok

test noise-1.2 {RC spectrum over a band that cuts between points} -body {
    near [noise::integrate [file join $cases noise_rc.txt] 150 333e3] [onePole $rcDensity $rcCorner 150 333e3] 0.005
} -result ok

test noise-1.3 {RC spectrum from ngspice} -body {
    near [noise::integrate [file join $cases spice_noise.txt]] [onePole $rcDensity $rcCorner 100 500e3] 0.005
} -result ok

test noise-1.4 {flat spectrum over the default band} -body {
    near [noise::integrate [file join $cases noise_flat.txt]] [expr {20e-3 * sqrt(500e3 - 100)}] 1e-6
} -result ok

test noise-1.5 {flat spectrum with both edges between points} -body {
    near [noise::integrate [file join $cases noise_flat.txt] 123 456789] [expr {20e-3 * sqrt(456789 - 123)}] 1e-6
} -result ok

test noise-1.6 {flicker spectrum from a point list} -body {
    set points {}
    for {set i 0} {$i <= 100} {incr i} {
        set f [expr {10 * pow(10, $i / 20.0)}]
        lappend points $f [expr {1e-6 / sqrt($f)}]
    }
    near [noise::band $points 100 500e3] [expr {1e-6 * sqrt(log(5000))}] 1e-6
} -result ok

test noise-1.7 {flicker spectrum with both edges between points} -body {
    set points {}
    for {set i 0} {$i <= 100} {incr i} {
        set f [expr {10 * pow(10, $i / 20.0)}]
        lappend points $f [expr {1e-6 / sqrt($f)}]
    }
    near [noise::band $points 123 456789] [expr {1e-6 * sqrt(log(456789 / 123.0))}] 1e-6
} -result ok

test noise-1.8 {ngspice spectrum with vector names} -body {
    expr {[noise::integrate [file join $cases spice_noise_named.txt]] == [noise::integrate [file join $cases spice_noise.txt]]}
} -result 1

test noise-1.9 {band edges exactly on the first and last points} -body {
    near [noise::integrate [file join $cases noise_flat.txt] 10 1e6] [expr {20e-3 * sqrt(1e6 - 10)}] 1e-6
} -result ok

test noise-2.1 {swapped band edges} -body {
    noise::integrate [file join $cases noise_flat.txt] 500e3 100
} -returnCodes error -match glob -result {lower band edge * is not below*}

test noise-2.2 {missing file} -body {
    noise::integrate [file join $cases no_such_spectrum.txt]
} -returnCodes error -match glob -result {*missing*}

test noise-2.3 {file with a comment and no data} -body {
    noise::integrate [file join $cases empty.txt]
} -returnCodes error -match glob -result {*fewer than two*}

test noise-2.4 {zero-length file} -setup {
    set path [makeFile {} zero_length.txt $cases]
    close [open $path w]
} -body {
    noise::integrate $path
} -cleanup {
    removeFile zero_length.txt $cases
} -returnCodes error -match glob -result {*fewer than two*}

test noise-2.5 {garbled line} -body {
    noise::integrate [file join $cases noise_garbled.txt]
} -returnCodes error -match glob -result {*line 4: expected frequency*}

test noise-2.6 {spectrum that stops short of 500 kHz} -body {
    noise::integrate [file join $cases noise_short.txt]
} -returnCodes error -match glob -result {*does not cover*}

test noise-2.7 {repeated frequency} -body {
    noise::integrate [file join $cases noise_decreasing.txt]
} -returnCodes error -match glob -result {*does not increase*}

test noise-2.8 {negative density} -body {
    noise::integrate [file join $cases noise_negative.txt]
} -returnCodes error -match glob -result {*negative noise density*}

test noise-2.9 {three columns} -body {
    noise::integrate [file join $cases noise_three.txt]
} -returnCodes error -match glob -result {*expected frequency*}

test noise-2.10 {band below the first point} -body {
    noise::integrate [file join $cases noise_flat.txt] 5 500e3
} -returnCodes error -match glob -result {*does not cover*}

test noise-3.1 {command line, default band} -body {
    lassign [command [file join $cases noise_rc.txt]] status output
    regexp {^noise_uv = ([0-9.]+)$} $output -> value
    list $status [near $value [onePole $rcDensity $rcCorner 100 500e3] 0.005]
} -result {0 ok}

test noise-3.2 {command line, own band} -body {
    lassign [command [file join $cases noise_flat.txt] 1e3 1e5] status output
    list $status $output
} -result [list 0 [format "noise_uv = %.3f" [expr {20e-3 * sqrt(99e3)}]]]

test noise-3.3 {command line, missing file} -body {
    lassign [command [file join $cases no_such_spectrum.txt]] status output
    list $status [string match {noise: *missing*} $output]
} -result {1 1}

test noise-3.4 {command line, wrong argument count} -body {
    lindex [command a b] 0
} -result 1

cleanupTests
