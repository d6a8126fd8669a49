# Trim map on the DCVC model

set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

namespace eval trim_map {
    variable root [file dirname $::here]
    variable script [file normalize [info script]]
    variable corners {tt ss ss_hot ff}
    variable temperatures {-40 27 105}
    variable sigmas {-3 0 3}
    variable codes 16
    variable low 95.0
    variable high 105.0
    variable target 100.0
    variable samples 30
    variable parallel 6
    variable jobs [dict create]
    variable running 0
    namespace import ::wrdata::finite
}

# Return the sample standard deviation of a list of numbers
proc trim_map::sigma {values} {
    if {[llength $values] < 2} {
        error "a sigma needs at least two samples, not [llength $values]"
    }
    set sum 0.0
    foreach value $values {
        if {![finite $value]} {
            error "sample '$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ([llength $values] - 1))}]
}

# Place one f0 against the window
proc trim_map::window {f0} {
    variable low
    variable high
    if {![finite $f0]} {
        error "f0 '$f0' is not a number"
    }
    expr {$f0 >= $low && $f0 <= $high ? "inside" : "outside"}
}

# Read the f0 of every code from a sweep log, as code -> {f0 kHz, status, reason}
# A code with no line, two lines or a garbled number counts as failed, because ngspice keeps
# the old value of a measure that fails.
proc trim_map::codes {path} {
    variable codes
    if {![file readable $path]} {
        error "sweep log $path is missing"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    set found [dict create]
    set failed [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*f0_code_(\d+)\s*=\s*(\S*)\s*$} $line -> code value]} {
            dict lappend found [scan $code %d] $value
        } elseif {[regexp {^\s*trim_map failed at code (\d+):\s*(.*)$} $line -> code reason]} {
            dict lappend failed [scan $code %d] [string trim $reason]
        }
    }

    set map [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        set values {}
        if {[dict exists $found $code]} {
            set values [dict get $found $code]
        }
        if {[dict exists $failed $code]} {
            set entry [list "" failed [lindex [dict get $failed $code] 0]]
        } elseif {[llength $values] == 0} {
            set entry [list "" failed "the run printed no f0"]
        } elseif {[llength $values] > 1} {
            set entry [list "" failed "the run printed [llength $values] values of f0"]
        } elseif {![finite [lindex $values 0]] || [lindex $values 0] <= 0} {
            set entry [list "" failed "the run printed a garbled f0 '[lindex $values 0]'"]
        } else {
            set f0 [expr {[lindex $values 0] / 1e3}]
            set entry [list $f0 [window $f0] ""]
        }
        dict set map $code $entry
    }
    return $map
}

# Mark every code of a run that did not finish as failed
proc trim_map::lost {reason} {
    variable codes
    set map [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        dict set map $code [list "" failed $reason]
    }
    return $map
}

# Return the codes of a map that have a given status
proc trim_map::having {map status} {
    set found {}
    dict for {code entry} $map {
        if {[lindex $entry 1] eq $status} {
            lappend found $code
        }
    }
    return $found
}

# Write a list of codes as runs, for example 0-4 12-15
proc trim_map::ranges {codes} {
    if {![llength $codes]} {
        return none
    }
    set codes [lsort -integer $codes]
    set parts {}
    set first [lindex $codes 0]
    set last $first
    foreach code [lrange $codes 1 end] {
        if {$code == $last + 1} {
            set last $code
            continue
        }
        lappend parts [expr {$first == $last ? $first : "$first-$last"}]
        set first $code
        set last $code
    }
    lappend parts [expr {$first == $last ? $first : "$first-$last"}]
    return [join $parts " "]
}

# Choose the code whose f0 is closest to the target, as production test would at 27 C
# A map with a failed code gives no choice, because the failed code might have been the closest.
proc trim_map::held {map} {
    variable target
    if {![dict size $map]} {
        error "no codes to choose from"
    }
    set best ""
    set distance Inf
    foreach code [lsort -integer [dict keys $map]] {
        lassign [dict get $map $code] f0 status reason
        if {$status eq "failed"} {
            error "code $code failed ($reason)"
        }
        if {![finite $f0]} {
            error "code $code has a garbled f0 '$f0'"
        }
        if {abs($f0 - $target) < $distance} {
            set best $code
            set distance [expr {abs($f0 - $target)}]
        }
    }
    return $best
}

