# Rejection table of mismatch samples

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval rejection {
    variable sources {psrr vdd vcmrr vcm vrefrr vref}
    variable frequencies {1k 10k 100k}
    variable target 60.0
    namespace import ::wrdata::finite
}

# Read the nine figures and the worst that one run printed, as name -> dB
proc rejection::figures {path} {
    variable sources
    variable frequencies
    if {![file readable $path]} {
        error "run log $path is missing"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    set names {rejection_db}
    foreach {prefix -} $sources {
        foreach frequency $frequencies {
            lappend names ${prefix}_${frequency}_db
        }
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$path prints $name twice"
        }
        if {![finite $value]} {
            error "$path prints $name as '$value', not a number"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path prints no $name"
        }
    }

    # The deck's own worst must agree with the nine
    set worst [tcl::mathfunc::min {*}[dict values [dict remove $found rejection_db]]]
    if {abs($worst - [dict get $found rejection_db]) > 1e-6 * max(1.0, abs($worst))} {
        error "$path prints rejection_db [dict get $found rejection_db], but the least of its figures is $worst"
    }
    return $found
}

# Least figure of a set of samples, as {sample source frequency dB}
proc rejection::worst {samples} {
    variable sources
    variable frequencies
    if {![dict size $samples]} {
        error "no sample to judge"
    }
    set best ""
    dict for {sample found} $samples {
        foreach {prefix pin} $sources {
            foreach frequency $frequencies {
                set value [dict get $found ${prefix}_${frequency}_db]
                if {$best eq "" || $value < [lindex $best 3]} {
                    set best [list $sample $pin $frequency $value]
                }
            }
        }
    }
    return $best
}

# Read every sample of a run folder, as sample -> figures
proc rejection::collect {dir corner count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "sample count must be a positive integer, got '$count'"
    }
    set samples [dict create]
    for {set sample 1} {$sample <= $count} {incr sample} {
        dict set samples $sample [figures [file join $dir ${corner}_sample_$sample run.log]]
    }
    return $samples
}

proc rejection::main {argv} {
    variable sources
    variable frequencies
    variable target
    if {[llength $argv] != 3} {
        error "usage: rejection.tcl RUN_FOLDER CORNER SAMPLES"
    }
    lassign $argv dir corner count
    set samples [collect $dir $corner $count]

    # One row a sample
    set heads {}
    foreach {prefix -} $sources {
        foreach frequency $frequencies {
            lappend heads ${prefix}_$frequency
        }
    }
    set format "%-7s[string repeat { %12s} [llength $heads]] %9s"
    puts "differential output rejection in dB at $corner, from $dir"
    puts [format $format sample {*}$heads worst]
    dict for {sample found} $samples {
        set row [lmap head $heads {format %.1f [dict get $found ${head}_db]}]
        puts [format $format $sample {*}$row [format %.1f [dict get $found rejection_db]]]
    }

    lassign [worst $samples] sample pin frequency value
    puts "worst: [format %.2f $value] dB, sample $sample, $pin at [string map {k " kHz"} $frequency] (design target $target dB)"
    return 0
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch {rejection::main $argv} message]} {
        puts stderr "rejection: $message"
        exit 1
    }
}
