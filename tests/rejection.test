# Rejection table tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 ""
source [file join $root tools rejection.tcl]
set cases [file join $root tests cases]

# Build the case run folder, each sample's log from its text case
set runs [file join $root build tcl rejection_case]
file delete -force $runs
foreach sample {1 2} {
    file mkdir [file join $runs tt_sample_$sample]
    file copy [file join $cases rejection_sample_$sample.txt] [file join $runs tt_sample_$sample run.log]
}
set tclsh [info nameofexecutable]
set script [file join $root tools rejection.tcl]

# Figures of a sample with one value replaced
proc sample {worst name} {
    set found [dict create rejection_db $worst]
    foreach prefix {psrr vcmrr vrefrr} {
        foreach frequency {1k 10k 100k} {
            dict set found ${prefix}_${frequency}_db 70.0
        }
    }
    dict set found $name $worst
}

test figures-read {the nine figures and the worst of one log} -body {
    set found [rejection::figures [file join $runs tt_sample_1 run.log]]
    list [dict size $found] [dict get $found psrr_1k_db] [dict get $found vcmrr_100k_db] [dict get $found rejection_db]
} -result {10 7.9e+01 3.12e+01 3.12e+01}

test figures-missing {a log without one figure fails} -body {
    rejection::figures [file join $cases rejection_missing.txt]
} -returnCodes error -match glob -result {*prints no vcmrr_10k_db}

test figures-garbled {a figure that is not a number fails} -body {
    rejection::figures [file join $cases rejection_garbled.txt]
} -returnCodes error -match glob -result {*vcmrr_10k_db as 'n/a'*}

test figures-twice {a figure printed twice fails} -body {
    rejection::figures [file join $cases rejection_twice.txt]
} -returnCodes error -match glob -result {*psrr_1k_db twice}

test figures-disagree {a worst that is not the least of the nine fails} -body {
    rejection::figures [file join $cases rejection_disagree.txt]
} -returnCodes error -match glob -result {*least of its figures is 3.01e+01}

test figures-absent {a missing log fails} -body {
    rejection::figures [file join $cases no_such_run.log]
} -returnCodes error -match glob -result {*missing}

test worst-order {the least figure is found with its sample, pin and frequency in either order} -body {
    set low [sample 31.5 vcmrr_100k_db]
    set lower [sample 30.1 vrefrr_10k_db]
    list [rejection::worst [dict create 1 $low 2 $lower]] [rejection::worst [dict create 1 $lower 2 $low]]
} -result {{2 vref 10k 30.1} {1 vref 10k 30.1}}

test worst-pin {a supply figure below the others is named as vdd} -body {
    rejection::worst [dict create 4 [sample 25.0 psrr_1k_db] 5 [sample 26.0 vcmrr_1k_db]]
} -result {4 vdd 1k 25.0}

test worst-empty {no samples fails} -body {
    rejection::worst {}
} -returnCodes error -match glob -result {*no sample*}

test collect-folder {every sample folder of a run is read} -body {
    set samples [rejection::collect $runs tt 2]
    list [dict keys $samples] [rejection::worst $samples]
} -result {{1 2} {2 vref 10k 3.01e+01}}

test collect-short {a run with fewer samples than asked for fails} -body {
    rejection::collect $runs tt 3
} -returnCodes error -match glob -result {*tt_sample_3*missing}

test collect-count {a sample count that is not a positive integer fails} -body {
    rejection::collect $runs tt 0
} -returnCodes error -match glob -result {*positive integer*}

test command-table {the command prints one row a sample and the worst} -body {
    set output [exec $tclsh $script $runs tt 2]
    set lines [split $output \n]
    list [llength $lines] [lindex [lindex $lines 2] 0] [lindex [lindex $lines 3] end] [lindex $lines end]
} -result {5 1 30.1 {worst: 30.10 dB, sample 2, vref at 10 kHz (design target 60.0 dB)}}

test command-fails {the command fails on a short run} -body {
    list [catch {exec $tclsh $script $runs tt 3 2>@1} output] [string match {rejection: *missing*} $output]
} -result {1 1}

cleanupTests