# Hold the 27 C code at -40 C and 105 C and judge it against the window
proc trim_map::production {warm cold hot} {
    set code [held $warm]
    set f0s {}
    set verdict kept
    foreach map [list $warm $cold $hot] {
        if {![dict exists $map $code]} {
            error "the held code $code is missing from a map"
        }
        lassign [dict get $map $code] f0 status
        lappend f0s $f0
        if {$status eq "failed"} {
            set verdict failed
        } elseif {$status eq "outside" && $verdict eq "kept"} {
            set verdict lost
        }
    }
    return [dict create code $code f0 $f0s verdict $verdict]
}

# Write the servo with an offset source in series with the OTA's inp
proc trim_map::servo {path offset_mv} {
    variable root
    set fh [open [file join $root circuits servo.spice]]
    set text [read $fh]
    close $fh
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^XOTA\s+x2\s+x1\s+vo\s+ibo\s+vdd\s+vss\s+ota\M} $line]} {
            lappend lines "Voffset x2off x2 dc [format %.6g [expr {$offset_mv * 1e-3}]]"
            lappend lines "XOTA x2off x1 vo ibo vdd vss ota"
            incr found
        } else {
            lappend lines $line
        }
    }
    if {$found != 1} {
        error "circuits/servo.spice holds $found OTA instances of the expected form, not one"
    }
    set fh [open $path w]
    puts -nonewline $fh [join $lines \n]
    close $fh
    return $path
}

# Options of a bench run at a corner and temperature, with its own header
proc trim_map::options {name corner temp dir {seed ""}} {
    file mkdir $dir
    set settings [simlib::corner $corner]
    if {$temp ne ""} {
        dict set settings temp $temp
    }
    set header [file join $dir header.spice]
    set fh [open $header w]
    puts -nonewline $fh [simlib::header $settings $seed]
    close $fh
    return [dict create name $name corner $corner dir $dir swap {} seed $seed header $header netlist ""]
}

proc trim_map::save {dir result} {
    set fh [open [file join $dir result] w]
    puts $fh $result
    close $fh
}

proc trim_map::load {dir} {
    set fh [open [file join $dir result]]
    set result [read $fh]
    close $fh
    return $result
}

# Job: the OTA offset of every mismatch sample at tt
proc trim_map::job_offset {dir} {
    variable samples
    set offsets {}
    for {set seed 1} {$seed <= $samples} {incr seed} {
        set options [options ota_offset tt "" [file join $dir seed$seed] $seed]
        set values [bench::simulate $options ota_offset {} 8 ota_offset]
        set offset [bench::need $values offset_mv "OTA follower, seed $seed"]
        if {![finite $offset]} {
            error "seed $seed gave a garbled offset '$offset'"
        }
        lappend offsets $offset
    }
    save $dir [dict create offsets $offsets]
}

# Job: model parameters and the transistor operating point at one corner and temperature
proc trim_map::job_prepare {corner temp dir} {
    set options [options prepare $corner $temp $dir]
    set parameters [model::characterise $options]
    bench::simulate [dict replace $options name biquad] biquad {} 8 transistors
    save $dir [dict create parameters $parameters]
}

# Job: f0 of every code on the model at one corner, temperature and OTA offset
proc trim_map::job_sweep {corner temp offset_mv osdi prepared dir} {
    set options [options trim_map $corner $temp $dir]
    set parameters [dict get [load $prepared] parameters]

    # Seed the servo with the transistor solution, as model::main does, the trim DAC's nodes left out
    set overrides [list .control "pre_osdi $osdi" .endc]
    lappend overrides {*}[simlib::hints [file join $prepared op.raw] {xdut.xservo.* xdut.va xdut.vb} {xdut.xservo.xdac.*}]
    dict for {name value} $parameters {
        lappend overrides ".param $name=$value"
    }

    set options [model::cells $options]
    dict set options swap servo [servo [file join $dir servo.spice] $offset_mv]
    if {[catch {bench::simulate $options trim_map $overrides 8 sweep} message]} {
        set map [lost $message]
    } else {
        set map [codes [file join $dir sweep.log]]
    }
    save $dir [dict create map $map]
}

# Start one job as its own tclsh, its output prefixed with its label
proc trim_map::launch {key label arguments} {
    variable script
    variable jobs
    variable running
    set channel [open |[list [info nameofexecutable] $script --job {*}$arguments 2>@1] r]
    fconfigure $channel -blocking 0 -buffering line
    dict set jobs $key [dict create label $label channel $channel start [clock milliseconds] status running]
    incr running
    fileevent $channel readable [list trim_map::listen $key]
}

