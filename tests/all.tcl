# Test suite runner

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]
set passed 0
set failed 0
set options [expr {"-verbose" in $argv ? $argv : [list -verbose bp {*}$argv]}]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {$files eq ""} {
    puts "no test files in $here"
    incr failed
}

# Run each test file in its own interpreter
# A file that stops before tcltest prints its totals counts as one failure.
# Tests skipped for an unmet constraint count as failures because a check
# that cannot run must not pass. Tests left out by -match or -skip do not.
foreach path $files {
    set name [file tail $path]
    puts "running $name"
    flush stdout
    set pipe [open |[list $tclsh $path {*}$options 2>@1]]
    set totals ""
    set unmet 0
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} $line -> pass fail]} {
            set totals [list $pass $fail]
        } elseif {[regexp {^\t(\d+)\t(\S+)$} $line -> count constraint]
                && $constraint ni {userSpecifiedSkip userSpecifiedNonMatch}} {
            incr unmet $count
        }
    }
    if {$totals ne ""} {
        lset totals 1 [expr {[lindex $totals 1] + $unmet}]
    }
    set status [catch {close $pipe} message]
    if {$totals eq ""} {
        puts "$name stopped without totals: $message"
        set totals {0 1}
    } elseif {$status} {
        puts "$name exited with an error: $message"
        lset totals 1 [expr {[lindex $totals 1] + 1}]
    }
    incr passed [lindex $totals 0]
    incr failed [lindex $totals 1]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
