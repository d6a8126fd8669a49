# Noise split tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root build tcl split_cases]
source [file join $root tools noise_split.tcl]

# Make the case plots and netlists, one of them a real ngspice noise run, into the build folder
exec [info nameofexecutable] [file join $root tests cases make_split_cases.tcl] 2>@1

# Check a figure against its expected value
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value, expected $expected within [expr {100 * $tolerance}] %"
}

proc slurp {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Split a case plot against a case netlist
proc splitCase {raw netlist} {
    global cases
    lassign [noisesplit::readRaw [file join $cases $raw]] names columns
    lassign [noisesplit::generators $names $columns] total found
    set roles [noisesplit::roles [slurp [file join $cases $netlist]]]
    set rows [noisesplit::powers $found]
    list $total $rows [noisesplit::tally $rows $roles] $roles
}

# Power of a flat density over the band, and of the case's flicker generator
set band [expr {500e3 - 100}]
proc flat {args} {
    global band
    set sum 0.0
    foreach density $args {
        set sum [expr {$sum + $density * $density * $band}]
    }
    return $sum
}
set flicker [expr {64e-16 * log(5000)}]

lassign [splitCase split_generators.raw split_netlist.spice] caseTotal caseRows caseSums caseRoles

test split-1.1 {each block sums its generators' powers} -body {
    set expected [dict create \
        dcvc1 [expr {[flat 3e-9 4e-9 2e-9] + $flicker}] dcvc2 [flat 5e-9 1.5e-9] \
        q1 [flat 1e-9] q3 [flat 2e-9] q2 [flat 6e-9] q4 [flat 7e-9] \
        servo [flat 8e-9] input [flat 1.2e-9] other [flat 0.5e-9]]
    set result {}
    dict for {block power} $expected {
        lappend result $block [near [dict get $caseSums $block power] $power 1e-6]
    }
    set result
} -result {dcvc1 ok dcvc2 ok q1 ok q3 ok q2 ok q4 ok servo ok input ok other ok}

test split-1.2 {X followers of both DCVCs} -body {
    list [near [dict get $caseSums dcvc1 follower] [expr {[flat 3e-9 2e-9] + $flicker}] 1e-6] \
        [near [dict get $caseSums dcvc2 follower] [flat 5e-9] 1e-6]
} -result {ok ok}

test split-1.3 {flicker share of the total} -body {
    near [expr {[dict get $caseSums flicker] / [dict get $caseSums total]}] \
        [expr {$flicker / ([flat 3e-9 4e-9 2e-9 5e-9 1.5e-9 1e-9 2e-9 6e-9 7e-9 8e-9 1.2e-9 0.5e-9] + $flicker)}] 1e-6
} -result ok

test split-1.4 {generator sum against the integrated total spectrum} -body {
    near [noisesplit::uv [dict get $caseSums total]] [expr {1e6 * [noise::band $caseTotal 100 500e3]}] 0.01
} -result ok

test split-1.5 {table rows in uV and percent} -body {
    set lines [noisesplit::table $caseSums]
    set q3 [lsearch -inline -index 0 $lines "Q3 (core1)"]
    list [llength $lines] [near [lindex $q3 1] [expr {1e6 * sqrt([flat 2e-9])}] 1e-6] \
        [near [lindex $q3 2] [expr {100 * [flat 2e-9] / [dict get $caseSums total]}] 1e-6] [lindex $lines end 2]
} -result {12 ok ok 100.0}

test split-1.6 {every named block is found} -body {
    noisesplit::check $caseSums
} -result {}

test split-1.7 {both same-named flicker generators are kept} -body {
    llength [lsearch -all -index 1 $caseRows flicker]
} -result 2

test split-2.1 {quads of the extracted core1 by their outer nets} -body {
    list [dict get $caseRoles core1 x3] [dict get $caseRoles core1 x4]
} -result {q1 q3}

test split-2.2 {followers of the extracted core1, through a segmented resistor} -body {
    dict map {name role} [dict get $caseRoles core1] {set role}
} -result {x1 follower x2 dcvc1 x3 q1 x4 q3 x5 follower x6 follower x7 dcvc1 x8 dcvc1 x9 dcvc1 rfloat0 other rfloat1 other}

test split-2.3 {followers of the project's DCVC cell} -body {
    set roles [noisesplit::roles "[slurp [file join $root circuits core1.spice]]\n[slurp [file join $root circuits dcvc.spice]]"]
    lsort [dict keys [dict filter [dict get $roles dcvc] value follower]]
} -result {xm1a xm1ab xm1as xm1b xm1bb xm1bs xm2a xm2ac xm2b xm2bc xr1ab xr1as xr1bb xr1bs xr2a xr2b}

test split-2.4 {the project's schematic core1} -body {
    set roles [noisesplit::roles "[slurp [file join $root circuits core1.spice]]\n[slurp [file join $root circuits dcvc.spice]]"]
    list [dict get $roles core1 xq1] [dict get $roles core1 xq3] [dict get $roles core1 xdcvc1] \
        [noisesplit::block xdut.xcore1.xdcvc1.xm1b.nsg13_hv_pmos $roles] \
        [noisesplit::block xdut.xcore1.xdcvc1.xmb1.nsg13_hv_nmos $roles] \
        [noisesplit::block xdut.xcore1.xq3.xm5.nsg13_hv_nmos $roles]
} -result {q1 q3 dcvc {dcvc1 1} {dcvc1 0} {q3 0}}

test split-2.5 {device paths of the other blocks} -body {
    lmap path {rinn xdut.xq2.xm3.nsg13_hv_nmos xdut.xq4.xm9.nsg13_hv_nmos xdut.xservo.xvb.xm1.nsg13_hv_pmos
            xdut.xbias.xm1.nsg13_hv_nmos xdut.xc2p1.r1 vinp} {
        lindex [noisesplit::block $path $caseRoles] 0
    }
} -result {input q2 q4 servo other other other}

test split-2.6 {type letter dropped from a device name} -body {
    list [noisesplit::path n.xdut.xq2.xm1.nsg13_hv_nmos] [noisesplit::path rinp]
} -result {xdut.xq2.xm1.nsg13_hv_nmos rinp}

test split-3.1 {largest first, given in rising order} -body {
    noisesplit::largest {{a idid 1.0} {b flicker 3.0} {c igig 2.0}} 2
} -result {{b flicker 3.0} {c igig 2.0}}

test split-3.2 {largest first, given in falling order} -body {
    noisesplit::largest {{b flicker 3.0} {c igig 2.0} {a idid 1.0}} 2
} -result {{b flicker 3.0} {c igig 2.0}}

test split-3.3 {generator kinds summed within a block} -body {
    set top [noisesplit::largest [noisesplit::kinds $caseRows $caseRoles] 2]
    list [lrange [lindex $top 0] 0 1] [near [lindex $top 0 2] [flat 8e-9] 1e-6] [lrange [lindex $top 1] 0 1]
} -result {{servo idid} ok {Q4 idid}}

test split-4.1 {a real ngspice plot sums to its own total} -body {
    lassign [noisesplit::readRaw [file join $cases split_amp.raw]] names columns
    lassign [noisesplit::generators $names $columns] total found
    set sum 0.0
    foreach row [noisesplit::powers $found] {
        set sum [expr {$sum + [lindex $row 2]}]
    }
    list [llength $found] [near [expr {sqrt($sum)}] [noise::band $total 100 500e3] 0.01]
} -result {24 ok}

test split-4.2 {the bench's noise deck takes the patch} -body {
    set text [noisesplit::patch [slurp [file join $root benches noise.sp]]]
    list [regexp -line {^noise v\(outp,outn\) Vinp dec 20 80 600k 1$} $text] \
        [regexp -line {^write generators.raw$} $text] [regexp {noise.dat} $text]
} -result {1 1 0}

test split-5.1 {missing plot} -body {
    noisesplit::readRaw [file join $cases no_such_plot.raw]
} -returnCodes error -match glob -result {*missing*}

test split-5.2 {plot cut short} -body {
    noisesplit::readRaw [file join $cases split_cut.raw]
} -returnCodes error -match glob -result {*numbers, not 6 points*}

test split-5.3 {garbled value} -body {
    noisesplit::readRaw [file join $cases split_garbled.raw]
} -returnCodes error -match glob -result {*point 0 of inoise_spectrum is 'n/a*}

test split-5.4 {generator whose device total is missing} -body {
    splitCase split_orphan.raw split_netlist.spice
} -returnCodes error -match glob -result {*no generator*}

test split-5.5 {unknown generator name} -body {
    splitCase split_unknown.raw split_netlist.spice
} -returnCodes error -match glob -result {*'shot' is neither*}

test split-5.6 {quad device on neither input nor output} -body {
    noisesplit::roles [slurp [file join $cases split_stray.spice]]
} -returnCodes error -match glob -result {quad device x4 of core1 reaches neither*}

test split-5.7 {netlist without core1} -body {
    noisesplit::roles [slurp [file join $root circuits dcvc.spice]]
} -returnCodes error -match glob -result {*defines subcircuit core1 0 times*}

test split-5.8 {core1 device missing from the netlist} -body {
    noisesplit::block xdut.xcore1.x99.nsg13_hv_nmos $caseRoles
} -returnCodes error -match glob -result {*not an instance of core1*}

test split-5.9 {noise deck without its spectrum write} -body {
    noisesplit::patch "noise v(outp,outn) Vinp dec 20 80 600k\nwrdata other.dat onoise_spectrum\n"
} -returnCodes error -match glob -result {*1 noise analyses and 0 spectrum writes*}

test split-5.10 {empty plot file} -setup {
    set path [makeFile {} split_empty.raw $cases]
} -body {
    noisesplit::readRaw $path
} -cleanup {
    removeFile split_empty.raw $cases
} -returnCodes error -match glob -result {*empty*}

test split-5.11 {a block with no generator} -body {
    set sums $caseSums
    dict set sums q4 count 0
    noisesplit::check $sums
} -returnCodes error -match glob -result {no generator was grouped into Q4}

cleanupTests