proc trim_map::listen {key} {
    variable jobs
    variable running
    set channel [dict get $jobs $key channel]
    while {[gets $channel line] >= 0} {
        puts "[dict get $jobs $key label]: $line"
        if {[string trim $line] ne ""} {
            dict set jobs $key last $line
        }
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [expr {[catch {close $channel} message] ? "failed" : "done"}]
    set seconds [expr {([clock milliseconds] - [dict get $jobs $key start]) / 1000.0}]
    dict set jobs $key status $status
    if {$status eq "failed"} {
        # Keep the job's last line as the reason, because its error went to the pipe ahead of the exit status
        if {[dict exists $jobs $key last]} {
            set message [dict get $jobs $key last]
        }
        dict set jobs $key message $message
        puts "[dict get $jobs $key label]: failed after [format %.0f $seconds] s"
    } else {
        puts "[dict get $jobs $key label]: done in [format %.0f $seconds] s"
    }
    incr running -1
    set ::trim_map::tick 1
}

# Read the result of a finished job, or the reason it has none
proc trim_map::outcome {key dir} {
    variable jobs
    if {[dict get $jobs $key status] ne "done"} {
        return [list failed "job [dict get $jobs $key label] failed: [dict get $jobs $key message]"]
    }
    if {[catch {load $dir} result]} {
        return [list failed "job [dict get $jobs $key label] left no result"]
    }
    return [list done $result]
}

proc trim_map::label {corner temp {k ""}} {
    set text "$corner [format %4s $temp] C"
    if {$k ne ""} {
        append text " [format %+d $k] sigma"
    }
    return $text
}

proc trim_map::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "git gives no commit for $root: $commit"
    }
    set changes [exec git -C $root status --porcelain --untracked-files=no -- . :!doc/trim_map.csv :!doc/trim_map.png]
    return [expr {$changes eq "" ? $commit : "$commit with uncommitted changes"}]
}

# Write the data and script for gnuplot, then run it
proc trim_map::plot {dir maps sigma commit path} {
    variable corners
    variable temperatures
    variable codes
    variable low
    variable high
    set data [file join $dir plot.dat]
    set fh [open $data w]
    set series {}
    foreach corner $corners {
        foreach temp $temperatures {
            puts $fh "# [label $corner $temp]"
            for {set code 0} {$code < $codes} {incr code} {
                set row [list $code]
                foreach k {0 -3 3} {
                    set f0 NaN
                    if {[dict exists $maps $corner $temp $k $code]} {
                        lassign [dict get $maps $corner $temp $k $code] value status
                        if {$status ne "failed"} {
                            set f0 $value
                        }
                    }
                    lappend row $f0
                }
                set spread [lsearch -all -inline -not [lrange $row 2 3] NaN]
                if {[llength $spread] == 2} {
                    lappend row [tcl::mathfunc::min {*}$spread] [tcl::mathfunc::max {*}$spread]
                } else {
                    lappend row NaN NaN
                }
                puts $fh [join $row " "]
            }
            puts $fh "\n"
            lappend series $corner $temp
        }
    }
    close $fh

    # Colour by temperature and mark by corner, because ss and ss_hot differ only in temperature
    set colours {-40 "#1f5fbf" 27 "#2f9f2f" 105 "#cf2f2f"}
    set points {tt 7 ss 5 ss_hot 9 ff 13}
    set lines [list "set terminal png notruecolor noenhanced size 900,640 font \"arial,10\"" "set output \"$path\"" \
        "set title \"f0 on the DCVC model, bars for +/-[format %.3f [expr {3 * $sigma}]] mV (3 sigma) of servo OTA offset\\n(make trim-map, commit $commit)\"" \
        "set xlabel \"trim code\"" "set ylabel \"f0 (kHz)\"" "set xrange \[-0.5:15.5\]" "set xtics 1" "set grid" \
        "set key outside right top" \
        "set object 1 rectangle from graph 0, first $low to graph 1, first $high fillcolor rgb \"#e8e8e8\" fillstyle solid noborder behind" \
        "set label 1 \"[format %g $low] to [format %g $high] kHz\" at graph 0.02, first [expr {$high - 0.6}] front"]
    set plots {}
    set index 0
    foreach {corner temp} $series {
        set colour [dict get $colours $temp]
        set point [dict get $points $corner]
        lappend plots "\"$data\" index $index using 1:2 with linespoints linecolor rgb \"$colour\" pointtype $point pointsize 0.8 title \"$corner $temp C\""
        lappend plots "\"$data\" index $index using 1:2:5:6 with yerrorbars linecolor rgb \"$colour\" pointtype 0 notitle"
        incr index
    }
    lappend lines "plot [join $plots ", \\\n     "]"
    set gp [file join $dir trim_map.gp]
    set fh [open $gp w]
    puts $fh [join $lines \n]
    close $fh
    if {[catch {exec gnuplot $gp 2>@1} message]} {
        error "gnuplot failed on $gp: $message"
    }
    if {![file exists $path] || [file size $path] == 0} {
        error "gnuplot wrote no $path"
    }
}

proc trim_map::main {} {
    variable root
    variable corners
    variable temperatures
    variable sigmas
    variable codes
    variable jobs
    variable running
    variable parallel
    variable samples
    variable low
    variable high
    set start [clock milliseconds]
    set build [file join $root build trim_map]
    file delete -force $build
    file mkdir $build
    set ::env(SPICE_USERINIT_DIR) [simlib::spiceinit [file join $build spice]]
    set commit [commit]
    set osdi [model::compile $build]

    # Queue the offset samples, then the characterisations
    set queue [list offset "offset" [list offset [file join $build offset]]]
    foreach corner $corners {
        foreach temp $temperatures {
            lappend queue [list prepare $corner $temp] "prepare [label $corner $temp]" \
                [list prepare $corner $temp [file join $build prepare_${corner}_${temp}C]]
        }
    }
    set sweeps {}
    foreach corner $corners {
        foreach temp $temperatures {
            foreach k $sigmas {
                lappend sweeps [list $corner $temp $k]
            }
        }
    }

    # Run the jobs, at most parallel at a time
    set sigma ""
    set failures {}
    set maps [dict create]
    puts "trim map: [llength $sweeps] sweeps of $codes codes, $parallel jobs at a time, run folders in $build"
    while {[llength $queue] || [llength $sweeps] || $running} {
        while {$running < $parallel && [llength $queue]} {
            set queue [lassign $queue key label arguments]
            launch $key $label $arguments
        }

        # Start the sweeps whose characterisation and sigma are in
        set waiting {}
        foreach sweep $sweeps {
            lassign $sweep corner temp k
            set key [list prepare $corner $temp]
            set prepared [file join $build prepare_${corner}_${temp}C]
            if {![dict exists $jobs offset] || [dict get $jobs offset status] eq "running"
                    || ![dict exists $jobs $key] || [dict get $jobs $key status] eq "running"} {
                lappend waiting $sweep
                continue
            }
            if {$sigma eq ""} {
                lassign [outcome offset [file join $build offset]] status result
                if {$status eq "done"} {
                    set offsets [dict get $result offsets]
                    if {[catch {trim_map::sigma $offsets} sigma]} {
                        lappend failures "OTA offset: $sigma"
                        set sigma failed
                    } else {
                        puts "OTA offset: mean [format %.4f [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]] mV,\
                              sigma [format %.4f $sigma] mV over $samples samples at tt"
                    }
                } else {
                    lappend failures "OTA offset: $result"
                    set sigma failed
                }
            }
            lassign [outcome $key $prepared] status result
            if {$status ne "done"} {
                dict set maps $corner $temp $k [lost $result]
                continue
            }
            if {$sigma eq "failed" && $k != 0} {
                dict set maps $corner $temp $k [lost "no OTA offset sigma"]
                continue
            }
            if {$running >= $parallel} {
                lappend waiting $sweep
                continue
            }
            set offset_mv [expr {$sigma eq "failed" ? 0.0 : $k * $sigma}]
            set dir [file join $build sweep_${corner}_${temp}C_${k}sigma]
            launch [list sweep $corner $temp $k] "sweep [label $corner $temp $k]" \
                [list sweep $corner $temp $offset_mv $osdi $prepared $dir]
        }
        set sweeps $waiting
        if {$running} {
            vwait ::trim_map::tick
        }
    }

    # Collect the sweeps
    foreach key [dict keys $jobs {sweep *}] {
        lassign $key - corner temp k
        set dir [file join $build sweep_${corner}_${temp}C_${k}sigma]
        lassign [outcome $key $dir] status result
        dict set maps $corner $temp $k [expr {$status eq "done" ? [dict get $result map] : [lost $result]}]
    }

    # List the codes outside the window and every failed run
    puts "\ncodes outside $low to $high kHz:"
    set failed 0
    foreach corner $corners {
        foreach temp $temperatures {
            foreach k $sigmas {
                set map [dict get $maps $corner $temp $k]
                set line "  [label $corner $temp $k]: [ranges [having $map outside]]"
                set lost [having $map failed]
                if {[llength $lost]} {
                    append line ", failed [ranges $lost]"
                    incr failed [llength $lost]
                    set reasons [dict create]
                    foreach code $lost {
                        dict lappend reasons [lindex [dict get $map $code] 2] $code
                    }
                    dict for {reason group} $reasons {
                        lappend failures "[label $corner $temp $k] codes [ranges $group]: $reason"
                    }
                }
                puts $line
            }
        }
    }

    # Choose the production code at 27 C and hold it
    puts "\nproduction trim, code closest to 100 kHz at 27 C held at -40 C and 105 C:"
    set holds {}
    foreach corner $corners {
        foreach k $sigmas {
            set label "$corner [format %+d $k] sigma"
            if {[catch {production [dict get $maps $corner 27 $k] [dict get $maps $corner -40 $k] [dict get $maps $corner 105 $k]} held]} {
                set text "$label: no code, $held"
            } else {
                lassign [dict get $held f0] warm cold hot
                set show [lmap f0 [list $warm $cold $hot] {expr {$f0 eq "" ? "failed" : [format %.2f $f0]}}]
                set verdict [dict get $held verdict]
                set words [dict get {kept "inside the window at both" lost "outside the window" failed "a run failed"} $verdict]
                set text "$label: code [dict get $held code], f0 [lindex $show 0] kHz at 27 C, [lindex $show 1] at -40 C, [lindex $show 2] at 105 C, $words"
            }
            puts "  $text"
            lappend holds $text
        }
    }

    # Write the table
    set path [file join $root doc trim_map.csv]
    set fh [open $path w]
    puts $fh "# Generated by make trim-map (tools/trim_map.tcl) at commit $commit"
    puts $fh "# f0 of the filter on the Verilog-A DCVC model, parameters from the DCVC1 and DCVC2 benches at the same corner and temperature"
    puts $fh "# servo OTA input offset sigma [expr {$sigma eq "failed" ? "failed" : "[format %.4f $sigma] mV"}] over $samples mismatch samples at tt, offset_mv applied in series with the OTA inp"
    puts $fh "# status: inside or outside $low to $high kHz, or failed with no f0"
    puts $fh "# production trim at the corner's supply, code closest to 100 kHz at 27 C held at -40 C and 105 C:"
    foreach text $holds {
        puts $fh "#   $text"
    }
    puts $fh "corner,temp_c,offset_mv,code,f0_khz,status"
    foreach corner $corners {
        foreach temp $temperatures {
            foreach k $sigmas {
                set offset [expr {$sigma eq "failed" ? ($k == 0 ? "0.0000" : "") : [format %.4f [expr {$k * $sigma}]]}]
                dict for {code entry} [dict get $maps $corner $temp $k] {
                    lassign $entry f0 status
                    puts $fh [join [list $corner $temp $offset $code [expr {$f0 eq "" ? "" : [format %.3f $f0]}] $status] ,]
                }
            }
        }
    }
    close $fh
    puts "\nwrote doc/trim_map.csv"

    if {[catch {plot $build $maps [expr {$sigma eq "failed" ? 0.0 : $sigma}] $commit [file join $root doc trim_map.png]} message]} {
        lappend failures "plot: $message"
    } else {
        puts "wrote doc/trim_map.png ([file size [file join $root doc trim_map.png]] bytes)"
    }

    set minutes [expr {([clock milliseconds] - $start) / 60000.0}]
    if {[llength $failures]} {
        puts "\nfailed ($failed codes in all):"
        foreach failure $failures {
            puts "  $failure"
        }
        puts "trim map: FAILED after [format %.1f $minutes] min"
        return 1
    }
    puts "trim map: every run finished, [format %.1f $minutes] min"
    return 0
}

if {[info script] eq $::argv0} {
    if {[lindex $argv 0] eq "--job"} {
        set arguments [lassign $argv - kind]
        if {[catch {trim_map::job_$kind {*}$arguments} message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    if {[catch {trim_map::main} status]} {
        puts stderr "trim map: $status"
        exit 1
    }
    exit $status
}
